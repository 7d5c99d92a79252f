# gm/ID characterisation

namespace eval ::nantic::char {
    namespace export devices corners grid deck run table write point
    variable devices {
        sky130 {nfet_01v8 n pfet_01v8 p}
        ihp-sg13g2 {sg13_lv_nmos n sg13_lv_pmos p}
    }
    variable processes {tt ff ss}
    variable temperatures {-40 27 125}
    variable width_um 5

    # Lengths and VGS steps per kit. SG13G2 carries 0.7 um for the input
    # devices and steps VGS by 50 mV above VDD/2, where the current is smooth
    # in ln(id_w), to keep all tables inside the size cap.
    variable grids {
        sky130 {lengths {0.15 0.5 1 2} fine_step 0.025 fine_to 1.8 coarse_step 0.025}
        ihp-sg13g2 {lengths {0.13 0.5 0.7 1 2} fine_step 0.025 fine_to 0.6 coarse_step 0.05}
    }
    variable vds_low {0 0.005 0.01 0.02 0.035 0.05 0.075}
    variable vds_fractions {0.15 0.3 0.5 0.75 1}
    variable vsb_values {0 0.2}
    variable step 0.002
    variable frequency 1e6
    variable columns {l vgs vds vsb id_w gm_id gm_ro cgg_w cdd_w}
    variable units {um V V V A/m S/A V/V F/m F/m}
    variable limit_bytes 409600
}

# Devices, corners and grid
proc ::nantic::char::devices {kit} {
    variable devices
    nantic::kit::get $kit
    return [dict keys [dict get $devices $kit]]
}

proc ::nantic::char::corners {} {
    variable processes
    variable temperatures
    set names {}
    foreach process $processes {
        foreach temperature $temperatures {
            lappend names [corner_name $process $temperature]
        }
    }
    return $names
}

proc ::nantic::char::corner_name {process temperature} {
    if {$temperature < 0} {
        return ${process}_n[expr {-$temperature}]
    }
    return ${process}_$temperature
}

proc ::nantic::char::parse_corner {corner} {
    if {$corner ni [corners]} {
        error "unknown corner '$corner': known corners are [join [corners] {, }]"
    }
    regexp {^([a-z]+)_(n?)(\d+)$} $corner -> process sign magnitude
    set temperature [expr {$sign eq "n" ? -$magnitude : $magnitude}]
    return [list $process $temperature]
}

proc ::nantic::char::device {kit name} {
    variable devices
    set record [nantic::kit::get $kit]
    set known [dict get $devices $kit]
    if {![dict exists $known $name]} {
        error "unknown device '$name' for kit $kit: known devices are [join [dict keys $known] {, }]"
    }
    set type [dict get $known $name]
    set model [dict get $record [expr {$type eq "n" ? "nmos" : "pmos"}]]
    if {![string match *$name $model]} {
        error "kit $kit names its ${type}MOS $model, which is not device $name"
    }

    # Operating-point variables, see the note at op_lines
    if {$kit eq "sky130"} {
        set prefix @m.xm1.m$model
        set gate {cgg cgso cgdo cgbo}
        set drain {cdd cgdo capbd}
    } else {
        set prefix @n.xm1.n$model
        set gate {cgg cgsol cgdol}
        set drain {cdd cgdol cjd}
    }
    return [dict create kit $kit name $name type $type model $model \
        prefix $prefix gate $gate drain $drain]
}

proc ::nantic::char::round {value digits} {
    return [expr {double([format %.${digits}f $value])}]
}

proc ::nantic::char::grid {kit} {
    variable grids
    variable vds_low
    variable vds_fractions
    variable vsb_values
    set record [nantic::kit::get $kit]
    set vdd [dict get $record vdd]
    set settings [dict get $grids $kit]
    set lengths [dict get $settings lengths]
    if {[lindex $lengths 0] != [dict get $record lmin_um]} {
        error "kit $kit: the grid starts at L = [lindex $lengths 0] um, not at the kit's least length [dict get $record lmin_um] um"
    }

    # The DC sweep runs at the fine step to VDD, and the table keeps the fine
    # steps up to fine_to and the coarse ones from there
    set fine_step [dict get $settings fine_step]
    set fine_to [dict get $settings fine_to]
    set coarse [expr {int(round([dict get $settings coarse_step] / $fine_step))}]
    set steps [expr {int(ceil($vdd / $fine_step - 1e-9))}]
    set sweep {}
    set vgs {}
    for {set index 0} {$index <= $steps} {incr index} {
        set value [round [expr {$vdd * $index / $steps}] 6]
        lappend sweep $value
        set beyond [expr {int(round(($value - $fine_to) / $fine_step))}]
        if {$value <= $fine_to + 1e-9 || $beyond % $coarse == 0} {
            lappend vgs $value
        }
    }
    if {[lindex $vgs end] != [lindex $sweep end]} {
        error "kit $kit: the coarse VGS steps do not end at VDD"
    }

    # Upper drain voltages on 50 mV steps
    set vds $vds_low
    foreach fraction $vds_fractions {
        lappend vds [round [expr {round($fraction * $vdd * 20) / 20.0}] 6]
    }
    set sorted [lsort -real -unique $vds]
    if {$sorted ne $vds} {
        error "kit $kit: drain voltages $vds do not rise"
    }
    return [dict create l $lengths vgs $vgs sweep $sweep vds $vds vsb $vsb_values vdd $vdd]
}

