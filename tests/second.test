# ------------------------------------------------------------------
# second.test  capacitance, leakage and energy against second decks
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests second]

# ------------------------------------------------------------------
# corner, points and limits
# ------------------------------------------------------------------
set cornerName tt_025C_1v80
set tolerance  0.10

# pin capacitance
set cinCells    {nand3_1 clkinv_8}
set cinSlew     1.0e-9
set cinLoad     5e-15
set acSteps     36
set acFrequency 10e6

# leakage of nand3_1, transient held static
set leakCell    nand3_1
set leakStates  {
    high {A 1 B 1 C 1}
    low  {A 0 B 1 C 1}
}
set leakStep    0.1e-9
set leakSettle  1e-9
set leakStop    21e-9

# internal energy of clkinv_8
set energyCell     clkinv_8
set energySlew     50e-12
set energyLoad     10e-15
set energyExpected 30e-12
set energyStart    100e-12
set energyStep     1e-12
set energyStop     1e-9

# ------------------------------------------------------------------
# helpers
# ------------------------------------------------------------------
# fields every second deck shares
proc bench_fields {corner cellDef setting} {
    return [list \
        @CELL@ [dict get $cellDef name] @CORNER@ [dict get $corner name] \
        @HASHES@ [dict get $setting hashes] @MODELS@ [dict get $setting models] \
        @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @NETLIST@ [string trimright [dict get $setting netlist]]]
}

proc bench_deck {name corner cellDef setting fields} {
    set template [::hedrift::read_text [case_path $name]]
    return [::hedrift::deck::fill $template [concat [bench_fields $corner $cellDef $setting] $fields]]
}

# output slew (s) of the committed grid at one point, for step sizing
proc grid_slew {cellKey group edge slew load header} {
    set entry [dict get [::hedrift::characterise::read_grid $::cornerName $cellKey] [dict get $group id]]
    set table [dict create index_1 [dict get $entry index_1] index_2 [dict get $entry index_2] \
                   values [dict get $entry expected $edge]]
    set time [dict get $header time_scale]
    set value [::hedrift::nldm::lookup $table [expr {$slew / $time}] [expr {$load / [dict get $header cap_scale]}]]
    return [expr {$value * $time}]
}

proc fastest_slew {cellKey group header} {
    set entry [dict get [::hedrift::characterise::read_grid $::cornerName $cellKey] [dict get $group id]]
    return [expr {[lindex [dict get $entry index_1] 0] * [dict get $header time_scale]}]
}

proc within {value reference} {
    return [expr {abs($value - $reference) <= $::tolerance * abs($reference)}]
}

proc miss_text {what value reference} {
    return [format "%s %.6g against %.6g (%+.2f%%)" $what $value $reference \
                [expr {100.0 * ($value / $reference - 1.0)}]]
}

# ------------------------------------------------------------------
# jobs of both simulations
# ------------------------------------------------------------------
# Pin capacitance. The ac bench sweeps the dc bias of the input from
# 0 to vdd with the side inputs tied high and the output loaded as in
# the transient, so the output follows the bias and the Miller charge
# is counted. The integral of C(V) over the bias, divided by vdd, is
# the charge a quasi-static swing draws per volt. It is compared with
# hedrift's cin (the charge of the input source over the transient
# window, divided by vdd) at a 1 ns input of both edges, which is close
# to quasi-static. The cin at the fastest grid slew is printed only.
proc cin_jobs {corner header} {
    global cinCells cinSlew cinLoad acSteps acFrequency
    set jobs {}
    foreach cellKey $cinCells {
        set cellDef [::hedrift::cell $cellKey]
        set group   [lindex [dict get $cellDef groups] 0]
        set state   [dict get $group state]
        set related [dict get $group related]
        set fast    [fastest_slew $cellKey $group $header]
        set points {}
        foreach {id edge slew} [list rs rise $cinSlew fs fall $cinSlew rf rise $fast ff fall $fast] {
            lappend points [dict create id $id edge $edge slew $slew load $cinLoad \
                                expected [grid_slew $cellKey $group $edge $slew $cinLoad $header]]
        }
        lappend jobs [::hedrift::characterise::arc_job cin/$cellKey/arc $corner $cellDef $group $state \
                          $points $header]

        set setting [::hedrift::deck::setting $corner [dict get $cellDef name]]
        set nodes [::hedrift::deck::nodes [dict get $setting ports] $related [dict get $cellDef output] $state]
        set expect {}
        for {set index 0} {$index <= $acSteps} {incr index} {
            lappend expect c_$index
        }
        lappend jobs [dict create name cin/$cellKey/ac expect $expect text [bench_deck second_cin.sp \
            $corner $cellDef $setting [list @RELATED@ $related @LOAD@ $cinLoad @NODES@ $nodes \
                                           @STEPS@ $acSteps @FREQUENCY@ $acFrequency]]]
        dict set ::cinPoints $cellKey [list $points $group]
    }
    return $jobs
}

