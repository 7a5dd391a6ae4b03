# ------------------------------------------------------------------
# ringsim.test  transistor-level rings, chains and frequency files
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests ringsim]
file delete -force $::env(HEDRIFT_BUILD)
set build $::env(HEDRIFT_BUILD)

set fresh   [::hedrift::corner tt_025C_1v80]
set aged    [::hedrift::corner tt_025C_1v80_aged_p50_n20]
set ring    [::hedrift::ring::read [case_path ringsim_ring3.tcl]]
set pair    [::hedrift::ring::read [case_path ringsim_chain_pair.tcl]]
set chain   [::hedrift::ring::read [case_path ringsim_chain_inverters.tcl]]
set three   [::hedrift::ring::read [case_path ring_three.tcl]]
set mixed   [::hedrift::ring::read [file join $root rings ring_mixed.tcl]]
set law     [::hedrift::stress::read_law [case_path law_example.txt]]
set duty    [list policy duty n_p [::hedrift::stress::parameter $law pmos n] \
                 n_n [::hedrift::stress::parameter $law nmos n]]
set inverter sky130_fd_sc_hd__clkinv_8

# ------------------------------------------------------------------
# hand estimates from the committed clkinv_8 Liberty files
# ------------------------------------------------------------------
proc liberty_of {corner} {
    return [file join $::root liberty hedrift_${corner}__clkinv_8.lib]
}

proc input_capacitance {corner} {
    set library [::hedrift::calculator::library [liberty_of $corner]]
    return [dict get $library cells $::inverter pins A capacitance]
}

proc arc {corner edge slew load} {
    return [::hedrift::calculator::lookup [liberty_of $corner] $::inverter Y A $edge $slew $load]
}

# A stage of the clkinv_8 ring drives the next input and its wire.
# The rising output takes the falling slew as its input slew and the
# other way round; ten rounds settle the slews. The period estimate is
# 2 N times the mean of the rise and fall delays.
proc ring_estimate {corner stages wire} {
    set load [expr {[input_capacitance $corner] + $wire}]
    set riseSlew 0.05
    set fallSlew 0.05
    for {set round 0} {$round < 10} {incr round} {
        set rise [arc $corner rise $fallSlew $load]
        set fall [arc $corner fall $riseSlew $load]
        set riseSlew [dict get $rise slew]
        set fallSlew [dict get $fall slew]
    }
    set stage [expr {([dict get $rise delay] + [dict get $fall delay]) / 2.0}]
    return [expr {2 * $stages * $stage}]
}

# The inverter chain from a 0.5 ns input: a rising input gives a
# falling first output into 0.05 pF, a falling input a rising one.
proc chain_estimate {corner slew} {
    set estimate {}
    foreach {input first second} {rise fall rise fall rise fall} {
        set one [arc $corner $first $slew [expr {[input_capacitance $corner] + 0.05}]]
        set two [arc $corner $second [dict get $one slew] 0.002]
        dict set estimate $input [expr {[dict get $one delay] + [dict get $two delay]}]
    }
    return $estimate
}

# ------------------------------------------------------------------
# supply
# ------------------------------------------------------------------
# Lines of the second deck that differ from the first
proc changed_lines {first second} {
    set changed {}
    foreach one [split $first \n] two [split $second \n] {
        if {$one ne $two} {
            lappend changed $two
        }
    }
    return $changed
}

test ringsim-supply-text {the supply text holds the sense supply and the source} -body {
    ::hedrift::ringsim::supply_text 1.4
} -result ".param vdd=1.4\nVdd vpwr 0 {vdd}"

test ringsim-supply-refused {a supply of zero is refused} -body {
    ::hedrift::ringsim::supply_text 0
} -returnCodes error -result {sense supply must be above 0: 0}

test ringsim-supply-ring-only {a new sense supply changes only the supply line of a ring deck} -body {
    set base  [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18}]
    set other [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18 sense_supply 1.4}]
    set changed [changed_lines $base $other]
    list [llength [split $base \n]] [llength [split $other \n]] $changed \
        [expr {[lindex $changed 0] in [split [::hedrift::ringsim::supply_text 1.4] \n]}]
} -match glob -result {* * {{.param vdd=1.4}} 1}

test ringsim-supply-chain-only {a new sense supply changes only the supply line of a chain deck} -body {
    set base  [::hedrift::ringsim::chain_deck $pair $fresh 0.05]
    set other [::hedrift::ringsim::chain_deck $pair $fresh 0.05 {sense_supply 1.4}]
    changed_lines $base $other
} -result {{.param vdd=1.4}}

# ------------------------------------------------------------------
# ring deck
# ------------------------------------------------------------------
test ringsim-deck-title {the deck starts with its title and carries the hashes and version} -body {
    set lines [split [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18}] \n]
    list [lindex $lines 0] [regexp {^\* inputs .*models_fet\.spice=[0-9a-f]{16} .*spiceinit=[0-9a-f]{16}$} [lindex $lines 1]] \
        [regexp {^\* ngspice [0-9]+} [lindex $lines 2]]
} -result {{* hedrift ring ringsim_ring3 of 3 stages at tt_025C_1v80, first start, full step} 1 1}

