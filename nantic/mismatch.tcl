# Device mismatch from the kit's model files, and its check against make mc

namespace eval ::nantic::mismatch {
    variable bound 1.5
    variable functions {sqrt abs min max exp log pow}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    variable depth 16
}

# Reading the kit's SPICE files

proc ::nantic::mismatch::read_text {path} {
    if {![file isfile $path]} {
        error "mismatch: $path does not exist"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Statements of SPICE text, with continuation lines joined and comments dropped
proc ::nantic::mismatch::statements {text} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim [regsub {;.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $found]} {
                lset found end "[lindex $found end] [string range $line 1 end]"
            }
            continue
        }
        lappend found $line
    }
    return $found
}

# name = value pairs of one statement, names in lower case
proc ::nantic::mismatch::assignments {statement} {
    set pairs [dict create]
    foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)} $statement] {
        dict set pairs [string tolower $name] [string trim $value "{}'"]
    }
    return $pairs
}

# .param values of some statements
proc ::nantic::mismatch::parameters {statements} {
    set values [dict create]
    foreach statement $statements {
        if {[regexp -nocase {^\.param\M} $statement]} {
            set values [dict merge $values [assignments [string range $statement 6 end]]]
        }
    }
    return $values
}

# Statements of one .lib section
proc ::nantic::mismatch::section {path name} {
    set inside 0
    set found {}
    foreach statement [statements [read_text $path]] {
        if {[regexp -nocase {^\.lib\s+(\S+)$} $statement -> section]} {
            set inside [string equal -nocase $section $name]
            continue
        }
        if {$inside && [regexp -nocase {^\.endl\M} $statement]} {
            return $found
        }
        if {$inside} {
            lappend found $statement
        }
    }
    error "mismatch: $path has no section $name"
}

# Defaults, local parameters and device lines of one subcircuit
proc ::nantic::mismatch::subcircuit {path name} {
    set text [read_text $path]
    set pattern "(?in)^\\.subckt\\s+[string map {. \\.} $name]\\s"
    if {![regexp -indices $pattern $text start]} {
        error "mismatch: $path has no subcircuit $name"
    }
    set text [string range $text [lindex $start 0] end]
    if {[regexp -indices {(?in)^\.ends} $text end]} {
        set text [string range $text 0 [lindex $end 0]-1]
    }
    set all [statements $text]
    set defaults [assignments [lindex $all 0]]
    set devices {}
    foreach statement [lrange $all 1 end] {
        if {[regexp -nocase {^[mn]\S*\s} $statement]} {
            lappend devices [assignments $statement]
        }
    }
    if {[llength $devices] == 0} {
        error "mismatch: the subcircuit $name in $path has no device line"
    }
    return [dict create defaults $defaults locals [parameters [lrange $all 1 end]] devices $devices]
}

# Expressions
#
# Every agauss call is a draw of its own, named by the parameter that holds it
# and its place there. It takes the value of DRAWS (in sigmas) or else its mean.

proc ::nantic::mismatch::number {token} {
    variable suffixes
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([a-z]*)$} $token -> mantissa suffix]} {
        return ""
    }
    set scale 1.0
    if {$suffix ne ""} {
        set suffix [string tolower $suffix]
        set scale ""
        foreach {name factor} $suffixes {
            if {[string match $name* $suffix]} {
                set scale $factor
                break
            }
        }
        if {$scale eq ""} {
            return ""
        }
    }
    return [expr {double($mantissa) * $scale}]
}

# Arguments of the call whose opening parenthesis is at OPEN: their texts and
# the index of the closing parenthesis
proc ::nantic::mismatch::arguments {text open} {
    set level 0
    set start [expr {$open + 1}]
    set found {}
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -exact -- [string index $text $index] {
            ( {incr level}
            ) {
                incr level -1
                if {$level == 0} {
                    lappend found [string range $text $start $index-1]
                    return [list $found $index]
                }
            }
            , {
                if {$level == 1} {
                    lappend found [string range $text $start $index-1]
                    set start [expr {$index + 1}]
                }
            }
        }
    }
    error "mismatch: unbalanced parentheses in '$text'"
}

