# ------------------------------------------------------------------
# duty.test  stress duties and shifts of ring stages
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests duty]
file delete -force $::env(HEDRIFT_BUILD)

set corner tt_025C_1v80
set law [::hedrift::stress::read_law [case_path law_example.txt]]
set nP [::hedrift::stress::parameter $law pmos n]
set nN [::hedrift::stress::parameter $law nmos n]

proc ring_duties {key} {
    set ring [dict get [::hedrift::cell $key] ring]
    return [::hedrift::duty::duties $key [dict get $ring ties] [dict get $ring input] $::corner]
}

# ------------------------------------------------------------------
# levels and duties of a gate
# ------------------------------------------------------------------
test duty-level-half {half the supply is low, a microvolt above it high} -body {
    list [::hedrift::duty::level 0.9 1.8] [::hedrift::duty::level 0.900001 1.8] \
        [::hedrift::duty::level 0 1.8] [::hedrift::duty::level 1.8 1.8]
} -result {0 1 0 1}

test duty-node-state {a node that changes level switches, in either order} -body {
    list [::hedrift::duty::node_state 0.1 1.7 1.8] [::hedrift::duty::node_state 1.7 0.1 1.8] \
        [::hedrift::duty::node_state 0.9 0.900001 1.8] [::hedrift::duty::node_state 0.900001 0.9 1.8]
} -result {switching switching switching switching}

test duty-node-static {a node that keeps its level is static, whatever its few microvolts} -body {
    list [::hedrift::duty::node_state 1.8 1.79999 1.8] [::hedrift::duty::node_state 4.6e-09 1.9e-08 1.8]
} -result {1 0}

test duty-node-garbled {a voltage that is not a number fails} -body {
    ::hedrift::duty::node_state 0.1 1.7.0 1.8
} -returnCodes error -result {node voltage is not a decimal number: '1.7.0'}

test duty-stress {PMOS is stressed with its gate low, NMOS with it high} -body {
    list [::hedrift::duty::stress_duty pmos 0] [::hedrift::duty::stress_duty pmos 1] \
        [::hedrift::duty::stress_duty nmos 0] [::hedrift::duty::stress_duty nmos 1] \
        [::hedrift::duty::stress_duty pmos switching] [::hedrift::duty::stress_duty nmos switching]
} -result {1 0 0 1 0.5 0.5}

test duty-stress-refused {an unknown gate state or transistor type fails} -body {
    list [catch {::hedrift::duty::stress_duty pmos 2} one] $one \
         [catch {::hedrift::duty::stress_duty bjt 1} two] $two
} -result {1 {gate state must be 0, 1 or switching, not '2'} 1 {unknown transistor type 'bjt'}}

# ------------------------------------------------------------------
# duties of the ring cells
# ------------------------------------------------------------------
test duty-clkinv-8 {every transistor of clkinv_8 follows the ring input} -body {
    set duties [ring_duties clkinv_8]
    list [dict size $duties] [lsort -unique [dict values $duties]]
} -result {20 0.5}

# X1 and X2 are the B and C NMOS, X5 and X4 their PMOS
test duty-nand3-1 {nand3_1 with B=C=1: side NMOS stressed, side PMOS never, the A pair half} -body {
    ring_duties nand3_1
} -result {X0 0.5 X1 1 X2 1 X3 0.5 X4 0 X5 0}

test duty-nand3-1-tie-order {the order of the ties makes no difference} -body {
    expr {[::hedrift::duty::duties nand3_1 {C 1 B 1} A $corner] eq [ring_duties nand3_1]}
} -result 1

# A2=1 (X2 X3 PMOS, X0 X9 NMOS), B1=0 (X4 X7 PMOS, X5 X8 NMOS)
test duty-a21oi-2 {a21oi_2 with A2=1 and B1=0} -body {
    ring_duties a21oi_2
} -result {X0 1 X1 0.5 X2 0 X3 0 X4 1 X5 0 X6 0.5 X7 1 X8 0 X9 1 X10 0.5 X11 0.5}

# A2=0: X0 PMOS 1, X5 NMOS 0; B1=C1=1: X6 X3 NMOS 1, X7 X4 PMOS 0
test duty-o211ai-1 {o211ai_1 with A2=0: its PMOS held at duty 1, its NMOS at 0} -body {
    ring_duties o211ai_1
} -result {X0 1 X1 0.5 X2 0.5 X3 1 X4 0 X5 0 X6 1 X7 0}

# a_283_205# is the inner inverter of S, high for S=0: X4 PMOS 0, X5 NMOS 1
test duty-mux2i-1 {mux2i_1 with S=0 and A1=0: the inner inverter of S is static} -body {
    ring_duties mux2i_1
} -result {X0 1 X1 1 X2 0.5 X3 0 X4 0 X5 1 X6 0 X7 1 X8 0 X9 0.5}

# a_47_47# is the NAND of A and B, high for B=0: X2 PMOS 0, X9 NMOS 1
test duty-xnor2-1-static {xnor2_1 with B=0: the inner NAND is static high} -body {
    ring_duties xnor2_1
} -result {X0 0.5 X1 1 X2 0 X3 0.5 X4 0 X5 0 X6 1 X7 0.5 X8 0.5 X9 1}

