# ------------------------------------------------------------------
# plant.test  planted ring decks aged by delvto alters
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests plant]
file delete -force $::env(HEDRIFT_BUILD)

# ------------------------------------------------------------------
# ring, corner and pairs
# ------------------------------------------------------------------
set cornerName tt_025C_1v80
set ringPath   [file join $root rings inverse clkinv_8.tcl]
set supply     1.4
set stepShare  $::hedrift::inverse::stepShare

# Expected period as the inverse prepares it for this ring: 1.35 times
# the fresh period of its probe run at 1.4 V (0.523276 ns).
set expected 0.706423

# planted pair, types swapped, doubled, and each type alone (mV)
set pair    {60 30}
set swapped {30 60}
set doubled {120 60}
set alone   {pmos {50 0} nmos {0 20}}

# The plant deck and the product's ring deck hold the same devices
# with the same delvto, so their periods agree to the six digits that
# ngspice prints. The bound is 1e-5 of the period, about six of those
# digits. Swapping the types on this ring moves the period by 2.7e-4,
# the smallest move of the three base rings (about 4e-3 on nand3_1 and
# 3e-2 on o211ai_1).
set periodBound 1e-5

# kit transistors of the three base cells, counted in the kit netlist
set kitCounts {
    clkinv_8 {pmos 12 nmos 8}
    nand3_1  {pmos 3  nmos 3}
    o211ai_1 {pmos 4  nmos 4}
}

proc deck_options {} {
    return [dict create expected $::expected sense_supply $::supply step_share $::stepShare]
}

# ------------------------------------------------------------------
# deck edits
# ------------------------------------------------------------------
# Lines of the alter block of one device (xu3.x0 and the like), with
# the line numbers of its start
proc device_block {text device} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines "^\\* [string map {. \\.} $device] (pmos|nmos)\$"]
    if {[llength $starts] != 1} {
        error "device $device has [llength $starts] alter blocks in the deck"
    }
    return [list $lines [lindex $starts 0]]
}

# the deck without the alter block of one device
proc drop_device {text device} {
    lassign [device_block $text $device] lines start
    return [join [lreplace $lines $start [expr {$start + 6}]] \n]
}

# the deck with the alter line of one device writing another move
proc alter_move {text device move} {
    lassign [device_block $text $device] lines start
    set index [expr {$start + 2}]
    set line [lindex $lines $index]
    if {![regsub {= before \+ \([^)]*\)$} $line "= before + ($move)" line]} {
        error "device $device: no alter line at line [expr {$index + 1}]"
    }
    return [join [lreplace $lines $index $index $line] \n]
}

# ------------------------------------------------------------------
# runs
# ------------------------------------------------------------------
# Each part runs once, and a part that fails gives its error to every
# test that asks for it again.
proc part {name} {
    global parts
    if {![info exists parts] || ![dict exists $parts $name]} {
        set code [catch {part_$name} result]
        dict set parts $name [list $code $result]
    }
    lassign [dict get $parts $name] code result
    if {$code} {
        error $result
    }
    return $result
}

proc part_base {} {
    global cornerName ringPath
    require_tool ngspice
    return [list [::hedrift::corner $cornerName] [::hedrift::ring::read $ringPath]]
}

# Every deck in one pool call: name -> {job J values V}. The product's
# decks are its ring decks at the aged corner of the inverse, uniform
# policy; the plant decks go through the plant's jobs, and the edited
# ones are plant decks with one alter block changed.
proc part_runs {} {
    global pair swapped doubled alone
    lassign [part base] corner description
    set options [deck_options]
    set jobs {}
    foreach {name shifts} [list fresh {0 0} pair $pair] {
        lappend jobs [dict create name product/$name expect period text \
            [::hedrift::ringsim::ring_deck $description [::hedrift::inverse::aged_corner $corner {*}$shifts] \
                 [dict merge $options {policy uniform}]]]
    }
    foreach {name shifts} [list fresh {0 0} pair $pair swapped $swapped doubled $doubled \
                               pmos [dict get $alone pmos] nmos [dict get $alone nmos]] {
        lappend jobs [::hedrift::plant::job plant/$name $description $corner $shifts $options]
    }

    # A move 2e-9 V off the one written lies past the limit of 1e-9 V,
    # one 5e-10 V off inside it.
    set base [::hedrift::plant::job plant/pair $description $corner $pair $options]
    set text [dict get $base text]
    foreach {name edited} [list \
            drop_pmos    [drop_device $text xu3.x0] \
            drop_nmos    [drop_device $text xu3.x1] \
            limit_past   [alter_move $text xu2.x0 -0.060000002] \
            limit_inside [alter_move $text xu2.x0 -0.0600000005]] {
        lappend jobs [dict replace $base name edited/$name text $edited]
    }

    set results [::hedrift::pool::run $jobs]
    set runs {}
    foreach job $jobs {
        set name [dict get $job name]
        dict set runs $name [dict create job $job values [dict get $results $name]]
    }
    return $runs
}