# SEEN names a dict in the caller that collects the draws and the names met
proc ::nantic::mismatch::evaluate {text scope draws owner {seen_name ""} {level 0}} {
    variable functions
    variable depth
    if {$seen_name ne ""} {
        upvar 1 $seen_name seen
    }
    if {![info exists seen]} {
        set seen [dict create draws {} names {}]
    }
    if {$level > $depth} {
        error "mismatch: parameters nest deeper than $depth at $owner"
    }

    # draws
    set count 0
    while {[regexp -nocase -indices {\magauss\s*\(} $text call]} {
        set open [lindex $call 1]
        lassign [arguments $text $open] parts close
        if {[llength $parts] != 3} {
            error "mismatch: agauss in $owner takes 3 arguments: '$text'"
        }
        incr count
        set draw $owner#$count
        dict lappend seen draws $draw
        set value [expr {[dict exists $draws $draw] ? [dict get $draws $draw] : 0.0}]
        lassign $parts mean deviation sigmas
        set text [string replace $text [lindex $call 0] $close "(($mean)+($deviation)/($sigmas)*$value)"]
    }

    # names and numbers
    set result ""
    set last 0
    foreach range [regexp -all -indices -inline {[A-Za-z_][A-Za-z0-9_]*|[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?[A-Za-z]*} $text] {
        lassign $range first end
        set token [string range $text $first $end]
        append result [string range $text $last $first-1]
        set last [expr {$end + 1}]
        set value [number $token]
        if {$value ne ""} {
            append result $value
            continue
        }
        if {[regexp {^\s*\(} [string range $text $last end]]} {
            if {[string tolower $token] ni $functions} {
                error "mismatch: $owner calls $token, which the estimate does not evaluate"
            }
            append result [string tolower $token]
            continue
        }
        set name [string tolower $token]
        if {![dict exists $scope $name]} {
            error "mismatch: $owner uses $token, which no file of the kit's mismatch entry sets"
        }
        dict lappend seen names $name
        append result ([evaluate [dict get $scope $name] $scope $draws $name seen [expr {$level + 1}]])
    }
    append result [string range $text $last end]
    if {[catch {expr $result} value]} {
        error "mismatch: $owner does not evaluate: '$text' ($value)"
    }
    return [expr {double($value)}]
}

# Sigma of each draw in a parameter: the change for one sigma of that draw
proc ::nantic::mismatch::draw_sigmas {text scope owner} {
    set base [evaluate $text $scope {} $owner seen]
    set sigmas [dict create]
    foreach draw [lsort -unique [dict get $seen draws]] {
        dict set sigmas $draw [expr {[evaluate $text $scope [dict create $draw 1.0] $owner] - $base}]
    }
    return [list $base $sigmas [lsort -unique [dict get $seen names]]]
}

# Kit figures of one device

proc ::nantic::mismatch::scope {kit} {
    set entry [dict get [nantic::kit::get $kit] mismatch]
    set values [parameters [section [dict get [nantic::kit::get $kit] library] [dict get $entry section]]]
    foreach path [dict get $entry parameters] {
        set values [dict merge $values [parameters [statements [read_text $path]]]]
    }
    return $values
}

# Draws of VT (V) and of beta/beta of the device line LINE in the scope LOCAL
proc ::nantic::mismatch::draws {entry line local} {
    set vt [dict get $entry vt]
    lassign [draw_sigmas [dict get $line $vt] $local $vt] -> vt_draws used
    set beta_draws [dict create]
    dict for {name power} [dict get $entry beta] {
        if {![dict exists $line $name]} {
            continue
        }
        lassign [draw_sigmas [dict get $line $name] $local $name] nominal draws names
        lappend used {*}$names
        dict for {draw sigma} $draws {
            if {[dict exists $vt_draws $draw]} {
                error "mismatch: the draw $draw moves both VT and beta"
            }
            dict set beta_draws $draw [expr {$power * $sigma / $nominal}]
        }
    }
    return [dict create vt [root_sum [dict values $vt_draws]] beta [root_sum [dict values $beta_draws]] \
        vt_draws $vt_draws beta_draws $beta_draws used [lsort -unique $used]]
}

# Sigma of VT and of beta/beta of one device of W x L um. Every device line of
# the subcircuit must carry the same expressions, as the .if branches of
# SG13G2's do. names lists the parameters of the kit's files that set the size
# of a draw, found by moving each of them by 1 %.
proc ::nantic::mismatch::device {kit type w_um l_um {scope ""}} {
    set record [nantic::kit::get $kit]
    set entry [dict get $record mismatch]
    set model [dict get $record [expr {$type eq "n" ? "nmos" : "pmos"}]]
    if {$scope eq ""} {
        set scope [scope $kit]
    }
    set circuit [subcircuit [dict get $entry models] $model]
    set unit [expr {[dict get $record length_unit] eq "si" ? 1e-6 : 1.0}]
    set own [dict merge [dict filter [dict get $circuit defaults] script {name value} {
        expr {[number $value] ne ""}
    }] [dict get $circuit locals] [dict create w [expr {$w_um * $unit}] l [expr {$l_um * $unit}]]]
    set local [dict merge $scope $own]

    set keys [concat [list [dict get $entry vt]] [dict keys [dict get $entry beta]]]
    set line [dict filter [lindex [dict get $circuit devices] 0] key {*}$keys]
    foreach other [dict get $circuit devices] {
        if {[dict filter $other key {*}$keys] ne $line} {
            error "mismatch: the device lines of $model differ in [join $keys {, }]"
        }
    }
    if {![dict exists $line [dict get $entry vt]]} {
        error "mismatch: the device line of $model has no [dict get $entry vt]"
    }

    set result [draws $entry $line $local]
    set names {}
    foreach name [dict get $result used] {
        if {![dict exists $scope $name] || [dict exists $own $name]} {
            continue
        }
        set moved [draws $entry $line [dict replace $local $name "1.01*([dict get $local $name])"]]
        if {abs([dict get $moved vt] - [dict get $result vt]) > 1e-6 * [dict get $result vt]
                || abs([dict get $moved beta] - [dict get $result beta]) > 1e-6 * [dict get $result beta]} {
            lappend names $name
        }
    }
    return [dict merge [dict remove $result used] [dict create names $names]]
}

proc ::nantic::mismatch::root_sum {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum)}]
}