test duty-xnor2-1-switching {xnor2_1 with B=1: the inner NAND follows A} -body {
    ::hedrift::duty::duties xnor2_1 {B 1} A $corner
} -result {X0 0.5 X1 0 X2 0.5 X3 0.5 X4 1 X5 1 X6 0 X7 0.5 X8 0.5 X9 0.5}

test duty-kept {a second call is answered without the pool} -body {
    ring_duties xnor2_1
    set before [::hedrift::pool::counts]
    ring_duties xnor2_1
    expr {[::hedrift::pool::counts] eq $before}
} -result 1

test duty-aged-corner {an aged corner has the duties of its fresh one} -body {
    expr {[::hedrift::duty::duties mux2i_1 {S 0 A1 0} A0 tt_025C_1v80_aged_p50_n20] eq [ring_duties mux2i_1]}
} -result 1

test duty-unknown-net {a net the cell does not have fails the level run} -body {
    ::hedrift::duty::net_states xnor2_1 [::hedrift::cell xnor2_1] {B 0} A [::hedrift::corner $corner] {a_999_999#}
} -returnCodes error -match glob -result {xnor2_1: levels of the internal nets: *failed*}

# ------------------------------------------------------------------
# side states refused
# ------------------------------------------------------------------
test duty-state-refused {inputs and ties that do not describe the cell fail} -body {
    set result {}
    foreach {ties input} {
        {B 1 C 1} D
        {A 1 B 1 C 1} A
        {B 1} A
        {B 1 C 1 D 0} A
        {B 1 C 2} A
        {B 1 C} A
    } {
        catch {::hedrift::duty::duties nand3_1 $ties $input $corner} message
        lappend result $message
    }
    set result
} -result {{nand3_1: D is not an input (inputs: A, B, C)} {nand3_1: the switching input A is also tied} {nand3_1: side input C is not tied} {nand3_1: tied pin D is not an input} {nand3_1: tie C must be 0 or 1, not '2'} {nand3_1: ties must be pins and levels, not 'B 1 C'}}

test duty-unknown-cell {an unknown cell fails} -body {
    ::hedrift::duty::duties nand9_1 {} A $corner
} -returnCodes error -match glob -result {unknown cell nand9_1 *}

# ------------------------------------------------------------------
# shifts
# ------------------------------------------------------------------
# 0.05 * 0.5^0.16 = 0.05 * exp(-0.16 ln 2) = 0.05 * 0.895025 = 0.0447513
# 0.02 * 0.5^0.2  = 0.02 * exp(-0.2 ln 2)  = 0.02 * 0.870551 = 0.0174110
test duty-shifts-hand {o211ai_1 shifts by hand with the example law's n} -body {
    set shifts [::hedrift::duty::shifts o211ai_1 {A2 0 B1 1 C1 1} A1 $corner 0.05 0.02 $nP $nN]
    list $nP $nN [lmap {name value} $shifts {format "%s %.6g" $name $value}]
} -result {0.16 0.2 {{X0 0.05} {X1 0.0447513} {X2 0.017411} {X3 0.02} {X4 0} {X5 0} {X6 0.02} {X7 0}}}

test duty-shifts-zero {duty 0 gives exactly 0} -body {
    set shifts [::hedrift::duty::shifts nand3_1 {B 1 C 1} A $corner 0.05 0.02 $nP $nN]
    list [dict get $shifts X4] [dict get $shifts X5] [expr {[dict get $shifts X4] == 0}]
} -result {0.0 0.0 1}

test duty-shifts-n-limit {n just above 0 is taken, 0 and below are refused} -body {
    set shifts [::hedrift::duty::shifts clkinv_8 {} A $corner 0.05 0.02 1e-9 1e-9]
    list [format %.6g [dict get $shifts X0]] [format %.6g [dict get $shifts X1]] \
         [catch {::hedrift::duty::shifts clkinv_8 {} A $corner 0.05 0.02 0 0.2} one] $one \
         [catch {::hedrift::duty::shifts clkinv_8 {} A $corner 0.05 0.02 0.16 -0.2} two] $two
} -result {0.05 0.02 1 {clkinv_8: n_p must be above 0: 0} 1 {clkinv_8: n_n must be above 0: -0.2}}

test duty-shifts-garbled {a garbled shift or n fails} -body {
    list [catch {::hedrift::duty::shifts clkinv_8 {} A $corner 0.05V 0.02 0.16 0.2} one] $one \
         [catch {::hedrift::duty::shifts clkinv_8 {} A $corner 0.05 0.02 0.16 0x1} two] $two
} -result {1 {clkinv_8: dvth_p is not a decimal number: '0.05V'} 1 {clkinv_8: n_n is not a decimal number: '0x1'}}

test duty-shifts-cover {every transistor of the cell gets a shift and the aged netlist takes them} -body {
    set cell [dict get [::hedrift::cell mux2i_1] name]
    set shifts [::hedrift::duty::shifts mux2i_1 {S 0 A1 0} A0 $corner 0.05 0.02 $nP $nN]
    set aged [::hedrift::netlist::aged [::hedrift::netlist::kit_subckt $cell] $shifts]
    list [dict size $shifts] [regexp -all -line {dvth=} $aged] [regexp -inline -line {^X4 .*$} $aged]
} -result {10 10 {{X4 a_204_297# a_283_205# VPWR VPB hedrift_pfet_01v8_hvt w=1e+06u l=150000u dvth=0}}}

cleanupTests