test ringsim-deck-stages {one instance a stage, a wire on every net, alternate start} -body {
    set deck [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18}]
    list [regexp -all -line {^XU[0-9]+ } $deck] [regexp -all -line {^Cn[0-9]+ +n[0-9]+ +0 2e-15$} $deck] \
        [regexp -inline -line {^\.ic .*$} $deck] [regexp -inline -line {^XU1 .*$} $deck]
} -result {3 3 {{.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd}}} {{XU1    n3 0 0 vpwr vpwr n1 sky130_fd_sc_hd__clkinv_8}}}

test ringsim-deck-second-start {the second start is the other state} -body {
    set deck [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18 start second}]
    regexp -inline -line {^\.ic .*$} $deck
} -result {{.ic v(n1)=0 v(n2)={vdd} v(n3)=0}}

# A 0.18 ns period has a 30 ps stage delay, so the step is 1.5 ps;
# 11 periods with half again as margin end at 2.97 ns.
# 0.18 ns over 6 stage delays at 1/20 each, and 1.25 times 11 periods
test ringsim-deck-times {step and stop time from the expected period} -body {
    set full [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18}]
    set half [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18 step half}]
    list [regexp -inline -line {^tran .*$} $full] [regexp -inline -line {^tran .*$} $half]
} -result {{{tran 1.5e-12 2.475e-09 0 1.5e-12}} {{tran 7.5e-13 2.475e-09 0 7.5e-13}}}

test ringsim-deck-temperature {temperature from the corner} -body {
    set deck [::hedrift::ringsim::ring_deck $ring [::hedrift::corner ss_100C_1v60] {expected 0.3}]
    list [regexp -inline -line {^\.temp .*$} $deck] [regexp -inline -line {^\.param vdd=.*$} $deck]
} -result {{{.temp 100}} {{.param vdd=1.6}}}

test ringsim-deck-aged-netlist {an aged corner gives wrapper devices with its shifts} -body {
    set deck [::hedrift::ringsim::ring_deck $ring $aged {expected 0.18}]
    list [regexp -all -line {hedrift_pfet_\S+ .*dvth=0\.05$} $deck] [regexp -all -line {hedrift_nfet_\S+ .*dvth=0\.02$} $deck] \
        [regexp -all -line {^\.subckt } $deck]
} -match glob -result {[1-9]* [1-9]* 1}

test ringsim-deck-no-expected {a deck without an expected period fails} -body {
    ::hedrift::ringsim::ring_deck $ring $fresh
} -returnCodes error -result {ring ringsim_ring3: the deck needs an expected period (option expected, ns)}

test ringsim-deck-unknown-option {an unknown option fails} -body {
    ::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18 stress_voltage 2.1}
} -returnCodes error -match glob -result {ring ringsim_ring3: unknown option stress_voltage *}

test ringsim-deck-bad-start {a start other than first or second fails} -body {
    ::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18 start third}
} -returnCodes error -result {ring ringsim_ring3: start must be first or second, not 'third'}

test ringsim-deck-missing-wire {a description without its wire fails} -body {
    ::hedrift::ringsim::ring_deck [::hedrift::read_dict [case_path ringsim_no_wire.tcl]] $fresh {expected 0.18}
} -returnCodes error -result {ring description: no wire}

test ringsim-deck-missing-cells {a chain description without cells fails} -body {
    ::hedrift::ringsim::chain_deck [dict remove $pair cells] $fresh 0.05
} -returnCodes error -result {chain description: no cells}

test ringsim-deck-kind {a chain is refused as a ring and a ring as a chain} -body {
    list [catch {::hedrift::ringsim::ring_deck $pair $fresh {expected 0.18}} one] $one \
         [catch {::hedrift::ringsim::chain_deck $ring $fresh 0.05} two] $two
} -result {1 {ringsim_chain_pair is a chain, not a ring} 1 {ringsim_ring3 is a ring, not a chain}}

# ------------------------------------------------------------------
# stress policy of a ring deck
# ------------------------------------------------------------------
# The cache and the committed reports are keyed by the deck text, so
# uniform decks must keep the bytes of the decks made before the duty
# policy. The hashes were taken from those decks, with the build
# folder (which holds the wrapper models) written as BUILD. Aged decks
# now include the wrapper file by its bare name from the run folder,
# so that include line is written back as it was before the hash.
proc deck_hash {text} {
    set text [string map [list [::hedrift::build] BUILD] $text]
    set text [string map [list "\n.include hedrift_wrappers.spice\n" "\n.include BUILD/models/hedrift_wrappers.spice\n"] $text]
    return [::hedrift::models::sha256_text $text]
}