# Hand estimate at a fixed code
#
# The on fingers sit at the trip point with one current I through each stack.
# With a and b the gm/ID of the nMOS and pMOS, lowered by their degeneration
# (a / (1 + gm Rs)), the average VT and beta shifts of the on fingers give
#   dI/I = (-a b (dVTn + dVTp) + b dBn + a dBp) / (a + b).
# A switch in series moves its input device's source by gm_s Rs dVT_s and
# I Rs dB_s, which we add to that input device's VT. The ugf follows the sum of
# the degenerated transconductances, and each gm goes as I^k along VGS (k from
# the tables, 1/2 in strong and 1 in weak inversion), so beta shifts pass to gm
# with (1 - k) besides.

# d ln(gm) / d ln(ID) along VGS at one table point
proc ::nantic::mismatch::exponent {table l vgs vds vsb} {
    set step 0.025
    foreach side {low high} gate [list [expr {$vgs - $step}] [expr {$vgs + $step}]] {
        set current [nantic::table::lookup $table id_w l $l vgs $gate vds $vds vsb $vsb]
        set gm [expr {[nantic::table::lookup $table gm_id l $l vgs $gate vds $vds vsb $vsb] * $current}]
        set id($side) $current
        set g($side) $gm
    }
    return [expr {log($g(high) / $g(low)) / log($id(high) / $id(low))}]
}

# Transconductance of a degeneration switch, from the slope of its current
# below VGS = VDD, where the tables end
proc ::nantic::mismatch::switch_gm {table l vdd vds width} {
    set step 0.05
    set slope [expr {([nantic::table::lookup $table id_w l $l vgs $vdd vds $vds vsb 0] \
        - [nantic::table::lookup $table id_w l $l vgs [expr {$vdd - $step}] vds $vds vsb 0]) / $step}]
    return [expr {$slope * $width * 1e-6}]
}

