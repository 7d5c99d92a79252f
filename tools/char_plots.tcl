# Designer plots of the gm/ID tables: tclsh tools/char_plots.tcl ?TABLE_FOLDER? ?WORK_FOLDER? ?PNG_FOLDER?

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

set plot_length_um 0.5
set plot_corners {tt_27 ss_n40 ff_125}
set plot_colours {tt_27 #1f5fa8 ss_n40 #2b8a3e ff_125 #c0392b}
set png_limit_bytes 61440
set kits {sky130 ihp-sg13g2}

proc corner_label {corner} {
    lassign [nantic::char::parse_corner $corner] process temperature
    return "$process $temperature °C"
}

proc read_table {path kit device corner} {
    if {![file isfile $path]} {
        error "char plots: table $path does not exist"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [dict create]
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[string index $line 0] eq "#"} {
            set fields [split [string range $line 2 end] \t]
            dict set header [lindex $fields 0] [lrange $fields 1 end]
            continue
        }
        lappend rows [list $number [split $line \t]]
    }

    foreach {key value} [list kit $kit device $device corner $corner columns $nantic::char::columns] {
        if {![dict exists $header $key] || [dict get $header $key] ne $value} {
            error "char plots: $path does not have the header line '# $key' with '$value'"
        }
    }
    if {[llength $rows] == 0} {
        error "char plots: $path has no rows"
    }
    set width [llength $nantic::char::columns]
    foreach row $rows {
        lassign $row number fields
        if {[llength $fields] != $width} {
            error "char plots: line $number of $path has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {$field ne "nan" && ![string is double -strict $field]} {
                error "char plots: line $number of $path holds '$field', which is not a number"
            }
        }
    }
    return [lmap row $rows {lindex $row 1}]
}

# Rows at one length, drain voltage and VSB = 0, in rising VGS
proc select {rows path length vds} {
    set picked {}
    foreach row $rows {
        lassign $row l vgs drain vsb id_w gm_id gm_ro
        if {abs($l - $length) < 1e-9 && abs($drain - $vds) < 1e-9 && $vsb == 0} {
            lappend picked [list $vgs $id_w $gm_id $gm_ro]
        }
    }
    if {[llength $picked] < 2} {
        error "char plots: $path has [llength $picked] rows at L = $length um, VDS = $vds V, VSB = 0"
    }
    return [lsort -real -index 0 $picked]
}

# Rows from the gm/ID peak up in VGS. Below it the drain current settles on the
# drain junction current of about 10 fA, gm/ID falls again and gm*ro against gm/ID
# would fold back over the curve.
proc above_peak {rows} {
    set peak 0
    set best -Inf
    set index 0
    foreach row $rows {
        set gm_id [lindex $row 2]
        if {$gm_id ne "nan" && $gm_id > $best} {
            set best $gm_id
            set peak $index
        }
        incr index
    }
    return [lrange $rows $peak end]
}

proc write_data {path source rows} {
    set text "# vgs\tid_w\tgm_id\tgm_ro from $source\n"
    foreach row $rows {
        append text [join $row \t] \n
    }
    write_file $path $text
}

proc write_file {path text} {
    set channel [open $path w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
}

proc plot {title xlabel ylabel logx key series png} {
    global plot_colours
    set lines [list \
        "set output '$png'" \
        "set key $key" \
        "set title \"$title\" noenhanced" \
        "set xlabel \"$xlabel\"" \
        "set ylabel \"$ylabel\"" \
        [expr {$logx ? "set logscale x" : "unset logscale x"}] \
        "set format x [expr {$logx ? {"10^{%L}"} : {"%g"}}]"]
    set parts {}
    foreach {corner data columns} $series {
        lappend parts "'$data' using $columns with linespoints ls 1 lc rgb '[dict get $plot_colours $corner]' title '[corner_label $corner]'"
    }
    lappend lines "plot [join $parts ", \\\n     "]"
    return [join $lines \n]
}

proc main {tables work pngs} {
    global kits plot_length_um plot_corners png_limit_bytes
    if {[auto_execok gnuplot] eq ""} {
        error "char plots: gnuplot is not on PATH"
    }
    file mkdir $work $pngs
    set work [file normalize $work]
    set pngs [file normalize $pngs]

    # Data files
    set script [list \
        "set encoding utf8" \
        "set terminal pngcairo size 640,440 font 'DejaVu Sans,10'" \
        "set grid" \
        "set style line 1 lw 1.5 pt 7 ps 0.4" \
        "set datafile missing 'nan'"]
    set outputs {}
    foreach kit $kits {
        set record [nantic::kit::get $kit]
        set build [dict get $record build]
        set vds [expr {[dict get $record vdd] / 2.0}]
        foreach device [nantic::char::devices $kit] {
            set series {}
            set peaks {}
            foreach corner $plot_corners {
                set path [file join $tables $build ${device}_$corner.tsv]
                set rows [select [read_table $path $kit $device $corner] $path $plot_length_um $vds]
                set data [file join $work ${device}_$corner.dat]
                set peak [file join $work ${device}_${corner}_peak.dat]
                write_data $data $path $rows
                write_data $peak $path [above_peak $rows]
                lappend series $corner $data
                lappend peaks $corner $peak
            }

            set bias "$kit $device, L = $plot_length_um µm, VDS = [format %g $vds] V, VSB = 0, W = $nantic::char::width_um µm"
            set png [file join $pngs ${device}_gm_id.png]
            lappend script "" [plot "gm/ID against ID/W\\n$bias" \
                "ID/W (A/m, equal to µA/µm)" "gm/ID (S/A)" 1 {top right} \
                [concat {*}[lmap {corner data} $series {list $corner $data 2:3}]] $png]
            lappend outputs $png
            set png [file join $pngs ${device}_gm_ro.png]
            lappend script "" [plot "gm·ro against gm/ID, VGS from the gm/ID peak up\\n$bias" \
                "gm/ID (S/A)" "gm·ro (V/V)" 0 {bottom right} \
                [concat {*}[lmap {corner data} $peaks {list $corner $data 3:4}]] $png]
            lappend outputs $png
        }
    }
    lappend script "unset output" ""
    set gnuplot [file join $work char_plots.gp]
    write_file $gnuplot [join $script \n]

    # Images
    foreach png $outputs {
        file delete $png
    }
    if {[catch {exec gnuplot $gnuplot 2>@1} message]} {
        error "char plots: gnuplot failed on $gnuplot: $message"
    }
    foreach png $outputs {
        if {![file isfile $png]} {
            error "char plots: gnuplot wrote no $png"
        }
        set size [file size $png]
        if {$size > $png_limit_bytes} {
            error "char plots: $png has $size bytes, over the limit of $png_limit_bytes"
        }
        puts "wrote $png ($size bytes)"
    }
}

if {[info script] eq $argv0} {
    if {[llength $argv] > 3} {
        puts stderr "usage: tclsh tools/char_plots.tcl ?TABLE_FOLDER? ?WORK_FOLDER? ?PNG_FOLDER?"
        exit 2
    }
    lassign $argv tables work pngs
    if {$tables eq ""} {set tables tests/cases/char}
    if {$work eq ""} {set work build/char-plots}
    if {$pngs eq ""} {set pngs doc/char}
    if {[catch {main $tables $work $pngs} message]} {
        puts stderr $message
        exit 1
    }
}
