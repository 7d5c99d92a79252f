# Command benches of the amplifier

lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require nantic

proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

proc ac {} {
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set folder [setting SIGNOFF_DIR]
    set vdd [setting SIGNOFF_VDD]
    puts "corner [setting SIGNOFF_CORNER]"
    set includes [list $header $netlist]

    # Trim sweep
    set results {}
    foreach result [nantic::bench::sweep $folder sweep $includes $vdd {0 1 2 3 4 5 6 7}] {
        # The sweep measures no unity-gain frequency only where the loop gain stays
        # below 1 at every frequency. Such a code gets a tiny one so that the choice
        # still ranks the other codes.
        if {![dict get $result crosses]} {
            dict set result ugf_mhz 1e-6
        }
        puts [format "code %d: ugf %.4g MHz, idd %.4g uA" \
            [dict get $result code] [dict get $result ugf_mhz] [dict get $result idd_ua]]
        lappend results $result
    }

    set choice [nantic::trim::pick $results]
    set code [dict get $choice code]
    if {[dict get $choice meets]} {
        puts "code $code meets the trim targets"
    } else {
        puts "no code meets the trim targets, code $code comes closest"
    }

    # Chosen code in a fresh deck
    set figures [nantic::bench::loopgain $folder chosen $includes $vdd $code]
    foreach name {gain_db ugf_mhz pm_deg idd_ua} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    puts "trim_code = $code"
}

if {$argv ne "ac"} {
    puts stderr "usage: tclsh bench/run.tcl ac"
    exit 2
}
if {[catch {ac} message]} {
    puts stderr "bench ac failed: $message"
    exit 1
}
