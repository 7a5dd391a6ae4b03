# ------------------------------------------------------------------
# ring.test  ring and chain period and their OpenSTA views
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(HEDRIFT_BUILD) [file join $root build tests ring]
file delete -force $::env(HEDRIFT_BUILD)
set build $::env(HEDRIFT_BUILD)

set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set corner [::hedrift::corner tt_025C_1v80]

# The built library and its validation rows, made in the tests' corner
# folder when missing and copied into the test's own build folder
set copied 0
proc built_library {} {
    lassign [built_corner_library tt_025C_1v80] ::built ::rows
    if {!$::copied} {
        file mkdir [file join $::build lib] [file join $::build reports]
        file copy -force $::built [file join $::build lib]
        file copy -force $::rows [file join $::build reports]
        set ::copied 1
    }
    return [file join $::build lib [file tail $::built]]
}

proc description {name} {
    return [::hedrift::ring::read [case_path $name.tcl]]
}

proc close_share {first second share} {
    return [expr {abs($first - $second) <= $share * abs($second)}]
}

# The walk with another model of the receiving input
proc with_receiver {model script} {
    set saved $::hedrift::ring::receiver
    set ::hedrift::ring::receiver $model
    try {
        uplevel 1 $script
    } finally {
        set ::hedrift::ring::receiver $saved
    }
}

proc stage_of {result instance} {
    foreach stage [dict get $result stages] {
        if {[dict get $stage instance] eq $instance} {
            return $stage
        }
    }
    error "no stage $instance"
}

# ------------------------------------------------------------------
# hand helpers
# ------------------------------------------------------------------
# The text of one group of a Liberty file, from the line that opens it
# to its closing brace
proc group_text {text start} {
    set depth 0
    set length [string length $text]
    for {set index [string first "\{" $text $start]} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $index]
                }
            }
        }
    }
    error "group at $start does not close"
}