test ringsim-uniform-unchanged {uniform decks are those of the code before the duty policy} -body {
    list [deck_hash [::hedrift::ringsim::ring_deck $ring $fresh {expected 0.18}]] \
         [deck_hash [::hedrift::ringsim::ring_deck $ring $aged {expected 0.18 start second step half}]] \
         [deck_hash [::hedrift::ringsim::ring_deck $mixed $aged {expected 0.9 sense_supply 1.4}]]
} -result {ad948c133be7fd65d87877355de16d4185eba34e5949120172a611deb934d2c9 3bc3889c1f788eaaf078ee89702efb1e5efc35953b8c4830b89f4c2a0da08632 3ee3beeee724a01c594d49f546c5fabd819a1ebbb638c05c54f7f73485b5f485}

test ringsim-policy-default {policy uniform is the default, and a fresh corner needs no duty} -body {
    set plain [::hedrift::ringsim::ring_deck $mixed $aged {expected 0.9}]
    set uniform [::hedrift::ringsim::ring_deck $mixed $aged {expected 0.9 policy uniform}]
    set freshPlain [::hedrift::ringsim::ring_deck $mixed $fresh {expected 0.9}]
    set freshDuty [::hedrift::ringsim::ring_deck $mixed $fresh [dict merge {expected 0.9} $duty]]
    list [expr {$plain eq $uniform}] [expr {$freshPlain eq $freshDuty}]
} -result {1 1}

test ringsim-duty-subcircuits {one subcircuit for each cell and side state, in ring order} -body {
    set deck [::hedrift::ringsim::ring_deck $mixed $aged [dict merge {expected 0.9} $duty]]
    list [regexp -all -inline -line {^\.subckt \S+} $deck] \
         [lmap line [regexp -all -inline -line {^XU[0-9]+ .*$} $deck] {lindex $line end}] \
         [regexp -inline -line {^\* duty policy.*$} $deck] [regexp -inline -line {^\* o211ai_1,.*$} $deck] \
         [expr {$deck eq [::hedrift::ringsim::ring_deck $mixed $aged [dict merge {expected 0.9} $duty]]}]
} -result {{{.subckt sky130_fd_sc_hd__clkinv_8__d1} {.subckt sky130_fd_sc_hd__nand3_1__d2} {.subckt sky130_fd_sc_hd__a21oi_2__d3} {.subckt sky130_fd_sc_hd__o211ai_1__d4} {.subckt sky130_fd_sc_hd__mux2i_1__d5} {.subckt sky130_fd_sc_hd__xnor2_1__d6}} {sky130_fd_sc_hd__clkinv_8__d1 sky130_fd_sc_hd__nand3_1__d2 sky130_fd_sc_hd__a21oi_2__d3 sky130_fd_sc_hd__o211ai_1__d4 sky130_fd_sc_hd__mux2i_1__d5 sky130_fd_sc_hd__xnor2_1__d6 sky130_fd_sc_hd__clkinv_8__d1} {{* duty policy, n_p 0.16, n_n 0.2}} {{* o211ai_1, A1 switching, A2=0 B1=1 C1=1}} 1}

# 0.05 * 0.5^0.16 = 0.0447513 and 0.02 * 0.5^0.2 = 0.017411 (duty.test)
test ringsim-duty-shifts {the clkinv_8 ring takes the half-duty shifts} -body {
    set deck [::hedrift::ringsim::ring_deck $three $aged [dict merge {expected 0.18} $duty]]
    lsort -unique [regexp -all -inline {dvth=\S+} $deck]
} -result {dvth=0.017411 dvth=0.0447513}

test ringsim-duty-o211ai-1 {the o211ai_1 stage holds its PMOS at duty 1 and 0.5 in one ring} -body {
    set deck [::hedrift::ringsim::ring_deck $mixed $aged [dict merge {expected 0.9} $duty]]
    set block [regexp -inline {\.subckt sky130_fd_sc_hd__o211ai_1__d4 .*?\.ends} $deck]
    lsort -unique [regexp -all -inline {pfet_01v8_hvt \S+ \S+ dvth=\S+} [lindex $block 0]]
} -result {{pfet_01v8_hvt w=1e+06u l=150000u dvth=0} {pfet_01v8_hvt w=1e+06u l=150000u dvth=0.0447513} {pfet_01v8_hvt w=1e+06u l=150000u dvth=0.05}}