# Width of a table in um: the reference width unless one is given
proc ::nantic::char::width {given} {
    variable width_um
    if {$given eq ""} {
        return $width_um
    }
    nantic::kit::positive width $given
    return $given
}

# Deck
proc ::nantic::char::instance_line {kit device {width_um ""}} {
    set width_um [width $width_um]
    set record [nantic::kit::get $kit]
    set width [nantic::kit::size $record $width_um]
    if {[dict get $record length_unit] eq "si"} {
        set length "{length*1e-6}"
    } else {
        set length "{length}"
    }
    return "xm1 d g s b [dict get $device model] w=$width l=$length [dict get $record fingers_param]=1"
}

proc ::nantic::char::sum {device group} {
    set prefix [dict get $device prefix]
    return [join [lmap name [dict get $device $group] {string cat $prefix \[ $name \]}] " + "]
}

proc ::nantic::char::circuit {kit device process temperature length {width_um ""}} {
    set record [nantic::kit::get $kit]
    return [list \
        [nantic::kit::lib_line $kit $process] \
        ".param length=$length" \
        ".temp $temperature" \
        ".options gmin=1e-18" \
        "vd d 0 dc 0 ac 0" \
        "vg gs 0 dc 0 ac 0" \
        "vgo g gs dc 0" \
        "vs s 0 dc 0" \
        "vb b 0 dc 0" \
        [instance_line $kit $device $width_um]]
}

# Small-signal values of the tables.
#
# gm and gds are central differences of the terminal drain current, 2 mV each way
# in VGS (through the series source vgo) and in VDS. We do not use the op values
# gm and gds: in the sky130 BSIM4 cards they belong to the intrinsic transistor
# behind the model's source and drain resistances, and against a difference of
# the terminal current they read 3 % high at L = 0.15 um and VGS = VDS = 0.9 V
# and 19 % high at VGS = 1.8 V, VDS = 50 mV. The PSP op gm and gds of SG13G2
# agree with the difference within 0.4 %.
#
# The capacitances are op values, summed to the total seen at the terminal. BSIM4
# reports cgg and cdd of the intrinsic charge only, so the gate adds the overlaps
# cgso, cgdo and cgbo and the drain adds cgdo and the junction capbd. PSP keeps
# the overlaps in cgsol and cgdol and the drain junction in cjd. How far the sums
# lie from an AC measurement at 1 MHz is in doc/characteriser.md (tools/char_agreement.tcl).
proc ::nantic::char::op_lines {device} {
    return [list \
        "let cgg_sum = [sum $device gate]" \
        "let cdd_sum = [sum $device drain]"]
}