proc quoted_numbers {text} {
    return [lmap word [split [string map {\" "" \\ "" \n ""} $text] ,] {string trim $word}]
}

# index_1, index_2 and rows of one table of a timing group's text
proc text_table {timing name} {
    set start [string first "$name (" $timing]
    if {$start < 0} {
        error "no $name table"
    }
    set table [group_text $timing $start]
    regexp {index_1\s*\(([^)]*)\)} $table -> first
    regexp {index_2\s*\(([^)]*)\)} $table -> second
    regexp {values\s*\(([^)]*)\)} $table -> values
    set rows [lmap row [regexp -all -inline {"[^"]*"} $values] {quoted_numbers $row}]
    return [list [quoted_numbers $first] [quoted_numbers $second] $rows]
}

# The four table values around a point and their bilinear mean
proc by_hand {table slew load} {
    lassign $table slews loads rows
    set i -1
    for {set k 0} {$k < [llength $slews] - 1} {incr k} {
        if {[lindex $slews $k] <= $slew && $slew <= [lindex $slews $k+1]} {
            set i $k
            break
        }
    }
    set j -1
    for {set k 0} {$k < [llength $loads] - 1} {incr k} {
        if {[lindex $loads $k] <= $load && $load <= [lindex $loads $k+1]} {
            set j $k
            break
        }
    }
    if {$i < 0 || $j < 0} {
        error "point $slew, $load lies outside the table"
    }
    set x0  [lindex $slews $i]
    set x1  [lindex $slews $i+1]
    set y0  [lindex $loads $j]
    set y1  [lindex $loads $j+1]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    set t   [expr {($slew - $x0) / ($x1 - $x0)}]
    set u   [expr {($load - $y0) / ($y1 - $y0)}]
    return [expr {(1 - $t) * (1 - $u) * $v00 + $t * (1 - $u) * $v10
                  + (1 - $t) * $u * $v01 + $t * $u * $v11}]
}

# Rounds for slews s -> b + a s at every stage, the first round whose
# slews all moved less than 0.1% from the round before
proc settle_rounds {a b start stages} {
    set slew $start
    set previous {}
    for {set round 1} {$round <= 100} {incr round} {
        set current {}
        for {set visit 0} {$visit < 2 * $stages} {incr visit} {
            set slew [expr {$b + $a * $slew}]
            lappend current $slew
        }
        if {[llength $previous]} {
            set largest 0.0
            foreach old $previous new $current {
                set largest [expr {max($largest, abs($new - $old) / $old)}]
            }
            if {$largest < 0.001} {
                return $round
            }
        }
        set previous $current
    }
    return never
}

# ------------------------------------------------------------------
# walk
# ------------------------------------------------------------------
# The three-stage ring with a model of the receiving input: each
# stage's load for an output edge must be the wire and the next input's
# pin capacitance of that edge (pin), or its receiver capacitance before
# the input threshold at the slew this edge hands on and the next
# stage's own load (first).
proc walk_three {model} {
    set path [built_library]
    set description [description ring_three]
    set result [with_receiver $model {::hedrift::ring::period $description $::corner $::header}]
    set liberty [::hedrift::calculator::library $path]
    foreach edge {rise fall} {
        set capacitance($edge) [dict get $liberty cells sky130_fd_sc_hd__clkinv_8 pins A ${edge}_capacitance]
    }

    set problems {}
    set sum 0.0
    set stages [dict get $result stages]
    foreach stage $stages index {0 1 2} {
        set previous [lindex $stages [expr {($index + 2) % 3}]]
        set next [lindex $stages [expr {($index + 1) % 3}]]
        foreach edge {rise fall} {
            if {abs([dict get $stage load $edge] - ($capacitance($edge) + 0.002)) > 1e-12} {
                lappend problems "[dict get $stage instance] $edge pin load [dict get $stage load $edge]"
            }
        }
        foreach edge {rise fall} other {fall rise} {
            set handed [dict get $previous $other slew]
            set taken  [dict get $stage $edge input_slew]
            # stage 1 takes the wave of the round before
            set share [expr {$index == 0 ? 0.001 : 0.0}]
            if {![close_share $taken $handed $share]} {
                lappend problems "[dict get $stage instance] $edge input slew $taken, $handed handed on"
            }
            if {$model eq "pin"} {
                set expected [expr {$capacitance($edge) + 0.002}]
            } else {
                set receiver [::hedrift::calculator::receiver $path sky130_fd_sc_hd__clkinv_8 Y A $edge \
                    [dict get $stage $edge slew] [dict get $next $other load]]
                set expected [expr {0.002 + [dict get $receiver first]}]
            }
            set load [dict get $stage $edge load]
            if {![close_share $load $expected 0.001]} {
                lappend problems "[dict get $stage instance] $edge load $load, $expected expected"
            }
            set looked [::hedrift::calculator::lookup $path sky130_fd_sc_hd__clkinv_8 Y A $edge $taken $load]
            if {[dict get $looked delay] != [dict get $stage $edge delay]} {
                lappend problems "[dict get $stage instance] $edge delay"
            }
            set sum [expr {$sum + [dict get $stage $edge delay]}]
        }
    }
    set rounds [dict get $result rounds]
    return [list $problems [expr {$rounds >= 2 && $rounds <= 20}] [expr {abs([dict get $result period] - $sum) < 1e-12}] \
                [dict get $result period]]
}

test ring-walk-three {three-stage ring: pin loads, slews handed on, period the sum of delays} -body {
    lrange [walk_three pin] 0 2
} -result {{} 1 1}

test ring-walk-three-receiver {the same ring loaded by receiver capacitance is faster, as the first half draws less} -body {
    lassign [walk_three pin] -> -> -> pinPeriod
    lassign [walk_three first] problems rounds sum period
    list $problems $rounds $sum [expr {$period < $pinPeriod}]
} -result {{} 1 1 1}

test ring-receiver-model {a receiver model other than pin, first or whole fails} -body {
    built_library
    with_receiver half {::hedrift::ring::period [description ring_three] $corner $header}
} -returnCodes error -match glob -result {*receiver model must be pin, first or whole, not 'half'*}

test ring-walk-chain {two-cell chain: one ramp each way, the side state's when, the last stage's wire only} -body {
    set path [built_library]
    set description [description ring_chain_two]
    set result [::hedrift::ring::period $description $corner $header -slew 0.08]
    set liberty [::hedrift::calculator::library $path]
    set pin [dict get $liberty cells sky130_fd_sc_hd__xnor2_1 pins A]
    set first  [stage_of $result U1]
    set second [stage_of $result U2]

    # a rising ramp leaves U1 falling and U2 rising
    set when [::hedrift::calculator::lookup $path sky130_fd_sc_hd__xnor2_1 Y A rise \
        [dict get $first fall slew] 0.004 !B]
    list \
        [dict get $result input_slew] \
        [dict get $first rise input_slew] [dict get $first fall input_slew] \
        [expr {abs([dict get $first load rise] - ([dict get $pin rise_capacitance] + 0.002)) < 1e-12
               && abs([dict get $first load fall] - ([dict get $pin fall_capacitance] + 0.002)) < 1e-12}] \
        [dict get $second load] \
        [expr {[dict get $second rise input_slew] == [dict get $first fall slew]}] \
        [expr {[dict get $second rise delay] == [dict get $when delay]}] \
        [dict get $result paths rise output] [dict get $result paths fall output] \
        [expr {abs([dict get $result paths rise delay]
                   - [dict get $first fall delay] - [dict get $second rise delay]) < 1e-12}] \
        [expr {abs([dict get $result paths fall delay]
                   - [dict get $first rise delay] - [dict get $second fall delay]) < 1e-12}]
} -result {{rise 0.08 fall 0.08} 0.08 0.08 1 {rise 0.004 fall 0.004} 1 1 rise fall 1 1}

# ------------------------------------------------------------------
# settling
# ------------------------------------------------------------------
# Linear slew tables whose slews settle at round 20 and at round 21;
# they hold no receiver tables, so the stages load each other with the
# pin capacitance
test ring-settle-limit {slews that settle at the twentieth round pass} -body {
    set path [file normalize [case_path ring_settle_20.lib]]
    set result [with_receiver pin {::hedrift::ring::walk [description ring_settle] [list $path $path $path]}]
    list [dict get $result rounds] [settle_rounds 0.955 0.0045 0.05 3]
} -result {20 20}

test ring-settle-past {slews that need a twenty-first round fail} -body {
    set path [file normalize [case_path ring_settle_21.lib]]
    list [settle_rounds 0.958 0.0042 0.05 3] \
        [catch {with_receiver pin {::hedrift::ring::walk [description ring_settle] [list $path $path $path]}} message] $message
} -match glob -result {21 1 {*ring_settle did not settle in 20 rounds, slews still change by 0.106% a round*}}

test ring-largest-change-order {the largest slew change is found in either order} -body {
    set before {{U1 rise 0.1} {U2 fall 0.2}}
    lmap after {
        {{U1 rise 0.101} {U2 fall 0.204}}
        {{U1 rise 0.102} {U2 fall 0.202}}
        {{U1 rise 0.1} {U2 fall 0.2}}
    } {
        lassign [::hedrift::ring::largest_change $before $after] share instance edge
        list [format %.4f $share] $instance $edge
    }
} -result {{0.0200 U2 fall} {0.0200 U1 rise} {0.0000 U1 rise}}

test ring-largest-change-mismatch {slews of different stages are never compared} -body {
    ::hedrift::ring::largest_change {{U1 rise 0.1}} {{U2 rise 0.1}}
} -returnCodes error -match glob -result {*slews of U1 rise and U2 rise compared*}

# ------------------------------------------------------------------
# hand calculation
# ------------------------------------------------------------------
# The eleven-stage clkinv_8 ring against 2 N times the mean stage
# delay, each delay interpolated here from the Liberty text at the
# converged slews.
test ring-hand-period {ring_clkinv_8 period against a hand lookup} -body {
    set path [built_library]
    set description [::hedrift::ring::read [file join $root rings ring_clkinv_8.tcl]]
    set result [::hedrift::ring::period $description $corner $header]
    set count [llength [dict get $description cells]]

    set text [::hedrift::read_text $path]
    set cell [group_text $text [string first {cell ("sky130_fd_sc_hd__clkinv_8")} $text]]
    foreach edge {rise fall} {
        set pattern [string map [list EDGE $edge] {pin \("A"\) \{[^\}]*EDGE_capacitance : ([0-9.eE+-]+);}]
        regexp $pattern $cell -> capacitance
        set handLoad($edge) [expr {$capacitance + [lindex [dict get $description wire] 0]}]
    }
    set timing [group_text $cell [string first "timing ()" $cell]]

    set middle [stage_of $result U6]
    set rise [by_hand [text_table $timing cell_rise] [dict get $middle rise input_slew] $handLoad(rise)]
    set fall [by_hand [text_table $timing cell_fall] [dict get $middle fall input_slew] $handLoad(fall)]
    set hand [expr {2 * $count * ($rise + $fall) / 2.0}]
    set period [dict get $result period]
    puts [format "ring_clkinv_8: period %.6f ns, by hand %.6f ns, difference %.4f%%" \
        $period $hand [expr {100.0 * ($period - $hand) / $hand}]]
    list [expr {abs([dict get $middle load rise] - $handLoad(rise)) < 1e-12}] \
         [expr {abs([dict get $middle load fall] - $handLoad(fall)) < 1e-12}] \
         [expr {$handLoad(rise) != $handLoad(fall)}] [close_share $period $hand 0.005]
} -result {1 1 1 1}

# ------------------------------------------------------------------
# garbled descriptions
# ------------------------------------------------------------------
test ring-garbled-even {a ring of an even count fails} -body {
    description ring_even
} -returnCodes error -match glob -result {*a ring needs an odd number of stages, at least 3, not 4}

test ring-garbled-cell {an unknown cell fails} -body {
    description ring_unknown_cell
} -returnCodes error -match glob -result {unknown cell nokit *}

test ring-garbled-wire-count {a wire count other than one or the net count fails} -body {
    description ring_wire_count
} -returnCodes error -match glob -result {*2 wire values for 3 nets}

test ring-garbled-negative-wire {a negative wire fails} -body {
    description ring_negative_wire
} -returnCodes error -match glob -result {*wire must be at least 0: -0.001}

test ring-garbled-cut {a file cut inside its last value, without end, is refused naming the file} -body {
    description ring_cut
} -returnCodes error -result "[case_path ring_cut.tcl]: no closing 'end' line, the description may be cut short"

test ring-garbled-after-end {a value after the closing line is refused} -body {
    description ring_after_end
} -returnCodes error -result "[case_path ring_after_end.tcl] line 9: text after the closing 'end' line: 'wire   0.002'"

test ring-closed-reads {a whole file with its closing line reads} -body {
    description ring_three
} -result {name ring_three kind ring cells {clkinv_8 clkinv_8 clkinv_8} wire {0.002 0.002 0.002}}

test ring-every-file-closed {every ring and chain description of the project reads} -body {
    set faults {}
    foreach folder [list [file join $root rings] [file join $root rings inverse] [file join $root rings heldout] \
                        [file join $root rings fanout] [file join $root bench rings] [file join $root bench rings fanout]] {
        foreach path [glob -directory $folder *.tcl] {
            if {[catch {::hedrift::ring::read $path} message]} {
                lappend faults $message
            }
        }
    }
    set faults
} -result {}

test ring-fanout-garbled {fan-out keys on a ring, no copies, one value, an unknown sink and a negative wire fail} -body {
    lmap name {ring copies short sink wire} {
        catch {description chain_fanout_bad_$name} message
        set message
    }
} -match glob -result [list {*fanout is a key of a chain, not of a ring} {*fanout copies must be at least 1: 0} \
    {*fanout must be two values, {COPIES WIRE}, not '2'} {unknown cell nokit *} {*driver wire must be at least 0: -0.001}]

test ring-fanout-instances {side copies on every net that feeds a stage, the sink on the last net and the driver before in} -body {
    set description [description chain_fanout_two]
    set stages [::hedrift::ring::stages $description]
    lmap stage [::hedrift::ring::extra_instances $description $stages] {
        list [dict get $stage instance] [dict get $stage key] [dict get $stage in] [dict get $stage out] \
            [dict get $stage wire] [dict get $stage ties]
    }
} -result [list {S1_1 clkinv_8 in s1_1 0.001 {}} {S1_2 clkinv_8 in s1_2 0.001 {}} {S2_1 nand3_1 n1 s2_1 0.001 {B 1 C 1}} \
    {S2_2 nand3_1 n1 s2_2 0.001 {B 1 C 1}} {Z1 xnor2_1 n2 z1 0.003 {B 0}} {D1 clkinv_8 src in 0.002 {}}]

# The first stage drives the second and its two side copies on its
# wire, the second the sink on its own, each edge with the input's own
# capacitance of that edge
test ring-fanout-loads {every input on a net loads it with its capacitance of the edge it sees} -body {
    set path [built_library]
    set description [description chain_fanout_two]
    set result [::hedrift::ring::period $description $corner $header -slew 0.03 -fall_slew 0.06]
    set liberty [::hedrift::calculator::library $path]
    set nand [dict get $liberty cells sky130_fd_sc_hd__nand3_1 pins A]
    set xnor [dict get $liberty cells sky130_fd_sc_hd__xnor2_1 pins A]
    set first  [stage_of $result U1]
    set second [stage_of $result U2]
    set problems {}
    foreach edge {rise fall} {
        set expected [expr {0.002 + 3 * [dict get $nand ${edge}_capacitance]}]
        if {abs([dict get $first load $edge] - $expected) > 1e-12} {
            lappend problems "U1 $edge load [dict get $first load $edge], $expected expected"
        }
        set expected [expr {0.004 + [dict get $xnor ${edge}_capacitance]}]
        if {abs([dict get $second load $edge] - $expected) > 1e-12} {
            lappend problems "U2 $edge load [dict get $second load $edge], $expected expected"
        }
    }
    list $problems [dict get $result input_slew] [dict get $first fall input_slew] [dict get $first rise input_slew] \
        [expr {[dict get $nand rise_capacitance] != [dict get $nand fall_capacitance]}]
} -result {{} {rise 0.03 fall 0.06} 0.03 0.06 1}

test ring-fanout-libraries {the walk wants a library for the sink as well} -body {
    set path [built_library]
    ::hedrift::ring::walk [description chain_fanout_two] [list $path $path]
} -returnCodes error -match glob -result {*2 libraries for 2 stages and the sink}

test ring-fanout-views {side copies and the sink stand in the Verilog, SPEF and SDF, the driver does not} -body {
    set path [built_library]
    set description [description chain_fanout_two]
    set verilog [::hedrift::ring::verilog $description]
    set spef [::hedrift::ring::spef $description $corner [list $path $path $path]]
    set result [::hedrift::ring::period $description $corner $header]
    set sdf [::hedrift::ring::sdf $description $result]
    list [regexp {wire n1, s1_1, s1_2, s2_1, s2_2, z1;} $verilog] \
        [regexp {sky130_fd_sc_hd__nand3_1 S2_2 \(\.A\(n1\), \.B\(1'b1\), \.C\(1'b1\), \.Y\(s2_2\)\);} $verilog] \
        [regexp {sky130_fd_sc_hd__xnor2_1 Z1 \(\.A\(out\), \.B\(1'b0\), \.Y\(z1\)\);} $verilog] \
        [regexp {D1} $verilog] \
        [regexp {\*D_NET n1 0.002\n\*CONN\n\*I U1:Y O\n\*I U2:A I\n\*I S2_1:A I\n\*I S2_2:A I\n\*CAP\n1 U1:Y 0.002\n\*RES\n1 U1:Y U2:A 0\n2 U1:Y S2_1:A 0\n3 U1:Y S2_2:A 0\n\*END} $spef] \
        [regexp {\*D_NET s2_1 0.001\n\*CONN\n\*I S2_1:Y O\n\*CAP\n1 S2_1:Y 0.001\n\*END} $spef] \
        [regexp {\*D_NET in 0.002\n} $spef] \
        [regexp -all {\(INTERCONNECT } $sdf] [regexp -all {\(IOPATH } $sdf]
} -result {1 1 1 0 1 1 1 8 2}

test ring-fanout-sta {OpenSTA reads the views of a fan-out chain with no warning and times it as the walk} -body {
    built_library
    set check [::hedrift::ring::sta_check [description chain_fanout_two] $corner $header -slew 0.03 -fall_slew 0.06]
    lmap edge {rise fall} {
        expr {abs([dict get $check paths $edge difference_pct]) < 0.001}
    }
} -result {1 1}

test ring-garbled-period {the period checks a description given as a dict} -body {
    ::hedrift::ring::period {name bad kind ring cells {clkinv_8 clkinv_8} wire 0.002} $corner $header
} -returnCodes error -match glob -result {*a ring needs an odd number of stages, at least 3, not 2}

test ring-option {an unknown option or a slew of zero fails} -body {
    list [catch {::hedrift::ring::options {-rounds 30}} first] $first \
        [catch {::hedrift::ring::options {-slew 0}} second] $second \
        [catch {::hedrift::ring::options {-fall_slew 0}} third] $third
} -match glob -result {1 {*unknown option -rounds*} 1 {*slew must be above 0*} 1 {*falling input slew must be above 0*}}

test ring-units {a library in other units than ns and pF is refused} -body {
    set text [::hedrift::read_text [case_path ring_settle_20.lib]]
    set path [::hedrift::write_text [file join $build settle_ps.lib] \
        [string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text]]
    ::hedrift::ring::check_units $path
} -returnCodes error -match glob -result {*time_unit '1ps'*}

# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------
test ring-verilog-ring {a ring has no ports and ties side inputs} -body {
    set text [::hedrift::ring::verilog [::hedrift::ring::read [file join $root rings ring_mixed.tcl]]]
    list [lindex [split $text \n] 0] \
        [regexp {sky130_fd_sc_hd__nand3_1 U2 \(\.A\(n1\), \.B\(1'b1\), \.C\(1'b1\), \.Y\(n2\)\);} $text] \
        [regexp {sky130_fd_sc_hd__clkinv_8 U1 \(\.A\(n7\), \.Y\(n1\)\);} $text]
} -result {{module ring_mixed ();} 1 1}

test ring-verilog-chain {a chain runs from port in to port out} -body {
    set text [::hedrift::ring::verilog [description ring_chain_two]]
    list [lrange [split $text \n] 0 3] \
        [regexp {sky130_fd_sc_hd__xnor2_1 U2 \(\.A\(n1\), \.B\(1'b0\), \.Y\(out\)\);} $text]
} -result {{{module chain_two (in, out);} {  input in;} {  output out;} {  wire n1;}} 1}

test ring-spef-nets {every net carries its wire on the driver pin} -body {
    set path [built_library]
    set text [::hedrift::ring::spef [description ring_chain_two] $corner [list $path $path]]
    list [regexp -all -inline {\*D_NET \S+ \S+} $text] \
        [regexp {\*D_NET out 0.004\n\*CONN\n\*I U2:Y O\n\*P out O\n\*CAP\n1 U2:Y 0.004\n} $text] \
        [regexp {\*T_UNIT 1 NS\n\*C_UNIT 1 PF} $text]
} -result {{{*D_NET in 0} {*D_NET n1 0.002} {*D_NET out 0.004}} 1 1}

test ring-sdf-cond {a stage with a when takes its sdf_cond} -body {
    built_library
    set description [description ring_chain_two]
    set result [::hedrift::ring::period $description $corner $header]
    set text [::hedrift::ring::sdf $description $result]
    set second [stage_of $result U2]
    set rise [format %.10f [dict get $second rise delay]]
    set fall [format %.10f [dict get $second fall delay]]
    list [string first "(COND B == 1'b0 (IOPATH A Y ($rise:$rise:$rise) ($fall:$fall:$fall)))" $text] \
        [regexp -all {\(INTERCONNECT } $text]
} -match glob -result {[1-9]* 3}

# The mux2i_1 ring ties A1=0 and S=0, so each stage takes the A0 group
# of that state, never that of A1=1
test ring-side-state-group {a mux2i_1 stage takes the group, delays and sdf_cond of its tied state} -body {
    set path [built_library]
    set description [description ring_mux_three]
    set result [::hedrift::ring::period $description $corner $header]
    set text [::hedrift::ring::sdf $description $result]
    set stage [stage_of $result U1]
    set slew [dict get $stage fall input_slew]
    set load [dict get $stage load fall]
    set tied  [::hedrift::calculator::lookup $path sky130_fd_sc_hd__mux2i_1 Y A0 fall $slew $load !A1&!S]
    set other [::hedrift::calculator::lookup $path sky130_fd_sc_hd__mux2i_1 Y A0 fall $slew $load A1&!S]
    set rise [format %.10f [dict get $stage rise delay]]
    list [lsort -unique [lmap each [::hedrift::ring::stages $description] {dict get $each group id}]] \
        [expr {[dict get $stage fall delay] == [dict get $tied delay]}] \
        [expr {abs([dict get $other delay] / [dict get $tied delay] - 1) > 0.01}] \
        [regexp -all "\\(COND A1 == 1'b0 && S == 1'b0 \\(IOPATH A0 Y \\($rise:" $text]
} -result {A0_A1_0_S_0 1 1 3}

test ring-sdf-mismatch {a result of another description is refused} -body {
    built_library
    set result [::hedrift::ring::period [description ring_three] $corner $header]
    ::hedrift::ring::sdf [description ring_chain_two] $result
} -returnCodes error -match glob -result {*result of a ring of 3 stages given for chain_two}

# ------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------
test ring-sta-ring {OpenSTA reads the views of ring_mixed with no warning and the SDF delays} -body {
    require_tool sta
    built_library
    set description [::hedrift::ring::read [file join $root rings ring_mixed.tcl]]
    set checked [::hedrift::ring::sta_check $description $corner $header]
    set result [dict get $checked result]
    set worst 0.0
    foreach stage [dict get $result stages] {
        foreach edge {rise fall} {
            set read [dict get $checked instances [dict get $stage instance] $edge sta]
            set worst [expr {max($worst, abs($read - [dict get $stage $edge delay]))}]
        }
    }
    puts [format "ring_mixed: SDF delays read back by OpenSTA within %.3g ps" [expr {1000 * $worst}]]
    list [dict size [dict get $checked instances]] [expr {$worst < 1e-5}] \
        [file exists [file join $build rings ring_mixed tt_025C_1v80 ring_mixed.sdf]]
} -result {7 1 1}

test ring-sta-chain {OpenSTA's own chain delay against the walk} -body {
    require_tool sta
    built_library
    set checked [::hedrift::ring::sta_check [description ring_chain_two] $corner $header]
    set agree {}
    foreach edge {rise fall} {
        set path [dict get $checked paths $edge]
        puts [format "chain_two %s input: calculator %.6f ns, OpenSTA %.6f ns, difference %.4f ps (%.4f%%)" \
            $edge [dict get $path calculator] [dict get $path sta] \
            [dict get $path difference_ps] [dict get $path difference_pct]]
        # OpenSTA loads each edge with the pin's rise or fall
        # capacitance, where the walk takes the pin's capacitance
        lappend agree [expr {abs([dict get $path difference_pct]) < 0.5}] [dict get $path output]
    }
    set agree
} -result {1 rise 1 fall}

test ring-sta-changed-value {an SDF delay OpenSTA reads otherwise fails} -body {
    require_tool sta
    built_library
    set description [description ring_three]
    set checked [::hedrift::ring::sta_check $description $corner $header]
    set text [::hedrift::read_text [dict get $checked files log]]
    set value [dict get $checked instances U2 fall sta]
    set changed [format %.10f [expr {$value + 2e-5}]]
    set start [string first "hedrift begin edges_U2" $text]
    set end [string first "hedrift end edges_U2" $text]
    set block [string map [list "$value:$value" "$changed:$changed"] [string range $text $start $end]]
    set text [string replace $text $start $end $block]
    ::hedrift::ring::sta_compare $description [dict get $checked result] $text
} -returnCodes error -match glob -result {*OpenSTA reads U2 fall delay (min) as * ns, the SDF holds * ns}

# OpenSTA's output for ring_three as a run of ring_sta.tcl prints it,
# every delay read back as the walk wrote it but U2's fall, read OFFSET
# ns off. The walk's result holds only what sta_compare reads.
set written {rise 0.0302412715 fall 0.0308573563}
proc sta_output {offset} {
    set lines {
        "hedrift begin parasitics"
        "Found 0 unannotated drivers."
        "Found 0 partially unannotated drivers."
        "hedrift end parasitics"
        "hedrift begin interconnect"
        "                                                          Not   "
        "Delay type                        Total    Annotated   Annotated"
        "----------------------------------------------------------------"
        "internal net arcs                     3           3           0"
        "net arcs from primary inputs          0           0           0"
        "net arcs to primary outputs           0           0           0"
        "----------------------------------------------------------------"
        "                                      3           3           0"
        ""
        "Unannotated Arcs"
        "hedrift end interconnect"
    }
    foreach instance {U1 U2 U3} {
        set rise [dict get $::written rise]
        set fall [dict get $::written fall]
        if {$instance eq "U2"} {
            set fall [format %.10f [expr {$fall + $offset}]]
        }
        lappend lines "hedrift begin edges_$instance" "A -> Y combinational" \
            "  ^ -> v $fall:$fall" "  v -> ^ $rise:$rise" "hedrift end edges_$instance"
    }
    return "[join $lines \n]\n"
}

proc sta_read_back {offset} {
    set stage [dict create rise [dict create delay [dict get $::written rise]] \
                   fall [dict create delay [dict get $::written fall]]]
    set result [dict create kind ring stages [list $stage $stage $stage]]
    if {[catch {::hedrift::ring::sta_compare [description ring_three] $result [sta_output $offset]} checked]} {
        return [list 1 $checked]
    }
    return [list 0 [format %.4f [dict get $checked largest_ps]] [dict get $checked largest_at]]
}

test ring-sta-agreement-inside {an SDF delay read 0.9e-5 ns above or below what was written passes} -body {
    list [sta_read_back 0.9e-5] [sta_read_back -0.9e-5]
} -result {{0 0.0090 {U2 fall}} {0 0.0090 {U2 fall}}}

test ring-sta-agreement-past {an SDF delay read 1.1e-5 ns above or below what was written fails} -body {
    list [sta_read_back 1.1e-5] [sta_read_back -1.1e-5]
} -result {{1 {ring: OpenSTA reads U2 fall delay (min) as 0.0308683563 ns, the SDF holds 0.0308573563 ns}} {1 {ring: OpenSTA reads U2 fall delay (min) as 0.0308463563 ns, the SDF holds 0.0308573563 ns}}}

test ring-sta-warning {a warning line in OpenSTA's output fails} -body {
    require_tool sta
    built_library
    set description [description ring_three]
    set checked [::hedrift::ring::sta_check $description $corner $header]
    set text "Warning 1656: ring_three.spef line 22, pin n1 not found.\n"
    append text [::hedrift::read_text [dict get $checked files log]]
    ::hedrift::ring::sta_compare $description [dict get $checked result] $text
} -returnCodes error -match glob -result {*OpenSTA complained:*Warning 1656*}

test ring-sta-unread-line {a line of report_edges that cannot be read fails} -body {
    require_tool sta
    built_library
    set description [description ring_three]
    set checked [::hedrift::ring::sta_check $description $corner $header]
    set text [::hedrift::read_text [dict get $checked files log]]
    set text [string map {"hedrift end edges_U3" "  Annotated arcs 2\nhedrift end edges_U3"} $text]
    ::hedrift::ring::sta_compare $description [dict get $checked result] $text
} -returnCodes error -match glob -result {*report_edges of U3: cannot read '  Annotated arcs 2'}

test ring-sta-partial-spef {a SPEF net whose load no resistor reaches fails} -body {
    require_tool sta
    built_library
    set description [description ring_three]
    set checked [::hedrift::ring::sta_check $description $corner $header]
    set text [::hedrift::read_text [dict get $checked files log]]
    set text [string map {"Found 0 partially" "Found 1 partially"} $text]
    ::hedrift::ring::sta_compare $description [dict get $checked result] $text
} -returnCodes error -match glob -result {*OpenSTA found 1 partially unannotated drivers in the SPEF}

# Small library texts of one name, quoted and bare, for the renaming
proc named_library {file opening} {
    return [::hedrift::write_text [file join $::build names_case $file] \
        "/* hedrift ring test */\n$opening\n    time_unit : \"1ns\";\n\}\n"]
}

test ring-renamed-quoted {a quoted library name is replaced on its own line only} -body {
    set path [named_library quoted.lib "library (\"hedrift_case\") \{"]
    ::hedrift::ring::renamed_text $path quoted
} -result "/* hedrift ring test */\nlibrary (\"quoted\") \{\n    time_unit : \"1ns\";\n\}\n"

test ring-renamed-bare {a bare library name with its own spacing is replaced} -body {
    set path [named_library bare.lib "  library(hedrift_case)\{"]
    ::hedrift::ring::renamed_text $path bare
} -result "/* hedrift ring test */\n  library (\"bare\") \{\n    time_unit : \"1ns\";\n\}\n"

test ring-renamed-refused {a library line that holds a comment as well is refused} -body {
    set path [named_library commented.lib "library (hedrift_case) \{ /* kept */"]
    ::hedrift::ring::renamed_text $path commented
} -returnCodes error -match glob -result {ring: cannot give *commented.lib a library name of its own for OpenSTA}

test ring-sta-libraries-names {the second file of a name, quoted or bare, is read from a renamed copy} -body {
    set first  [named_library first.lib "library (\"hedrift_case\") \{"]
    set second [named_library second.lib "library (hedrift_case) \{"]
    set read [::hedrift::ring::sta_libraries [list $first $second $first] [file join $build names_case copies]]
    list [llength $read] [expr {[lindex $read 0] eq [file normalize $first]}] [file tail [lindex $read 1]] \
        [dict get [::hedrift::nldm::read_liberty [lindex $read 1]] library]
} -result {2 1 second.lib second}

# report_checks block of a chain path as sta_blocks gives it
proc path_block {edge} {
    set symbol [expr {$edge eq "rise" ? "^" : "v"}]
    set other  [expr {$edge eq "rise" ? "v" : "^"}]
    set lines [list "Startpoint: in (input port)" "Endpoint: out (output port)" \
        "Path Group: unconstrained" "Path Type: max" \
        "          Delay            Time   Description" \
        "   0.0000000000    0.0000000000 $symbol input external delay" \
        "   0.0000000000    0.0000000000 $symbol in (in)" \
        "   0.0264807120    0.0264807120 $other U1/Y (sky130_fd_sc_hd__clkinv_8)" \
        "   0.0000000000    0.0264807120 $other out (out)" \
        "                   0.0264807120   data arrival time" \
        "(Path is unconstrained)"]
    set number 40
    return [lmap line $lines {list [incr number] $line}]
}

test ring-read-path {the delay and output edge of a chain path} -body {
    list [::hedrift::ring::read_path [path_block rise] rise] [::hedrift::ring::read_path [path_block fall] fall]
} -result {{delay 0.026480712 output fall} {delay 0.026480712 output rise}}

test ring-read-path-garbled {a path line that cannot be read fails with its output line} -body {
    set block [path_block rise]
    lset block 7 1 "   0.0264807120    0.0264807120 v U1/Y (sky130_fd_sc_hd__clkinv_8) slow"
    ::hedrift::ring::read_path $block rise
} -returnCodes error -result {ring: OpenSTA output line 48: cannot read '   0.0264807120    0.0264807120 v U1/Y (sky130_fd_sc_hd__clkinv_8) slow'}

test ring-read-path-checks {a path of the other edge, or without out, fails} -body {
    set result {}
    catch {::hedrift::ring::read_path [path_block fall] rise} message
    lappend result $message
    set block [lsearch -all -inline -not -glob [path_block rise] {*out (out)*}]
    catch {::hedrift::ring::read_path $block rise} message
    lappend result $message
} -result {{ring: OpenSTA path for a rise input starts v} {ring: OpenSTA printed no path from in to out for a rise input}}

# Two files of one library name, as on-demand libraries of one state
# are, read with no warning
test ring-sta-library-names {libraries of one name are read from renamed copies} -body {
    require_tool sta
    set path [built_library]
    set copy [file join $build lib copy hedrift_tt_025C_1v80__xnor2_1.lib]
    file mkdir [file dirname $copy]
    file copy -force $path $copy
    set description [description ring_chain_two]
    set paths [list $path $copy]
    set result [::hedrift::ring::walk $description $paths]
    set checked [::hedrift::ring::sta_run $description $corner $paths $result [file join $build names]]
    set script [::hedrift::read_text [dict get $checked files script]]
    regexp {set libraries \{([^\n]*)\}} $script -> libraries
    list [llength $libraries] [file tail [lindex $libraries 1]] \
        [regexp {library \("hedrift_tt_025C_1v80__xnor2_1"\)} [::hedrift::read_text [lindex $libraries 1]]]
} -result {2 hedrift_tt_025C_1v80__xnor2_1.lib 1}

cleanupTests
