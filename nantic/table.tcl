# gm/ID table reader and interpolator

namespace eval ::nantic::table {
    namespace export path read lookup vgs_for
    variable axes {l vgs vds vsb}
    variable undefined {gm_id gm_ro}
    variable number_pattern {^-?(?:(?:0|[1-9][0-9]*)(?:\.[0-9]*)?|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
    variable slack 1e-9
    variable halvings 16
}

# Location of a table. The tables at the reference width are committed; a
# table at another width follows the design and is made into the build folder,
# with the width in its name (build/sky130/tables/nfet_01v8_w1.7_tt_27.tsv).
proc ::nantic::table::path {kit device corner {width_um ""}} {
    set build [dict get [nantic::kit::get $kit] build]
    nantic::char::device $kit $device
    nantic::char::parse_corner $corner
    set root [file dirname $::nantic::root]
    if {$width_um ne "" && [nantic::char::width $width_um] != [nantic::char::width ""]} {
        return [file join $root build $build tables ${device}_w${width_um}_$corner.tsv]
    }
    return [file join $root tests cases char $build ${device}_$corner.tsv]
}

# Reading
proc ::nantic::table::read {path {width_um ""}} {
    set limit $::nantic::char::limit_bytes
    if {![file exists $path]} {
        error "table: $path does not exist"
    }
    if {![file isfile $path]} {
        error "table: $path is not a file"
    }
    set size [file size $path]
    if {$size == 0} {
        error "table: $path is empty"
    }
    if {$size > $limit} {
        error "table: $path has $size bytes, over the limit of $limit"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set lines [split $text \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set first 0
    set header [dict create]
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr first

        # Lines without a tab are titles and notes
        if {[string first \t $line] < 0} {
            continue
        }
        if {![regexp {^# ([a-z_]+)\t(.*)$} $line -> key value]} {
            error "table: $path line $first is not a header line '# key<tab>value': '$line'"
        }
        if {[dict exists $header $key]} {
            error "table: $path gives the header key '$key' twice"
        }
        dict set header $key $value
    }
    set record [check_header $path $header $width_um]
    set rows [lrange $lines $first end]
    if {[llength $rows] == 0} {
        error "table: $path has a header but no rows"
    }
    return [dict merge $record [grid $path $rows $first]]
}

# Header keys, compared with what nantic/char.tcl writes for the same table
proc ::nantic::table::check_header {path header {width_um ""}} {
    foreach key {kit device corner} {
        if {![dict exists $header $key]} {
            error "table: $path has no header key '$key'"
        }
    }
    set kit [dict get $header kit]
    set device [dict get $header device]
    set corner [dict get $header corner]
    set expected [dict create]
    foreach line [nantic::char::header $kit $device $corner $width_um] {
        if {[regexp {^# ([a-z_]+)\t(.*)$} $line -> key value]} {
            dict set expected $key $value
        }
    }

    dict for {key value} $expected {
        if {![dict exists $header $key]} {
            error "table: $path has no header key '$key'"
        }
        set found [dict get $header $key]
        if {$found eq $value} {
            continue
        }
        if {$key eq "units"} {
            set names [split [dict get $expected columns] \t]
            set units [split $found \t]
            if {[llength $units] == [llength $names]} {
                foreach name $names unit $units want [split $value \t] {
                    if {$unit ne $want} {
                        error "table: $path gives column $name in '$unit', not in $want"
                    }
                }
            }
        }
        error "table: $path header $key is '[string map {\t " "} $found]', not '[string map {\t " "} $value]'"
    }
    dict for {key value} $header {
        if {![dict exists $expected $key]} {
            error "table: $path has the header key '$key', which nantic/char.tcl does not write"
        }
    }
    set type [dict get [nantic::char::device $kit $device] type]
    return [dict create path $path kit $kit device $device corner $corner type $type]
}

# Rows into flat columns indexed by axis positions, VGS innermost
proc ::nantic::table::grid {path rows offset} {
    variable axes
    variable undefined
    variable number_pattern
    set names $::nantic::char::columns
    set count [llength $names]
    set quantities [lrange $names [llength $axes] end]

    set fields_of {}
    set number $offset
    foreach line $rows {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != $count} {
            error "table: $path line $number has [llength $fields] fields, not $count: '$line'"
        }
        foreach name $names field $fields {
            if {[regexp $number_pattern $field]} {
                continue
            }
            if {$field eq "nan"} {
                if {$name in $undefined} {
                    continue
                }
                error "table: $path line $number has nan in column $name, which is always defined"
            }
            error "table: $path line $number column $name is '$field', not a number"
        }
        lappend fields_of $fields
    }

    # Axes
    set values [dict create]
    set position [dict create]
    foreach axis $axes index {0 1 2 3} {
        set sorted [lsort -real -unique [lmap fields $fields_of {lindex $fields $index}]]
        if {[llength $sorted] < 2} {
            error "table: $path has the single $axis value $sorted, and interpolation needs two"
        }
        set low [lindex $sorted 0]
        if {$axis eq "l" ? $low <= 0 : $low < 0} {
            error "table: $path has $axis = $low, below the axis range"
        }
        dict set values $axis [lmap value $sorted {expr {double($value)}}]
        set map [dict create]
        set at 0
        foreach value $sorted {
            dict set map [expr {double($value)}] $at
            incr at
        }
        dict set position $axis $map
    }

    # Placement
    lassign [lmap axis {l vds vsb vgs} {llength [dict get $values $axis]}] nl nvds nvsb nvgs
    set total [expr {$nl * $nvds * $nvsb * $nvgs}]
    foreach name $quantities {
        set column($name) [lrepeat $total {}]
    }
    set seen [dict create]
    set number $offset
    foreach fields $fields_of {
        incr number
        lassign $fields l vgs vds vsb
        set index [expr {(([dict get $position l [expr {double($l)}]] * $nvds
            + [dict get $position vds [expr {double($vds)}]]) * $nvsb
            + [dict get $position vsb [expr {double($vsb)}]]) * $nvgs
            + [dict get $position vgs [expr {double($vgs)}]]}]
        if {[dict exists $seen $index]} {
            error "table: $path gives the point l = $l, vgs = $vgs, vds = $vds, vsb = $vsb twice, on lines [dict get $seen $index] and $number"
        }
        dict set seen $index $number
        foreach name $quantities value [lrange $fields [llength $axes] end] {
            lset column($name) $index $value
        }
    }
    if {[dict size $seen] != $total} {
        foreach l [dict get $values l] {
            foreach vds [dict get $values vds] {
                foreach vsb [dict get $values vsb] {
                    foreach vgs [dict get $values vgs] {
                        set index [expr {(([dict get $position l $l] * $nvds
                            + [dict get $position vds $vds]) * $nvsb
                            + [dict get $position vsb $vsb]) * $nvgs
                            + [dict get $position vgs $vgs]}]
                        if {![dict exists $seen $index]} {
                            error "table: $path has no row for l = $l, vgs = $vgs, vds = $vds, vsb = $vsb ([dict size $seen] of the $total grid points)"
                        }
                    }
                }
            }
        }
    }
    set columns [dict create]
    foreach name $quantities {
        dict set columns $name $column($name)
    }
    return [dict create axes $values columns $columns \
        strides [dict create vgs 1 vsb $nvgs vds [expr {$nvsb * $nvgs}] l [expr {$nvds * $nvsb * $nvgs}]]]
}

# Arguments
proc ::nantic::table::finite {value} {
    return [expr {[string is double -strict $value]
        && ![catch {expr {abs($value) < Inf}} ok] && $ok}]
}

proc ::nantic::table::point {what pairs names} {
    if {[llength $pairs] % 2} {
        error "table: $what takes name value pairs, got '$pairs'"
    }
    set point [dict create]
    foreach {name value} $pairs {
        if {$name ni $names} {
            error "table: $what takes [join $names {, }], not '$name'"
        }
        if {[dict exists $point $name]} {
            error "table: $what gives $name twice"
        }
        if {![finite $value]} {
            error "table: $what $name must be a finite number, got '$value'"
        }
        dict set point $name $value
    }
    foreach name $names {
        if {![dict exists $point $name]} {
            error "table: $what needs $name"
        }
    }
    return $point
}

proc ::nantic::table::values {table column} {
    set columns [dict get $table columns]
    if {![dict exists $columns $column]} {
        error "table: unknown column '$column': the columns are [join [dict keys $columns] {, }]"
    }
    return [dict get $columns $column]
}

# Lower neighbour and fraction along one axis
proc ::nantic::table::bracket {table axis value} {
    variable slack
    set grid [dict get $table axes $axis]
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - $slack || $value > $high + $slack} {
        set unit [expr {$axis eq "l" ? "um" : "V"}]
        error "table: $axis = $value $unit is outside the range $low .. $high $unit of [dict get $table path]"
    }
    set lower 0
    set upper [expr {[llength $grid] - 1}]
    while {$upper - $lower > 1} {
        set middle [expr {($lower + $upper) / 2}]
        if {$value >= [lindex $grid $middle]} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    set fraction [expr {($value - [lindex $grid $lower]) / ([lindex $grid $upper] - [lindex $grid $lower])}]
    return [list $lower [expr {min(1.0, max(0.0, $fraction))}]]
}

# Neighbours with nonzero weight, as index offset and weight pairs
proc ::nantic::table::weights {stride index fraction} {
    if {$fraction == 0.0} {
        return [list [expr {$index * $stride}] 1.0]
    }
    if {$fraction == 1.0} {
        return [list [expr {($index + 1) * $stride}] 1.0]
    }
    return [list [expr {$index * $stride}] [expr {1.0 - $fraction}] \
        [expr {($index + 1) * $stride}] $fraction]
}

# Lookup
#
# Along VGS, id_w goes linearly in its logarithm, which is exact for the
# exponential current of weak inversion. Where a neighbour is not positive we
# interpolate id_w linearly: the VDS = 0 row is exactly 0, and the SG13G2 pMOS
# at -40 C leaks slightly negative at VGS near 0.
proc ::nantic::table::lookup {table column args} {
    set data [values $table $column]
    set point [point lookup $args {l vgs vds vsb}]
    set strides [dict get $table strides]
    foreach axis {l vds vsb} {
        lassign [bracket $table $axis [dict get $point $axis]] index fraction
        set pairs($axis) [weights [dict get $strides $axis] $index $fraction]
    }
    lassign [bracket $table vgs [dict get $point vgs]] gate fraction
    set logarithmic [expr {$column eq "id_w" && $fraction > 0.0 && $fraction < 1.0}]

    set sum 0.0
    foreach {offset_l weight_l} $pairs(l) {
        foreach {offset_vds weight_vds} $pairs(vds) {
            foreach {offset_vsb weight_vsb} $pairs(vsb) {
                set base [expr {$offset_l + $offset_vds + $offset_vsb + $gate}]
                set below [lindex $data $base]
                set above [lindex $data $base+1]
                if {$fraction == 0.0} {
                    set above $below
                } elseif {$fraction == 1.0} {
                    set below $above
                }
                if {$below eq "nan" || $above eq "nan"} {
                    undefined $table $column $point $base
                }
                if {$logarithmic && $below > 0 && $above > 0} {
                    set value [expr {$below * exp($fraction * log($above / $below))}]
                } else {
                    set value [expr {$below + $fraction * ($above - $below)}]
                }
                set sum [expr {$sum + $weight_l * $weight_vds * $weight_vsb * $value}]
            }
        }
    }
    return $sum
}

proc ::nantic::table::undefined {table column point base} {
    set axes [dict get $table axes]
    set nvgs [llength [dict get $axes vgs]]
    set nvsb [llength [dict get $axes vsb]]
    set nvds [llength [dict get $axes vds]]
    set vds [lindex [dict get $axes vds] [expr {$base / ($nvgs * $nvsb) % $nvds}]]
    set where [join [lmap axis {l vgs vds vsb} {string cat "$axis = " [dict get $point $axis]}] ", "]
    error "table: $column is undefined (nan) at a neighbour of $where, on the VDS = $vds row of [dict get $table path]"
}

# Inverse lookup
#
# The columns do not move one way over the whole VGS axis. Below the peak of
# gm_id, and where id_w sinks to its leakage floor, the table holds noise, and
# the sky130 pMOS at ss_n40 has a second gm_id bump near 1 V. So we search
# from the gm_id peak (or the id_w minimum) up to the top VGS and return the
# highest VGS that reaches the value.
proc ::nantic::table::vgs_for {table column value args} {
    variable halvings
    if {$column ni {gm_id id_w}} {
        error "table: vgs_for solves for gm_id or id_w, not '$column'"
    }
    if {![finite $value]} {
        error "table: vgs_for $column must be a finite number, got '$value'"
    }
    set point [point vgs_for $args {l vds vsb}]
    dict with point {}
    if {$vds == 0} {
        error "table: vgs_for needs VDS above 0, as the VDS = 0 row carries no current"
    }
    set direction [expr {$column eq "id_w" ? 1 : -1}]
    set gates [dict get $table axes vgs]
    set found [lmap gate $gates {lookup $table $column l $l vgs $gate vds $vds vsb $vsb}]

    set start 0
    set index 0
    foreach item $found {
        if {$direction * ($item - [lindex $found $start]) < 0} {
            set start $index
        }
        incr index
    }
    set low [expr {min([lindex $found $start], [lindex $found end])}]
    set high [expr {max([lindex $found $start], [lindex $found end])}]
    if {$start == [llength $gates] - 1 || $value < $low || $value > $high} {
        error "table: $column = $value is outside the range [format %.5g $low] .. [format %.5g $high] that the table reaches for VGS from [lindex $gates $start] to [lindex $gates end] V at l = $l, vds = $vds, vsb = $vsb"
    }

    set cell [expr {[llength $gates] - 2}]
    while {$cell > $start && $direction * ([lindex $found $cell] - $value) > 0} {
        incr cell -1
    }
    set lower [lindex $gates $cell]
    set upper [lindex $gates $cell+1]
    for {set step 0} {$step < $halvings} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {$direction * ([lookup $table $column l $l vgs $middle vds $vds vsb $vsb] - $value) < 0} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {($lower + $upper) / 2.0}]
}