proc ::nantic::char::deck {kit name corner data {width_um ""}} {
    variable step
    set device [device $kit $name]
    lassign [parse_corner $corner] process temperature
    set grid [grid $kit]
    set sign [expr {[dict get $device type] eq "n" ? 1 : -1}]
    set top [expr {$sign * [dict get $grid vdd]}]
    set increment [expr {$top / ([llength [dict get $grid sweep]] - 1)}]
    set sweep "dc vg 0 [format %.6g $top] [format %.9g $increment]"
    set prefix [dict get $device prefix]
    set saves [list i(vd) {*}[lmap name [lsort -unique [concat [dict get $device gate] [dict get $device drain]]] {
        string cat $prefix \[ $name \]
    }]]

    set control [list "set num_threads=1" "set wr_singlescale" "set appendwrite"]
    foreach length [dict get $grid l] {
        lappend control "alterparam length = $length" reset "save [join $saves]"
        foreach vsb [dict get $grid vsb] {
            lappend control "alter vb dc = [format %.6g [expr {-$sign * $vsb}]]"
            foreach vds [dict get $grid vds] {
                set drain [expr {$sign * $vds}]
                set wide [format %.6g [expr {$sign * ($vds + $step)}]]
                set narrow [format %.6g [expr {$sign * ($vds - $step)}]]
                set up [format %.6g [expr {$sign * $step}]]
                set down [format %.6g [expr {-$sign * $step}]]
                lappend control \
                    "alter vd dc = [format %.6g $drain]" \
                    "alter vgo dc = 0" \
                    $sweep \
                    {*}[op_lines $device] \
                    "set center = \$curplot" \
                    "alter vgo dc = $down" \
                    $sweep \
                    "set below = \$curplot" \
                    "alter vgo dc = $up" \
                    $sweep \
                    "set above = \$curplot" \
                    "alter vgo dc = 0" \
                    "alter vd dc = $wide" \
                    $sweep \
                    "set wide = \$curplot" \
                    "alter vd dc = $narrow" \
                    $sweep \
                    "let id = [expr {-$sign}]*{\$center}.i(vd)" \
                    "let gm = [expr {-$sign}]*({\$above}.i(vd) - {\$below}.i(vd))/[expr {2 * $step}]" \
                    "let gds = [expr {-$sign}]*({\$wide}.i(vd) - i(vd))/[expr {2 * $step}]" \
                    "let cgg = {\$center}.cgg_sum" \
                    "let cdd = {\$center}.cdd_sum" \
                    "wrdata [file tail $data] id gm gds cgg cdd" \
                    "destroy all"
            }
        }
    }
    set lines [circuit $kit $device $process $temperature [lindex [dict get $grid l] 0] $width_um]
    return [join [list "* gm/ID characterisation of $name, kit $kit, corner $corner" \
        {*}$lines .control {*}$control .endc .end] \n]\n
}

# Run, with the kit's start file and environment
proc ::nantic::char::simulate {kit folder name text} {
    set folder [file normalize $folder]
    file mkdir $folder
    nantic::kit::prepare_run $kit $folder
    return [nantic::bench::run $folder $name $text [dict get [nantic::kit::get $kit] env]]
}

proc ::nantic::char::default_folder {kit name corner} {
    set root [file dirname $::nantic::root]
    set build [dict get [nantic::kit::get $kit] build]
    return [file join $root build char $build ${name}_$corner]
}

proc ::nantic::char::run {kit name corner {folder ""} {width_um ""}} {
    if {$folder eq ""} {
        set folder [default_folder $kit $name $corner]
    }
    set data [file join [file normalize $folder] char.data]
    file delete $data
    set text [deck $kit $name $corner $data $width_um]
    simulate $kit $folder char $text
    if {![file isfile $data]} {
        error "char: ngspice wrote no data file $data"
    }
    return [rows $kit $name $data $width_um]
}

# Rows from the data file, in the order of the deck
proc ::nantic::char::rows {kit name data {width_um ""}} {
    set width_um [width $width_um]
    set device [device $kit $name]
    set grid [grid $kit]
    set sign [expr {[dict get $device type] eq "n" ? 1 : -1}]
    set width_m [expr {$width_um * 1e-6}]

    set channel [open $data]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set vgs_list [dict get $grid sweep]
    set kept [dict get $grid vgs]
    set expected [expr {[llength [dict get $grid l]] * [llength [dict get $grid vsb]]
        * [llength [dict get $grid vds]] * [llength $vgs_list]}]
    if {[llength $lines] != $expected} {
        error "char: $data has [llength $lines] lines, not the $expected of the grid"
    }

    set rows {}
    set index 0
    foreach length [dict get $grid l] {
        foreach vsb [dict get $grid vsb] {
            foreach vds [dict get $grid vds] {
                foreach vgs $vgs_list {
                    set line [lindex $lines $index]
                    incr index
                    set fields [regexp -all -inline {\S+} $line]
                    if {[llength $fields] != 6 || ![all_numbers $fields]} {
                        error "char: line $index of $data is not six numbers: '$line'"
                    }
                    lassign $fields gate id gm gds cgg cdd
                    if {abs($sign * $gate - $vgs) > 1e-6} {
                        error "char: line $index of $data is at VGS = $gate, not [expr {$sign * $vgs}]"
                    }
                    if {$vgs ni $kept} {
                        continue
                    }
                    # The drain current at VDS = 0 is zero by symmetry, and what
                    # ngspice prints there is solver noise near 1e-24 A.
                    lappend rows [list $length $vgs $vds $vsb \
                        [expr {$vds <= 0 ? 0 : $id / $width_m}] \
                        [ratio $vds $gm $id] \
                        [ratio $vds $gm $gds] \
                        [expr {$cgg / $width_m}] [expr {$cdd / $width_m}]]
                }
            }
        }
    }
    return $rows
}

