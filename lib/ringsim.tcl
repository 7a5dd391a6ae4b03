# ------------------------------------------------------------------
# ringsim.tcl  transistor-level ring and chain runs, frequency files
# ------------------------------------------------------------------

namespace eval ::hedrift::ringsim {
    # periods skipped after the start, then periods averaged
    variable skip      2
    variable count     8
    # Stop time over the time of the last measured crossing at the
    # expected period, so that a run may be slower than expected by
    # about this margin, less its start before the first crossing. A
    # slower ring stops before that crossing, gives no period and fails.
    variable margin    1.25
    # maximum step as a share of the expected stage delay
    variable stepShare 0.05

    # A chain without an expected delay waits this long a stage after
    # each input edge (ns) at this maximum step (ns). chain_mixed took
    # 0.68 ns over its six stages at tt_025C_1v80, and a window that is
    # too short leaves the output crossing unmeasured, so the run fails.
    variable stageWindow 0.5
    variable chainStep   0.001
    # input edge start (ns)
    variable edgeStart   0.01

    variable fields {
        name cells stages stress_voltage stress_temperature schedule mode
        sense_supply sense_temperature fresh_frequency aged_frequency precision
        uncertainty
    }
    # stress modes of an aged ring
    variable modes {uniform duty}

    # last line of a frequency file
    variable closing end

    # schedule of a row whose shifts were planted
    variable planted planted
}

# ------------------------------------------------------------------
# supply
# ------------------------------------------------------------------
# Every ring and chain deck gets its supply here and nowhere else. The
# measurement thresholds and the high start nodes refer to the
# parameter vdd or to v(vpwr).
proc ::hedrift::ringsim::supply_text {senseVdd} {
    ::hedrift::number $senseVdd "sense supply" above 0
    return ".param vdd=$senseVdd\nVdd vpwr 0 {vdd}"
}

# ------------------------------------------------------------------
# shared deck parts
# ------------------------------------------------------------------
proc ::hedrift::ringsim::corner_of {corner} {
    if {[llength $corner] == 1} {
        return [::hedrift::corner $corner]
    }
    return $corner
}

proc ::hedrift::ringsim::description_of {description kind} {
    set description [::hedrift::ring::check $description "$kind description"]
    if {[dict get $description kind] ne $kind} {
        ::hedrift::fail "[dict get $description name] is a [dict get $description kind], not a $kind"
    }
    return $description
}

