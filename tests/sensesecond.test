# ------------------------------------------------------------------
# sensesecond.test  sense sweep and projection against a second ring
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests sensesecond]
file delete -force $::env(HEDRIFT_BUILD)

# ------------------------------------------------------------------
# ring, corner and points
# ------------------------------------------------------------------
set cornerName tt_025C_1v80
set ringFile   ring_three.tcl

# At 1.2 V a millivolt on the PMOS of clkinv_8 adds about 1.4 times
# the delay of one on the NMOS, where at 1.8 V the two lie within 20%
# of each other, so the comparisons are made at 1.2 V. The sweep needs
# a second supply.
set supply      1.2
set otherSupply 1.8
set dvthP       0.05
set dvthN       0.02

# projection, constant stress at duty 1
set lawFile     law_projection.txt
set stressTemp  125
set stressTime  10000
set voltages    {2.0 2.1 2.2}
set nominal     1.8

# Bounds. On the second decks a swap of the types moves the added
# delay by 12% at the sweep's shifts and by 5% at the law's, whose two
# shifts lie only 7 mV apart, and a factor of 2 moves it by half or
# more. A bound of 3% left the law's swap within twice the bound, so
# the bound is 1%.
set addedBound  0.01
set freshBound  0.005

# second ring decks: maximum step and stop time (s), periods skipped
# after the start, then periods averaged
set secondStep  1e-12
set secondStop  10e-9
set skip        2
set count       8

# BSIM4 adds delvto to vth0, which is negative on a PMOS, so a larger
# threshold magnitude is a lower delvto there and a higher one on an
# NMOS.
set delvtoSign  {pmos -1 nmos 1}

# ngspice substitutes a vector into a control line with six
# significant digits, so an altered delvto lands within 1e-7 V of the
# value meant (V).
set alterLimit  1e-6

# ------------------------------------------------------------------
# law by hand
# ------------------------------------------------------------------
set boltzmann 8.617333262e-5
set kelvin    273.15
set lawNames  {A gamma Ea n vref tref}

# Lines of TYPE NAME VALUE up to the line end; every parameter of
# both types must be there, in decimal
proc hand_law {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set law {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {$words eq "end"} {
            set ended 1
            break
        }
        lassign $words type name value
        if {[llength $words] != 3 || $type ni {pmos nmos} || $name ni $::lawNames} {
            error "$path line $number: not a law line: '$line'"
        }
        if {![::hedrift::is_number $value]} {
            error "$path line $number: $type $name is not a decimal number: '$value'"
        }
        dict set law $type $name $value
    }
    if {!$ended} {
        error "$path has no end line"
    }
    foreach type {pmos nmos} {
        foreach name $::lawNames {
            if {![dict exists $law $type $name]} {
                error "$path has no $type $name"
            }
        }
    }
    return $law
}

# dVth = A (V/Vref)^gamma exp(-Ea/k (1/T - 1/Tref)) (duty t)^n
proc hand_shift {law type volts tempC seconds duty} {
    foreach name $::lawNames {
        set $name [dict get $law $type $name]
    }
    set T    [expr {$tempC + $::kelvin}]
    set Tref [expr {$tref + $::kelvin}]
    return [expr {$A * (double($volts) / $vref) ** $gamma
                  * exp(-$Ea / $::boltzmann * (1.0 / $T - 1.0 / $Tref))
                  * (double($duty) * $seconds) ** $n}]
}

# ------------------------------------------------------------------
# second ring deck
# ------------------------------------------------------------------
# {name type model} of every kit transistor, typed by its model name
proc kit_devices {subckt} {
    set devices {}
    foreach line [split $subckt \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase X* [lindex $words 0]] || [llength $words] < 6} continue
        set model [lindex $words 5]
        switch -glob -- $model {
            *pfet*  { set type pmos }
            *nfet*  { set type nmos }
            default { error "device model $model is neither pfet nor nfet" }
        }
        lappend devices [list [lindex $words 0] $type $model]
    }
    return $devices
}