proc ::nantic::mismatch::estimate {kit corner sizes code} {
    set ladder [dict get $sizes ladder]
    if {![string is integer -strict $code] || $code < 0 || $code >= [llength $ladder]} {
        error "mismatch: code '$code' is not one of the [llength $ladder] codes of the ladder"
    }
    set fingers [lindex $ladder $code]
    set vdd [dict get [nantic::kit::get $kit] vdd]
    set input [dict get $sizes input]
    set degeneration [dict get $sizes degeneration l]
    set finger [nantic::sizer::finger $kit $corner \
        [dict create vdd $vdd input $input degeneration [dict get $sizes degeneration]]]
    set current [dict get $finger current]
    set scope [scope $kit]

    set result [dict create kit $kit corner $corner code $code fingers $fingers current $current]
    foreach type {n p} {
        set table [nantic::sizer::table $kit $type $corner]
        set width [dict get $input w$type]
        set length [dict get $input l_$type]
        set side [dict get $finger $type]
        set drop [dict get $side drop]
        set vnode [expr {$type eq "n" ? [dict get $finger vtrip] : $vdd - [dict get $finger vtrip]}]
        set gate [expr {$vnode - $drop}]
        set gm_rs [expr {[dict get $side gm] * [dict get $side rs]}]
        set device [device $kit $type $width $length $scope]
        set switch [device $kit $type $width $degeneration $scope]
        dict lappend result names {*}[dict get $device names]
        set shift [expr {[switch_gm $table $degeneration $vdd $drop $width] * [dict get $side rs]}]
        set switch_vt [expr {hypot($shift * [dict get $switch vt], $current * [dict get $side rs] * [dict get $switch beta])}]
        dict set result $type [dict create w $width l $length gm_id [expr {[dict get $side gm] / $current}] \
            gm_rs $gm_rs effective [expr {[dict get $side gm] / $current / (1 + $gm_rs)}] \
            exponent [exponent $table $length $gate $gate $drop] \
            vt [dict get $device vt] beta [dict get $device beta] switch_vt $switch_vt \
            finger_vt [expr {hypot([dict get $device vt], $switch_vt)}]]
    }

    # sensitivities of ln I and ln ugf to the fingers' average shifts
    set a [dict get $result n effective]
    set b [dict get $result p effective]
    set sum [expr {$a + $b}]
    set current_terms [dict create vtn [expr {-$a * $b / $sum}] vtp [expr {-$a * $b / $sum}] \
        betan [expr {$b / $sum}] betap [expr {$a / $sum}]]
    set weight_n [expr {$a / $sum / (1 + [dict get $result n gm_rs])}]
    set weight_p [expr {$b / $sum / (1 + [dict get $result p gm_rs])}]
    set k_n [dict get $result n exponent]
    set k_p [dict get $result p exponent]
    set ugf_terms [dict create]
    dict for {name value} $current_terms {
        dict set ugf_terms $name [expr {($weight_n * $k_n + $weight_p * $k_p) * $value}]
    }
    dict set ugf_terms betan [expr {[dict get $ugf_terms betan] + $weight_n * (1 - $k_n)}]
    dict set ugf_terms betap [expr {[dict get $ugf_terms betap] + $weight_p * (1 - $k_p)}]

    set sigmas [dict create vtn [dict get $result n finger_vt] vtp [dict get $result p finger_vt] \
        betan [dict get $result n beta] betap [dict get $result p beta]]
    foreach {figure terms} [list idd $current_terms ugf $ugf_terms] {
        set parts {}
        dict for {name value} $terms {
            lappend parts [expr {$value * [dict get $sigmas $name] / sqrt($fingers)}]
        }
        dict set result $figure [root_sum $parts]
    }
    set vt_only [root_sum [lmap name {vtn vtp} {expr {[dict get $current_terms $name] * [dict get $sigmas $name] / sqrt($fingers)}}]]
    dict set result vt_share [expr {($vt_only / [dict get $result idd]) ** 2}]
    return $result
}

# Samples of make mc
#
# Each sample's command.log holds the eight lines of its sweep and the code
# it chose. A line that starts like a sweep line and does not parse, a missing
# code or a missing log stops the reading.

proc ::nantic::mismatch::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} ok] && $ok}]
}

