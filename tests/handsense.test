# ------------------------------------------------------------------
# handsense.test  sense effect against the alpha-power hand calculation
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests handsense]
file delete -force $::env(HEDRIFT_BUILD)
set build $::env(HEDRIFT_BUILD)

set corner [::hedrift::corner tt_025C_1v80]
set ring   [::hedrift::ring::read [case_path ring_three.tcl]]
set cell   [dict get [::hedrift::cell clkinv_8] name]

# hand calculation settings
set alpha  1.3
set low    1.2
set high   1.8
set factor 1.5

# equal shifts of the second case
set shift  0.02

# ------------------------------------------------------------------
# thresholds
# ------------------------------------------------------------------
# W and L of the first transistor of a model in the kit's cell
proc device_size {subckt model} {
    foreach line [split $subckt \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 5] eq $model} {
            set size {}
            foreach word [lrange $words 6 end] {
                if {[regexp {^([wl])=(\S+)$} $word -> key value]} {
                    dict set size $key $value
                }
            }
            if {[dict size $size] != 2} {
                error "$model in $::cell has no w and l: $line"
            }
            return $size
        }
    }
    error "no $model in $::cell"
}

# One kit nfet and one pfet as the cell uses them, gate and drain at
# the full swing, and the vth ngspice prints for each at the corner
proc thresholds {corner} {
    set subckt [::hedrift::netlist::kit_subckt $::cell]
    set vdd [dict get $corner vdd]
    set lines [list "* hedrift threshold of the $::cell devices at [dict get $corner name]" \
                   [join [::hedrift::models::section_lines [dict get $corner process]] \n] \
                   ".temp [dict get $corner temp]" "Vdd vpwr 0 $vdd"]
    set prints {}
    foreach {instance nodes model} {
        xn {vpwr vpwr 0 0}       sky130_fd_pr__nfet_01v8
        xp {0 0 vpwr vpwr}       sky130_fd_pr__pfet_01v8_hvt
    } {
        set size [device_size $subckt $model]
        lappend lines "$instance $nodes $model w=[dict get $size w] l=[dict get $size l]"
        dict set prints $model "@m.$instance.m$model\[vth\]"
    }
    lappend lines .control op "print [join [dict values $prints]]" quit .endc .end

    set folder [file join $::build op]
    file mkdir $folder
    file copy -force [::hedrift::root templates spiceinit] [file join $folder .spiceinit]
    ::hedrift::write_text [file join $folder threshold.sp] "[join $lines \n]\n"
    set output [exec sh -c "cd [list $folder] && ngspice -b threshold.sp 2>&1"]

    set found {}
    dict for {model vector} $prints {
        set pattern "^[string map {\[ \\\[ \] \\\] . \\.} $vector] = (\\S+)$"
        if {![regexp -line -- $pattern $output -> value] || ![::hedrift::is_number $value]} {
            error "ngspice printed no vth for $model:\n$output"
        }
        dict set found $model [expr {abs($value)}]
    }
    return $found
}

# ------------------------------------------------------------------
# ratio of the added delays
# ------------------------------------------------------------------
# added delay ~ d(delay)/dVth ~ alpha * Vs / (Vs - Vth)^(alpha + 1)
proc estimate {threshold} {
    set one [expr {$::low / ($::low - $threshold) ** ($::alpha + 1)}]
    set two [expr {$::high / ($::high - $threshold) ** ($::alpha + 1)}]
    return [expr {$one / $two}]
}

# Ratio of the added delays at 1.2 V and 1.8 V on ring_three over the
# alpha-power estimate, for shifts DVTHP and DVTHN
proc measured_over_estimate {dvthP dvthN} {
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]

    set found [thresholds $::corner]
    set threshold [expr {([dict get $found sky130_fd_pr__nfet_01v8] + [dict get $found sky130_fd_pr__pfet_01v8_hvt]) / 2.0}]
    set expected [estimate $threshold]

    set rows [::hedrift::sense::sweep $::ring $::corner $dvthP $dvthN [list $::low $::high]]
    set measured [expr {[dict get [lindex $rows 0] added] / [dict get [lindex $rows 1] added]}]
    puts [format "thresholds: nfet %.4f V, pfet %.4f V, mean %.4f V" \
              [dict get $found sky130_fd_pr__nfet_01v8] [dict get $found sky130_fd_pr__pfet_01v8_hvt] $threshold]
    puts [format "shifts %g V and %g V, added delay: %.4f ps at %g V, %.4f ps at %g V" $dvthP $dvthN \
              [expr {1e3 * [dict get [lindex $rows 0] added]}] $::low [expr {1e3 * [dict get [lindex $rows 1] added]}] $::high]
    puts [format "ratio: measured %.3f, alpha-power estimate %.3f" $measured $expected]
    return [expr {$measured / $expected}]
}

proc within_factor {share} {
    return [expr {$share <= $::factor && 1.0 / $share <= $::factor}]
}

# The aged corners' shifts, the first case run; it stands in
# tests/misses at a factor of 1.51.
test handsense-ratio-p50-n20 {50 mV PMOS and 20 mV NMOS: the ratio within a factor 1.5 of the estimate} -body {
    require_tool ngspice
    within_factor [measured_over_estimate 0.05 0.02]
} -result 1

# Equal shifts, added after the case above missed: the estimate takes
# one mean threshold for both types.
test handsense-ratio-equal {20 mV on both types: the ratio within a factor 1.5 of the estimate} -body {
    require_tool ngspice
    within_factor [measured_over_estimate $shift $shift]
} -result 1

cleanupTests