# Undefined at VDS = 0 and where the divisor is not positive
proc ::nantic::char::ratio {vds numerator divisor} {
    if {$vds <= 0 || $divisor <= 0} {
        return nan
    }
    return [expr {$numerator / $divisor}]
}

proc ::nantic::char::all_numbers {fields} {
    foreach field $fields {
        if {![string is double -strict $field]} {
            return 0
        }
    }
    return 1
}

# Five significant digits, written short: no leading zero and no exponent padding,
# which keeps a SKY130 table under 400 kB
proc ::nantic::char::number {value} {
    if {$value eq "nan"} {
        return nan
    }
    set text [format %.5g $value]
    regsub {e([-+])0*(\d)} $text {e\1\2} text
    regsub {e\+} $text e text
    regsub {^(-?)0\.} $text {\1.} text
    return $text
}

proc ::nantic::char::header {kit name corner {width_um ""}} {
    set width_um [width $width_um]
    variable columns
    variable units
    lassign [parse_corner $corner] process temperature
    set device [device $kit $name]
    return [list \
        "# gm/ID table written by nantic/char.tcl" \
        "# kit\t$kit" \
        "# device\t$name" \
        "# model\t[dict get $device model]" \
        "# corner\t$corner" \
        "# process\t$process" \
        "# temperature\t$temperature C" \
        "# width\t$width_um um" \
        "# polarity\t[dict get $device type]MOS, VGS, VDS, VSB and currents as magnitudes" \
        "# columns\t[join $columns \t]" \
        "# units\t[join $units \t]"]
}

proc ::nantic::char::write {kit name corner rows path {width_um ""}} {
    variable limit_bytes
    set lines [header $kit $name $corner $width_um]
    foreach row $rows {
        lappend lines [join [lmap value $row {number $value}] \t]
    }
    set text [join $lines \n]\n
    if {[string length $text] > $limit_bytes} {
        error "char: the table of $name $corner has [string length $text] bytes in [llength $rows] rows, over the limit of $limit_bytes"
    }
    file mkdir [file dirname [file normalize $path]]
    set temporary $path.part
    set channel [open $temporary w]
    fconfigure $channel -translation lf
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
    return $path
}

proc ::nantic::char::table {kit name corner path {folder ""} {width_um ""}} {
    set rows [run $kit $name $corner $folder $width_um]
    return [write $kit $name $corner $rows $path $width_um]
}

# One operating point with an AC check, for comparison with a table
proc ::nantic::char::point {kit name corner length vgs vds vsb folder {width_um ""}} {
    variable frequency
    set device [device $kit $name]
    lassign [parse_corner $corner] process temperature
    foreach {what value} [list length $length vgs $vgs vds $vds] {
        nantic::kit::positive $what $value
    }
    if {![string is double -strict $vsb] || $vsb < 0} {
        error "char: vsb must be zero or positive, got '$vsb'"
    }
    set sign [expr {[dict get $device type] eq "n" ? 1 : -1}]
    set control [list \
        "set num_threads=1" \
        "alter vg dc = [format %.9g [expr {$sign * $vgs}]]" \
        "alter vd dc = [format %.9g [expr {$sign * $vds}]]" \
        "alter vb dc = [format %.9g [expr {-$sign * $vsb}]]" \
        op \
        "let id = [expr {-$sign}]*i(vd)" \
        "print id" \
        "alter vg acmag = 1" \
        "ac lin 1 $frequency $frequency" \
        "let gm = -real(i(vd))" \
        "let cgg = -imag(i(vg))/(2*pi*$frequency)" \
        "print gm cgg" \
        "alter vg acmag = 0" \
        "alter vd acmag = 1" \
        "ac lin 1 $frequency $frequency" \
        "let gds = -real(i(vd))" \
        "let cdd = -imag(i(vd))/(2*pi*$frequency)" \
        "print gds cdd"]
    set text [join [list "* operating point of $name, kit $kit, corner $corner" \
        {*}[circuit $kit $device $process $temperature $length $width_um] \
        .control {*}$control .endc .end] \n]\n
    set output [simulate $kit $folder point $text]
    set values [nantic::bench::parse $output {id gm cgg gds cdd}]
    set width_m [expr {[width $width_um] * 1e-6}]
    dict with values {}
    return [dict create id_w [expr {$id / $width_m}] gm_id [expr {$gm / $id}] \
        gm_ro [expr {$gm / $gds}] cgg_w [expr {$cgg / $width_m}] cdd_w [expr {$cdd / $width_m}]]
}
