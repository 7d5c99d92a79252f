# Datasheet of the amplifier from a sign-off run:
# tclsh tools/datasheet.tcl KIT RUN_FOLDER RUN_NAME OUTPUT.md
#
# Writes the datasheet with every row at every corner and its margin, the
# summary of make mc (build/mc/BUILD/summary.md) with the Pelgrom check of
# make pelgrom (build/mc/BUILD/pelgrom.md), the open items of
# signoff/pending and the missed stretch rows, and plots (made with
# gnuplot into the datasheet's folder) of the unity-gain frequency and the
# current against corner and code, and of the Monte Carlo histogram.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root tools corner_table.tcl]

proc read_text {path} {
    if {![file isfile $path]} {
        error "datasheet: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Eight-code sweep of the ac bench at one corner: code -> {ugf idd}, with ugf
# "none" for a code whose loop gain never crosses 0 dB and "above" or "below"
# for one that crosses outside the band of the sweep
proc sweep {folder corner} {
    set log [file join $folder spec ac $corner command.log]
    set text [read_text $log]
    set codes [dict create]
    foreach line [regexp -all -inline -line {^code \d+: .*$} $text] {
        if {[regexp {^code (\d+): ugf (\S+) MHz, idd (\S+) uA$} $line -> code ugf idd]} {
            dict set codes $code [list $ugf $idd]
        } elseif {[regexp {^code (\d+): ugf (above|below) \S+ MHz, idd (\S+) uA$} $line -> code bound idd]} {
            dict set codes $code [list $bound $idd]
        } elseif {[regexp {^code (\d+): no crossing, idd (\S+) uA$} $line -> code idd]} {
            dict set codes $code [list none $idd]
        } else {
            error "datasheet: garbled sweep line in $log: '$line'"
        }
    }
    if {[dict size $codes] != 8} {
        error "datasheet: the ac log of $corner holds [dict size $codes] codes, not 8"
    }
    return $codes
}

# Values of one row in values.csv, in the order of the file
proc row_values {folder name} {
    set lines [split [string trim [read_text [file join $folder spec values.csv]]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: [file join $folder spec values.csv] does not start with its header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] row where value
        if {$row ne $name} {
            continue
        }
        if {![string is double -strict $value]} {
            error "datasheet: garbled value of $name at $where: '$line'"
        }
        lappend values [list $where $value]
    }
    return $values
}

# Least and greatest of the Monte Carlo samples
proc mc_range {values} {
    if {[llength $values] == 0} {
        error "datasheet: the run has no mc_ugf samples"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# Sentence on the Monte Carlo samples of the sign-off, which values.csv holds
# as "CORNER sample N"
proc mismatch_summary {folder} {
    set samples [row_values $folder mc_ugf]
    set values [lmap pair $samples {lindex $pair 1}]
    lassign [mc_range $values] least greatest
    set corners [lsort -unique [lmap pair $samples {lindex [lindex $pair 0] 0}]]
    return "[llength $values] mismatch samples at [join $corners {, }], each trimmed by its own eight-code search: the unity-gain frequency ranges from $least to $greatest MHz."
}

# Stretch rows that miss at some corner, each with its worst value
# EXTRA gives the values of rows that values.csv leaves out: row -> {where value} pairs
proc stretch_misses {folder limits {extra {}}} {
    set rows [nantic::spec::limits $limits]
    set lines {}
    dict for {name row} $rows {
        if {![dict exists $row stretch] || [dict get $row stretch] ne "true"} {
            continue
        }
        set values [row_values $folder $name]
        if {[llength $values] == 0 && [dict exists $extra $name]} {
            set values [dict get $extra $name]
        }
        if {[llength $values] == 0} {
            error "datasheet: the run has no values of the stretch row $name"
        }
        set worst ""
        foreach pair $values {
            lassign $pair where value
            set margin [margin $row $value]
            if {$worst eq "" || $margin < [lindex $worst 2]} {
                set worst [list $where $value $margin]
            }
        }
        lassign $worst where value margin
        if {$margin < 0} {
            set bound [expr {[dict exists $row min] ? "at least [dict get $row min]" : "at most [dict get $row max]"}]
            lappend lines [format "stretch row %s, missed: %.4g %s against %s at %s, the worst of %d corners" \
                $name $value [dict get $row unit] $bound $where [llength $values]]
        }
    }
    return $lines
}

# GBW prediction at the tabulated corners, read from the ac logs: the sign-off
# leaves a row out of values.csv when some of its corners print no value, as
# the skewed corners do here
proc predictions {folder corners} {
    set found {}
    foreach corner $corners {
        set log [file join $folder spec ac $corner command.log]
        lappend found $corner [nantic::bench::parse [read_text $log] {trim_code trim_code_pred gbw_pred_err_pct}]
    }
    return $found
}

proc prediction_table {limits predictions} {
    set row [dict get [nantic::spec::limits $limits] gbw_prediction]
    set lines [list "| corner | code | code predicted | ac.gbw_pred_err_pct (%) | margin |" "|---|---|---|---|---|"]
    foreach {corner values} $predictions {
        set value [dict get $values gbw_pred_err_pct]
        lappend lines [format "| %s | %d | %d | %.4g | %+.1f %% |" $corner [dict get $values trim_code] \
            [dict get $values trim_code_pred] $value [margin $row $value]]
    }
    return [join $lines \n]
}

# Pelgrom check that make pelgrom wrote beside the samples of make mc
proc pelgrom {folder build} {
    set path [file join $folder pelgrom.md]
    if {![file isfile $path]} {
        error "datasheet: $path does not exist (make pelgrom PELGROM_BUILD=$build)"
    }
    return [string trim [read_text $path]]
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    exec gnuplot << $script
}

proc datasheet {kit folder run output} {
    global root
    set build [dict get [nantic::kit::get $kit] build]
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set limits [file join $root signoff invamp_$build.limits.toml]
    set rows [nantic::spec::limits $limits]
    set plots [file dirname [file normalize $output]]
    set data [file join $root build datasheet $build]
    file mkdir $data $plots
    set corners [nantic::char::corners]

    # sweeps against code, one curve a corner; '?' marks a code without a measured crossing
    foreach corner $corners {
        set lines {}
        dict for {code pair} [sweep $folder $corner] {
            lassign $pair ugf idd
            lappend lines "$code [expr {[string is double -strict $ugf] ? $ugf : "?"}] $idd"
        }
        write_text [file join $data sweep_$corner.dat] [join $lines \n]\n
    }
    foreach {figure column unit row key name} {ugf 2 MHz ugf min ugf_code current 3 uA supply_current max idd_code} {
        set limit [dict get $rows $row $key]
        set curves [lmap corner $corners {
            format {"%s" using 1:%d with linespoints title "%s"} \
                [file join $data sweep_$corner.dat] $column [string map {_ " "} $corner]
        }]
        gnuplot "set terminal pngcairo size 640,400 font ',9'
set output '[file join $plots ${build}_$name.png]'
set datafile missing '?'
set xlabel 'trim code'
set ylabel '$figure ($unit)'
set key outside right
set grid
plot [join $curves {, }], $limit with lines dashtype 2 lc rgb 'black' title 'limit'
"
    }

    # Monte Carlo histogram
    set values [lmap pair [row_values $folder mc_ugf] {lindex $pair 1}]
    write_text [file join $data mc.dat] [join $values \n]\n
    gnuplot "set terminal pngcairo size 640,400 font ',9'
set output '[file join $plots ${build}_mc.png]'
set xlabel 'ugf after trim (MHz)'
set ylabel 'samples'
set grid
set style fill solid 0.5
set boxwidth 0.9
binwidth = 1.0
bin(x) = binwidth * floor(x / binwidth) + binwidth / 2
plot '[file join $data mc.dat]' using (bin(\$1)):(1.0) smooth frequency with boxes notitle
"

    set main [corner_table $folder $limits {dc_gain ugf phase_margin supply_current}]
    set others [corner_table $folder $limits {settling psrr}]
    set predicted [predictions $folder [nantic::char::corners]]
    set predictions [prediction_table $limits $predicted]
    set extra [dict create gbw_prediction [lmap {corner figures} $predicted {list $corner [dict get $figures gbw_pred_err_pct]}]]
    set own [file join $root signoff invamp_$build.toml]
    set middle [corner_table $folder $own {ugf_mid_temperature supply_current_mid_temperature} "*_27 temp=*"]
    set monte_carlo [read_text [file join $root build mc $build summary.md]]
    set pelgrom [pelgrom [file join $root build mc $build] $build]
    set pending [lsearch -all -inline -glob [split [read_text [file join $root signoff pending]] \n] invamp_$build:*]
    set open [concat [lmap row $pending {format "- %s" $row}] \
        [lmap line [stretch_misses $folder $limits $extra] {format "- %s" $line}]]
    set text "# invamp on $kit: datasheet

Generated by tools/datasheet.tcl from $run. Every figure is simulated on the extracted netlist. The code is the trim code that the ac bench chose at the corner by simulating all eight, and a margin is the distance to the limit as a share of the limit. A die must run at the code of its own temperature and supply, so the codes here are not one code per die. Every row is judged at $vdd V only, and no supply tolerance is claimed.

## Rows at every corner

$main

The settling and supply rejection rows (psrr is a stretch row, which gates nothing):

$others

The error of the sizer's predicted GBW (gbw_prediction, a stretch row) at the corners of the gm/ID tables; the skewed corners have no tables and no prediction:

$predictions

The settling time runs from the 50 % point of the integrating edge to the last exit from a band of 0.1 % of the output step, and that step is taken from the reset level (the trip point) to the value at the end of a held integrating phase of $::nantic::settle::hold_ns ns. It is about twice the state increment of the frame, because in reset OUT sits at the trip point. doc/invamp.md gives a hand calculation on SKY130 at ss_n40.

At 0 C and 75 C, one corner per process (the corners of a process differ only in temperature there):

$middle

## Mismatch in the sign-off

[mismatch_summary $folder]

!\[Monte Carlo histogram\](${build}_mc.png)

## Monte Carlo at the tightest corners

$monte_carlo

$pelgrom

## Against code

!\[ugf against code\](${build}_ugf_code.png)

!\[current against code\](${build}_idd_code.png)

## Open items

[expr {[llength $open] ? [join $open \n] : "None."}]
"
    write_text $output $text
    return $output
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/datasheet.tcl KIT RUN_FOLDER RUN_NAME OUTPUT.md"
        exit 2
    }
    if {[catch {puts [datasheet {*}$argv]} message]} {
        puts stderr $message
        exit 1
    }
}