test ringsim-policy-refused {a wrong policy or exponent fails} -body {
    set result {}
    foreach options {
        {expected 0.18 policy both}
        {expected 0.18 policy duty n_p 0.16}
        {expected 0.18 policy duty n_p 0 n_n 0.2}
        {expected 0.18 policy duty n_p 0.16 n_n 0.2x}
        {expected 0.18 n_p 0.16}
    } {
        catch {::hedrift::ringsim::ring_deck $three $aged $options} message
        lappend result $message
    }
    set result
} -result {{ring ring_three: policy must be uniform or duty, not 'both'} {ring ring_three: the duty policy needs n_n (the law's n)} {ring ring_three: n_p must be above 0: 0} {ring ring_three: n_n is not a decimal number: '0.2x'} {ring ring_three: n_p belongs to the duty policy}}

# ------------------------------------------------------------------
# ring runs
# ------------------------------------------------------------------
test ringsim-run-fresh {3-stage clkinv_8 ring: period, precision and the hand estimate} -body {
    require_tool ngspice
    set estimate [ring_estimate tt_025C_1v80 3 0.002]
    set started [clock milliseconds]
    set ::freshRun [::hedrift::ringsim::run $ring $fresh [list expected $estimate]]
    set period [dict get $::freshRun period]
    set precision [dict get $::freshRun precision]
    puts [format "fresh ring: period %.6f ns, estimate %.6f ns, precision %.3g%%, runs %s, %.1f s" \
              $period $estimate [expr {100 * $precision}] [dict get $::freshRun runs] \
              [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [expr {$period > 0}] [expr {$precision < 0.005}] \
        [expr {$period / $estimate < 1.5 && $estimate / $period < 1.5}]
} -result {1 1 1}

test ringsim-run-aged {the aged ring is slower than the fresh one} -body {
    require_tool ngspice
    set estimate [ring_estimate tt_025C_1v80_aged_p50_n20 3 0.002]
    set ::agedRun [::hedrift::ringsim::run $ring $aged [list expected $estimate]]
    puts [format "aged ring: period %.6f ns, estimate %.6f ns, precision %.3g%%" \
              [dict get $::agedRun period] $estimate [expr {100 * [dict get $::agedRun precision]}]]
    list [expr {[dict get $::agedRun period] > [dict get $::freshRun period]}] \
        [expr {[dict get $::agedRun precision] < 0.005}]
} -result {1 1}

# ringsim_ring3 and ring_three hold the same stages and wires, so the
# fresh run of the first stands for the second.
test ringsim-run-duty {the duty ring lies between the fresh and the uniform ring} -body {
    require_tool ngspice
    set estimate [ring_estimate tt_025C_1v80_aged_p50_n20 3 0.002]
    set started [clock milliseconds]
    set uniform [::hedrift::ringsim::run $three $aged [list expected $estimate]]
    set ::dutyRun [::hedrift::ringsim::run $three $aged [dict merge [list expected $estimate] $duty]]
    set precision [expr {max([dict get $uniform precision], [dict get $::dutyRun precision], \
                             [dict get $::freshRun precision])}]
    puts [format "ring_three: uniform %.6f ns, duty %.6f ns, fresh %.6f ns, precision %.3g%%, %.1f s" \
              [dict get $uniform period] [dict get $::dutyRun period] [dict get $::freshRun period] \
              [expr {100 * $precision}] [expr {([clock milliseconds] - $started) / 1000.0}]]
    list [expr {[dict get $uniform period] - [dict get $::dutyRun period] > $precision * [dict get $uniform period]}] \
         [expr {[dict get $::dutyRun period] - [dict get $::freshRun period] > $precision * [dict get $::freshRun period]}]
} -result {1 1}

# A stop time of 0.165 ns ends before the eleventh rising crossing.
test ringsim-run-no-period {a run that gives no period fails} -body {
    require_tool ngspice
    ::hedrift::ringsim::run $ring $fresh {expected 0.01}
} -returnCodes error -match glob -result {*ngspice run(s) failed*}

test ringsim-run-own-options {the run sets start and step itself} -body {
    ::hedrift::ringsim::run $ring $fresh {expected 0.18 step half}
} -returnCodes error -result {ring run: option step is set by the run itself}

# ------------------------------------------------------------------
# chains
# ------------------------------------------------------------------
test ringsim-chain-edges {the chain deck measures the output edge each input edge gives} -body {
    set odd [dict replace $pair cells {nand3_1 o211ai_1 clkinv_8} wire 0.002]
    list [regexp -all -inline -line {targ v\(\S+\) \S+ \S+$} [::hedrift::ringsim::chain_deck $pair $fresh 0.05]] \
         [regexp -all -inline -line {targ v\(\S+\) \S+ \S+$} [::hedrift::ringsim::chain_deck $odd $fresh 0.05]]
} -result {{{targ v(n2) val=$&half rise=1} {targ v(n2) val=$&half fall=1}} {{targ v(n3) val=$&half fall=1} {targ v(n3) val=$&half rise=1}}}

# The source follows the declared edge both ways: the 20% and 80%
# crossings of each edge, interpolated from its PWL pairs, lie one
# input slew (0.05 ns) apart.
proc pwl_crossing {pairs level rising} {
    foreach {time value} $pairs {
        if {[info exists last]} {
            lassign $last time0 value0
            if {($rising && $value0 < $level && $value >= $level) || (!$rising && $value0 > $level && $value <= $level)} {
                return [expr {$time0 + ($level - $value0) / ($value - $value0) * ($time - $time0)}]
            }
        }
        set last [list $time $value]
    }
    error "level $level never crossed"
}

test ringsim-chain-edge {the chain is driven by the declared edge, 0.05 ns between its 20% and 80% crossings} -body {
    regexp -line {^Vin in 0 pwl\((.*)\)$} [::hedrift::ringsim::chain_deck $pair $fresh 0.05] -> text
    set pairs [string map {"{vdd*" "" "}" ""} $text]
    set count [llength [::hedrift::edge::points]]
    list [expr {[llength $pairs] / 2}] [lrange $pairs 0 1] [lindex $pairs end] \
        [format %.4f [expr {([pwl_crossing $pairs 0.8 1] - [pwl_crossing $pairs 0.2 1]) * 1e9}]] \
        [format %.4f [expr {([pwl_crossing $pairs 0.2 0] - [pwl_crossing $pairs 0.8 0]) * 1e9}]] \
        [expr {2 * $count + 1}]
} -result {39 {0 0} 0 0.0500 0.0500 39}

# A driven fan-out chain: the source on src, the driver into in, side
# copies and the sink with their own wires, and the 20-80% time of
# both edges at in measured on the supply's own levels
test ringsim-chain-driven {a driven chain's deck drives src, holds every instance and measures the slews at in} -body {
    set description [::hedrift::ring::read [case_path chain_fanout_two.tcl]]
    set job [::hedrift::ringsim::chain_job $description $fresh 0.05 {expected 0.3} driven]
    set deck [dict get $job text]
    list [regexp -all -line {^Vin src 0 pwl\(} $deck] [regexp -all -line {^XD1 +src 0 0 vpwr vpwr in } $deck] \
        [regexp -all -line {^X[USZ][0-9_]+ } $deck] [regexp -inline -line {^Cin +in +0 .*$} $deck] \
        [regexp -inline -line {^Cz1 +z1 +0 .*$} $deck] \
        [regexp -all -inline -line {^let (?:rise|fall)_(?:first|last) = .*$} $deck] \
        [regexp -all -inline -line {^meas tran (?:rise|fall)_slew .*$} $deck] [dict get $job expect]
} -result [list 1 1 7 {{Cin    in   0 2e-15}} {{Cz1    z1   0 3e-15}} \
    {{let rise_first = v(vpwr)[0] * 0.2} {let rise_last = v(vpwr)[0] * 0.8} {let fall_first = v(vpwr)[0] * 0.8} {let fall_last = v(vpwr)[0] * 0.2}} \
    {{meas tran rise_slew trig v(in) val=$&rise_first rise=1 targ v(in) val=$&rise_last rise=1} {meas tran fall_slew trig v(in) val=$&fall_first fall=1 targ v(in) val=$&fall_last fall=1}} \
    {rise_delay fall_delay rise_slew fall_slew}]

test ringsim-chain-undriven-unchanged {a chain without a driver keeps its source on in and measures no slew} -body {
    set deck [::hedrift::ringsim::chain_deck $pair $fresh 0.05]
    list [regexp -all -line {^Vin in 0 pwl\(} $deck] [regexp -all {_slew} $deck] \
        [dict get [::hedrift::ringsim::chain_job $pair $fresh 0.05 {} plain] expect]
} -result {1 0 {rise_delay fall_delay}}

# 30 ps over a slew derate of 0.5 is a table slew of 60 ps
test ringsim-chain-slews {slews at in are table slews in ns, and a missing one fails} -body {
    set description [::hedrift::ring::read [case_path chain_fanout_two.tcl]]
    set results {driven {rise_delay 1e-10 fall_delay 2e-10 rise_slew 3e-11 fall_slew 2e-11}}
    list [dict map {edge value} [::hedrift::ringsim::chain_slews $description $results driven {slew_derate_from_library 0.5}] {
              format %.4g $value
          }] \
        [catch {::hedrift::ringsim::chain_slews $description {driven {rise_slew 3e-11}} driven {slew_derate_from_library 1}} message] \
        $message
} -result {{rise 0.06 fall 0.04} 1 {chain chain_fanout_two: no slew of the falling input at net in}}

# a stand-in for the step error of ngspice at a stop time
set chainStepError {doAnalyses: TRAN:  Timestep too small; time = 2.9e-09, timestep = 1.25e-24: trouble with node "vin#branch"}

proc chain_stop {job} {
    regexp -line {^tran \S+ (\S+)} [dict get $job text] -> stop
    return $stop
}

test ringsim-chain-retry {a chain deck that fails on its step at the stop time comes back nudged by 1e-5, then 2e-5, then not} -body {
    set job [::hedrift::ringsim::chain_job $pair $fresh 0.05 {} chain]
    set first [::hedrift::ringsim::chain_retry $job [list $chainStepError {tran simulation(s) aborted}]]
    set second [::hedrift::ringsim::chain_retry $first [list $chainStepError]]
    set third [::hedrift::ringsim::chain_retry $second [list $chainStepError]]
    list [format %.5f [expr {[chain_stop $first] / [chain_stop $job]}]] \
        [format %.5f [expr {[chain_stop $second] / [chain_stop $job]}]] $third [dict get $second name]
} -result {1.00001 1.00002 {} chain}

test ringsim-chain-retry-other {a chain deck that fails for another reason is not given back} -body {
    set job [::hedrift::ringsim::chain_job $pair $fresh 0.05 {} chain]
    ::hedrift::ringsim::chain_retry $job [list $chainStepError {1 measurement(s) missing, first rise_delay}]
} -result {}

test ringsim-chain-pair {a 2-cell chain has a positive delay for both input edges} -body {
    require_tool ngspice
    set delays [::hedrift::ringsim::chain_delay $pair $fresh 0.05]
    puts "chain pair: $delays"
    list [lsort [dict keys $delays]] [expr {[dict get $delays rise] > 0}] [expr {[dict get $delays fall] > 0}]
} -result {{fall rise} 1 1}

# The estimates differ by about 18%, so each measured delay within the
# 10% bound of the chain gate picks its own input edge.
test ringsim-chain-inverters {rising and falling input delays of the inverter chain as the Liberty edges say} -body {
    require_tool ngspice
    set estimate [chain_estimate tt_025C_1v80 0.5]
    set delays [::hedrift::ringsim::chain_delay $chain $fresh 0.5]
    puts "inverter chain: measured $delays, Liberty estimate $estimate"
    set result {}
    foreach edge {rise fall} {
        lappend result [expr {abs([dict get $delays $edge] / [dict get $estimate $edge] - 1) <= 0.10}]
    }
    lappend result [expr {[dict get $delays fall] > [dict get $delays rise]}]
} -result {1 1 1}

test ringsim-chain-slew {a slew of zero fails} -body {
    ::hedrift::ringsim::chain_deck $pair $fresh 0
} -returnCodes error -result {chain ringsim_chain_pair: input slew must be above 0: 0}

# ------------------------------------------------------------------
# frequency files
# ------------------------------------------------------------------
proc sample_run {period precision} {
    return [dict create period $period precision $precision runs {} sense_supply 1.8 temperature 25]
}

test ringsim-row {a row from a fresh and an aged run} -body {
    ::hedrift::ringsim::frequency_row $ring 2.1 125 {ramp 2.0 2.1 0.02 10 125} duty 1.8 \
        [sample_run 0.2 0.0004] [sample_run 0.25 0.0006] 0.001
} -result {name ringsim_ring3 cells {clkinv_8 clkinv_8 clkinv_8} stages 3 stress_voltage 2.1 stress_temperature 125 schedule {ramp 2.0 2.1 0.02 10 125} mode duty sense_supply 1.8 sense_temperature 25 fresh_frequency 5000 aged_frequency 4000 precision 0.0006 uncertainty 0.001}

test ringsim-row-precision-order {the larger precision is taken in either order} -body {
    list [dict get [::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} uniform 1.8 \
                        [sample_run 0.2 0.0007] [sample_run 0.25 0.0002] 0] precision] \
         [dict get [::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} uniform 1.8 \
                        [sample_run 0.2 0.0002] [sample_run 0.25 0.0007] 0] precision]
} -result {0.0007 0.0007}

test ringsim-row-sense-supply {runs at another sense supply than the row's are refused} -body {
    ::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} uniform 1.4 [sample_run 0.2 0.0004] [sample_run 0.25 0.0006] 0
} -returnCodes error -result {ring ringsim_ring3: the fresh run was at a sense supply of 1.8 V, not 1.4 V}

test ringsim-row-mode {a mode other than uniform or duty is refused} -body {
    set result {}
    foreach mode {both Duty {}} {
        catch {::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} $mode 1.8 \
                   [sample_run 0.2 0.0004] [sample_run 0.25 0.0006] 0} message
        lappend result $message
    }
    set result
} -result {{ring ringsim_ring3: mode must be uniform or duty, not 'both'} {ring ringsim_ring3: mode must be uniform or duty, not 'Duty'} {ring ringsim_ring3: mode must be uniform or duty, not ''}}

test ringsim-row-uncertainty {an uncertainty of 0 is taken, one just below or garbled is refused} -body {
    set result [dict get [::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} uniform 1.8 \
                              [sample_run 0.2 0.0004] [sample_run 0.25 0.0006] 0] uncertainty]
    foreach uncertainty {-0.0001 0.1% {}} {
        catch {::hedrift::ringsim::frequency_row $ring 2.1 125 {constant 2.1 125 1000} uniform 1.8 \
                   [sample_run 0.2 0.0004] [sample_run 0.25 0.0006] $uncertainty} message
        lappend result $message
    }
    set result
} -result {0 {ring ringsim_ring3: uncertainty must be at least 0: -0.0001} {ring ringsim_ring3: uncertainty is not a decimal number: '0.1%'} {ring ringsim_ring3: uncertainty is not a decimal number: ''}}

test ringsim-file-round-trip {rows of the ring runs come back as written} -body {
    require_tool ngspice
    set rows [list [::hedrift::ringsim::frequency_row $ring 2.1 125 {ramp 2.0 2.1 0.02 10 125} uniform 1.8 \
                        $::freshRun $::agedRun 0.001] \
                   [::hedrift::ringsim::frequency_row $three 2.1 125 {ramp 2.0 2.1 0.02 10 125} duty 1.8 \
                        $::freshRun $::dutyRun 0]]
    set path [file join $::build frequencies.csv]
    ::hedrift::ringsim::write_frequencies $path $rows
    set back [::hedrift::ringsim::read_frequencies $path]
    list [expr {$back eq $rows}] \
         [expr {abs([dict get [lindex $back 0] fresh_frequency] * [dict get $::freshRun period] / 1e3 - 1) < 1e-8}]
} -result {1 1}

test ringsim-file-read {a file of two rows, one schedule quoted} -body {
    set rows [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]]
    list [llength $rows] [dict get [lindex $rows 0] schedule] [dict get [lindex $rows 0] stress_voltage] \
        [dict get [lindex $rows 0] sense_supply] [dict get [lindex $rows 1] cells] \
        [lmap row $rows {dict get $row mode}] [lmap row $rows {dict get $row uncertainty}]
} -result {2 {ramp 2.0 2.1 0.02 10 125} 2.1 1.4 {clkinv_8 clkinv_8 clkinv_8} {duty uniform} {0.001 0}}

test ringsim-file-no-mode {a file without the mode or the uncertainty field fails} -body {
    list [catch {::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_no_mode.csv]} one] $one \
         [catch {::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_no_uncertainty.csv]} two] $two
} -match glob -result {1 {frequency file *ringsim_frequencies_no_mode.csv lacks the columns mode} 1 {frequency file *ringsim_frequencies_no_uncertainty.csv lacks the columns uncertainty}}

