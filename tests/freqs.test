# Trim sweep figures against hand values

package require tcltest
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require nantic

proc rounded {result names} {
    lmap name $names {format %.4f [dict get $result $name]}
}

# Figures of a sweep with no scatter
proc still {frequencies target} {
    nantic::freqs::figures $frequencies $target [lmap f $frequencies {expr 0}]
}

# Hand values at 5.12 MHz for 4.0 4.5 5.0 5.5 6.4 MHz:
#   margins  100 (5.12/4 - 1) = 28, 100 (6.4/5.12 - 1) = 25
#   nearest  code 2, 100 (5/5.12 - 1) = -2.34375 %
#   steps    12.5, 11.1111, 10, 16.3636 %, the largest at code 3
test freqs-known-1 {figures of a known sweep} -body {
    set result [still {4.0 4.5 5.0 5.5 6.4} 5.12]
    list {*}[rounded $result {f_low_mhz f_high_mhz low_margin_pct high_margin_pct err_nearest_pct
        step_bottom_pct step_top_pct step_max_pct}] \
        [dict get $result code_nearest] [dict get $result step_max_code] [dict get $result monotonic]
} -result {4.0000 6.4000 28.0000 25.0000 -2.3438 12.5000 16.3636 16.3636 2 3 1}

test freqs-known-2 {a span under the target gives a negative low margin} -body {
    rounded [still {5.2 6.0} 5.12] {low_margin_pct high_margin_pct}
} -result {-1.5385 17.1875}

# Nearest code
test freqs-nearest-1 {the nearest code above and below the target} -body {
    set above [still {4.0 4.9 5.2 6.0} 5.12]
    set below [still {4.0 5.1 5.3 6.0} 5.12]
    list [dict get $above code_nearest] {*}[rounded $above err_nearest_pct] \
        [dict get $below code_nearest] {*}[rounded $below err_nearest_pct]
} -result {2 1.5625 1 -0.3906}

test freqs-nearest-2 {a tie goes to the lower code} -body {
    set result [still {3 5 6} 4]
    list [dict get $result code_nearest] {*}[rounded $result err_nearest_pct]
} -result {0 -25.0000}

# Largest step
test freqs-step-1 {the largest step in the first pair and in the last pair} -body {
    set first [still {1 2 2.5 3} 2]
    set last [still {1 1.2 1.4 2.8} 2]
    list [dict get $first step_max_code] {*}[rounded $first step_max_pct] \
        [dict get $last step_max_code] {*}[rounded $last step_max_pct]
} -result {0 100.0000 2 100.0000}

test freqs-step-2 {a falling step counts by its size} -body {
    set result [still {4 5 2 2.5} 4]
    list [dict get $result step_max_code] {*}[rounded $result {step_max_pct step_bottom_pct step_top_pct}]
} -result {1 60.0000 25.0000 25.0000}

test freqs-monotonic-1 {a falling or flat step is not monotonic} -body {
    lmap frequencies {{4 5 6 7} {4 5 3 6} {4 5 5 6}} {
        dict get [still $frequencies 5] monotonic
    }
} -result {1 0 0}

# Least step and scatter
test freqs-step-min-1 {the least step in the first pair and in the last pair} -body {
    set first [still {4 4.04 4.2 4.4} 4]
    set last [still {4 4.2 4.4 4.41} 4]
    list [dict get $first step_min_code] {*}[rounded $first step_min_pct] \
        [dict get $last step_min_code] {*}[rounded $last step_min_pct]
} -result {0 1.0000 2 0.2273}

test freqs-step-min-2 {a falling step is the least, whatever its size} -body {
    set result [still {4 5 4.9 6} 4]
    list [dict get $result step_min_code] {*}[rounded $result {step_min_pct step_max_pct}]
} -result {1 -2.0000 25.0000}

test freqs-scatter-1 {the largest scatter, first and last, and the lower code on a tie} -body {
    set found {}
    foreach scatters {{0.3 0.1 0.2} {0.1 0.2 0.3} {0.2 0.3 0.3}} {
        set result [nantic::freqs::figures {4 5 6} 5 $scatters]
        lappend found [dict get $result scatter_code] [dict get $result scatter_pct]
    }
    set found
} -result {0 0.3 2 0.3 1 0.3}

# 1 to 1.5 is a step of exactly 50 %
test freqs-monotonic-2 {a step just above twice the scatter rises, one at or just under it does not} -body {
    lmap scatter {24.99 25 25.01} {
        dict get [nantic::freqs::figures {1 1.5 3} 2 [list 0 $scatter 0]] monotonic
    }
} -result {1 0 0}

test freqs-monotonic-3 {the scatter of any code counts against the least step, wherever it is} -body {
    lmap scatters {{0 0 0.26} {0.26 0 0} {0 0 0.24}} {
        dict get [nantic::freqs::figures {4 4.02 4.2} 4 $scatters] monotonic
    }
} -result {0 0 1}

# Refusals
test freqs-refuse-1 {fewer than two codes fail} -body {
    lmap frequencies {{} {5.12}} {
        catch {still $frequencies 5.12} message
        set message
    }
} -result {{freqs: the sweep has 0 codes, at least 2 are needed} {freqs: the sweep has 1 codes, at least 2 are needed}}

test freqs-refuse-2 {a garbled, zero, negative or non-finite frequency fails} -body {
    lmap value {abc 0 -5 NaN Inf} {
        catch {still [list 4 $value 6] 5.12} message
        set message
    }
} -match glob -result {{freqs: the frequency of code 1 is 'abc', not a positive*} {*'0'*} {*'-5'*} {*'NaN'*} {*'Inf'*}}

test freqs-refuse-3 {a zero, negative or garbled target fails} -body {
    lmap target {0 -5.12 abc} {
        catch {still {4 5 6} $target} message
        set message
    }
} -match glob -result {{freqs: the target must be a positive finite frequency in MHz, got '0'} {*'-5.12'} {*'abc'}}

test freqs-refuse-4 {a broken list fails} -body {
    nantic::freqs::figures "4 \{5" 5.12 {0 0}
} -returnCodes error -match glob -result {freqs: the frequencies are not a list*}

test freqs-refuse-5 {missing, extra, garbled, negative or non-finite scatters fail} -body {
    set found {}
    foreach scatters [list {} {0 0} {0 0 0 0} "0 \{0 0"] {
        lappend found [catch {nantic::freqs::figures {4 5 6} 5.12 $scatters} message] \
            [string match {freqs: there are 3 frequencies but the scatters are*} $message]
    }
    foreach value {abc -0.1 NaN Inf} {
        lappend found [catch {nantic::freqs::figures {4 5 6} 5.12 [list 0 $value 0]} message] \
            [string match "freqs: the scatter of code 1 is '$value', not a finite*" $message]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