proc kit_ports {subckt} {
    set lines [split [string trim $subckt] \n]
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower [lindex $words 0]] ne ".subckt"} {
        error "not a subcircuit: [lindex $lines 0]"
    }
    if {[string index [string trimleft [lindex $lines 1]] 0] eq "+"} {
        error "[lindex $words 1]: ports go on over + lines, which this bench does not read"
    }
    return [lrange $words 2 end]
}

proc stage_nodes {ports cellDef in out} {
    set input [dict get $cellDef ring input]
    set ties  [dict get $cellDef ring ties]
    set nodes {}
    foreach port $ports {
        if {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port eq $input} {
            lappend nodes $in
        } elseif {$port eq [dict get $cellDef output]} {
            lappend nodes $out
        } elseif {[dict exists $ties $port]} {
            lappend nodes [expr {[dict get $ties $port] ? "vpwr" : "0"}]
        } else {
            error "port $port has no bench node"
        }
    }
    return $nodes
}

# Control lines that move the own delvto of every kit device of every
# stage by the shift of its type, with the value before and after each
# alter printed. No shifts, no alters.
proc alter_lines {devices stageCount shifts} {
    if {![dict size $shifts]} {
        return [list "* fresh, no alters"]
    }
    set lines {}
    for {set stage 1} {$stage <= $stageCount} {incr stage} {
        foreach device [dict get $devices $stage] {
            lassign $device name type model
            set vector "@m.xs$stage.[string tolower $name].m$model\[delvto\]"
            set key "s${stage}_[string tolower $name]"
            set move [expr {[dict get $::delvtoSign $type] * [dict get $shifts $type]}]
            lappend lines "let own = $vector" [format {echo "before_%s = $&own"} $key] \
                          [format "let own = own + %.10g" $move] "alter $vector = \$&own" \
                          "let own = $vector" [format {echo "after_%s = $&own"} $key]
        }
    }
    return $lines
}

# The ring of the description from the kit subcircuits, stage i
# driving net ni from the net before, with shifts {} fresh or {pmos V
# nmos V}. Returns a pool job.
proc second_job {name ring corner volts shifts} {
    global secondStep secondStop skip count
    set cells [dict get $ring cells]
    set stageCount [llength $cells]
    set netlists [dict create]
    set devices [dict create]
    set types [dict create]
    set instances {}
    set wires {}
    set state {}
    set expect {period}
    for {set stage 1} {$stage <= $stageCount} {incr stage} {
        set cellDef [::hedrift::cell [lindex $cells $stage-1]]
        set cell [dict get $cellDef name]
        set subckt [::hedrift::netlist::kit_subckt $cell]
        dict set netlists $cell [string trimright $subckt]
        dict set devices $stage [kit_devices $subckt]

        set in n[expr {$stage == 1 ? $stageCount : $stage - 1}]
        set out n$stage
        lappend instances "Xs$stage [stage_nodes [kit_ports $subckt] $cellDef $in $out] $cell"
        lappend wires [format "C%s %s 0 %.6g" $out $out [expr {[lindex [dict get $ring wire] $stage-1] * 1e-12}]]
        lappend state "v($out)=[expr {$stage % 2 ? {{vdd}} : 0}]"
        foreach device [dict get $devices $stage] {
            set key "s${stage}_[string tolower [lindex $device 0]]"
            dict set types $key [lindex $device 1]
            if {[dict size $shifts]} {
                lappend expect before_$key after_$key
            }
        }
    }

    set models [::hedrift::models::section_lines [dict get $corner process]]
    set hashes {}
    foreach file [::hedrift::models::included_files $models] {
        lappend hashes "[file tail $file]=[string range [::hedrift::models::sha256_file $file] 0 15]"
    }
    lappend hashes "spiceinit=[string range [::hedrift::models::sha256_file [::hedrift::root templates spiceinit]] 0 15]"
    set purpose [expr {[dict size $shifts] ? "dvth_p [dict get $shifts pmos] V, dvth_n [dict get $shifts nmos] V by alter" : "fresh"}]

    set text [::hedrift::deck::fill [::hedrift::read_text [case_path sense_alter_ring.sp]] [list \
        @NAME@ [dict get $ring name] @STAGES@ $stageCount @CORNER@ [dict get $corner name] \
        @PURPOSE@ $purpose @HASHES@ [join $hashes " "] @VERSION@ [::hedrift::deck::ngspice_version] \
        @MODELS@ [join $models \n] @TEMP@ [dict get $corner temp] @VDD@ $volts \
        @NETLIST@ [join [dict values $netlists] \n\n] @INSTANCES@ [join $instances \n] \
        @WIRES@ [join $wires \n] @STATE@ [join $state " "] \
        @ALTERS@ [join [alter_lines $devices $stageCount $shifts] \n] \
        @STEP@ $secondStep @STOP@ $secondStop @PROBE@ n1 \
        @FIRST@ [expr {$skip + 1}] @LAST@ [expr {$skip + $count + 1}] @COUNT@ $count] \
        sense_alter_ring.sp]
    return [dict create name $name expect $expect text $text shifts $shifts types $types]
}