test ringsim-file-mode {an empty or garbled mode fails} -body {
    list [catch {::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_mode_empty.csv]} one] $one \
         [catch {::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_mode_garbled.csv]} two] $two
} -match glob -result {1 {frequency file *, line 2: mode must be uniform or duty, not ''} 1 {frequency file *, line 3: mode must be uniform or duty, not 'dutyy'}}

test ringsim-file-uncertainty {an empty, garbled or negative uncertainty fails} -body {
    set result {}
    foreach name {uncertainty_empty uncertainty_garbled uncertainty_negative} {
        catch {::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_$name.csv]} message
        lappend result [regsub {^frequency file \S+, } $message {}]
    }
    set result
} -result {{line 3: uncertainty is not a decimal number: ''} {line 2: uncertainty is not a decimal number: '0.5%'} {line 3: uncertainty must be at least 0: -0.0001}}

test ringsim-file-missing-field {a file without the precision field fails} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_missing_field.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_missing_field.csv lacks the columns precision}

test ringsim-file-garbled {a garbled frequency fails} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_garbled.csv]
} -returnCodes error -match glob -result {frequency file *, line 2: fresh_frequency is not a decimal number: '1234.5.0'}

test ringsim-file-stages {a stage count one above the cell list fails} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_stages.csv]
} -returnCodes error -match glob -result {frequency file *, line 2: stages is 4, but 3 cells are listed}

