# gm/ID table reader and interpolator tests

package require tcltest
namespace import ::tcltest::test ::tcltest::cleanupTests

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set auto_path [linsert $auto_path 0 $root]
package require nantic

set fixtures [file join $here cases char_tests]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] nantic-char-[pid]]
file delete -force $scratch
file mkdir $scratch
tcltest::configure -tmpdir $scratch {*}$argv

proc fixture {name} {
    return [file join $::fixtures $name.tsv]
}

proc table {kit device corner} {
    global tables
    if {![info exists tables($kit,$device,$corner)]} {
        set tables($kit,$device,$corner) [nantic::table::read [nantic::table::path $kit $device $corner]]
    }
    return $tables($kit,$device,$corner)
}

proc look {table column l vgs vds vsb} {
    nantic::table::lookup $table $column l $l vgs $vgs vds $vds vsb $vsb
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc rows_of {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lmap line $lines {
        if {[string index $line 0] eq "#"} continue
        split $line \t
    }
}

# A committed table grown to size bytes by trailing zeros in its mantissas,
# which leave every value as it was
proc padded {source size target} {
    set channel [open $source]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set needed [expr {$size - [file size $source]}]
    foreach column {4 5 6 7 8} {
        for {set index 0} {$index < [llength $lines] && $needed > 0} {incr index} {
            set line [lindex $lines $index]
            if {[string index $line 0] eq "#"} continue
            set fields [split $line \t]
            set field [lindex $fields $column]
            if {[regsub {^([^e]*\.[^e]*)(e.*)?$} $field {\10\2} field]} {
                lset fields $column $field
                lset lines $index [join $fields \t]
                incr needed -1
            }
        }
    }
    if {$needed != 0} {
        error "padded: $source cannot grow to $size bytes"
    }
    write_file $target [join $lines \n]\n
    if {[file size $target] != $size} {
        error "padded: $target has [file size $target] bytes, not $size"
    }
    return $target
}

# Fixtures
test char-fixtures-current {the test tables are what make.tcl writes} -body {
    set folder [tcltest::makeDirectory fixtures]
    exec [info nameofexecutable] [file join $fixtures make.tcl] $folder
    set made [lsort [lmap path [glob -directory $folder *.tsv] {file tail $path}]]
    set committed [lsort [lmap path [glob -directory $fixtures *.tsv] {file tail $path}]]
    set differ {}
    foreach name $made {
        set channel [open [file join $folder $name]]
        set new [read $channel]
        close $channel
        set channel [open [file join $fixtures $name]]
        set old [read $channel]
        close $channel
        if {$new ne $old} {
            lappend differ $name
        }
    }
    list [expr {$made eq $committed}] [llength $made] $differ
} -result {1 22 {}}

test char-small-reads {a small complete grid reads with its axes and values} -body {
    set table [nantic::table::read [fixture small]]
    list [dict get $table kit] [dict get $table device] [dict get $table corner] [dict get $table type] \
        [dict get $table axes] [look $table id_w 0.5 0.6 0.01 0.2] [look $table cdd_w 0.15 0.575 0 0]
} -result {sky130 nfet_01v8 tt_27 n {l {0.15 0.5} vgs {0.575 0.6 0.625} vds {0.0 0.005 0.01} vsb {0.0 0.2}} 0.03664 9.7842e-10}

# Refusals of the reader
test char-missing-file {a missing file is refused} -body {
    nantic::table::read [file join $fixtures absent.tsv]
} -returnCodes error -match glob -result {table: */absent.tsv does not exist}

test char-empty-file {an empty file is refused} -body {
    nantic::table::read [write_file [file join [tcltest::temporaryDirectory] empty.tsv] ""]
} -cleanup {
    file delete [file join [tcltest::temporaryDirectory] empty.tsv]
} -returnCodes error -match glob -result {table: */empty.tsv is empty}

test char-header-only {a header without rows is refused} -body {
    nantic::table::read [fixture header_only]
} -returnCodes error -match glob -result {table: */header_only.tsv has a header but no rows}

test char-over-limit {a table one byte over 409600 bytes is refused before it is read} -body {
    set path [padded [nantic::table::path sky130 nfet_01v8 tt_27] 409601 \
        [file join [tcltest::temporaryDirectory] over.tsv]]
    nantic::table::read $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {table: */over.tsv has 409601 bytes, over the limit of 409600}

test char-at-limit {a table of exactly 409600 bytes reads, with the values of the original} -body {
    set path [padded [nantic::table::path sky130 nfet_01v8 tt_27] 409600 \
        [file join [tcltest::temporaryDirectory] at.tsv]]
    set grown [nantic::table::read $path]
    set original [table sky130 nfet_01v8 tt_27]
    set same 1
    foreach column {id_w gm_id gm_ro cgg_w cdd_w} {
        foreach a [dict get $grown columns $column] b [dict get $original columns $column] {
            if {$a eq "nan" ? $b ne "nan" : $a != $b} {
                set same 0
            }
        }
    }
    list [file size $path] $same [expr {[dict get $grown axes] eq [dict get $original axes]}]
} -cleanup {
    file delete $path
} -result {409600 1 1}

test char-short-row {a row with a field missing is refused} -body {
    nantic::table::read [fixture short_row]
} -returnCodes error -match glob -result {table: */short_row.tsv line 16 has 8 fields, not 9: '.15	.575	.005	0	*'}

test char-text-gm-id {text in gm_id, where nan is allowed, is refused} -body {
    nantic::table::read [fixture text_gm_id]
} -returnCodes error -match glob -result {table: */text_gm_id.tsv line 16 column gm_id is '1.2.3', not a number}

test char-inf-cgg-w {inf in cgg_w is refused} -body {
    nantic::table::read [fixture inf_cgg_w]
} -returnCodes error -match glob -result {table: */inf_cgg_w.tsv line 16 column cgg_w is 'inf', not a number}

test char-nan-id-w {nan in id_w, which is always defined, is refused} -body {
    nantic::table::read [fixture nan_id_w]
} -returnCodes error -match glob -result {table: */nan_id_w.tsv line 16 has nan in column id_w, which is always defined}

test char-no-kit {a table without its kit key is refused} -body {
    nantic::table::read [fixture no_kit]
} -returnCodes error -match glob -result {table: */no_kit.tsv has no header key 'kit'}

test char-no-units {a table without its units key is refused} -body {
    nantic::table::read [fixture no_units]
} -returnCodes error -match glob -result {table: */no_units.tsv has no header key 'units'}

test char-unit-id-w {id_w in another unit is refused} -body {
    nantic::table::read [fixture unit_id_w]
} -returnCodes error -match glob -result {table: */unit_id_w.tsv gives column id_w in 'uA/um', not in A/m}

test char-columns {columns in another order are refused} -body {
    nantic::table::read [fixture columns]
} -returnCodes error -match glob -result {table: */columns.tsv header columns is 'l vgs vds vsb id_w gm_ro gm_id cgg_w cdd_w', not 'l vgs vds vsb id_w gm_id gm_ro cgg_w cdd_w'}

test char-width {another width is refused} -body {
    nantic::table::read [fixture width]
} -returnCodes error -match glob -result {table: */width.tsv header width is '10 um', not '5 um'}

test char-polarity {a polarity that is not the device's is refused} -body {
    nantic::table::read [fixture polarity]
} -returnCodes error -match glob -result {table: */polarity.tsv header polarity is 'pMOS, *', not 'nMOS, *'}

test char-header-nokit {an unknown kit in the header gives the kit's error} -body {
    nantic::table::read [fixture nokit]
} -returnCodes error -result {unknown kit 'nokit': known kits are sky130 and ihp-sg13g2}

test char-header-device {an unknown device in the header is refused} -body {
    nantic::table::read [fixture device]
} -returnCodes error -result {unknown device 'nfet_99' for kit sky130: known devices are nfet_01v8, pfet_01v8}

test char-header-corner {an unknown corner in the header is refused} -body {
    nantic::table::read [fixture corner]
} -returnCodes error -match glob -result {unknown corner 'tt_99': known corners are tt_n40, tt_27, *}

test char-extra-key {a header key that nantic/char.tcl does not write is refused} -body {
    nantic::table::read [fixture extra_key]
} -returnCodes error -match glob -result {table: */extra_key.tsv has the header key 'bias', which nantic/char.tcl does not write}

test char-twice-key {a header key given twice is refused} -body {
    nantic::table::read [fixture twice_key]
} -returnCodes error -match glob -result {table: */twice_key.tsv gives the header key 'corner' twice}

test char-header-line {a garbled header line is refused} -body {
    nantic::table::read [fixture header_line]
} -returnCodes error -match glob -result "table: */header_line.tsv line 4 is not a header line '# key<tab>value': '#note\tnone'"

test char-missing-row {a grid with a point left out is refused} -body {
    nantic::table::read [fixture missing_row]
} -returnCodes error -match glob -result {table: */missing_row.tsv has no row for l = 0.15, vgs = 0.575, vds = 0.005, vsb = 0.0 (35 of the 36 grid points)}

test char-twice-row {a grid with one point twice and one missing is refused} -body {
    nantic::table::read [fixture twice_row]
} -returnCodes error -match glob -result {table: */twice_row.tsv gives the point l = .15, vgs = .6, vds = .005, vsb = 0 twice, on lines 16 and 17}

test char-one-vsb {an axis with a single value is refused} -body {
    nantic::table::read [fixture one_vsb]
} -returnCodes error -match glob -result {table: */one_vsb.tsv has the single vsb value 0, and interpolation needs two}

test char-negative-vds {a negative drain voltage is refused} -body {
    nantic::table::read [fixture negative_vds]
} -returnCodes error -match glob -result {table: */negative_vds.tsv has vds = -.005, below the axis range}

# Paths and the committed tables
test char-path {paths follow the kit's build folder} -body {
    list [file tail [file dirname [nantic::table::path sky130 pfet_01v8 ss_n40]]] \
        [file tail [nantic::table::path sky130 pfet_01v8 ss_n40]] \
        [file tail [file dirname [nantic::table::path ihp-sg13g2 sg13_lv_nmos ff_125]]] \
        [file tail [nantic::table::path ihp-sg13g2 sg13_lv_nmos ff_125]]
} -result {sky130 pfet_01v8_ss_n40.tsv sg13g2 sg13_lv_nmos_ff_125.tsv}

test char-path-nokit {an unknown kit gives the kit's error} -body {
    nantic::table::path nokit nfet_01v8 tt_27
} -returnCodes error -result {unknown kit 'nokit': known kits are sky130 and ihp-sg13g2}

test char-path-device {a device of the other kit is refused} -body {
    nantic::table::path ihp-sg13g2 nfet_01v8 tt_27
} -returnCodes error -result {unknown device 'nfet_01v8' for kit ihp-sg13g2: known devices are sg13_lv_nmos, sg13_lv_pmos}

test char-path-corner {an unknown corner is refused} -body {
    nantic::table::path sky130 nfet_01v8 tt_25
} -returnCodes error -match glob -result {unknown corner 'tt_25': known corners are *}

test char-all-tables {all 36 committed tables read, on the grid nantic/char.tcl sweeps} -body {
    set wrong {}
    set count 0
    foreach kit [nantic::kit::names] {
        set grid [nantic::char::grid $kit]
        foreach device [nantic::char::devices $kit] {
            foreach corner [nantic::char::corners] {
                set table [table $kit $device $corner]
                incr count
                foreach axis {l vgs vds vsb} {
                    set want [lmap value [dict get $grid $axis] {expr {double($value)}}]
                    if {[dict get $table axes $axis] ne $want} {
                        lappend wrong "$device $corner $axis"
                    }
                }
            }
        }
    }
    list $count $wrong
} -result {36 {}}

# Lookups
test char-grid-points {every row comes back exactly at its grid point, and nan as an error} -body {
    set wrong 0
    set checked 0
    set refused 0
    foreach {kit device} {sky130 nfet_01v8 ihp-sg13g2 sg13_lv_pmos} {
        set table [table $kit $device tt_27]
        foreach row [rows_of [nantic::table::path $kit $device tt_27]] {
            lassign $row l vgs vds vsb
            foreach column {id_w gm_id gm_ro cgg_w cdd_w} value [lrange $row 4 end] {
                if {$value eq "nan"} {
                    if {[catch {look $table $column $l $vgs $vds $vsb}]} {
                        incr refused
                    } else {
                        incr wrong
                    }
                    continue
                }
                incr checked
                if {abs([look $table $column $l $vgs $vds $vsb] - $value) > 1e-12 * abs($value)} {
                    incr wrong
                }
            }
        }
    }
    list $checked $refused $wrong
} -result {55330 1910 0}

test char-vgs-logarithmic {between VGS points id_w goes in its logarithm, the others linearly} -body {
    set table [nantic::table::read [fixture small]]
    set id [look $table id_w 0.15 0.5875 0.01 0]
    set gm_id [look $table gm_id 0.15 0.5875 0.01 0]
    list [expr {abs($id / sqrt(0.028369 * 0.049301) - 1) < 1e-12}] \
        [expr {abs($gm_id - (22.486 + 21.713) / 2) < 1e-12}]
} -result {1 1}

test char-vgs-linear-at-zero {id_w goes linearly where a neighbour is not positive} -body {
    set table [table ihp-sg13g2 sg13_lv_pmos ss_n40]
    set zero [look [nantic::table::read [fixture small]] id_w 0.15 0.5875 0 0]
    # 4.5567e-10 at VGS = 0 and -6.4204e-10 at 25 mV
    set negative [look $table id_w 0.13 0.0125 0.005 0.2]
    list $zero [expr {abs($negative - (4.5567e-10 - 6.4204e-10) / 2) < 1e-22}]
} -result {0.0 1}

test char-multilinear {lengths, drain and body voltages mix linearly} -body {
    set table [nantic::table::read [fixture small]]
    set value [look $table cgg_w 0.325 0.6 0.0075 0.1]
    set corners [expr {(1.1692e-9 + 1.1657e-9 + 1.1103e-9 + 1.1062e-9
        + 3.146e-9 + 3.1362e-9 + 2.8942e-9 + 2.8816e-9) / 8}]
    expr {abs($value / $corners - 1) < 1e-12}
} -result 1

test char-cold-degeneration {a 30 mV drop at ss_n40 lies between the 20 mV and 35 mV rows} -body {
    set table [table sky130 nfet_01v8 ss_n40]
    set results {}
    foreach column {id_w gm_id gm_ro} {
        set low [look $table $column 0.15 1.8 0.02 0]
        set high [look $table $column 0.15 1.8 0.035 0]
        set middle [look $table $column 0.15 1.8 0.03 0]
        lappend results [expr {min($low, $high) < $middle && $middle < max($low, $high)}]
    }
    lappend results [expr {[look $table id_w 0.15 1.8 0.02 0] < [look $table id_w 0.15 1.8 0.035 0]}]
} -result {1 1 1 1}

test char-nan-neighbour {gm_id and gm_ro below 5 mV are refused, id_w is not} -body {
    set table [table sky130 nfet_01v8 tt_27]
    set messages [lmap column {gm_id gm_ro} {
        catch {look $table $column 0.5 0.9 0.003 0} message
        set message
    }]
    list {*}$messages [expr {[look $table id_w 0.5 0.9 0.003 0] > 0}]
} -match glob -result {{table: gm_id is undefined (nan) at a neighbour of l = 0.5, vgs = 0.9, vds = 0.003, vsb = 0, on the VDS = 0.0 row of *} {table: gm_ro is undefined (nan) *} 1}

test char-outside {a point outside any axis is refused with the axis and its range} -body {
    set table [table ihp-sg13g2 sg13_lv_nmos tt_27]
    lmap point {
        {0.12 0.6 0.6 0} {2.01 0.6 0.6 0} {0.5 -0.01 0.6 0} {0.5 1.21 0.6 0}
        {0.5 0.6 -0.001 0} {0.5 0.6 1.3 0} {0.5 0.6 0.6 -0.1} {0.5 0.6 0.6 0.25}
    } {
        catch {look $table id_w {*}$point} message
        regsub { of /.*$} $message {} message
        set message
    }
} -result {{table: l = 0.12 um is outside the range 0.13 .. 2.0 um} {table: l = 2.01 um is outside the range 0.13 .. 2.0 um} {table: vgs = -0.01 V is outside the range 0.0 .. 1.2 V} {table: vgs = 1.21 V is outside the range 0.0 .. 1.2 V} {table: vds = -0.001 V is outside the range 0.0 .. 1.2 V} {table: vds = 1.3 V is outside the range 0.0 .. 1.2 V} {table: vsb = -0.1 V is outside the range 0.0 .. 0.2 V} {table: vsb = 0.25 V is outside the range 0.0 .. 0.2 V}}

test char-edges {the corners of the table are inside} -body {
    set table [table ihp-sg13g2 sg13_lv_nmos tt_27]
    list [expr {[look $table id_w 0.13 1.2 1.2 0.2] > 0}] [expr {[look $table cgg_w 2 0 0 0] > 0}]
} -result {1 1}

test char-lookup-arguments {unknown columns and garbled arguments are refused} -body {
    set table [nantic::table::read [fixture small]]
    lmap arguments {
        {gm_over_id l 0.2 vgs 0.6 vds 0.01 vsb 0}
        {vgs l 0.2 vgs 0.6 vds 0.01 vsb 0}
        {id_w l 0.2 vgs 0.6 vds 0.01}
        {id_w l 0.2 vgs 0.6 vds 0.01 vsb 0 vsb 0}
        {id_w l 0.2 vgs 0.6 vds 0.01 vbs 0}
        {id_w l 0.2 vgs nan vds 0.01 vsb 0}
        {id_w l 0.2 vgs 0.6 vds 0.01 vsb}
    } {
        catch {nantic::table::lookup $table {*}$arguments} message
        set message
    }
} -result {{table: unknown column 'gm_over_id': the columns are id_w, gm_id, gm_ro, cgg_w, cdd_w} {table: unknown column 'vgs': the columns are id_w, gm_id, gm_ro, cgg_w, cdd_w} {table: lookup needs vsb} {table: lookup gives vsb twice} {table: lookup takes l, vgs, vds, vsb, not 'vbs'} {table: lookup vgs must be a finite number, got 'nan'} {table: lookup takes name value pairs, got 'l 0.2 vgs 0.6 vds 0.01 vsb'}}

# Inverse lookups
test char-vgs-for-round-trip {vgs to gm_id or id_w and back lands within 1 mV} -body {
    set worst 0.0
    set count 0
    foreach {kit device corner l vds vsb} {
        sky130 nfet_01v8 tt_27 0.7 0.7 0
        sky130 pfet_01v8 tt_27 0.5 0.9 0.2
        ihp-sg13g2 sg13_lv_nmos ff_125 1.5 0.04 0.1
        ihp-sg13g2 sg13_lv_pmos tt_27 0.13 1.2 0
    } {
        set table [table $kit $device $corner]
        set top [lindex [dict get $table axes vgs] end]
        foreach fraction {0.45 0.5125 0.6 0.77 0.9 1.0} {
            set vgs [expr {$fraction * $top}]
            foreach column {gm_id id_w} {
                set value [nantic::table::lookup $table $column l $l vgs $vgs vds $vds vsb $vsb]
                set back [nantic::table::vgs_for $table $column $value l $l vds $vds vsb $vsb]
                set worst [expr {max($worst, abs($back - $vgs))}]
                incr count
            }
        }
    }
    list $count [expr {$worst < 1e-3}]
} -result {48 1}

test char-vgs-for-vds-zero {vgs_for refuses VDS = 0} -body {
    nantic::table::vgs_for [table sky130 nfet_01v8 tt_27] id_w 1 l 0.5 vds 0 vsb 0
} -returnCodes error -result {table: vgs_for needs VDS above 0, as the VDS = 0 row carries no current}

test char-vgs-for-range {values beyond either end of the reach are refused, and both ends solve} -body {
    set table [table sky130 nfet_01v8 tt_27]
    set gates [dict get $table axes vgs]
    set curve [lmap vgs $gates {look $table gm_id 0.5 $vgs 0.9 0}]
    set peak [tcl::mathfunc::max {*}$curve]
    set at_peak [lindex $gates [lsearch -exact $curve $peak]]
    set bottom [lindex $curve end]
    set currents [lmap vgs $gates {look $table id_w 0.5 $vgs 0.9 0}]
    set least [tcl::mathfunc::min {*}$currents]
    set at_least [lindex $gates [lsearch -exact $currents $least]]
    set high [lindex $currents end]
    set results {}
    foreach {column value} [list gm_id [expr {$peak * 1.001}] gm_id [expr {$bottom * 0.999}] \
            id_w [expr {$high * 1.001}] id_w [expr {$least * 0.999}]] {
        lappend results [catch {nantic::table::vgs_for $table $column $value l 0.5 vds 0.9 vsb 0} message]
        lappend results [string match "table: $column = * is outside the range * that the table reaches *" $message]
    }
    foreach {column value vgs} [list gm_id $peak $at_peak gm_id $bottom 1.8 id_w $least $at_least id_w $high 1.8] {
        lappend results [expr {abs([nantic::table::vgs_for $table $column $value l 0.5 vds 0.9 vsb 0] - $vgs) < 1e-3}]
    }
    set results
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test char-vgs-for-bump {a gm_id reached more than once gives the highest VGS} -body {
    # At this point gm_id peaks at 0.3 V, falls to 18.7 near 0.7 V, rises to
    # 20.4 near 0.95 V and falls again
    set table [table sky130 pfet_01v8 ss_n40]
    set value [look $table gm_id 0.15 0.81 0.3 0.2]
    set high [nantic::table::vgs_for $table gm_id $value l 0.15 vds 0.3 vsb 0.2]
    set strong [nantic::table::vgs_for $table gm_id 30 l 0.15 vds 0.3 vsb 0.2]
    list [expr {$high > 1.0 && $high < 1.05}] \
        [expr {abs([look $table gm_id 0.15 $high 0.3 0.2] / $value - 1) < 1e-4}] \
        [expr {$strong > 0.3 && $strong < 0.45}] \
        [expr {abs([look $table gm_id 0.15 $strong 0.3 0.2] / 30 - 1) < 1e-4}]
} -result {1 1 1 1}

test char-vgs-for-column {vgs_for solves only gm_id and id_w} -body {
    nantic::table::vgs_for [table sky130 nfet_01v8 tt_27] gm_ro 50 l 0.5 vds 0.9 vsb 0
} -returnCodes error -result {table: vgs_for solves for gm_id or id_w, not 'gm_ro'}

test char-vgs-for-nan {vgs_for on gm_id below 5 mV gives the nan error} -body {
    nantic::table::vgs_for [table sky130 nfet_01v8 tt_27] gm_id 10 l 0.5 vds 0.002 vsb 0
} -returnCodes error -match glob -result {table: gm_id is undefined (nan) *}

# Second simulation
#
# The table at an off-grid point against a direct operating point of ngspice.
# Each kit runs once and the result is kept for the check that the comparison
# has teeth.
set points {
    sky130 {nfet_01v8 tt_27 0.7 0.6125 0.7 0}
    ihp-sg13g2 {sg13_lv_nmos tt_27 0.7 0.5125 0.5 0}
}

proc simulated {kit} {
    global simulations points
    if {![info exists simulations($kit)]} {
        lassign [dict get $points $kit] device corner l vgs vds vsb
        set folder [file join [tcltest::temporaryDirectory] point_$kit]
        set simulations($kit) [nantic::char::point $kit $device $corner $l $vgs $vds $vsb $folder]
    }
    return $simulations($kit)
}

# Relative errors of the table against the simulation, and whether all are within 3 %
proc compare {kit table} {
    global points
    lassign [dict get $points $kit] device corner l vgs vds vsb
    set simulation [simulated $kit]
    set errors [dict create]
    set within 1
    foreach column {id_w gm_id cgg_w} {
        set expected [dict get $simulation $column]
        set error [expr {[look $table $column $l $vgs $vds $vsb] / $expected - 1}]
        dict set errors $column $error
        if {!(abs($error) <= 0.03)} {
            set within 0
        }
    }
    return [list $within $errors]
}

proc scaled {table factor} {
    dict set table columns id_w [lmap value [dict get $table columns id_w] {expr {$value * $factor}}]
    return $table
}

foreach kit {sky130 ihp-sg13g2} {
    test char-second-simulation-$kit "the $kit table agrees with ngspice within 3 % off the grid" -body {
        lassign [dict get $points $kit] device corner
        lassign [compare $kit [table $kit $device $corner]] within errors
        puts "second simulation $kit $device $corner [lrange [dict get $points $kit] 2 end]:\
            [join [lmap {column error} $errors {format "%s %+.2f %%" $column [expr {100 * $error}]}] {, }]"
        set within
    } -result 1

    test char-second-simulation-teeth-$kit "id_w in the wrong unit fails the $kit comparison" -body {
        lassign [dict get $points $kit] device corner
        set table [table $kit $device $corner]
        lmap factor {1e6 0.5} {
            lindex [compare $kit [scaled $table $factor]] 0
        }
    } -result {0 0}
}

# Between the tabulated lengths the pfet current bends more than linear
# interpolation in L follows, which the sizer avoids by sizing on the grid.
test char-second-simulation-pfet-between-lengths {sky130 pfet_01v8 at L = 0.7 um agrees with ngspice within 3 %} -body {
    set folder [file join [tcltest::temporaryDirectory] point_pfet]
    set simulation [nantic::char::point sky130 pfet_01v8 tt_27 0.7 0.8 0.9 0 $folder]
    set table [table sky130 pfet_01v8 tt_27]
    set error [expr {[look $table id_w 0.7 0.8 0.9 0] / [dict get $simulation id_w] - 1}]
    puts "second simulation sky130 pfet_01v8 tt_27 0.7 0.8 0.9 0: id_w [format %+.1f [expr {100 * $error}]] %"
    file delete -force $folder
    expr {abs($error) <= 0.03}
} -result 1

# SG13G2 steps VGS by 50 mV above VDD/2, and holds L = 0.7 um between 0.5 and 1
test char-second-simulation-sg13g2-coarse {sg13_lv_pmos between lengths and coarse VGS steps agrees with ngspice within 3 %} -body {
    set folder [file join [tcltest::temporaryDirectory] point_coarse]
    set simulation [nantic::char::point ihp-sg13g2 sg13_lv_pmos tt_27 0.85 0.925 0.6 0 $folder]
    set table [table ihp-sg13g2 sg13_lv_pmos tt_27]
    set errors {}
    foreach column {id_w gm_id cgg_w} {
        lappend errors [expr {[look $table $column 0.85 0.925 0.6 0] / [dict get $simulation $column] - 1}]
    }
    puts "second simulation ihp-sg13g2 sg13_lv_pmos tt_27 0.85 0.925 0.6 0: [join [lmap column {id_w gm_id cgg_w} error $errors {format "%s %+.2f %%" $column [expr {100 * $error}]}] {, }]"
    file delete -force $folder
    expr {max(abs([lindex $errors 0]), abs([lindex $errors 1]), abs([lindex $errors 2])) <= 0.03}
} -result 1

test char-sizes {every committed table stays under 400 kB and all of them under 12 MB} -body {
    set total 0
    set over {}
    foreach path [glob -directory [file join $root tests cases char] */*.tsv] {
        set size [file size $path]
        incr total $size
        if {$size > 409600} {
            lappend over [file tail $path]
        }
    }
    list [llength [glob -directory [file join $root tests cases char] */*.tsv]] $over [expr {$total <= 12000000}]
} -result {36 {} 1}

foreach kit [dict keys $points] {
    file delete -force [file join [tcltest::temporaryDirectory] point_$kit]
}
cleanupTests
file delete -force $scratch
