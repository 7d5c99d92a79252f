# Datasheet of the amplifier from a sign-off run:
# tclsh tools/datasheet.tcl KIT RUN_FOLDER RUN_NAME OUTPUT.md
#
# Writes the datasheet with every row at every corner and its margin, the open
# items of signoff/pending, and plots (made with gnuplot into the datasheet's
# folder) of the unity-gain frequency and the current against corner and code,
# and of the Monte Carlo histogram.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require nantic
source [file join $root tools corner_table.tcl]

lassign $argv kit folder run output
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh tools/datasheet.tcl KIT RUN_FOLDER RUN_NAME OUTPUT.md"
    exit 2
}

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

# Eight-code sweep of the ac bench at one corner: code -> {ugf idd}
proc sweep {folder corner} {
    set text [read_text [file join $folder spec ac $corner command.log]]
    set codes [dict create]
    foreach {line code ugf idd} [regexp -all -inline -line {^code (\d+): ugf (\S+) MHz, idd (\S+) uA$} $text] {
        dict set codes $code [list $ugf $idd]
    }
    if {[dict size $codes] != 8} {
        error "datasheet: the ac log of $corner holds [dict size $codes] codes, not 8"
    }
    return $codes
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed (apt-get install gnuplot-nox)"
    }
    exec gnuplot << $script
}

if {[catch {
    set build [dict get [nantic::kit::get $kit] build]
    set limits [file join $root signoff invamp_$build.limits.toml]
    set plots [file dirname [file normalize $output]]
    set data [file join $root build datasheet $build]
    file mkdir $data $plots
    set corners [nantic::char::corners]

    # sweeps against code, one curve a corner
    foreach corner $corners {
        set lines {}
        dict for {code pair} [sweep $folder $corner] {
            lappend lines "$code [join $pair]"
        }
        write_text [file join $data sweep_$corner.dat] [join $lines \n]\n
    }
    foreach {figure column unit limit name} {ugf 2 MHz 25.6 ugf_code current 3 uA 60 idd_code} {
        set curves [lmap corner $corners {
            format {"%s" using 1:%d with linespoints title "%s"} \
                [file join $data sweep_$corner.dat] $column [string map {_ " "} $corner]
        }]
        gnuplot "set terminal pngcairo size 640,400 font ',9'
set output '[file join $plots ${build}_$name.png]'
set xlabel 'trim code'
set ylabel '$figure ($unit)'
set key outside right
set grid
plot [join $curves {, }], $limit with lines dashtype 2 lc rgb 'black' title 'limit'
"
    }

    # Monte Carlo histogram
    set values {}
    foreach line [lrange [split [string trim [read_text [file join $folder spec values.csv]]] \n] 1 end] {
        lassign [split $line ,] row where value
        if {$row eq "mc_ugf"} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "datasheet: the run has no mc_ugf samples"
    }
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
    set others [corner_table $folder $limits {settling psrr gbw_prediction}]
    set own [file join $root signoff invamp_$build.toml]
    set middle [corner_table $folder $own {ugf_mid_temperature supply_current_mid_temperature} "*_27 temp=*"]
    set values [lsort -real $values]
    set pending [lsearch -all -inline -glob [split [read_text [file join $root signoff pending]] \n] invamp_$build:*]
    set text "# invamp on $kit: datasheet

Written by tools/datasheet.tcl from $run. Every figure is simulated on the extracted netlist. The code is the trim code that the ac bench chose at the corner by simulating all eight, and a margin is the distance to the limit as a share of the limit.

## Rows at every corner

$main

The settling, supply rejection and GBW prediction rows (psrr and gbw_prediction are stretch rows, which gate nothing):

$others

At 0 C and 75 C (the other corners of a process give the same figures):

$middle

## Mismatch

[llength $values] mismatch samples at tt_27, each trimmed by its own eight-code search: the unity-gain frequency ranges from [lindex $values 0] to [lindex $values end] MHz.

!\[Monte Carlo histogram\](${build}_mc.png)

## Against code

!\[ugf against code\](${build}_ugf_code.png)

!\[current against code\](${build}_idd_code.png)

## Open items

[expr {[llength $pending] ? [join [lmap row $pending {format "- %s" $row}] \n] : "None."}]
"
    write_text $output $text
} message]} {
    puts stderr $message
    exit 1
}
puts $output
