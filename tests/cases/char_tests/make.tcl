# Writes the small test tables of char.test: tclsh make.tcl ?FOLDER?

set here [file dirname [file normalize [info script]]]
set source [file join [file dirname $here] char sky130 nfet_01v8_tt_27.tsv]
set folder [expr {[llength $argv] ? [lindex $argv 0] : $here}]

# Cut
set channel [open $source]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
set header {}
set rows {}
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        lappend header $line
        continue
    }
    lassign [split $line \t] l vgs vds vsb
    if {$l in {.15 .5} && $vgs in {.575 .6 .625} && $vds in {0 .005 .01} && $vsb in {0 .2}} {
        lappend rows $line
    }
}

proc write {name note header rows} {
    global folder
    set first "# Made by make.tcl in this folder from the sky130 nfet_01v8 tt_27 table: $note"
    set channel [open [file join $folder $name.tsv] w]
    fconfigure $channel -translation lf
    puts -nonewline $channel [join [list $first {*}$header {*}$rows] \n]\n
    close $channel
}

proc swap {header key value} {
    lmap line $header {
        expr {[string match "# $key\t*" $line] ? "# $key\t$value" : $line}
    }
}

proc drop {header key} {
    lmap line $header {
        if {[string match "# $key\t*" $line]} continue
        set line
    }
}

# Changes one field of row index
proc field {rows index column value} {
    set fields [split [lindex $rows $index] \t]
    lset fields $column $value
    lset rows $index [join $fields \t]
    return $rows
}

# Variants
set units "um\tV\tV\tV\tuA/um\tS/A\tV/V\tF/m\tF/m"
file mkdir $folder
write small "a complete grid of 36 rows" $header $rows
write header_only "the header alone" $header {}
write no_kit "no kit key" [drop $header kit] $rows
write no_units "no units key" [drop $header units] $rows
write unit_id_w "id_w in uA/um" [swap $header units $units] $rows
write columns "gm_id and gm_ro swapped" [swap $header columns "l\tvgs\tvds\tvsb\tid_w\tgm_ro\tgm_id\tcgg_w\tcdd_w"] $rows
write width "a width of 10 um" [swap $header width "10 um"] $rows
write polarity "pMOS polarity" [swap $header polarity "pMOS, VGS, VDS, VSB and currents as magnitudes"] $rows
write nokit "kit nokit" [swap $header kit nokit] $rows
write device "device nfet_99" [swap $header device nfet_99] $rows
write corner "corner tt_99" [swap $header corner tt_99] $rows
write extra_key "an extra header key" [linsert $header end "# bias\tnone"] $rows
write twice_key "the corner key twice" [linsert $header end "# corner\ttt_27"] $rows
write header_line "a header line without its space" [linsert $header 2 "#note\tnone"] $rows
write short_row "row 4 without its last field" $header \
    [lreplace $rows 3 3 [join [lrange [split [lindex $rows 3] \t] 0 end-1] \t]]
write text_gm_id "gm_id of row 4 is 1.2.3" $header [field $rows 3 5 1.2.3]
write inf_cgg_w "cgg_w of row 4 is inf" $header [field $rows 3 7 inf]
write nan_id_w "id_w of row 4 is nan" $header [field $rows 3 4 nan]
write missing_row "row 4 left out" $header [lreplace $rows 3 3]
write twice_row "row 5 in place of row 4" $header [lreplace $rows 3 3 [lindex $rows 4]]
write one_vsb "only VSB = 0" $header [lmap row $rows {
    if {[lindex [split $row \t] 3] ne "0"} continue
    set row
}]
write negative_vds "VDS = 5 mV written as -5 mV" $header [lmap row $rows {
    set fields [split $row \t]
    if {[lindex $fields 2] eq ".005"} {
        lset fields 2 -.005
    }
    join $fields \t
}]