# period of a run in ns
proc period {name} {
    set values [dict get [part runs] $name values]
    return [expr {1e9 * [::hedrift::number [dict get $values period] "$name: period" above 0]}]
}

proc apart {value reference} {
    return [expr {$value / double($reference) - 1.0}]
}

proc within {value reference bound} {
    return [expr {abs([apart $value $reference]) <= $bound}]
}

# ------------------------------------------------------------------
# against the product's own ring decks
# ------------------------------------------------------------------
test plant-product-fresh {the fresh plant deck, every delvto moved by 0 V, has the product's fresh period} -body {
    set plant [period plant/fresh]
    set product [period product/fresh]
    puts [format "fresh: plant %.6f ns, product %.6f ns, %+.2e (bound %g)" $plant $product \
              [apart $plant $product] $periodBound]
    within $plant $product $periodBound
} -result 1

test plant-product-aged {60 mV PMOS and 30 mV NMOS: the plant deck has the period of the product's aged ring deck} -body {
    set plant [period plant/pair]
    set product [period product/pair]
    puts [format "%s mV: plant %.6f ns, product %.6f ns, %+.2e (bound %g)" [join $pair /] $plant $product \
              [apart $plant $product] $periodBound]
    within $plant $product $periodBound
} -result 1

# A product within the bound of the plant deck is outside it of the
# swapped or doubled deck only if these lie beyond twice the bound.
test plant-swap-seen {the plant deck with the types swapped, or both shifts doubled, lies beyond twice the bound} -body {
    set reference [period plant/pair]
    set near {}
    foreach name {swapped doubled} shifts [list $swapped $doubled] {
        set period [period plant/$name]
        puts [format "%s mV: plant %.6f ns, %+.2e from %s mV (must lie beyond %g)" [join $shifts /] $period \
                  [apart $period $reference] [join $pair /] [expr {2 * $periodBound}]]
        if {[within $period $reference [expr {2 * $periodBound}]]} {
            lappend near $name
        }
    }
    set near
} -result {}

# ------------------------------------------------------------------
# alter counts
# ------------------------------------------------------------------
test plant-counts-kit {transistors per type of the three base rings, against the kit netlist counted by hand} -body {
    set found {}
    foreach cell {clkinv_8 nand3_1 o211ai_1} {
        set description [::hedrift::ring::read [file join $root rings inverse $cell.tcl]]
        set counts [::hedrift::plant::counts $description]
        set hand [dict get $kitCounts $cell]
        lappend found [expr {[dict get $counts pmos] == 5 * [dict get $hand pmos]
                             && [dict get $counts nmos] == 5 * [dict get $hand nmos]}]
    }
    set found
} -result {1 1 1}