test ringsim-file-empty {an empty file fails} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_empty.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_empty.csv is empty}

test ringsim-file-header-only {a file of a header alone fails} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_header_only.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_header_only.csv has no rows}

test ringsim-file-limits {a negative precision and a zero sense supply are refused} -body {
    set row [lindex [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]] 0]
    list [catch {::hedrift::ringsim::write_frequencies [file join $::build limits.csv] \
                     [list [dict replace $row precision -0.0001]]} one] $one \
         [catch {::hedrift::ringsim::write_frequencies [file join $::build limits.csv] \
                     [list [dict replace $row sense_supply 0]]} two] $two \
         [file exists [file join $::build limits.csv]]
} -result {1 {frequency row 1: precision must be at least 0: -0.0001} 1 {frequency row 1: sense_supply must be above 0: 0} 0}

# The stress of a row is held to the stress model's own limits, as the
# command line holds -stress_voltage and -stress_temp. Planted shifts
# leave the stress free of any schedule.
test ringsim-file-stress-limits {a row's stress voltage and temperature just inside and just past the stress model's limits} -body {
    set row [dict replace [lindex [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]] 0] \
                 schedule planted]
    lmap {field value} {stress_voltage 0 stress_voltage 0.001 stress_voltage 10 stress_voltage 10.001
                        stress_temperature -273.15 stress_temperature -273.149
                        stress_temperature 400 stress_temperature 400.001} {
        if {[catch {::hedrift::ringsim::check_row [dict replace $row $field $value] row} message]} {
            set message
        } else {
            dict get $message $field
        }
    }
} -result {{row: stress_voltage must be above 0: 0} 0.001 10 {row: stress_voltage must be at most 10: 10.001} {row: stress_temperature must be above -273.15: -273.15} -273.149 400 {row: stress_temperature must be at most 400: 400.001}}