# Leakage. The transient holds each state on its own sources, as the
# operating point deck does, so gate current stays out of i(vdd) in both.
proc leakage_jobs {corner} {
    global leakCell leakStates leakStep leakSettle leakStop
    set cellDef [::hedrift::cell $leakCell]
    set jobs [list [::hedrift::characterise::leakage_job leak/op $corner $cellDef]]
    set setting [::hedrift::deck::setting $corner [dict get $cellDef name]]
    set vdd [dict get $corner vdd]
    dict for {id levels} $leakStates {
        set sources {}
        set nodes {}
        foreach port [dict get $setting ports] {
            if {$port in {VGND VNB}} {
                lappend nodes 0
            } elseif {$port in {VPWR VPB}} {
                lappend nodes vpwr
            } elseif {$port eq [dict get $cellDef output]} {
                lappend nodes out
            } else {
                lappend nodes p_$port
                lappend sources "V_$port p_$port 0 [expr {[dict get $levels $port] ? $vdd : 0}]"
            }
        }
        lappend jobs [dict create name leak/$id expect [list leak_$id] text [bench_deck second_leakage.sp \
            $corner $cellDef $setting [list @STATE@ $levels @SOURCES@ [join $sources \n] @NODES@ $nodes \
                @STEP@ $leakStep @SETTLE@ $leakSettle @STOP@ $leakStop @ID@ $id]]]
    }
    return $jobs
}