# ------------------------------------------------------------------
# both simulations
# ------------------------------------------------------------------
# Each part runs once, and a part that fails gives its error to every
# test that asks for it again. Periods and delays are in ns.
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

# The corner and the ring, with the built library where the product
# looks for it
proc part_base {} {
    global cornerName ringFile
    require_tool ngspice
    lassign [built_corner_library $cornerName] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]
    return [list [::hedrift::corner $cornerName] [::hedrift::ring::read [case_path $ringFile]]]
}

# The sweep's row at the supply: {supply V fresh P aged P added D}
proc part_sweep {} {
    global supply otherSupply dvthP dvthN
    lassign [part base] corner ring
    foreach row [::hedrift::sense::sweep $ring $corner $dvthP $dvthN [list $supply $otherSupply]] {
        if {[dict get $row supply] == $supply} {
            puts [format "sweep at %s V: fresh period %.5f ns, added %.4f ps a gate" $supply \
                      [dict get $row fresh] [expr {1e3 * [dict get $row added]}]]
            return $row
        }
    }
    error "the sweep gave no row at $supply V"
}

# The projection with its direct run, sensed at the supply
proc part_projection {} {
    global supply lawFile stressTemp stressTime voltages nominal
    lassign [part base] corner ring
    set law [::hedrift::stress::read_law [case_path $lawFile]]
    set result [::hedrift::sense::project $ring $corner $law [list constant V $stressTemp $stressTime] \
                    $voltages $nominal $supply]
    puts [format "projection direct run at %s V: dvth_p %.5f V dvth_n %.5f V, fresh period %.5f ns, added %.4f ps a gate" \
              $nominal [dict get $result shifts $nominal pmos] [dict get $result shifts $nominal nmos] \
              [dict get $result fresh] [expr {1e3 * [dict get $result direct]}]]
    return $result
}

# The law's shifts by hand at the nominal stress voltage, {pmos V nmos V}
proc part_law {} {
    global lawFile stressTemp stressTime nominal
    set hand [hand_law [case_path $lawFile]]
    set shifts {}
    foreach type {pmos nmos} {
        dict set shifts $type [hand_shift $hand $type $nominal $stressTemp $stressTime 1]
    }
    puts [format "law by hand at %s V: dvth_p %.6f V dvth_n %.6f V" $nominal \
              [dict get $shifts pmos] [dict get $shifts nmos]]
    return $shifts
}

