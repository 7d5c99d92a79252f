# Process kits

namespace eval ::nantic::kit {
    namespace export names get lib_line device_line prepare_run
}

proc ::nantic::kit::names {} {
    return {sky130 ihp-sg13g2}
}

proc ::nantic::kit::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} {
        return $::env(PDK_ROOT)
    }
    return /opt/pdk
}

# The mismatch entry tells nantic/mismatch.tcl where the kit keeps its device
# mismatch: the .lib section of the library that switches it on (MC_MM_SWITCH
# and mismatch_factor on SKY130), the files of its constants (sw_mm_vth0_* on
# SKY130, sg13g2_lv_*_mm on SG13G2) and the file of the device subcircuits.
# vt names the instance parameter that carries the threshold draw, and beta
# the parameters that scale beta, with their powers.
proc ::nantic::kit::get {name} {
    set root [pdk_root]
    switch -exact -- $name {
        sky130 {
            return [dict create \
                name sky130 \
                vdd 1.8 \
                nmos sky130_fd_pr__nfet_01v8 \
                pmos sky130_fd_pr__pfet_01v8 \
                lmin_um 0.15 \
                wmin_um 0.42 \
                length_unit um \
                fingers_param nf \
                library [file join $root sky130A libs.tech combined sky130.lib.spice] \
                sections {tt tt ss ss ff ff} \
                spiceinit "" \
                env {} \
                mismatch [dict create \
                    section tt_mm \
                    parameters [list [file join $root sky130A libs.tech combined continuous models_global.spice] \
                        [file join $root sky130A libs.tech combined continuous parameters_fet_tt.spice]] \
                    models [file join $root sky130A libs.tech combined continuous models_fet.spice] \
                    vt delvto beta {w 1 l -1}] \
                build sky130]
        }
        ihp-sg13g2 {
            return [dict create \
                name ihp-sg13g2 \
                vdd 1.2 \
                nmos sg13_lv_nmos \
                pmos sg13_lv_pmos \
                lmin_um 0.13 \
                wmin_um 0.15 \
                length_unit si \
                fingers_param ng \
                library [file join $root ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] \
                sections {tt mos_tt ss mos_ss ff mos_ff} \
                spiceinit [file join $root ihp-sg13g2 libs.tech ngspice .spiceinit] \
                env [dict create PDK ihp-sg13g2 PDK_ROOT $root] \
                mismatch [dict create \
                    section mos_tt_mismatch \
                    parameters [list [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mismatch.lib]] \
                    models [file join $root ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_mod_mismatch.lib] \
                    vt delvto beta {w 1 l -1 factuo 1}] \
                build sg13g2]
        }
        default {
            error "unknown kit '$name': known kits are sky130 and ihp-sg13g2"
        }
    }
}

proc ::nantic::kit::section {name process} {
    set sections [dict get [get $name] sections]
    if {![dict exists $sections $process]} {
        error "unknown process '$process' for kit $name: known processes are tt, ss and ff"
    }
    return [dict get $sections $process]
}

proc ::nantic::kit::lib_line {name process} {
    set section [section $name $process]
    return ".lib \"[dict get [get $name] library]\" $section"
}

proc ::nantic::kit::size {kit value_um} {
    set text [format %.6g $value_um]
    if {[dict get $kit length_unit] eq "si"} {
        append text u
    }
    return $text
}

proc ::nantic::kit::positive {what value} {
    # NaN makes expr raise, so the catch also rejects it
    if {![string is double -strict $value]
            || [catch {expr {$value > 0 && $value < Inf}} ok] || !$ok} {
        error "$what must be a positive number, got '$value'"
    }
}

# multiplier is the device count of an array of equal kit devices (m=), which
# LVS merges with the drawn devices
proc ::nantic::kit::device_line {name type instance drain gate source bulk w_um l_um {fingers 1} {multiplier 1}} {
    set kit [get $name]
    switch -exact -- $type {
        n {set model [dict get $kit nmos]}
        p {set model [dict get $kit pmos]}
        default {error "unknown device type '$type': use n or p"}
    }
    positive "width of $instance" $w_um
    positive "length of $instance" $l_um
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "fingers of $instance must be a whole number of at least 1, got '$fingers'"
    }
    if {![string match -nocase x* $instance]} {
        set instance X$instance
    }
    set width [size $kit $w_um]
    set length [size $kit $l_um]
    if {![string is integer -strict $multiplier] || $multiplier < 1} {
        error "multiplier of $instance must be a whole number of at least 1, got '$multiplier'"
    }
    set fingers_param [dict get $kit fingers_param]
    set line "$instance $drain $gate $source $bulk $model w=$width l=$length $fingers_param=$fingers"
    if {$multiplier > 1} {
        append line " m=$multiplier"
    }
    return $line
}

proc ::nantic::kit::prepare_run {name folder} {
    set spiceinit [dict get [get $name] spiceinit]
    if {$spiceinit eq ""} {
        return ""
    }
    if {![file isfile $spiceinit]} {
        error "kit $name needs its ngspice start file, but $spiceinit does not exist"
    }
    file mkdir $folder
    set target [file join $folder .spiceinit]
    file copy -force $spiceinit $target
    return $target
}
