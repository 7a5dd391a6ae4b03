# ------------------------------------------------------------------
# projection.test  fitted beta of one ring against the law
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests projection]
file delete -force $::env(HEDRIFT_BUILD)

# ring_three fresh and at three stress voltages, 4 runs at the sense
# supply
test projection-beta {beta of ring_three over 2.0, 2.1 and 2.2 V against the law's gamma} -body {
    require_tool ngspice
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]

    set ring [::hedrift::ring::read [case_path ring_three.tcl]]
    set law [::hedrift::stress::read_law [case_path law_projection.txt]]

    # a fit that cannot be made or a beta outside the gate is a miss
    if {[catch {
        set result [::hedrift::sense::stress_fit $ring tt_025C_1v80 $law {constant V 125 10000} {2.0 2.1 2.2} 1.8 1.8]
        puts [format "projection: beta %.4f, gammas %s and %s, added %s ns" [dict get $result beta] \
                  [dict get $result gamma_p] [dict get $result gamma_n] [dict get $result points]]
        ::hedrift::sense::gate_beta $result
    } message]} {
        puts "projection missed: $message"
        error $message
    }
    set message
} -result {within 10% of gamma 4}

cleanupTests