proc ::nantic::mismatch::sweep {text where} {
    set codes [dict create]
    foreach line [regexp -all -inline -line {^code \d+:.*$} $text] {
        if {[regexp {^code (\d+): ugf (\S+) MHz, idd (\S+) uA$} $line -> code ugf idd] && [finite $ugf]} {
            set entry [dict create ugf $ugf idd $idd]
        } elseif {[regexp {^code (\d+): ugf (above|below) (\S+) MHz, idd (\S+) uA$} $line -> code bound ugf idd] && [finite $ugf]} {
            set entry [dict create ugf "$bound $ugf" idd $idd]
        } elseif {[regexp {^code (\d+): no crossing, idd (\S+) uA$} $line -> code idd]} {
            set entry [dict create ugf none idd $idd]
        } else {
            error "mismatch: garbled sweep line in $where: '$line'"
        }
        if {![finite $idd]} {
            error "mismatch: garbled sweep line in $where: '$line'"
        }
        if {[dict exists $codes $code]} {
            error "mismatch: code $code appears twice in $where"
        }
        dict set codes $code $entry
    }
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $codes $code]} {
            error "mismatch: $where has no sweep line for code $code"
        }
    }
    if {[dict size $codes] != 8} {
        error "mismatch: $where holds [dict size $codes] codes, not 8"
    }
    return $codes
}

proc ::nantic::mismatch::samples {folder corner} {
    set base [file join $folder $corner]
    if {![file isdirectory $base]} {
        error "mismatch: $base does not exist (make mc)"
    }
    set found {}
    foreach run [lsort [glob -nocomplain -types d -directory $base -- seed_*/spec/mc/*_sample_*]] {
        if {![regexp {_sample_(\d+)$} [file tail $run] -> sample]} {
            error "mismatch: $run is not the folder of a sample"
        }
        set log [file join $run command.log]
        if {![file isfile $log]} {
            error "mismatch: sample $sample has no $log"
        }
        set text [read_text $log]
        set codes [sweep $text $log]
        set chosen [regexp -all -inline -line {^trim_code = (.*)$} $text]
        if {[llength $chosen] != 2 || ![string is integer -strict [lindex $chosen 1]]
                || ![dict exists $codes [lindex $chosen 1]]} {
            error "mismatch: $log has no single line 'trim_code = CODE' with a code of the sweep"
        }
        lappend found [dict create sample $sample log $log codes $codes chosen [lindex $chosen 1]]
    }
    if {[llength $found] == 0} {
        error "mismatch: no samples at $corner in $folder"
    }
    return $found
}

# Samples that chose each code, as a dict in code order
proc ::nantic::mismatch::choices {samples} {
    set counts [dict create]
    foreach sample $samples {
        dict incr counts [dict get $sample chosen]
    }
    return [lsort -integer -stride 2 -index 0 $counts]
}

# The code that most samples chose; a tie must be settled by giving the code
proc ::nantic::mismatch::fixed_code {samples} {
    set counts [choices $samples]
    set most [tcl::mathfunc::max {*}[dict values $counts]]
    set codes [dict keys [dict filter $counts value $most]]
    if {[llength $codes] > 1} {
        error "mismatch: codes [join $codes { and }] are chosen by $most samples each; give the code"
    }
    return [lindex $codes 0]
}

proc ::nantic::mismatch::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mismatch: sigma needs at least 2 samples, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# One figure of every sample at CODE, or at the code each sample chose
proc ::nantic::mismatch::values {samples figure {code ""}} {
    set found {}
    foreach sample $samples {
        set at [expr {$code eq "" ? [dict get $sample chosen] : $code}]
        set value [dict get $sample codes $at $figure]
        if {![string is double -strict $value]} {
            error "mismatch: sample [dict get $sample sample] has no $figure at code $at ('$value')"
        }
        lappend found $value
    }
    return $found
}

# Mean and sigma/mean of ugf and idd over the samples at one code
proc ::nantic::mismatch::measured {samples code} {
    set result [dict create]
    foreach figure {ugf idd} {
        lassign [statistics [values $samples $figure $code]] mean sigma
        dict set result $figure [dict create mean $mean sigma $sigma relative [expr {$sigma / $mean}]]
    }
    return $result
}

# Both ratios of measured to estimated sigma/mean must lie within the bound
proc ::nantic::mismatch::judge {ratios} {
    variable bound
    set outside {}
    dict for {figure ratio} $ratios {
        if {![finite $ratio] || $ratio < 1.0 / $bound || $ratio > $bound} {
            lappend outside $figure
        }
    }
    return $outside
}
