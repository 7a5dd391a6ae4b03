# ------------------------------------------------------------------
# plant.tcl  planted ring frequencies from hand-aged kit devices
# ------------------------------------------------------------------

namespace eval ::hedrift::plant {
    # Move of each kit device's own delvto per volt of shift. BSIM4
    # adds delvto to vth0, which is negative on a PMOS, so a larger
    # threshold magnitude is a lower delvto there and a higher one on
    # an NMOS.
    variable raise {pmos -1 nmos 1}

    # A move read back from the device counts when it lies this close
    # to the move written (V).
    variable alterLimit 1e-9

    # options every deck needs
    variable deckOptions {expected sense_supply step_share}
}

# ------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------
proc ::hedrift::plant::corner_of {corner} {
    if {![catch {llength $corner} size] && $size == 1} {
        set corner [::hedrift::corner $corner]
    } elseif {[catch {dict size $corner}]} {
        ::hedrift::fail "plant: a corner is a name or a corner dict, not '$corner'"
    }
    foreach key {name process vdd temp dvth_p dvth_n} {
        if {![dict exists $corner $key]} {
            ::hedrift::fail "plant: the corner has no $key"
        }
    }
    if {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0} {
        ::hedrift::fail "plant: [dict get $corner name] is aged; the pair is added to a fresh corner"
    }
    return $corner
}


# Every option of NAMES given, no other, each a number in its range
proc ::hedrift::plant::options_of {options names where} {
    if {[catch {dict size $options}]} {
        ::hedrift::fail "$where: options must be names and values, not '$options'"
    }
    dict for {key value} $options {
        if {$key ni $names} {
            ::hedrift::fail "$where: unknown option $key (known: [join $names {, }])"
        }
    }
    foreach key $names {
        if {![dict exists $options $key]} {
            ::hedrift::fail "$where: option $key is missing"
        }
        set value [dict get $options $key]
        switch -- $key {
            expected     { ::hedrift::number $value "$where: expected period (ns)" above 0 }
            sense_supply { ::hedrift::number $value "$where: sense supply (V)" above 0 }
            step_share   { ::hedrift::number $value "$where: step share" above 0 atmost 0.1 }
        }
    }
    return $options
}

# ------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------
# {name type model} of every transistor of a kit cell, typed by its
# own model name, so that the typing shares nothing with the wrappers
proc ::hedrift::plant::devices {cell} {
    set subckt [::hedrift::netlist::kit_subckt $cell]
    set devices {}
    set number 0
    foreach line [split [string trim $subckt] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {![llength $words] || [string index $first 0] eq "*" || $first in {.subckt .ends}} {
            continue
        }
        if {[string index $first 0] eq "+"} {
            ::hedrift::fail "plant: $cell line $number goes on over a + line, which is not read: '$line'"
        }
        set model [string tolower [lindex $words 5]]
        if {[string index $first 0] ne "x" || [llength $words] < 6 || [string match *=* $model]} {
            ::hedrift::fail "plant: $cell line $number is not a kit transistor: '$line'"
        }
        switch -glob -- $model {
            *pfet*  { set type pmos }
            *nfet*  { set type nmos }
            default { ::hedrift::fail "plant: $cell device [lindex $words 0] model $model is neither pfet nor nfet" }
        }
        lappend devices [list [lindex $words 0] $type $model]
    }
    if {![llength $devices]} {
        ::hedrift::fail "plant: no transistor found in $cell"
    }
    return $devices
}

# transistors of each type in the whole ring
proc ::hedrift::plant::counts {description} {
    set counts {pmos 0 nmos 0}
    foreach stage [::hedrift::ring::stages $description] {
        foreach device [devices [dict get $stage cell]] {
            dict incr counts [lindex $device 1]
        }
    }
    return $counts
}

# ------------------------------------------------------------------
# deck
# ------------------------------------------------------------------
# Control lines that move the own delvto of every kit device of every
# stage by the shift of its type and count the moves read back
proc ::hedrift::plant::alter_lines {stages pair} {
    variable raise
    variable alterLimit
    lassign $pair dvthP dvthN
    set shifts [dict create pmos [expr {$dvthP / 1000.0}] nmos [expr {$dvthN / 1000.0}]]
    set lines {}
    foreach stage $stages {
        set instance [string tolower X[dict get $stage instance]]
        foreach device [devices [dict get $stage cell]] {
            lassign $device name type model
            set move [format %.10g [expr {[dict get $raise $type] * [dict get $shifts $type]}]]
            set vector "@m.$instance.[string tolower $name].m$model\[delvto\]"
            set counter [expr {$type eq "pmos" ? "altered_p" : "altered_n"}]
            lappend lines "* $instance.[string tolower $name] $type" \
                "let before = $vector" \
                "alter $vector = before + ($move)" \
                "let moved = $vector - before" \
                "if abs(moved - ($move)) < $alterLimit" \
                "  let $counter = $counter + 1" \
                "end"
        }
    }
    return $lines
}