# ------------------------------------------------------------------
# closing line and stress of a frequency file
# ------------------------------------------------------------------
# ringsim_frequencies_cut.csv is ringsim_frequencies_good.csv with a
# last uncertainty of 0.0003 cut to 0.000 and no closing line.
test ringsim-file-cut {a file cut inside its last value is refused for its missing closing line} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_cut.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_cut.csv: no closing 'end' line, the file may be cut short}

test ringsim-file-after-end {a row after the closing line is refused} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_after_end.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_after_end.csv, line 5: text after the closing 'end' line: 'ring_clkinv_8,*'}

test ringsim-file-closing-written {the writer ends the file with the closing line, and blank lines after it are read} -body {
    set rows [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]]
    set path [::hedrift::ringsim::write_frequencies [file join $::build closing.csv] $rows]
    set lines [split [::hedrift::read_text $path] \n]
    set blank [::hedrift::write_text [file join $::build blank_after_end.csv] "[::hedrift::read_text $path]\n  \n"]
    list [lindex $lines end-1] [lindex $lines end] [expr {[::hedrift::ringsim::read_frequencies $path] eq $rows}] \
        [expr {[::hedrift::ringsim::read_frequencies $blank] eq $rows}]
} -result {end {} 1 1}

# The highest voltage and the highest temperature are taken each on
# its own, with the steps in either order.
test ringsim-stress-of {stress voltage and temperature of a constant, a ramp and a steps schedule} -body {
    list [::hedrift::ringsim::stress_of {constant 2.2 125 3600}] \
         [::hedrift::ringsim::stress_of {ramp 2.0 2.4 0.1 10 100}] \
         [::hedrift::ringsim::stress_of {ramp 2.0 2.1}] \
         [::hedrift::ringsim::stress_of {steps {{2.0 150 10} {2.4 100 10}}}] \
         [::hedrift::ringsim::stress_of {steps {{2.4 100 10} {2.0 150 10}}}]
} -result {{2.2 125} {2.4 100} {2.1 125} {2.4 150} {2.4 150}}

