# ------------------------------------------------------------------
# handcalc.test  aged delay of clkinv_8 against the hand calculation
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests handcalc]

# ------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------
# Alpha-power estimate of the rise delay increase, alpha * dV / (Vdd - |Vth|).
# |Vth| 0.8436 V is the vth that ngspice printed after an op of one
# kit sky130_fd_pr__pfet_01v8_hvt (w=1 l=0.15) at tt, 25 C, with
# |Vgs| and |Vds| at 1.8 V.
set estimate [expr {1.3 * 0.05 / (1.8 - 0.8436)}]

# bounds of the design in percent
set riseLow  5.0
set riseHigh 10.0
set fallMax  1.0

# ------------------------------------------------------------------
# fresh and aged delays
# ------------------------------------------------------------------
# Delays of one point per output edge, {rise D fall D} in ns.
proc delays {corner results name points group header} {
    set found [::hedrift::characterise::point_values [dict get $results $name] $points $corner $group $header]
    set delays {}
    dict for {id values} $found {
        dict set delays [dict get $values out_edge] [dict get $values delay]
    }
    return $delays
}

test handcalc-pmos-50mv {50 mV on the PMOS alone: rise and fall delay increases} -body {
    require_tool ngspice
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set fresh   [::hedrift::corner tt_025C_1v80]
    set aged    [dict replace $fresh dvth_p 0.05 dvth_n 0]
    set cellDef [::hedrift::cell clkinv_8]
    set group   [lindex [dict get $cellDef groups] 0]
    set points  [list [dict create id r edge rise slew 50e-12 load 10e-15 expected 30e-12] \
                      [dict create id f edge fall slew 50e-12 load 10e-15 expected 30e-12]]

    set jobs [list [::hedrift::characterise::arc_job fresh $fresh $cellDef $group {} $points $header] \
                   [::hedrift::characterise::arc_job aged  $aged  $cellDef $group {} $points $header]]
    set results [::hedrift::pool::run $jobs]
    set before [delays $fresh $results fresh $points $group $header]
    set after  [delays $aged  $results aged  $points $group $header]

    set rise [expr {100 * ([dict get $after rise] / [dict get $before rise] - 1)}]
    set fall [expr {100 * ([dict get $after fall] / [dict get $before fall] - 1)}]
    set figures [format "rise %+.2f%%, fall %+.2f%%, alpha-power estimate %+.2f%%" \
                     $rise $fall [expr {100 * $estimate}]]
    puts "hand calculation: $figures"

    set problems {}
    if {!($rise >= $riseLow && $rise <= $riseHigh)} {
        lappend problems "rise delay outside $riseLow% to $riseHigh%"
    }
    if {!(abs($fall) < $fallMax)} {
        lappend problems "fall delay not within $fallMax%"
    }
    if {[llength $problems]} {
        return "hand calculation missed ([join $problems {, }]): $figures"
    }
    return "hand calculation holds"
} -result {hand calculation holds}

cleanupTests