# Internal energy. Both input edges of one point; the second deck has
# its own start, window and step.
proc energy_jobs {corner header} {
    global energyCell energySlew energyLoad energyExpected energyStart energyStep energyStop
    set cellDef [::hedrift::cell $energyCell]
    set group   [lindex [dict get $cellDef groups] 0]
    set related [dict get $group related]
    set points  [list [dict create id r edge rise slew $energySlew load $energyLoad expected $energyExpected] \
                      [dict create id f edge fall slew $energySlew load $energyLoad expected $energyExpected]]
    set jobs [list [::hedrift::characterise::arc_job energy/arc $corner $cellDef $group {} $points $header]]

    set setting [::hedrift::deck::setting $corner [dict get $cellDef name]]
    set nodes [::hedrift::deck::nodes [dict get $setting ports] $related [dict get $cellDef output] {}]
    set vdd [dict get $corner vdd]
    foreach id {r f} edge {rise fall} {
        set span [expr {([dict get $header slew_upper_threshold_pct_$edge] \
                         - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        lappend jobs [dict create name energy/$id expect [list charge_$id leak_$id] \
            text [bench_deck second_energy.sp $corner $cellDef $setting [list \
                @RELATED@ $related @LOAD@ $energyLoad @NODES@ $nodes \
                @V0@ $v0 @V1@ $v1 @T0@ $energyStart @T1@ [expr {$energyStart + $energySlew / $span}] \
                @STEP@ $energyStep @STOP@ $energyStop @ID@ $id]]]
    }
    dict set ::energyPoints points $points
    dict set ::energyPoints group $group
    return $jobs
}

# ------------------------------------------------------------------
# figures of both simulations
# ------------------------------------------------------------------
# Returns a dict:
#   cin CELL     {ac C rise C fall C fast_rise C fast_fall C} in pF
#   leak ID      {when W op P transient P} in nW
#   energy ID    {hedrift E second E charge Q} in pJ and C, by input edge
proc measure {} {
    global measured cornerName cinCells acSteps leakStates energyLoad energyStart energyStop
    if {[info exists measured]} {
        return $measured
    }
    require_tool ngspice
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path $cornerName]]
    set corner [::hedrift::corner $cornerName]
    set vdd    [dict get $corner vdd]
    set cap    [dict get $header cap_scale]
    set energy [expr {[dict get $header voltage_scale] * $cap}]
    set power  [dict get $header power_scale]

    set jobs [concat [cin_jobs $corner $header] [leakage_jobs $corner] [energy_jobs $corner $header]]
    set results [::hedrift::pool::run $jobs]
    set measured {}

    # pin capacitance, trapezoid over the bias
    foreach cellKey $cinCells {
        lassign [dict get $::cinPoints $cellKey] points group
        set found [::hedrift::characterise::point_values [dict get $results cin/$cellKey/arc] \
                       $points $corner $group $header]
        set ac [dict get $results cin/$cellKey/ac]
        set area 0.0
        for {set index 0} {$index < $acSteps} {incr index} {
            set next [expr {$index + 1}]
            set area [expr {$area + ([dict get $ac c_$index] + [dict get $ac c_$next]) / 2.0 * $vdd / $acSteps}]
        }
        dict set measured cin $cellKey [dict create ac [expr {-$area / $vdd / $cap}] \
            rise [dict get $found rs cin] fall [dict get $found fs cin] \
            fast_rise [dict get $found rf cin] fast_fall [dict get $found ff cin]]
    }

    # leakage by the when of each state
    set states [::hedrift::characterise::leakage_states [dict get $results leak/op] $corner \
                    [::hedrift::cell $::leakCell] $header]
    dict for {id levels} $leakStates {
        set terms {}
        dict for {pin level} $levels {
            lappend terms [expr {$level ? $pin : "!$pin"}]
        }
        set when [join $terms &]
        set op ""
        foreach state $states {
            if {[dict get $state when] eq $when} {
                set op [dict get $state value]
            }
        }
        if {$op eq ""} {
            error "leakage_states gave no state $when"
        }
        set transient [expr {[dict get $results leak/$id leak_$id] * $vdd / $power}]
        dict set measured leak $id [dict create when $when op $op transient $transient]
    }

    # Internal energy. The input fall raises the inverter output and
    # charges the load, so that edge alone gives up the load's CV2.
    set found [::hedrift::characterise::point_values [dict get $results energy/arc] \
                   [dict get $::energyPoints points] $corner [dict get $::energyPoints group] $header]
    foreach id {r f} {
        set charge [dict get $results energy/$id charge_$id]
        set leaked [expr {[dict get $results energy/$id leak_$id] * $vdd * ($energyStop - $energyStart)}]
        set stored [expr {$id eq "f" ? $energyLoad * $vdd * $vdd : 0.0}]
        dict set measured energy $id [dict create hedrift [dict get $found $id energy] \
            second [expr {($vdd * $charge - $leaked - $stored) / $energy}] charge $charge]
    }

    # figures for the log
    dict for {cellKey figures} [dict get $measured cin] {
        puts [format "cin %-8s ac %.5g pF, 1 ns rise %.5g fall %.5g, fastest slew rise %.5g fall %.5g" \
                  $cellKey {*}[lmap kind {ac rise fall fast_rise fast_fall} {dict get $figures $kind}]]
    }
    dict for {id figures} [dict get $measured leak] {
        puts [format "leakage %-7s op %.6g nW, transient %.6g nW" \
                  [dict get $figures when] [dict get $figures op] [dict get $figures transient]]
    }
    foreach id {r f} output {fall rise} {
        set figures [dict get $measured energy $id]
        puts [format "energy output %-4s hedrift %+.6f pJ, integrator %+.6f pJ, supply charge %+.4g C" \
                  $output [dict get $figures hedrift] [dict get $figures second] [dict get $figures charge]]
    }
    return $measured
}

# ------------------------------------------------------------------
# pin capacitance
# ------------------------------------------------------------------
foreach cellKey $cinCells {
    test second-cin-$cellKey "$cellKey pin A: ac charge over the swing against cin at 1 ns" -body {
        set figures [dict get [measure] cin $cellKey]
        set problems {}
        foreach edge {rise fall} {
            if {![within [dict get $figures ac] [dict get $figures $edge]]} {
                lappend problems [miss_text "ac (pF) against $edge cin" \
                                      [dict get $figures ac] [dict get $figures $edge]]
            }
        }
        return $problems
    } -result {}
}

# ------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------
test second-leakage-own {nand3_1: each transient average matches its own operating point} -body {
    set problems {}
    dict for {id figures} [dict get [measure] leak] {
        if {![within [dict get $figures transient] [dict get $figures op]]} {
            lappend problems [miss_text [dict get $figures when] [dict get $figures transient] [dict get $figures op]]
        }
    }
    return $problems
} -result {}

# A swap of the two states must show, so they lie a factor 2 apart and
# neither transient matches the other state's operating point.
test second-leakage-apart {nand3_1: the two states differ and do not match each other} -body {
    set leak [dict get [measure] leak]
    set high [dict get $leak high]
    set low  [dict get $leak low]
    set problems {}
    if {[dict get $high transient] < 2.0 * [dict get $low transient]} {
        lappend problems [format "all high %.6g nW is not twice A low %.6g nW" \
                              [dict get $high transient] [dict get $low transient]]
    }
    if {[within [dict get $high transient] [dict get $low op]]} {
        lappend problems [miss_text "all high transient matches the A low state" \
                              [dict get $high transient] [dict get $low op]]
    }
    if {[within [dict get $low transient] [dict get $high op]]} {
        lappend problems [miss_text "A low transient matches the all high state" \
                              [dict get $low transient] [dict get $high op]]
    }
    return $problems
} -result {}

# ------------------------------------------------------------------
# internal energy
# ------------------------------------------------------------------
test second-energy-match {clkinv_8: energy of both edges against the charge integrator} -body {
    set problems {}
    dict for {id figures} [dict get [measure] energy] {
        if {![within [dict get $figures hedrift] [dict get $figures second]]} {
            lappend problems [miss_text "input $id energy (pJ)" \
                                  [dict get $figures hedrift] [dict get $figures second]]
        }
    }
    return $problems
} -result {}

# The output rise holds the short-circuit energy, the charge of the
# cell's own drain capacitance and the PMOS gate charge drawn from Vdd,
# so it is positive. On the output fall
# the input charges the PMOS gate against vpwr, and that charge flows
# back into Vdd and outweighs the short-circuit current at this slew,
# so the figure is negative. A swapped edge or sign breaks either rule.
test second-energy-edges {clkinv_8: output rise energy positive, output fall negative} -body {
    set energy [dict get [measure] energy]
    set problems {}
    foreach kind {hedrift second} {
        set rise [dict get $energy f $kind]
        set fall [dict get $energy r $kind]
        if {!($rise > 0.0)} {
            lappend problems [format "%s output rise %.6g pJ is not positive" $kind $rise]
        }
        if {!($fall < 0.0)} {
            lappend problems [format "%s output fall %.6g pJ is not negative" $kind $fall]
        }
    }
    if {!([dict get $energy f charge] > $energyLoad * [dict get [::hedrift::corner $cornerName] vdd])} {
        lappend problems "integrator charge of the output rise is below the load's CV"
    }
    return $problems
} -result {}

cleanupTests