test ringsim-row-schedule-stress {a row's stress against its schedule: equal taken, past it either way refused} -body {
    set row [lindex [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]] 1]
    set row [dict replace $row schedule {constant 2.2 125 3600} stress_voltage 2.2 stress_temperature 125]
    set result [list [dict get [::hedrift::ringsim::check_row $row row] stress_voltage]]
    foreach {field value} {stress_voltage 2.0 stress_voltage 2.201 stress_voltage 2.199
                           stress_temperature 125.001 stress_temperature 124.999} {
        catch {::hedrift::ringsim::check_row [dict replace $row $field $value] row} message
        lappend result $message
    }
    set result
} -result {2.2 {row: stress_voltage is 2.0 V, but the highest step voltage of the schedule is 2.2 V} {row: stress_voltage is 2.201 V, but the highest step voltage of the schedule is 2.2 V} {row: stress_voltage is 2.199 V, but the highest step voltage of the schedule is 2.2 V} {row: stress_temperature is 125.001 C, but the highest step temperature of the schedule is 125 C} {row: stress_temperature is 124.999 C, but the highest step temperature of the schedule is 125 C}}

test ringsim-row-schedule-garbled {a schedule that is neither planted nor a stress schedule is refused} -body {
    set row [lindex [::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_good.csv]] 1]
    set result {}
    foreach schedule {{constant 1000 s} Planted {ramp 2.0 2.1 0.02 10 125 7}} {
        catch {::hedrift::ringsim::check_row [dict replace $row schedule $schedule] row} message
        lappend result [string match "row: schedule is neither 'planted' nor a stress schedule: stress: garbled schedule*" $message]
    }
    lappend result [dict get [::hedrift::ringsim::check_row [dict replace $row schedule planted stress_voltage 3.3] row] \
                        stress_voltage]
} -result {1 1 1 3.3}

test ringsim-file-schedule-stress {a file whose stress voltage of 2.0 V disagrees with its schedule at 2.2 V is refused} -body {
    ::hedrift::ringsim::read_frequencies [case_path ringsim_frequencies_schedule_voltage.csv]
} -returnCodes error -match glob -result {frequency file *ringsim_frequencies_schedule_voltage.csv, line 3: stress_voltage is 2.0 V, but the highest step voltage of the schedule is 2.2 V}

cleanupTests