test plant-counts-runs {every plant run altered every device of each type} -body {
    set found {}
    dict for {name run} [part runs] {
        if {![string match plant/* $name]} continue
        set values [dict get $run values]
        lappend found [list $name [dict get $values altered_p] [dict get $values altered_n] \
                           [expr {[::hedrift::plant::frequency [dict get $run job] [dict create $name $values]] > 0}]]
    }
    set found
} -result {{plant/fresh 60 40 1} {plant/pair 60 40 1} {plant/swapped 60 40 1} {plant/doubled 60 40 1} {plant/pmos 60 40 1} {plant/nmos 60 40 1}}

test plant-counts-dropped {a deck with one PMOS or one NMOS alter left out is refused} -body {
    set messages {}
    foreach name {drop_pmos drop_nmos} {
        set run [dict get [part runs] edited/$name]
        catch {::hedrift::plant::frequency [dict get $run job] [dict create edited/$name [dict get $run values]]} message
        lappend messages $message
    }
    set messages
} -result {{plant: run edited/drop_pmos altered 59 pmos devices, the ring has 60} {plant: run edited/drop_nmos altered 39 nmos devices, the ring has 40}}

test plant-counts-limit {a move 2e-9 V off the one written is not counted, one 5e-10 V off is} -body {
    set found {}
    foreach name {limit_past limit_inside} {
        set run [dict get [part runs] edited/$name]
        set code [catch {::hedrift::plant::frequency [dict get $run job] [dict create edited/$name [dict get $run values]]} message]
        lappend found [dict get $run values altered_p] $code
    }
    set found
} -result {59 1 60 0}

test plant-counts-no-values {a run without its counts or its period is refused} -body {
    lassign [part base] corner description
    set job [::hedrift::plant::job plant/x $description $corner $pair [deck_options]]
    set messages {}
    foreach values {{altered_n 40 period 5e-10} {altered_p 60 period 5e-10} {altered_p 60 altered_n 40}
                    {altered_p 6O altered_n 40 period 5e-10}} {
        catch {::hedrift::plant::frequency $job [dict create plant/x $values]} message
        lappend messages $message
    }
    catch {::hedrift::plant::frequency $job {}} message
    lappend messages $message
} -result {{plant: run plant/x reported no altered_p} {plant: run plant/x reported no altered_n} {plant: run plant/x gave no period} {plant: run plant/x: altered_p is not a decimal number: '6O'} {plant: run plant/x gave no values}}

# ------------------------------------------------------------------
# sign
# ------------------------------------------------------------------
test plant-sign {50 mV on the PMOS alone and 20 mV on the NMOS alone each lengthen the period} -body {
    set fresh [period plant/fresh]
    set found {}
    foreach type {pmos nmos} {
        set period [period plant/$type]
        puts [format "%s alone, %s mV: period %.6f ns, %+.3f%% from fresh %.6f ns" $type \
                  [join [dict get $alone $type] /] $period [expr {100 * [apart $period $fresh]}] $fresh]
        lappend found [expr {$period > $fresh}]
    }
    set found
} -result {1 1}

# ------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------
test plant-deck-kit-only {the deck holds the kit cell unchanged and no wrapper, dvth or aged netlist} -body {
    lassign [part base] corner description
    set text [::hedrift::plant::deck $description $corner $pair [deck_options]]
    set kit [string trimright [::hedrift::netlist::kit_subckt sky130_fd_sc_hd__clkinv_8]]
    list [expr {[string first $kit $text] >= 0}] [regexp -nocase {hedrift_[np]fet|dvth\s*=|hedrift_wrappers} $text] \
        [regexp -all -line {^alter } $text]
} -result {1 0 100}

test plant-deck-moves {each alter writes the move of its type: -60 mV on a PMOS delvto, +30 mV on an NMOS one} -body {
    lassign [part base] corner description
    set text [::hedrift::plant::deck $description $corner $pair [deck_options]]
    lsort -unique [regexp -all -inline -line {pfet_01v8_hvt\[delvto\] = before \+ \([^)]*\)$|nfet_01v8\[delvto\] = before \+ \([^)]*\)$} $text]
} -result {{nfet_01v8[delvto] = before + (0.03)} {pfet_01v8_hvt[delvto] = before + (-0.06)}}

# ------------------------------------------------------------------
# frequencies and the measurement
# ------------------------------------------------------------------
test plant-frequencies {the ring record runs fresh and at the pair, the frequencies of the plant decks} -body {
    lassign [part base] corner description
    set ring [dict create name inverse_clkinv_8 description $description expected $expected \
                  fresh 0.5 precision 1e-5 sense_supply $supply]
    set found [::hedrift::plant::frequencies [list $ring] $corner $pair \
                   [dict create sense_supply $supply step_share $stepShare]]
    lassign [dict get $found inverse_clkinv_8] fresh aged
    list [dict keys $found] [expr {abs($fresh * [period plant/fresh] - 1.0) < 1e-12}] \
        [expr {abs($aged * [period plant/pair] - 1.0) < 1e-12}]
} -result {inverse_clkinv_8 1 1}

# tables of the inverse's form, made up, of either policy
proc made_tables {policy} {
    set tables {}
    foreach name {ring_a ring_b ring_c} {
        dict set tables $name [dict create axis_p {0 40 80 120} axis_n {0 40 80 120} \
            values [lrepeat 4 {0 -0.01 -0.02 -0.03}] fresh 1.0 precision 1e-4 sense_supply 1.4 policy $policy]
    }
    return $tables
}

test plant-measurement {relative shifts in the uniform mode, taken by the inverse's check on uniform tables only} -body {
    set measured [::hedrift::plant::measurement {ring_a {2.0 1.9} ring_b {1.0 0.95} ring_c {0.5 0.45}} 2e-4]
    set checked [::hedrift::inverse::check_measured [made_tables uniform] $measured]
    catch {::hedrift::inverse::check_measured [made_tables duty] $measured} refusal
    list [lmap shift [lindex $checked 1] {format %.6f $shift}] [dict get $measured ring_a mode] \
        [dict get $measured ring_a uncertainty] $refusal
} -result {{-0.050000 -0.050000 -0.100000} uniform 2e-4 {inverse: ring ring_a was aged in mode uniform, its table with the duty policy}}

test plant-measurement-garbled {missing, garbled or non-positive frequencies and a negative uncertainty are refused} -body {
    set messages {}
    foreach {found uncertainty} {
        {} 0
        {ring_a {1.0}} 0
        {ring_a {1.0 0x1}} 0
        {ring_a {0 0.9}} 0
        {ring_a {1.0 0.9} ring_b} 0
        {ring_a {1.0 0.9}} -1e-4
    } {
        catch {::hedrift::plant::measurement $found $uncertainty} message
        lappend messages $message
    }
    set messages
} -result {{plant: no ring frequencies} {plant: ring ring_a needs {fresh aged} frequencies, not '1.0'} {plant: ring ring_a: aged frequency is not a decimal number: '0x1'} {plant: ring ring_a: fresh frequency must be above 0: 0} {plant: ring frequencies must be names and {fresh aged} pairs, not 'ring_a {1.0 0.9} ring_b'} {plant: stated uncertainty must be at least 0: -1e-4}}

# ------------------------------------------------------------------
# options and inputs
# ------------------------------------------------------------------
test plant-deck-options {a missing, unknown or garbled deck option is refused, a step share of 0.1 taken} -body {
    lassign [part base] corner description
    set messages {}
    foreach change {
        {remove expected} {remove sense_supply} {remove step_share}
        {set expected 0,7} {set sense_supply 1.4V} {set step_share 0.1000001} {set step_share 0}
        {set stepshare 0.025}
    } {
        lassign $change action key value
        set options [deck_options]
        if {$action eq "remove"} {
            dict unset options $key
        } else {
            dict set options $key $value
        }
        catch {::hedrift::plant::deck $description $corner $pair $options} message
        lappend messages $message
    }
    catch {::hedrift::plant::deck $description $corner $pair "expected 0.7 sense_supply"} message
    lappend messages $message
    lappend messages [regexp -line {^tran } [::hedrift::plant::deck $description $corner $pair \
                                                 [dict replace [deck_options] step_share 0.1]]]
} -result {{plant: ring inverse_clkinv_8: option expected is missing} {plant: ring inverse_clkinv_8: option sense_supply is missing} {plant: ring inverse_clkinv_8: option step_share is missing} {plant: ring inverse_clkinv_8: expected period (ns) is not a decimal number: '0,7'} {plant: ring inverse_clkinv_8: sense supply (V) is not a decimal number: '1.4V'} {plant: ring inverse_clkinv_8: step share must be at most 0.1: 0.1000001} {plant: ring inverse_clkinv_8: step share must be above 0: 0} {plant: ring inverse_clkinv_8: unknown option stepshare (known: expected, sense_supply, step_share)} {plant: ring inverse_clkinv_8: options must be names and values, not 'expected 0.7 sense_supply'} 1}

test plant-deck-inputs {a garbled or negative pair, an aged corner and a chain are refused} -body {
    lassign [part base] corner description
    set messages {}
    foreach shifts {{60} {60 30 10} {-1 30} {60 0x1E}} {
        catch {::hedrift::plant::deck $description $corner $shifts [deck_options]} message
        lappend messages $message
    }
    catch {::hedrift::plant::deck $description tt_025C_1v80_aged_p50_n20 $pair [deck_options]} message
    lappend messages $message
    catch {::hedrift::plant::deck $description nokit_025C_1v80 $pair [deck_options]} message
    lappend messages $message
    set chain [::hedrift::ring::read [file join $root rings chain_stack.tcl]]
    catch {::hedrift::plant::deck $chain $corner $pair [deck_options]} message
    lappend messages [string match {*is a chain, not a ring} $message]
} -result {{plant: ring inverse_clkinv_8: a shift pair is {dvth_p dvth_n} in mV, not '60'} {plant: ring inverse_clkinv_8: a shift pair is {dvth_p dvth_n} in mV, not '60 30 10'} {plant: ring inverse_clkinv_8: dvth_p (mV) must be at least 0: -1} {plant: ring inverse_clkinv_8: dvth_n (mV) is not a decimal number: '0x1E'} {plant: tt_025C_1v80_aged_p50_n20 is aged; the pair is added to a fresh corner} {unknown corner 'nokit_025C_1v80' (no nokit_025C_1v80.tcl in corners/)} 1}

test plant-frequencies-inputs {missing or garbled options, a record without its expected period, at another supply or given twice are refused before any run} -body {
    lassign [part base] corner description
    set ring [dict create name inverse_clkinv_8 description $description expected $expected sense_supply $supply]
    set options [dict create sense_supply $supply step_share $stepShare]
    set messages {}
    foreach {rings given} [list \
            [list $ring] [dict remove $options step_share] \
            [list $ring] [dict replace $options sense_supply 1.4.0] \
            [list $ring] [dict replace $options expected 0.7] \
            [list [dict remove $ring expected]] $options \
            [list [dict replace $ring sense_supply 1.8]] $options \
            [list [dict replace $ring name other]] $options \
            [list $ring $ring] $options \
            {} $options] {
        catch {::hedrift::plant::frequencies $rings $corner $pair $given} message
        lappend messages $message
    }
    set messages
} -result {{plant: option step_share is missing} {plant: sense supply (V) is not a decimal number: '1.4.0'} {plant: unknown option expected (known: sense_supply, step_share)} {plant: a ring record has no expected} {plant: ring inverse_clkinv_8 was prepared at 1.8 V, not 1.4 V} {plant: ring record other holds the description of inverse_clkinv_8} {plant: ring inverse_clkinv_8 is given twice} {plant: no rings given}}

# ------------------------------------------------------------------
# kit devices
# ------------------------------------------------------------------
test plant-devices-typed {kit transistors are typed by their own model names} -body {
    set types {}
    foreach device [::hedrift::plant::devices sky130_fd_sc_hd__nand3_1] {
        lappend types [lindex $device 0] [lindex $device 1]
    }
    set types
} -result {X0 pmos X1 nmos X2 nmos X3 nmos X4 pmos X5 pmos}

# The kit netlist is replaced by a copy with one line changed, so that
# the parse meets a model of neither type and a line of another kind.
test plant-devices-refused {a kit line with a model of neither type or not a transistor is refused} -setup {
    set kept $::hedrift::netlist::subckts
} -body {
    set text [::hedrift::netlist::kit_subckt sky130_fd_sc_hd__nand3_1]
    set messages {}
    set changed [list \
        [regsub -line {^(X2 .*)sky130_fd_pr__nfet_01v8} $text {\1sky130_fd_pr__res_generic_po}] \
        [regsub -line {^X2 } $text {R2 }] \
        [regsub -line {^(X2 .*)$} $text "\\1\n+ m=1"]]
    foreach netlist $changed {
        dict set ::hedrift::netlist::subckts sky130_fd_sc_hd__nand3_1 $netlist
        catch {::hedrift::plant::devices sky130_fd_sc_hd__nand3_1} message
        lappend messages $message
    }
    set messages
} -cleanup {
    set ::hedrift::netlist::subckts $kept
} -result {{plant: sky130_fd_sc_hd__nand3_1 device X2 model sky130_fd_pr__res_generic_po is neither pfet nor nfet} {plant: sky130_fd_sc_hd__nand3_1 line 4 is not a kit transistor: 'R2 VGND C a_109_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u'} {plant: sky130_fd_sc_hd__nand3_1 line 5 goes on over a + line, which is not read: '+ m=1'}}

cleanupTests