# Ring deck of a description at a fresh corner with the pair (mV)
# planted by alters, uniform mode. The fresh deck alters every device
# by 0 V, so that both decks count their devices alike. Options:
# expected (period, ns), sense_supply (V), step_share (maximum step
# over the expected stage delay); the measurement lines and the step
# and stop rules are those of the ring decks of ringsim.
proc ::hedrift::plant::deck {description corner pair options} {
    variable deckOptions
    set corner [corner_of $corner]
    set description [::hedrift::ringsim::description_of $description ring]
    set name [dict get $description name]
    set pair [::hedrift::inverse::check_pair $pair "plant: ring $name"]
    set options [options_of $options $deckOptions "plant: ring $name"]
    set stages [::hedrift::ring::stages $description]

    # models and hashes without any wrapper
    set models [::hedrift::models::section_lines [dict get $corner process]]
    set hashes {}
    foreach file [::hedrift::models::included_files $models] {
        lappend hashes "[file tail $file]=[string range [::hedrift::models::sha256_file $file] 0 15]"
    }
    lappend hashes "spiceinit=[string range [::hedrift::models::sha256_file [::hedrift::root templates spiceinit]] 0 15]"

    # kit cells once each, stages and wires
    set netlists [dict create]
    set instances {}
    set wires {}
    set state {}
    foreach stage $stages {
        set cell [dict get $stage cell]
        if {![dict exists $netlists $cell]} {
            dict set netlists $cell [string trimright [::hedrift::netlist::kit_subckt $cell]]
        }
        set ports [::hedrift::netlist::ports [dict get $netlists $cell]]
        if {[catch {::hedrift::deck::nodes $ports [dict get $stage input] [dict get $stage output] \
                        [dict get $stage ties] [dict get $stage in] [dict get $stage out]} nodes]} {
            ::hedrift::fail "plant: [dict get $stage instance] ($cell): $nodes"
        }
        lappend instances [format "%-6s %s %s" X[dict get $stage instance] $nodes $cell]
        set out [dict get $stage out]
        lappend wires [format "%-6s %-4s 0 %s" C$out $out [::hedrift::deck::num [expr {[dict get $stage wire] * 1e-12}]]]

        # alternate nets high and low, as the first start of ringsim
        set index [string range $out 1 end]
        lappend state "v($out)=[expr {$index % 2 ? {{vdd}} : 0}]"
    }

    # time settings in s
    set skip   $::hedrift::ringsim::skip
    set count  $::hedrift::ringsim::count
    set margin $::hedrift::ringsim::margin
    set period [expr {[dict get $options expected] * 1e-9}]
    set tmax   [expr {[dict get $options step_share] * $period / (2.0 * [llength $stages])}]
    set tstop  [expr {$margin * ($skip + $count + 1) * $period}]

    lassign $pair dvthP dvthN
    set purpose [expr {$dvthP == 0 && $dvthN == 0 ? "fresh"
                       : "dvth_p $dvthP mV and dvth_n $dvthN mV by alter"}]
    set path [::hedrift::deck::template_path plant_ring.sp]
    return [::hedrift::deck::fill [::hedrift::deck::template plant_ring.sp] [list \
        @NAME@ $name @STAGES@ [llength $stages] @CORNER@ [dict get $corner name] @PURPOSE@ $purpose \
        @HASHES@ [join $hashes " "] @VERSION@ [::hedrift::deck::ngspice_version] \
        @MODELS@ [join $models \n] @TEMP@ [dict get $corner temp] \
        @SUPPLY@ [::hedrift::ringsim::supply_text [dict get $options sense_supply]] \
        @NETLISTS@ [join [dict values $netlists] \n\n] @INSTANCES@ [join $instances \n] \
        @WIRES@ [join $wires \n] @STATE@ [join $state " "] \
        @ALTERS@ [join [alter_lines $stages $pair] \n] \
        @TMAX@ [::hedrift::deck::num $tmax] @TSTOP@ [::hedrift::deck::num $tstop] \
        @FIRST@ [expr {$skip + 1}] @LAST@ [expr {$skip + $count + 1}] @COUNT@ $count] $path]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
# A pool job of one deck, with the device counts its run must report
proc ::hedrift::plant::job {name description corner pair options} {
    return [dict create name $name expect {altered_p altered_n period} \
                text [deck $description $corner $pair $options] counts [counts $description]]
}

# Frequency (GHz) of a job's run, once its alter counts equal the
# ring's transistor counts
proc ::hedrift::plant::frequency {job results} {
    set name [dict get $job name]
    if {![dict exists $results $name]} {
        ::hedrift::fail "plant: run $name gave no values"
    }
    set values [dict get $results $name]
    foreach type {pmos nmos} key {altered_p altered_n} {
        if {![dict exists $values $key]} {
            ::hedrift::fail "plant: run $name reported no $key"
        }
        set altered [::hedrift::number [dict get $values $key] "plant: run $name: $key" atleast 0]
        set devices [dict get $job counts $type]
        if {$altered != $devices} {
            ::hedrift::fail "plant: run $name altered $altered $type devices, the ring has $devices"
        }
    }
    if {![dict exists $values period]} {
        ::hedrift::fail "plant: run $name gave no period"
    }
    set period [::hedrift::number [dict get $values period] "plant: run $name: period" above 0]
    return [expr {1e-9 / $period}]
}

# Rings are records with name, description, expected (ns) and
# sense_supply (V), as the inverse prepares them. Each ring runs fresh
# and at the pair (mV) in one pool call. Options: sense_supply and
# step_share. Returns ring name -> {fresh aged} in GHz.
proc ::hedrift::plant::frequencies {rings corner pair options} {
    set corner [corner_of $corner]
    set pair [::hedrift::inverse::check_pair $pair plant]
    set options [options_of $options {sense_supply step_share} plant]
    set supply [dict get $options sense_supply]
    if {[catch {llength $rings}] || ![llength $rings]} {
        ::hedrift::fail "plant: no rings given"
    }

    set jobs {}
    set names {}
    foreach ring $rings {
        foreach key {name description expected sense_supply} {
            if {[catch {dict exists $ring $key} found] || !$found} {
                ::hedrift::fail "plant: a ring record has no $key"
            }
        }
        set name [dict get $ring name]
        set description [::hedrift::ringsim::description_of [dict get $ring description] ring]
        if {[dict get $description name] ne $name} {
            ::hedrift::fail "plant: ring record $name holds the description of [dict get $description name]"
        }
        if {$name in $names} {
            ::hedrift::fail "plant: ring $name is given twice"
        }
        lappend names $name
        if {abs([dict get $ring sense_supply] - $supply) > 1e-9} {
            ::hedrift::fail "plant: ring $name was prepared at [dict get $ring sense_supply] V, not $supply V"
        }
        set deck [dict merge $options [dict create expected [dict get $ring expected]]]
        lappend jobs [job $name/fresh $description $corner {0 0} $deck] \
                     [job $name/aged $description $corner $pair $deck]
    }
    if {[catch {::hedrift::pool::run $jobs} results]} {
        ::hedrift::fail "plant: ring runs: $results"
    }

    set found {}
    foreach job $jobs {
        lassign [split [dict get $job name] /] name state
        dict lappend found $name [frequency $job $results]
    }
    return $found
}

# ring name -> {shift R uncertainty U mode uniform} from the frequencies
# of frequencies, R the relative frequency shift and U the stated
# relative uncertainty of a measurement
proc ::hedrift::plant::measurement {found uncertainty} {
    ::hedrift::number $uncertainty "plant: stated uncertainty" atleast 0
    if {[catch {dict size $found} size]} {
        ::hedrift::fail "plant: ring frequencies must be names and {fresh aged} pairs, not '$found'"
    }
    if {!$size} {
        ::hedrift::fail "plant: no ring frequencies"
    }
    set measured {}
    dict for {name values} $found {
        if {[catch {llength $values} length] || $length != 2} {
            ::hedrift::fail "plant: ring $name needs {fresh aged} frequencies, not '$values'"
        }
        lassign $values fresh aged
        ::hedrift::number $fresh "plant: ring $name: fresh frequency" above 0
        ::hedrift::number $aged "plant: ring $name: aged frequency" above 0
        dict set measured $name [dict create shift [expr {$aged / double($fresh) - 1.0}] \
                                     uncertainty $uncertainty mode uniform]
    }
    return $measured
}