# Options of a deck with their defaults; an unknown option fails
proc ::hedrift::ringsim::options_of {options defaults where} {
    if {[catch {dict size $options}]} {
        ::hedrift::fail "$where: options must be names and values, not '$options'"
    }
    dict for {key value} $options {
        if {![dict exists $defaults $key]} {
            ::hedrift::fail "$where: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
    }
    return [dict merge $defaults $options]
}

# Models, hashes and the netlist of every cell once, and the X lines
# and wire capacitors of the stages. policy is {uniform} or {duty NP
# NN}; with duty, each cell and side state of an aged corner gets a
# subcircuit of its own, numbered in ring order.
proc ::hedrift::ringsim::circuit {corner stages {policy uniform}} {
    set aged [expr {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0}]
    set duty [expr {[lindex $policy 0] eq "duty" && $aged}]
    set netlists {}
    set instances {}
    set wires {}
    set models ""
    set variants {}
    foreach stage $stages {
        set cell [dict get $stage cell]
        set subckt $cell
        if {$duty} {
            set variant [list $cell [dict get $stage input] [lsort -stride 2 -index 0 [dict get $stage ties]]]
            if {![dict exists $variants $variant]} {
                dict set variants $variant ${cell}__d[expr {[dict size $variants] + 1}]
            }
            set subckt [dict get $variants $variant]
        }
        if {![dict exists $netlists $subckt]} {
            set setting [::hedrift::deck::setting $corner $cell]
            set netlist [dict get $setting netlist]
            if {$duty} {
                set netlist [duty_netlist $stage $corner $policy $subckt]
            }
            dict set netlists $subckt [string trimright $netlist]
            dict set ports $subckt [dict get $setting ports]
            set models [dict get $setting models]
            set hashes [dict get $setting hashes]
        }
        set nodes [stage_nodes $stage [dict get $ports $subckt]]
        lappend instances [format "%-6s %s %s" X[dict get $stage instance] $nodes $subckt]
        set out [dict get $stage out]
        lappend wires [format "%-6s %-4s 0 %s" C$out $out \
                           [::hedrift::deck::num [expr {[dict get $stage wire] * 1e-12}]]]
    }
    set netlists [join [dict values $netlists] \n\n]
    if {$duty} {
        set netlists "* duty policy, n_p [lindex $policy 1], n_n [lindex $policy 2]\n$netlists"
    }
    return [dict create models $models hashes $hashes netlists $netlists \
                instances [join $instances \n] wires [join $wires \n]]
}

# The kit subcircuit of a stage aged by the duty of each transistor,
# under its own name. The corner's shifts are the duty-1 shifts.
proc ::hedrift::ringsim::duty_netlist {stage corner policy name} {
    lassign $policy -> nP nN
    set cell [dict get $stage cell]
    set shifts [::hedrift::duty::shifts [dict get $stage key] [dict get $stage ties] [dict get $stage input] \
                    $corner [dict get $corner dvth_p] [dict get $corner dvth_n] $nP $nN]
    set netlist [::hedrift::netlist::aged [::hedrift::netlist::kit_subckt $cell] $shifts]
    if {![regsub -nocase "^(\\.subckt\\s+)${cell}(\\s)" $netlist "\\1${name}\\2" netlist]} {
        ::hedrift::fail "$cell: the kit netlist does not open with its .subckt card"
    }
    set state "[dict get $stage input] switching, [::hedrift::deck::state_text [dict get $stage ties]]"
    return "* [dict get $stage key], $state\n$netlist"
}

proc ::hedrift::ringsim::stage_nodes {stage ports} {
    if {[catch {::hedrift::deck::nodes $ports [dict get $stage input] [dict get $stage output] \
                    [dict get $stage ties] [dict get $stage in] [dict get $stage out]} nodes]} {
        ::hedrift::fail "[dict get $stage instance] ([dict get $stage cell]): $nodes"
    }
    return $nodes
}

# ------------------------------------------------------------------
# ring deck
# ------------------------------------------------------------------
# options: expected (period, ns, such as the calculator's), start
# (first or second), step (full or half), sense_supply (V, the
# corner's vdd by default), policy (uniform or duty) and, for duty,
# n_p and n_n (the law's time exponents), step_share (the full step's
# share of the expected stage delay; the inverse halves it for its
# frequency precision)
proc ::hedrift::ringsim::ring_deck {description corner {options {}}} {
    variable skip
    variable count
    variable margin
    variable stepShare
    set corner [corner_of $corner]
    set description [description_of $description ring]
    set name [dict get $description name]
    set options [options_of $options [dict create expected "" start first step full \
                     sense_supply [dict get $corner vdd] policy uniform n_p "" n_n "" \
                     step_share $stepShare] "ring $name"]
    set share [::hedrift::number [dict get $options step_share] "ring $name: step share" above 0 atmost 0.1]
    if {[dict get $options expected] eq ""} {
        ::hedrift::fail "ring $name: the deck needs an expected period (option expected, ns)"
    }
    set expected [::hedrift::number [dict get $options expected] "ring $name: expected period" above 0]
    set start [dict get $options start]
    if {$start ni {first second}} {
        ::hedrift::fail "ring $name: start must be first or second, not '$start'"
    }
    set step [dict get $options step]
    if {$step ni {full half}} {
        ::hedrift::fail "ring $name: step must be full or half, not '$step'"
    }

    set policy [policy_of $options "ring $name"]

    set stages [::hedrift::ring::stages $description]
    set circuit [circuit $corner $stages $policy]

    # Alternate nets start high and low. With an odd count the first
    # stage sees its input and output both high (or both low from the
    # second start), and the wave starts there.
    set state {}
    foreach stage $stages {
        set index [string range [dict get $stage out] 1 end]
        set high [expr {($index % 2 == 1) == ($start eq "first")}]
        lappend state "v([dict get $stage out])=[expr {$high ? {{vdd}} : 0}]"
    }

    # time settings in s
    set period [expr {$expected * 1e-9}]
    set tmax [expr {$share * $period / (2.0 * [llength $stages])}]
    if {$step eq "half"} {
        set tmax [expr {$tmax / 2.0}]
    }
    set tstop [expr {$margin * ($skip + $count + 1) * $period}]

    return [::hedrift::deck::fill [::hedrift::deck::template ring.sp] [list \
        @NAME@ $name @STAGES@ [llength $stages] @CORNER@ [dict get $corner name] \
        @START@ $start @STEP@ $step @HASHES@ [dict get $circuit hashes] \
        @VERSION@ [::hedrift::deck::ngspice_version] @MODELS@ [dict get $circuit models] \
        @TEMP@ [dict get $corner temp] @SUPPLY@ [supply_text [dict get $options sense_supply]] \
        @NETLISTS@ [dict get $circuit netlists] @INSTANCES@ [dict get $circuit instances] \
        @WIRES@ [dict get $circuit wires] @STATE@ [join $state " "] \
        @TMAX@ [::hedrift::deck::num $tmax] @TSTOP@ [::hedrift::deck::num $tstop] \
        @FIRST@ [expr {$skip + 1}] @LAST@ [expr {$skip + $count + 1}] @COUNT@ $count] \
        [::hedrift::deck::template_path ring.sp]]
}

# {uniform} or {duty NP NN} from the options
proc ::hedrift::ringsim::policy_of {options where} {
    set policy [dict get $options policy]
    switch -- $policy {
        uniform {
            foreach key {n_p n_n} {
                if {[dict get $options $key] ne ""} {
                    ::hedrift::fail "$where: $key belongs to the duty policy"
                }
            }
            return uniform
        }
        duty {
            foreach key {n_p n_n} {
                if {[dict get $options $key] eq ""} {
                    ::hedrift::fail "$where: the duty policy needs $key (the law's n)"
                }
                ::hedrift::number [dict get $options $key] "$where: $key" above 0
            }
            return [list duty [dict get $options n_p] [dict get $options n_n]]
        }
        default {
            ::hedrift::fail "$where: policy must be uniform or duty, not '$policy'"
        }
    }
}

# ------------------------------------------------------------------
# ring runs
# ------------------------------------------------------------------
# The base run, a run at half the maximum step and a run from the
# second start state, in one pool call. Returns {period P precision R
# runs {base P half P second P} sense_supply V temperature T}, periods
# in ns and the precision relative to the base period.
proc ::hedrift::ringsim::run {description corner {options {}}} {
    set jobs [ring_jobs $description $corner $options ring]
    set name [dict get [::hedrift::ring::check $description] name]
    if {[catch {::hedrift::pool::run $jobs} results]} {
        ::hedrift::fail "ring $name: $results\n[stop_note $options]"
    }
    return [ring_result $description $corner $options $results ring]
}

proc ::hedrift::ringsim::stop_note {options} {
    variable skip
    variable count
    variable margin
    set stop [expr {$margin * ($skip + $count + 1) * [dict get $options expected]}]
    return "The runs stop at [format %.4g $stop] ns for an expected period of [dict get $options expected] ns."
}

# The three decks of a ring run, named PREFIX/base, /half and /second,
# so that many rings can share one pool call
proc ::hedrift::ringsim::ring_jobs {description corner options prefix} {
    set corner [corner_of $corner]
    if {[catch {dict size $options}]} {
        ::hedrift::fail "ring run: options must be names and values, not '$options'"
    }
    foreach key {start step} {
        if {[dict exists $options $key]} {
            ::hedrift::fail "ring run: option $key is set by the run itself"
        }
    }
    set jobs {}
    foreach {job changes} {base {} half {step half} second {start second}} {
        lappend jobs [dict create name $prefix/$job expect period \
                          text [ring_deck $description $corner [dict merge $options $changes]]]
    }
    return $jobs
}

proc ::hedrift::ringsim::ring_result {description corner options results prefix} {
    set corner [corner_of $corner]
    set name [dict get [::hedrift::ring::check $description] name]
    set periods {}
    foreach job {base half second} {
        if {![dict exists $results $prefix/$job period]} {
            ::hedrift::fail "ring $name: the $job run gave no period"
        }
        set value [dict get $results $prefix/$job period]
        ::hedrift::number $value "ring $name: $job period" above 0
        dict set periods $job [expr {$value * 1e9}]
    }
    set base [dict get $periods base]
    set precision [expr {max(abs([dict get $periods half] - $base), \
                                 abs([dict get $periods second] - $base)) / $base}]
    set supply [expr {[dict exists $options sense_supply] ? [dict get $options sense_supply] : [dict get $corner vdd]}]
    return [dict create period $base precision $precision runs $periods \
                sense_supply $supply temperature [dict get $corner temp]]
}

# ------------------------------------------------------------------
# chains
# ------------------------------------------------------------------
# slew: 20-80% time of the declared input edges (ns). options:
# expected (chain delay, ns) to shorten the run, sense_supply (V).
proc ::hedrift::ringsim::chain_deck {description corner slew {options {}}} {
    variable stageWindow
    variable chainStep
    variable edgeStart
    variable stepShare
    set corner [corner_of $corner]
    set description [description_of $description chain]
    set name [dict get $description name]
    set options [options_of $options [dict create expected "" sense_supply [dict get $corner vdd] nudge 0] "chain $name"]
    ::hedrift::number $slew "chain $name: input slew" above 0
    set nudge [dict get $options nudge]
    ::hedrift::count $nudge "chain $name: stop-time nudge"
    set stages [::hedrift::ring::stages $description]
    set circuit [circuit $corner [concat $stages [::hedrift::ring::extra_instances $description $stages]]]
    set driven [dict exists $description driver]

    # The output edge follows the count of inverting stages.
    set inverting 0
    foreach stage $stages {
        if {[dict get $stage group sense] eq "negative_unate"} {
            incr inverting
        }
    }
    set riseOut [expr {$inverting % 2 ? "fall" : "rise"}]
    set fallOut [expr {$inverting % 2 ? "rise" : "fall"}]

    # declared edges and windows in ns; the source's levels are shares
    # of the deck's own supply parameter
    set header [::hedrift::kit::header]
    set rising  [::hedrift::edge::scaled [::hedrift::edge::points] $slew {*}[::hedrift::edge::thresholds $header rise]]
    set falling [::hedrift::edge::scaled [::hedrift::edge::points] $slew {*}[::hedrift::edge::thresholds $header fall]]
    set edgeLength [lindex $rising end 0]
    if {[dict get $options expected] eq ""} {
        set window [expr {$stageWindow * [llength $stages]}]
        set tmax $chainStep
    } else {
        set expected [::hedrift::number [dict get $options expected] "chain $name: expected delay" above 0]
        set window [expr {3.0 * $expected}]
        set tmax [expr {min($chainStep, $stepShare * $expected / [llength $stages])}]
    }
    set t0 $edgeStart
    set t2 [expr {$t0 + $edgeLength + $window}]
    set tstop [expr {($t2 + [lindex $falling end 0] + $window) * (1.0 + 1e-5 * $nudge)}]
    set pwl [list 0 0]
    foreach point $rising {
        lassign $point time share
        lappend pwl [::hedrift::deck::num [expr {($t0 + $time) * 1e-9}]] [format {{vdd*%.6g}} $share]
    }
    foreach point $falling {
        lassign $point time share
        lappend pwl [::hedrift::deck::num [expr {($t2 + $time) * 1e-9}]] [format {{vdd*%.6g}} [expr {1.0 - $share}]]
    }
    set times [list @PWL@ [join $pwl " "] @SOURCE@ [expr {$driven ? "src" : "in"}] @SLEWS@ [input_slews $header $driven]]
    foreach {field value} [list @TSTOP@ $tstop @TMAX@ $tmax] {
        lappend times $field [::hedrift::deck::num [expr {$value * 1e-9}]]
    }

    return [::hedrift::deck::fill [::hedrift::deck::template chain.sp] [list \
        @NAME@ $name @STAGES@ [llength $stages] @CORNER@ [dict get $corner name] @SLEW@ $slew \
        @HASHES@ [dict get $circuit hashes] @VERSION@ [::hedrift::deck::ngspice_version] \
        @MODELS@ [dict get $circuit models] @TEMP@ [dict get $corner temp] \
        @SUPPLY@ [supply_text [dict get $options sense_supply]] \
        @NETLISTS@ [dict get $circuit netlists] @INSTANCES@ [dict get $circuit instances] \
        @WIRES@ [dict get $circuit wires] @OUT@ [dict get [lindex $stages end] out] \
        @RISE_OUT@ $riseOut @FALL_OUT@ $fallOut {*}$times] \
        [::hedrift::deck::template_path chain.sp]]
}

# 50%-50% delays from in to the last net, {rise D fall D} in ns, rise
# being the rising input
proc ::hedrift::ringsim::chain_delay {description corner slew {options {}}} {
    set job [chain_job $description $corner $slew $options chain]
    return [chain_result $description [::hedrift::pool::run [list $job]] chain]
}

# Measures of the 20-80% time of both edges at net in, where a driver
# makes them, as shares of the supply; the kit's slew derate turns
# them into table slews in chain_slews.
proc ::hedrift::ringsim::input_slews {header driven} {
    if {!$driven} {
        return ""
    }
    set lines {}
    foreach edge {rise fall} {
        set low  [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        set high [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        lassign [expr {$edge eq "rise" ? [list $low $high] : [list $high $low]}] first last
        lappend lines "let ${edge}_first = v(vpwr)\[0\] * $first" "let ${edge}_last = v(vpwr)\[0\] * $last" \
                      "meas tran ${edge}_slew trig v(in) val=\$&${edge}_first $edge=1 targ v(in) val=\$&${edge}_last $edge=1" \
                      "echo \"${edge}_slew = \$&${edge}_slew\""
    }
    return "[join $lines \n]\n"
}

proc ::hedrift::ringsim::chain_job {description corner slew options name} {
    set expect {rise_delay fall_delay}
    if {[dict exists [::hedrift::ring::check $description] driver]} {
        lappend expect rise_slew fall_slew
    }
    return [dict create name $name expect $expect \
                text [chain_deck $description $corner $slew $options] \
                chain [list $description $corner $slew $options] retry ::hedrift::ringsim::chain_retry]
}

# A chain deck that ends in "Timestep too small" at its stop time, as
# arc decks now and then do, is given back with its stop time moved by
# 1e-5, then 2e-5, and not again; the measured crossings lie well
# before the stop time.
proc ::hedrift::ringsim::chain_retry {job problems} {
    foreach problem $problems {
        if {![regexp {Timestep too small|simulation\(s\) aborted} $problem]} {
            return ""
        }
    }
    lassign [dict get $job chain] description corner slew options
    set nudge [expr {[dict exists $options nudge] ? [dict get $options nudge] + 1 : 1}]
    if {$nudge > 2} {
        return ""
    }
    dict set options nudge $nudge
    return [chain_job $description $corner $slew $options [dict get $job name]]
}

proc ::hedrift::ringsim::chain_result {description results job} {
    return [edge_figures $description $results $job delay "no delay for the %sing input"]
}

# Table slews of both edges at net in of a driven chain (ns)
proc ::hedrift::ringsim::chain_slews {description results job header} {
    set slews [edge_figures $description $results $job slew "no slew of the %sing input at net in"]
    return [dict map {edge value} $slews {expr {$value / [dict get $header slew_derate_from_library]}}]
}

# {rise V fall V} of the run's rise_KIND and fall_KIND in ns; MISSING
# words the error of a missing one, with %s for the edge
proc ::hedrift::ringsim::edge_figures {description results job kind missing} {
    set name [dict get [::hedrift::ring::check $description] name]
    set found {}
    foreach edge {rise fall} {
        if {![dict exists $results $job ${edge}_$kind]} {
            ::hedrift::fail "chain $name: [format $missing $edge]"
        }
        set value [::hedrift::number [dict get $results $job ${edge}_$kind] \
                       "chain $name: ${edge}ing input $kind" above 0]
        dict set found $edge [expr {$value * 1e9}]
    }
    return $found
}

# ------------------------------------------------------------------
# frequency files
# ------------------------------------------------------------------
# The one stress voltage and temperature of a file whose rings aged
# under a schedule: the highest step voltage and the highest step
# temperature, each on its own. A constant schedule gives its own
# values and a ramp its END and temperature. Returns {volts tempC}.
proc ::hedrift::ringsim::stress_of {schedule} {
    set steps [::hedrift::stress::parse_schedule $schedule]
    set volts [lindex [lsort -real -decreasing -index 0 $steps] 0 0]
    set tempC [lindex [lsort -real -decreasing -index 1 $steps] 0 1]
    return [list $volts $tempC]
}

# A row from a fresh and an aged ring run (ringsim::run results) at
# one sense supply. Frequencies in MHz, precision the larger of the
# two runs' relative precisions. mode is the policy of the aged run
# and uncertainty the stated relative uncertainty of a measured
# frequency.
proc ::hedrift::ringsim::frequency_row {description stressVoltage stressTemperature schedule mode senseSupply fresh aged uncertainty} {
    set description [description_of $description ring]
    set name [dict get $description name]
    foreach {what run} [list fresh $fresh aged $aged] {
        foreach key {period precision sense_supply temperature} {
            if {![dict exists $run $key]} {
                ::hedrift::fail "ring $name: the $what run has no $key"
            }
        }
        if {abs([dict get $run sense_supply] - $senseSupply) > 1e-9} {
            ::hedrift::fail "ring $name: the $what run was at a sense supply of [dict get $run sense_supply] V, not $senseSupply V"
        }
    }
    if {[dict get $fresh temperature] != [dict get $aged temperature]} {
        ::hedrift::fail "ring $name: fresh run at [dict get $fresh temperature] C, aged run at [dict get $aged temperature] C"
    }
    set row [dict create \
        name               $name \
        cells              [dict get $description cells] \
        stages             [llength [dict get $description cells]] \
        stress_voltage     $stressVoltage \
        stress_temperature $stressTemperature \
        schedule           $schedule \
        mode               $mode \
        sense_supply       $senseSupply \
        sense_temperature  [dict get $fresh temperature] \
        fresh_frequency    [format %.9g [expr {1e3 / [dict get $fresh period]}]] \
        aged_frequency     [format %.9g [expr {1e3 / [dict get $aged period]}]] \
        precision          [format %.6g [expr {max([dict get $fresh precision], [dict get $aged precision])}]] \
        uncertainty        $uncertainty]
    return [check_row $row "ring $name"]
}

# Problems of a row fail; the row comes back unchanged
proc ::hedrift::ringsim::check_row {row where} {
    variable fields
    variable modes
    variable planted
    foreach field $fields {
        if {![dict exists $row $field]} {
            ::hedrift::fail "$where: no $field"
        }
    }
    foreach field [dict keys $row] {
        if {$field ni $fields} {
            ::hedrift::fail "$where: unknown field $field"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $row name]]} {
        ::hedrift::fail "$where: name must be a word of letters, digits and _: '[dict get $row name]'"
    }
    set cells [dict get $row cells]
    if {[catch {llength $cells}] || ![llength $cells]} {
        ::hedrift::fail "$where: no cells"
    }
    foreach key $cells {
        ::hedrift::cell $key
    }
    ::hedrift::count [dict get $row stages] "$where: stages" 1
    if {[dict get $row stages] != [llength $cells]} {
        ::hedrift::fail "$where: stages is [dict get $row stages], but [llength $cells] cells are listed"
    }
    if {[string trim [dict get $row schedule]] eq ""} {
        ::hedrift::fail "$where: empty schedule"
    }
    foreach field {sense_supply fresh_frequency aged_frequency} {
        ::hedrift::number [dict get $row $field] "$where: $field" above 0
    }
    ::hedrift::number [dict get $row sense_temperature] "$where: sense_temperature" above -273.15

    # the stress within the stress model's own limits, and that of the
    # schedule unless the shifts were planted
    set limits $::hedrift::stress::limits
    ::hedrift::number [dict get $row stress_voltage] "$where: stress_voltage" {*}[dict get $limits volts]
    ::hedrift::number [dict get $row stress_temperature] "$where: stress_temperature" {*}[dict get $limits tempC]
    if {[dict get $row schedule] ne $planted} {
        if {[catch {stress_of [dict get $row schedule]} stress]} {
            ::hedrift::fail "$where: schedule is neither '$planted' nor a stress schedule: $stress"
        }
        foreach field {stress_voltage stress_temperature} value $stress unit {V C} what {voltage temperature} {
            if {abs([dict get $row $field] - $value) > 1e-9} {
                ::hedrift::fail "$where: $field is [dict get $row $field] $unit, but the highest step $what\
                    of the schedule is $value $unit"
            }
        }
    }
    if {[dict get $row mode] ni $modes} {
        ::hedrift::fail "$where: mode must be [join $modes { or }], not '[dict get $row mode]'"
    }
    foreach field {precision uncertainty} {
        ::hedrift::number [dict get $row $field] "$where: $field" atleast 0
    }
    return $row
}

proc ::hedrift::ringsim::write_frequencies {path rows} {
    variable fields
    variable closing
    package require csv
    if {![llength $rows]} {
        ::hedrift::fail "frequency file $path: no rows to write"
    }
    set lines [list [::csv::join $fields]]
    set number 0
    foreach row $rows {
        incr number
        check_row $row "frequency row $number"
        lappend lines [::csv::join [lmap field $fields {dict get $row $field}]]
    }
    lappend lines $closing
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}

# A frequency file ends with a line holding only the closing word.
# Without it a file cut inside its last value (an uncertainty of
# 0.0003 cut to 0.000) would read as complete, so a missing closing
# line is refused. Only blank lines may follow it.
proc ::hedrift::ringsim::read_frequencies {path} {
    variable fields
    variable closing
    lassign [::hedrift::csv_rows $path $fields "frequency file"] numbered problems

    # the closing line
    set closed 0
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$closed && $trimmed ne ""} {
            ::hedrift::fail "frequency file $path, line $number: text after the closing '$closing' line: '[string range $trimmed 0 79]'"
        }
        if {$trimmed eq $closing} {
            set closed $number
        }
    }
    if {!$closed} {
        ::hedrift::fail "frequency file $path: no closing '$closing' line, the file may be cut short"
    }

    # the closing line and the blank lines after it are no rows
    foreach problem $problems {
        if {[lindex $problem 0] < $closed} {
            ::hedrift::fail "frequency file $path: [lindex $problem 1]"
        }
    }
    if {![llength $numbered]} {
        ::hedrift::fail "frequency file $path has no rows"
    }
    set rows {}
    foreach item $numbered {
        lassign $item number row
        lappend rows [check_row $row "frequency file $path, line $number"]
    }
    return $rows
}