# The second decks, one pool call: NAME {period P added D shifts S
# types T values V}, types naming each device's type
proc part_second {} {
    global supply dvthP dvthN
    lassign [part base] corner ring
    set lawP [dict get [part law] pmos]
    set lawN [dict get [part law] nmos]
    set jobs [list \
        [second_job fresh       $ring $corner $supply {}] \
        [second_job sweep       $ring $corner $supply [list pmos $dvthP nmos $dvthN]] \
        [second_job sweep_swap  $ring $corner $supply [list pmos $dvthN nmos $dvthP]] \
        [second_job direct      $ring $corner $supply [list pmos $lawP nmos $lawN]] \
        [second_job direct_swap $ring $corner $supply [list pmos $lawN nmos $lawP]]]
    set results [::hedrift::pool::run $jobs]
    set second {}
    foreach job $jobs {
        set name [dict get $job name]
        set values [dict get $results $name]
        set period [::hedrift::number [dict get $values period] "second $name: period" above 0]
        dict set second $name [dict create period [expr {$period * 1e9}] \
            shifts [dict get $job shifts] types [dict get $job types] values $values]
    }

    # added delays per gate
    set stages [llength [dict get $ring cells]]
    set fresh [dict get $second fresh period]
    puts [format "second ring at %s V: fresh period %.5f ns" $supply $fresh]
    foreach name {sweep sweep_swap direct direct_swap} {
        set period [dict get $second $name period]
        set added [expr {($period - $fresh) / (2.0 * $stages)}]
        dict set second $name added $added
        set shifts [dict get $second $name shifts]
        puts [format "  %-11s dvth_p %.5f V dvth_n %.5f V  period %.5f ns  added %.4f ps a gate" $name \
                  [dict get $shifts pmos] [dict get $shifts nmos] $period [expr {1e3 * $added}]]
    }
    return $second
}

# ------------------------------------------------------------------
# judging
# ------------------------------------------------------------------
proc within {value reference bound} {
    return [expr {abs($value / double($reference) - 1.0) <= $bound}]
}

proc apart {value reference} {
    return [format "%+.2f%%" [expr {100.0 * ($value / double($reference) - 1.0)}]]
}

# The product's added delay against the second deck's, both in ns
proc agreement {what product second} {
    global addedBound
    if {!($second > 0)} {
        return [list "$what: the second deck adds no delay ([format %.6g $second] ns)"]
    }
    set line [format "%s: product %.4f ps, second deck %.4f ps, %s (bound %g%%)" $what \
                  [expr {1e3 * $product}] [expr {1e3 * $second}] [apart $product $second] [expr {100 * $addedBound}]]
    puts $line
    return [expr {[within $product $second $addedBound] ? {} : [list $line]}]
}

# A product that meets the bound must miss it had the types been
# swapped: the swapped deck lies more than twice the bound from the
# second deck, so a product within the bound of one is outside it of
# the other.
proc swap_seen {what second swapped} {
    global addedBound
    set line [format "%s: second deck %.4f ps, swapped %.4f ps, %s (must lie beyond %g%%)" $what \
                  [expr {1e3 * $second}] [expr {1e3 * $swapped}] [apart $swapped $second] [expr {200 * $addedBound}]]
    puts $line
    return [expr {[within $swapped $second [expr {2.0 * $addedBound}]] ? [list $line] : {}}]
}

# ------------------------------------------------------------------
# bench
# ------------------------------------------------------------------
test sensesecond-alters {every kit device of the aged second decks moved by the shift of its type} -body {
    set second [part second]
    set problems {}
    set counts {}
    foreach name {sweep sweep_swap direct direct_swap} {
        set values [dict get $second $name values]
        set shifts [dict get $second $name shifts]
        dict for {device type} [dict get $second $name types] {
            set before [dict get $values before_$device]
            set after [dict get $values after_$device]
            set move [expr {[dict get $delvtoSign $type] * [dict get $shifts $type]}]
            if {abs($after - $before - $move) > $alterLimit} {
                lappend problems [format "%s %s: delvto %.9g to %.9g, not moved by %.9g" $name $device $before $after $move]
            }
            dict incr counts $name,$type
        }
    }
    list $problems [lsort -stride 2 $counts]
} -result {{} {direct,nmos 24 direct,pmos 36 direct_swap,nmos 24 direct_swap,pmos 36 sweep,nmos 24 sweep,pmos 36 sweep_swap,nmos 24 sweep_swap,pmos 36}}

test sensesecond-fresh {fresh periods of the sweep and the projection against the second deck} -body {
    set second [dict get [part second] fresh period]
    set problems {}
    foreach {what product} [list sweep [dict get [part sweep] fresh] \
                                projection [dict get [part projection] fresh]] {
        set line [format "%s fresh period %.5f ns, second deck %.5f ns, %s (bound %g%%)" $what $product $second \
                      [apart $product $second] [expr {100 * $freshBound}]]
        puts $line
        if {![within $product $second $freshBound]} {
            lappend problems $line
        }
    }
    set problems
} -result {}

# ------------------------------------------------------------------
# sense sweep
# ------------------------------------------------------------------
test sensesecond-sweep-p50-n20 {50 mV PMOS and 20 mV NMOS: added delay of the sweep at 1.2 V against the second deck} -body {
    agreement "sweep at $supply V" [dict get [part sweep] added] [dict get [part second] sweep added]
} -result {}

test sensesecond-sweep-swap-seen {the second deck with the types swapped lies beyond twice the bound} -body {
    set second [part second]
    swap_seen "sweep at $supply V, swapped" [dict get $second sweep added] [dict get $second sweep_swap added]
} -result {}

# ------------------------------------------------------------------
# projection
# ------------------------------------------------------------------
test sensesecond-law-shifts {the projection's shifts at the nominal stress voltage equal the law by hand} -body {
    set problems {}
    foreach type {pmos nmos} {
        set product [dict get [part projection] shifts $nominal $type]
        set hand [dict get [part law] $type]
        if {!(abs($product / $hand - 1.0) <= 1e-9)} {
            lappend problems [format "%s: projection %.9g V, hand %.9g V" $type $product $hand]
        }
    }
    set problems
} -result {}

test sensesecond-direct-law {direct run of the projection at 1.8 V against the second deck at the law's shifts} -body {
    agreement "direct run at $nominal V, sensed at $supply V" [dict get [part projection] direct] \
        [dict get [part second] direct added]
} -result {}

test sensesecond-direct-swap-seen {the second deck at the law's shifts swapped lies beyond twice the bound} -body {
    set second [part second]
    swap_seen "direct run at $nominal V, swapped" [dict get $second direct added] [dict get $second direct_swap added]
} -result {}

# ------------------------------------------------------------------
# checks of the test itself
# ------------------------------------------------------------------
test sensesecond-within-edges {the bound just inside and just past, above and below} -body {
    list [within [expr {1.0 + 0.999 * $addedBound}] 1.0 $addedBound] \
         [within [expr {1.0 + 1.001 * $addedBound}] 1.0 $addedBound] \
         [within [expr {1.0 - 0.999 * $addedBound}] 1.0 $addedBound] \
         [within [expr {1.0 - 1.001 * $addedBound}] 1.0 $addedBound]
} -result {1 0 1 0}

# values worked out apart from the test, to 7 digits
test sensesecond-hand-law {the hand law at the reference conditions and at 2.0 V and 25 C} -body {
    set law [hand_law [case_path law_projection.txt]]
    set values {}
    foreach {volts tempC} {1.8 125 2.0 25} {
        foreach type {pmos nmos} {
            lappend values [format %.6e [hand_shift $law $type $volts $tempC 10000 1]]
        }
    }
    set values
} -result {1.964321e-02 1.261915e-02 9.263631e-03 4.894277e-03}

test sensesecond-hand-law-garbled {the hand law refuses a missing parameter, a word, hex and a missing end} -body {
    set messages {}
    foreach file {law_missing_ea.txt law_not_number.txt law_hex.txt law_no_end.txt} {
        if {[catch {hand_law [case_path $file]} message]} {
            lappend messages [regsub {^.*/} $message {}]
        } else {
            lappend messages "$file read"
        }
    }
    set messages
} -result {{law_missing_ea.txt has no nmos Ea} {law_not_number.txt line 8: pmos n is not a decimal number: 'slow'} {law_hex.txt line 5: pmos A is not a decimal number: '0x10'} {law_no_end.txt has no end line}}

cleanupTests
