# ------------------------------------------------------------------
# ring.tcl  ring and chain descriptions and their stages
# ------------------------------------------------------------------

namespace eval ::hedrift::ring {
    variable kinds      {ring chain}
    variable chain_keys {fanout driver sink}
}

# ------------------------------------------------------------------
# descriptions
# ------------------------------------------------------------------
# A description file holds name, kind (ring or chain), cells (cell
# keys of cells/sky130_fd_sc_hd.tcl, in order) and wire (pF, one value
# for every net or one value a net). A ring has an odd number of
# inverting stages; the nets are n1..nN, nN feeding stage 1. A chain
# is driven at net in and ends at nN.
#
# A chain may also hold fanout {COPIES WIRE}: every net that feeds a
# stage, in as well, carries COPIES inputs of that stage's cell, the
# stage's own and side copies tied as the ring ties, each side copy
# with WIRE pF on its own output; driver {CELL WIRE}: the declared
# edge drives net src, and CELL, from src, drives net in with WIRE pF
# of its own, so that the chain is timed from in at the slew that the
# run measures there; and sink {CELL WIRE}: one CELL on the last net,
# with WIRE pF on its output.
#
# The file ends with a line holding only the closing word, as a law
# file does. Without it a file cut inside its last value (wire 0.00
# for 0.002) reads as a whole description with another period.
proc ::hedrift::ring::read {path} {
    set closing end
    set lines {}
    set closed 0
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        set trimmed [string trim $line]
        if {$trimmed eq ""} continue

        # nothing but blank lines after the closing line
        if {$closed} {
            ::hedrift::fail "$path line $number: text after the closing '$closing' line: '$trimmed'"
        }
        if {[string index $trimmed 0] eq "#"} continue
        if {$trimmed eq $closing} {
            set closed 1
            continue
        }
        lappend lines $line
    }
    if {!$closed} {
        ::hedrift::fail "$path: no closing '$closing' line, the description may be cut short"
    }

    set description [join $lines \n]
    if {[catch {dict size $description}]} {
        ::hedrift::fail "$path is not a list of names and values"
    }
    return [check $description $path]
}

proc ::hedrift::ring::check {description {where description}} {
    variable kinds
    variable chain_keys
    foreach key {name kind cells wire} {
        if {![dict exists $description $key]} {
            ::hedrift::fail "$where: no $key"
        }
    }
    foreach key [dict keys $description] {
        if {$key ni [concat {name kind cells wire} $chain_keys]} {
            ::hedrift::fail "$where: unknown key $key"
        }
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $description name]]} {
        ::hedrift::fail "$where: name must be a word of letters, digits and _: '[dict get $description name]'"
    }
    set kind [dict get $description kind]
    if {$kind ni $kinds} {
        ::hedrift::fail "$where: kind must be ring or chain, not '$kind'"
    }
    set cells [dict get $description cells]
    if {[llength $cells] < 1} {
        ::hedrift::fail "$where: no cells"
    }
    if {$kind eq "ring" && ([llength $cells] < 3 || [llength $cells] % 2 == 0)} {
        ::hedrift::fail "$where: a ring needs an odd number of stages, at least 3, not [llength $cells]"
    }
    foreach key $cells {
        ::hedrift::cell $key
    }
    set wires [dict get $description wire]
    if {[llength $wires] == 1} {
        set wires [lrepeat [llength $cells] [lindex $wires 0]]
    }
    if {[llength $wires] != [llength $cells]} {
        ::hedrift::fail "$where: [llength $wires] wire values for [llength $cells] nets"
    }
    foreach wire $wires {
        ::hedrift::number $wire "$where: wire" atleast 0
    }
    dict set description wire $wires
    return [check_loading $description $where]
}

# fanout, driver and sink of a chain, each {COUNT-or-CELL WIRE}
proc ::hedrift::ring::check_loading {description where} {
    variable chain_keys
    foreach key $chain_keys {
        if {![dict exists $description $key]} continue
        if {[dict get $description kind] ne "chain"} {
            ::hedrift::fail "$where: $key is a key of a chain, not of a ring"
        }
        set value [dict get $description $key]
        if {![string is list $value] || [llength $value] != 2} {
            ::hedrift::fail "$where: $key must be two values, {[expr {$key eq "fanout" ? "COPIES" : "CELL"}] WIRE}, not '$value'"
        }
        lassign $value first wire
        if {$key eq "fanout"} {
            ::hedrift::count $first "$where: fanout copies" 1
        } else {
            set cellDef [::hedrift::cell $first]
            if {[dict get [ring_group $cellDef [dict get $cellDef ring input] [dict get $cellDef ring ties]] sense] \
                    ne "negative_unate"} {
                ::hedrift::fail "$where: $key $first does not invert"
            }
        }
        ::hedrift::number $wire "$where: $key wire" atleast 0
    }
    return $description
}

# copies on every net and their wire, {1 0} where none is given
proc ::hedrift::ring::fanout {description} {
    if {[dict exists $description fanout]} {
        return [dict get $description fanout]
    }
    return {1 0}
}

# ------------------------------------------------------------------
# stages
# ------------------------------------------------------------------
# One dict a stage: instance (U1..UN), key, cell (Liberty name),
# input, output, ties (pin -> 0 or 1), in and out nets, wire (pF on
# the out net), group (the timing group of the ring input in that
# side state: id, sense, when, sdf_cond).
proc ::hedrift::ring::stages {description} {
    set cells [dict get $description cells]
    set count [llength $cells]
    set stages {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index > 0} {
            set in n$index
        } elseif {[dict get $description kind] eq "ring"} {
            set in n$count
        } else {
            set in in
        }
        lappend stages [instance U[expr {$index + 1}] [lindex $cells $index] $in n[expr {$index + 1}] \
                            [lindex [dict get $description wire] $index]]
    }
    return $stages
}

# one instance of a cell in its ring state, from net in to net out
proc ::hedrift::ring::instance {name key in out wire} {
    set cellDef [::hedrift::cell $key]
    set ring [dict get $cellDef ring]
    set input [dict get $ring input]
    set ties [dict get $ring ties]
    return [dict create instance $name key $key cell [dict get $cellDef name] \
        input $input output [dict get $cellDef output] ties $ties in $in out $out \
        wire $wire group [ring_group $cellDef $input $ties]]
}

# Instances off the timed path of a chain: the side copies on every
# net that feeds a stage (S<stage>_<copy>, output s<stage>_<copy>),
# the sink on the last net (Z1, output z1) and the driver from src to
# in (D1), in that order. The last net is the stages' own: call with
# view_stages for the views.
proc ::hedrift::ring::extra_instances {description stages} {
    set found {}
    lassign [fanout $description] copies sideWire
    foreach stage $stages {
        set number [string range [dict get $stage instance] 1 end]
        for {set copy 1} {$copy < $copies} {incr copy} {
            lappend found [instance S${number}_$copy [dict get $stage key] [dict get $stage in] \
                               s${number}_$copy $sideWire]
        }
    }
    if {[dict exists $description sink]} {
        lassign [dict get $description sink] key wire
        lappend found [instance Z1 $key [dict get [lindex $stages end] out] z1 $wire]
    }
    if {[dict exists $description driver]} {
        lassign [dict get $description driver] key wire
        lappend found [instance D1 $key src in $wire]
    }
    return $found
}

# Inputs on the output net of stage INDEX: the next stage, its side
# copies and, after the last stage of a chain, the sink
proc ::hedrift::ring::receivers {description stages index} {
    return [inputs_on [concat $stages [extra_instances $description $stages]] [dict get [lindex $stages $index] out]]
}

# the instances whose input is NET
proc ::hedrift::ring::inputs_on {instances net} {
    return [lmap instance $instances {expr {[dict get $instance in] eq $net ? $instance : [continue]}}]
}

# The timing group of the ring input whose side state is the ties. A
# ring stage must invert, so that an odd count oscillates.
proc ::hedrift::ring::ring_group {cellDef input ties} {
    foreach group [dict get $cellDef groups] {
        if {[dict get $group related] ne $input} continue
        if {[same_state [dict get $group state] $ties]} {
            if {[dict get $group sense] ne "negative_unate"} {
                ::hedrift::fail "[dict get $cellDef name]: input $input with ties {$ties} does not invert"
            }
            set when [expr {[dict exists $group when] ? [dict get $group when] : ""}]
            set sdf [expr {[dict exists $group sdf_cond] ? [dict get $group sdf_cond] : ""}]
            return [dict create id [dict get $group id] sense [dict get $group sense] when $when sdf_cond $sdf]
        }
    }
    ::hedrift::fail "[dict get $cellDef name]: no timing group of input $input with side state {$ties}"
}

proc ::hedrift::ring::same_state {first second} {
    if {[dict size $first] != [dict size $second]} {
        return 0
    }
    dict for {pin value} $first {
        if {![dict exists $second $pin] || [dict get $second $pin] != $value} {
            return 0
        }
    }
    return 1
}

# ------------------------------------------------------------------
# period from the tables
# ------------------------------------------------------------------
namespace eval ::hedrift::ring {
    variable rounds    20
    variable settle    0.001
    variable slew      0.05
    variable digits    10

    # what a stage's input presents to its driver: pin, first (receiver
    # capacitance before the input threshold) or whole (the mean of both
    # halves), and the settling of a stage's load on it
    variable receiver   pin
    variable loadRounds 8
    variable loadSettle 1e-4

    # SDF values against OpenSTA's reading of them, ns
    variable agreement 1e-5

    variable number    {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
}

proc ::hedrift::ring::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# -slew: the ring's first input slew, or the slew of the declared edge
# at the chain's input (ns); -fall_slew: the chain's falling input
# slew where it differs from the rising one
proc ::hedrift::ring::options {arguments} {
    variable slew
    set options [dict create slew $slew fall_slew ""]
    if {[llength $arguments] % 2} {
        ::hedrift::fail "ring: options come in pairs: $arguments"
    }
    foreach {flag value} $arguments {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $options $name]} {
            ::hedrift::fail "ring: unknown option $flag (options: -[join [dict keys $options] { -}])"
        }
        dict set options $name $value
    }
    ::hedrift::number [dict get $options slew] "ring: slew" above 0
    if {[dict get $options fall_slew] eq ""} {
        dict set options fall_slew [dict get $options slew]
    }
    ::hedrift::number [dict get $options fall_slew] "ring: falling input slew" above 0
    return $options
}

# The views are written in ns and pF, the units of the descriptions,
# so a library in other units is refused.
proc ::hedrift::ring::check_units {path} {
    set header [dict get [::hedrift::calculator::library $path] header]
    set time [expr {[dict exists $header time_unit] ? [dict get $header time_unit] : ""}]
    set load [expr {[dict exists $header capacitive_load_unit] ? [dict get $header capacitive_load_unit] : ""}]
    if {$time ne "1ns"} {
        ::hedrift::fail "ring: $path has time_unit '$time', the ring views are in 1ns"
    }
    if {[llength $load] != 2 || ![::hedrift::is_number [lindex $load 0]] || [lindex $load 0] != 1
            || [string tolower [lindex $load 1]] ne "pf"} {
        ::hedrift::fail "ring: $path has capacitive_load_unit '$load', the ring views are in 1 pF"
    }
}

# Liberty path of every stage, and then of the sink where a chain has
# one. With the kit header a missing on-demand library is built;
# without it only libraries already on disk are taken.
proc ::hedrift::ring::libraries {description corner {header ""}} {
    set name  [dict get $corner name]
    set paths {}
    set found [dict create]
    set timed [stages $description]
    foreach extra [extra_instances $description $timed] {
        if {[dict get $extra instance] eq "Z1"} {
            lappend timed $extra
        }
    }
    foreach stage $timed {
        set key     [dict get $stage key]
        set cellDef [::hedrift::cell $key]

        # each cell once, as the library checks read the validation rows
        if {[dict exists $found $key]} {
            lappend paths [dict get $found $key]
            continue
        }
        if {$header ne ""} {
            lassign [::hedrift::calculator::library_path $corner $key $header] path csv
            foreach group [dict get $cellDef groups] {
                if {[dict get $group id] eq [dict get $stage group id]} {
                    ::hedrift::calculator::check_served $csv $name $cellDef $group [dict get $stage output]
                }
            }
        } else {
            set path [::hedrift::build lib hedrift_$name.lib]
            if {![file exists $path] || ![dict exists [::hedrift::calculator::library $path] cells [dict get $stage cell]]} {
                set path [::hedrift::build lib ondemand hedrift_${name}__$key.lib]
            }
            ::hedrift::require_file $path "ring: Liberty of $key at $name (the period builds it)"
        }
        check_units $path
        dict set found $key $path
        lappend paths $path
    }
    return $paths
}

# The load that an input presents to an EDGE of its net: the pin's
# rise_capacitance or fall_capacitance, as OpenSTA takes it, or its
# capacitance where the library states no capacitance of that edge
proc ::hedrift::ring::pin_capacitance {path cell pin {edge ""}} {
    set liberty [::hedrift::calculator::library $path]
    if {![dict exists $liberty cells $cell pins $pin capacitance]} {
        ::hedrift::fail "ring: $path has no pin $cell/$pin"
    }
    set key capacitance
    if {$edge ne "" && [dict exists $liberty cells $cell pins $pin ${edge}_capacitance]
            && [dict get $liberty cells $cell pins $pin ${edge}_capacitance] ne ""} {
        set key ${edge}_capacitance
    }
    set value [dict get $liberty cells $cell pins $pin $key]
    return [::hedrift::number $value "ring: $path: $key of $cell/$pin" atleast 0]
}

# Library of a receiver: its stage's, or the sink's after the stages
proc ::hedrift::ring::receiver_path {stages paths receiver} {
    if {[dict get $receiver instance] eq "Z1"} {
        return [lindex $paths [llength $stages]]
    }
    set number [regsub {_[0-9]+$} [string range [dict get $receiver instance] 1 end] {}]
    return [lindex $paths $number-1]
}

# Load of every stage for each output edge, {rise L fall L}: its wire
# and the pin capacitance of every input on its net for that edge
proc ::hedrift::ring::loads {description stages paths} {
    set loads {}
    for {set index 0} {$index < [llength $stages]} {incr index} {
        set wire [dict get [lindex $stages $index] wire]
        set load [dict create rise $wire fall $wire]
        foreach receiver [receivers $description $stages $index] {
            set path [receiver_path $stages $paths $receiver]
            foreach edge {rise fall} {
                dict set load $edge [expr {[dict get $load $edge] + [pin_capacitance $path \
                    [dict get $receiver cell] [dict get $receiver input] $edge]}]
            }
        }
        lappend loads $load
    }
    return $loads
}

# one stage's output edge
proc ::hedrift::ring::step {stage path edge slew load} {
    set when [dict get $stage group when]
    set found [::hedrift::calculator::lookup $path [dict get $stage cell] [dict get $stage output] \
        [dict get $stage input] $edge $slew $load {*}[expr {$when eq "" ? "" : [list $when]}]]
    return [dict create input_slew $slew delay [dict get $found delay] slew [dict get $found slew] load $load]
}

# Capacitance that a stage's input presents to an edge of its driver:
# the pin capacitance of that edge, or the receiver capacitance of the
# edge's first half (before the input threshold) or of the whole edge,
# at the input slew and the receiver's own load.
proc ::hedrift::ring::receiving {stage path edge slew load} {
    variable receiver
    switch -- $receiver {
        pin {
            return [pin_capacitance $path [dict get $stage cell] [dict get $stage input] $edge]
        }
        first - whole {
            set when [dict get $stage group when]
            set found [::hedrift::calculator::receiver $path [dict get $stage cell] [dict get $stage output] \
                [dict get $stage input] $edge $slew $load {*}[expr {$when eq "" ? "" : [list $when]}]]
            if {$receiver eq "first"} {
                return [dict get $found first]
            }
            return [expr {([dict get $found first] + [dict get $found second]) / 2.0}]
        }
        default {
            ::hedrift::fail "ring: receiver model must be pin, first or whole, not '$receiver'"
        }
    }
}

# Load of stage INDEX for its output EDGE at output slew SLEW: its wire
# and what every input on its net presents to that edge. A stage of the
# path takes as its own load that of the last wave that reached it, or
# its pin load before any did; a side copy or the sink takes its wire.
proc ::hedrift::ring::edge_load {description stages paths pinLoads values index edge slew} {
    set load [dict get [lindex $stages $index] wire]
    set output [opposite $edge]
    foreach stage [receivers $description $stages $index] {
        set own [dict get $stage wire]
        set number [string range [dict get $stage instance] 1 end]
        if {[string index [dict get $stage instance] 0] eq "U"} {
            set own [dict get [lindex $pinLoads $number-1] $output]
            if {[dict exists $values [dict get $stage instance] $output load]} {
                set own [dict get $values [dict get $stage instance] $output load]
            }
        }
        set path [receiver_path $stages $paths $stage]
        set load [expr {$load + [receiving $stage $path $edge $slew $own]}]
    }
    return $load
}

# Largest relative change between two lists of {instance edge slew};
# the first of equals. Returns {share instance edge}.
proc ::hedrift::ring::largest_change {previous current} {
    if {[llength $previous] != [llength $current] || ![llength $current]} {
        ::hedrift::fail "ring: [llength $previous] slews of the last round against [llength $current]"
    }
    set largest {}
    foreach before $previous after $current {
        lassign $before instance edge old
        lassign $after  name     side new
        if {$instance ne $name || $edge ne $side} {
            ::hedrift::fail "ring: slews of $instance $edge and $name $side compared"
        }
        set share [expr {abs($new - $old) / max(abs($old), 1e-12)}]
        if {![llength $largest] || $share > [lindex $largest 0]} {
            set largest [list $share $instance $edge]
        }
    }
    return $largest
}

# stage slews as {instance edge slew}
proc ::hedrift::ring::slews {stages values} {
    set list {}
    foreach stage $stages {
        set instance [dict get $stage instance]
        foreach edge {rise fall} {
            lappend list [list $instance $edge [dict get $values $instance $edge slew]]
        }
    }
    return $list
}

proc ::hedrift::ring::stage_results {stages loads paths values} {
    set results {}
    foreach stage $stages load $loads path [lrange $paths 0 [llength $stages]-1] {
        set instance [dict get $stage instance]
        lappend results [dict create instance $instance cell [dict get $stage cell] library $path \
            load $load rise [dict get $values $instance rise] fall [dict get $values $instance fall]]
    }
    return $results
}

# One wave from stage 1 with input EDGE and SLEW, once round the
# stages. A stage's load depends on its own output slew through the
# next input's receiver capacitance, so each stage repeats its lookup
# until the load moves by less than loadSettle, at most loadRounds
# times. Returns {values edge slew delay}, edge and slew those at the
# last output.
proc ::hedrift::ring::wave {description stages loads paths values edge slew} {
    variable loadRounds
    variable loadSettle
    set delay 0.0
    set index 0
    foreach stage $stages pinLoad $loads path [lrange $paths 0 [llength $stages]-1] {
        set edge [opposite $edge]
        set instance [dict get $stage instance]
        set load [dict get $pinLoad $edge]
        if {[dict exists $values $instance $edge load]} {
            set load [dict get $values $instance $edge load]
        }
        for {set round 1} {1} {incr round} {
            set result [step $stage $path $edge $slew $load]
            set next [edge_load $description $stages $paths $loads $values $index $edge [dict get $result slew]]
            if {abs($next - $load) <= $loadSettle * $load} {
                break
            }
            if {$round == $loadRounds} {
                ::hedrift::fail [format "ring: the load of %s %s still moves by %.3g%% after %d lookups" \
                    $instance $edge [expr {100.0 * abs($next - $load) / $load}] $loadRounds]
            }
            set load $next
        }
        dict set values $instance $edge $result
        set slew [dict get $result slew]
        set delay [expr {$delay + [dict get $result delay]}]
        incr index
    }
    return [list $values $edge $slew $delay]
}

# walk on given stage libraries
proc ::hedrift::ring::walk {description paths args} {
    variable rounds
    variable settle
    set description [check $description]
    set options [options $args]
    set stages  [stages $description]
    set wanted  [expr {[llength $stages] + [dict exists $description sink]}]
    if {[llength $paths] != $wanted} {
        ::hedrift::fail "ring: [llength $paths] libraries for [llength $stages] stages[expr {$wanted > [llength $stages] ? " and the sink" : ""}]"
    }
    set loads  [loads $description $stages $paths]
    set name   [dict get $description name]
    set start  [dict get $options slew]
    set values [dict create]

    # chain: a rising and a falling input edge
    if {[dict get $description kind] eq "chain"} {
        set starts [dict create rise $start fall [dict get $options fall_slew]]
        set result [dict create name $name kind chain input_slew $starts]
        foreach edge {rise fall} {
            lassign [wave $description $stages $loads $paths $values $edge [dict get $starts $edge]] \
                values output slew delay
            dict set result paths $edge [dict create delay $delay output $output]
        }
        dict set result stages [stage_results $stages $loads $paths $values]
        return $result
    }

    # ring: a rising and a falling wave a round until the slews settle
    set edge     rise
    set slew     $start
    set previous {}
    for {set round 1} {$round <= $rounds} {incr round} {
        foreach half {rising falling} {
            lassign [wave $description $stages $loads $paths $values $edge $slew] values edge slew
        }
        set current [slews $stages $values]
        if {[llength $previous]} {
            set change [largest_change $previous $current]
            if {[lindex $change 0] < $settle} {
                break
            }
        }
        set previous $current
    }
    if {$round > $rounds} {
        lassign $change share instance side
        ::hedrift::fail [format "ring: %s did not settle in %d rounds, slews still change by %.3g%% a round (%s %s slew)" \
            $name $rounds [expr {100.0 * $share}] $instance $side]
    }

    set period 0.0
    foreach stage $stages {
        foreach side {rise fall} {
            set period [expr {$period + [dict get $values [dict get $stage instance] $side delay]}]
        }
    }
    return [dict create name $name kind ring period $period rounds $round \
        stages [stage_results $stages $loads $paths $values]]
}

proc ::hedrift::ring::period {description corner header args} {
    set description [check $description]
    options $args
    return [walk $description [libraries $description $corner $header] {*}$args]
}

# ------------------------------------------------------------------
# views
# ------------------------------------------------------------------
# a chain's last net is port out
proc ::hedrift::ring::view_stages {description} {
    set stages [stages [check $description]]
    if {[dict get $description kind] eq "chain"} {
        lset stages end [dict replace [lindex $stages end] out out]
    }
    return $stages
}

# Side copies and sink in the views. The driver is left out, because
# the views time the chain from port in.
proc ::hedrift::ring::view_extras {description stages} {
    return [lmap stage [extra_instances $description $stages] {
        expr {[dict get $stage instance] eq "D1" ? [continue] : $stage}
    }]
}

proc ::hedrift::ring::verilog {description} {
    set description [check $description]
    set name   [dict get $description name]
    set stages [view_stages $description]
    set nets   [lmap stage $stages {dict get $stage out}]
    set others [view_extras $description $stages]

    if {[dict get $description kind] eq "chain"} {
        set lines [list "module $name (in, out);" "  input in;" "  output out;"]
        set nets [lrange $nets 0 end-1]
    } else {
        set lines [list "module $name ();"]
    }
    lappend nets {*}[lmap stage $others {dict get $stage out}]
    if {[llength $nets]} {
        lappend lines "  wire [join $nets {, }];"
    }
    lappend lines ""

    foreach stage [concat $stages $others] {
        set connections [list ".[dict get $stage input]([dict get $stage in])"]
        dict for {pin value} [dict get $stage ties] {
            lappend connections ".$pin[expr {$value ? "(1'b1)" : "(1'b0)"}]"
        }
        lappend connections ".[dict get $stage output]([dict get $stage out])"
        lappend lines "  [dict get $stage cell] [dict get $stage instance] ([join $connections {, }]);"
    }
    lappend lines "endmodule"
    return "[join $lines \n]\n"
}

# {CONN-line node} of every input on a net
proc ::hedrift::ring::spef_loads {instances net} {
    return [lmap receiver [inputs_on $instances $net] {
        set pin [dict get $receiver instance]:[dict get $receiver input]
        list "*I $pin I" $pin
    }]
}

proc ::hedrift::ring::spef_number {value} {
    return [format %.9g $value]
}

# Each wire is one capacitance to ground on the driver's pin. A
# zero-ohm resistor joins the load pin to it; OpenSTA counts a net
# whose loads no resistor reaches as partly annotated and leaves its
# wire capacitance out.
proc ::hedrift::ring::spef {description corner {paths ""}} {
    set description [check $description]
    if {[llength $paths]} {
        foreach path $paths {
            check_units $path
        }
    } else {
        libraries $description $corner
    }
    set name   [dict get $description name]
    set stages [view_stages $description]
    set lines [list \
        {*SPEF "IEEE 1481-1998"} \
        "*DESIGN \"$name\"" \
        {*DATE "none"} \
        {*VENDOR "hedrift"} \
        {*PROGRAM "hedrift ring"} \
        {*VERSION "0.1"} \
        {*DESIGN_FLOW "NETLIST_TYPE_VERILOG"} \
        {*DIVIDER /} \
        {*DELIMITER :} \
        {*BUS_DELIMITER [ ]} \
        {*T_UNIT 1 NS} \
        {*C_UNIT 1 PF} \
        {*R_UNIT 1 OHM} \
        {*L_UNIT 1 HENRY} \
        "" \
        "// lumped wire capacitances of $name, corner [dict get $corner name]"]

    # nets with their driver node and load nodes
    set others [view_extras $description $stages]
    set nets {}
    foreach stage [concat $stages $others] {
        set node "[dict get $stage instance]:[dict get $stage output]"
        set loads [spef_loads [concat $stages $others] [dict get $stage out]]
        if {[dict get $stage out] eq "out"} {
            lappend loads {"*P out O" out}
        }
        lappend nets [list [dict get $stage out] [dict get $stage wire] "*I $node O" $node $loads]
    }
    if {[dict get $description kind] eq "chain"} {
        set loads [spef_loads [concat $stages $others] in]
        set wire [expr {[dict exists $description driver] ? [lindex [dict get $description driver] 1] : 0}]
        set nets [linsert $nets 0 [list in $wire "*P in I" in $loads]]
    }

    foreach net $nets {
        lassign $net net wire driver node loads
        lappend lines "" "*D_NET $net [spef_number $wire]" "*CONN" $driver
        foreach load $loads {
            lappend lines [lindex $load 0]
        }
        lappend lines "*CAP" "1 $node [spef_number $wire]"
        if {[llength $loads]} {
            lappend lines "*RES"
            set number 0
            foreach load $loads {
                lappend lines "[incr number] $node [lindex $load 1] 0"
            }
        }
        lappend lines "*END"
    }
    return "[join $lines \n]\n"
}

proc ::hedrift::ring::sdf_number {value} {
    variable digits
    set value [format %.${digits}f $value]
    return "($value:$value:$value)"
}

# IOPATH delays at the walk's values, interconnect delays zero
proc ::hedrift::ring::sdf {description result} {
    set description [check $description]
    set name   [dict get $description name]
    set stages [view_stages $description]
    set values [dict get $result stages]
    if {[dict get $result kind] ne [dict get $description kind] || [llength $values] != [llength $stages]} {
        ::hedrift::fail "ring: result of a [dict get $result kind] of [llength $values] stages given for $name"
    }

    set lines [list "(DELAYFILE" \
        "  (SDFVERSION \"3.0\")" \
        "  (DESIGN \"$name\")" \
        "  (VENDOR \"hedrift\")" \
        "  (PROGRAM \"hedrift ring\")" \
        "  (VERSION \"0.1\")" \
        "  (DIVIDER /)" \
        "  (TIMESCALE 1ns)"]

    # interconnect, from every driver to every input on its net
    set zero [sdf_number 0]
    set connections {}
    set all [concat $stages [view_extras $description $stages]]
    set drivers [lmap stage $all {list [dict get $stage out] [dict get $stage instance]/[dict get $stage output]}]
    if {[dict get $description kind] eq "chain"} {
        set drivers [linsert $drivers 0 {in in}]
    }
    foreach pair $drivers {
        lassign $pair net from
        foreach receiver [inputs_on $all $net] {
            lappend connections "$from [dict get $receiver instance]/[dict get $receiver input]"
        }
        if {$net eq "out"} {
            lappend connections "$from out"
        }
    }
    lappend lines "  (CELL" "    (CELLTYPE \"$name\")" "    (INSTANCE)" "    (DELAY" "      (ABSOLUTE"
    foreach connection $connections {
        lappend lines "        (INTERCONNECT $connection $zero $zero)"
    }
    lappend lines "      )" "    )" "  )"

    # cells
    foreach stage $stages value $values {
        set instance [dict get $stage instance]
        if {[dict get $value instance] ne $instance || [dict get $value cell] ne [dict get $stage cell]} {
            ::hedrift::fail "ring: result stage [dict get $value instance] ([dict get $value cell]) given for $instance ([dict get $stage cell])"
        }
        set path "(IOPATH [dict get $stage input] [dict get $stage output]\
            [sdf_number [dict get $value rise delay]] [sdf_number [dict get $value fall delay]])"
        if {[dict get $stage group when] ne ""} {
            set condition [dict get $stage group sdf_cond]
            if {$condition eq ""} {
                ::hedrift::fail "ring: [dict get $stage cell] group [dict get $stage group id] has a when but no sdf_cond"
            }
            set path "(COND $condition $path)"
        }
        lappend lines "  (CELL" "    (CELLTYPE \"[dict get $stage cell]\")" "    (INSTANCE $instance)" \
            "    (DELAY" "      (ABSOLUTE" "        $path" "      )" "    )" "  )"
    }
    lappend lines ")"
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------
# OpenSTA reading of the views
# ------------------------------------------------------------------
# Stage libraries for OpenSTA. On-demand libraries of one state share
# a library name, and OpenSTA warns on a second library of a name it
# holds, so such a library is read from a copy named after its file.
proc ::hedrift::ring::sta_libraries {paths folder} {
    set names [dict create]
    set read  {}
    set seen  {}
    foreach path $paths {
        set path [file normalize $path]
        if {$path in $seen} {
            continue
        }
        lappend seen $path
        set name [dict get [::hedrift::calculator::library $path] library]
        if {[dict exists $names $name]} {
            set renamed [file rootname [file tail $path]]
            if {[dict exists $names $renamed]} {
                ::hedrift::fail "ring: cannot give $path a library name of its own for OpenSTA"
            }
            set path [::hedrift::write_text [file join $folder $renamed.lib] [renamed_text $path $renamed]]
            set name $renamed
        }
        dict set names $name $path
        lappend read $path
    }
    return $read
}

# Text of a Liberty file with its library group named NAME. The
# reader finds the group's line, which is written afresh; a line that
# holds more than the group's opening is refused.
proc ::hedrift::ring::renamed_text {path name} {
    set text  [::hedrift::read_text $path]
    set lines [split $text \n]
    lassign [lindex [::hedrift::nldm::statements $path $text] 0] number kind word
    set line [lindex $lines $number-1]
    if {$kind ne "open" || $word ne "library"
            || [lrange [::hedrift::nldm::classify $line] 0 1] ne {library open}} {
        ::hedrift::fail "ring: cannot give $path a library name of its own for OpenSTA"
    }
    regexp {^\s*} $line indent
    lset lines $number-1 "${indent}library (\"$name\") \{"
    return [join $lines \n]
}

proc ::hedrift::ring::sta_script {description libraries files slew} {
    variable digits
    set arcs [lmap stage [view_stages $description] {
        list [dict get $stage instance] [dict get $stage input] [dict get $stage output]
    }]
    set text [string map [list \
        @LIBRARIES@ [list $libraries] \
        @ARCS@      [list $arcs] \
        @SLEW@      [list $slew] \
        @DIGITS@    $digits \
        @VERILOG@   [list [dict get $files verilog]] \
        @TOP@       [dict get $description name] \
        @SPEF@      [list [dict get $files spef]] \
        @SDF@       [list [dict get $files sdf]]] \
        [::hedrift::read_text [::hedrift::root templates ring_sta.tcl]]]
    if {[regexp {@[A-Z]+@} $text field]} {
        ::hedrift::fail "ring: template field $field is not filled in"
    }
    return $text
}

# Blocks of OpenSTA output between hedrift begin and end lines, as a
# dict of name to lines. Any warning or error line fails.
proc ::hedrift::ring::sta_blocks {text} {
    set complaints [regexp -all -inline -line -nocase {^.*\m(?:warning|error)\M.*$} $text]
    if {[llength $complaints]} {
        ::hedrift::fail "ring: OpenSTA complained:\n[join $complaints \n]"
    }
    set blocks  [dict create]
    set current ""
    set number  0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^hedrift begin (\S+)$} $line -> name]} {
            if {$current ne "" || [dict exists $blocks $name]} {
                ::hedrift::fail "ring: OpenSTA output line $number: block $name opens inside $current or twice"
            }
            set current $name
            set lines {}
        } elseif {[regexp {^hedrift end (\S+)$} $line -> name]} {
            if {$name ne $current} {
                ::hedrift::fail "ring: OpenSTA output line $number: block $name closes outside it"
            }
            dict set blocks $name $lines
            set current ""
        } elseif {$current ne ""} {
            if {[string trim $line] ne ""} {
                lappend lines [list $number $line]
            }
        } elseif {[string trim $line] ne ""} {
            ::hedrift::fail "ring: OpenSTA output line $number: '$line' outside any report"
        }
    }
    if {$current ne ""} {
        ::hedrift::fail "ring: OpenSTA output ends inside block $current"
    }
    return $blocks
}

proc ::hedrift::ring::block {blocks name} {
    if {![dict exists $blocks $name]} {
        ::hedrift::fail "ring: OpenSTA printed no $name report"
    }
    return [dict get $blocks $name]
}

# SPEF annotation of every driver
proc ::hedrift::ring::read_parasitics {lines} {
    set found {}
    foreach entry $lines {
        lassign $entry number line
        if {![regexp {^Found (\d+) (unannotated|partially unannotated) drivers\.$} $line -> count kind]} {
            ::hedrift::fail "ring: OpenSTA output line $number: parasitics report: cannot read '$line'"
        }
        if {$count != 0} {
            ::hedrift::fail "ring: OpenSTA found $count $kind drivers in the SPEF"
        }
        lappend found $kind
    }
    if {[lsort $found] ne {{partially unannotated} unannotated}} {
        ::hedrift::fail "ring: parasitics report holds [llength $found] counts, not two"
    }
}

# SDF annotation of every net arc
proc ::hedrift::ring::read_interconnect {lines} {
    set rows 0
    set listing 0
    foreach entry $lines {
        lassign $entry number line
        if {$listing} {
            ::hedrift::fail "ring: OpenSTA output line $number: net arc not annotated by the SDF: '[string trim $line]'"
        }
        if {[regexp {^\s*(?:Not|-+)\s*$} $line] || [regexp {^Delay type\s+Total\s+Annotated\s+Annotated$} $line]} {
            continue
        }
        if {[regexp {^(.*?)\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> kind total annotated missing]} {
            if {$missing != 0 || $annotated != $total} {
                ::hedrift::fail "ring: OpenSTA output line $number: $missing of $total [string trim $kind] not annotated by the SDF"
            }
            incr rows
            continue
        }
        if {$line eq "Unannotated Arcs"} {
            set listing 1
            continue
        }
        ::hedrift::fail "ring: OpenSTA output line $number: interconnect report: cannot read '$line'"
    }
    if {!$rows} {
        ::hedrift::fail "ring: interconnect report holds no counts"
    }
}

# Delays of the stage's arc set in a report_edges block. Returns
# {rise {min D max D} fall {min D max D}}.
proc ::hedrift::ring::read_edges {lines stage} {
    variable number
    set instance [dict get $stage instance]
    set from     [dict get $stage input]
    set to       [dict get $stage output]
    set when     [dict get $stage group when]

    set sets    {}
    set current ""
    foreach entry $lines {
        lassign $entry lineNumber line
        set where "OpenSTA output line $lineNumber"
        if {[regexp {^(\S+) -> (\S+) (\S+)$} $line -> first last role]} {
            if {$current ne ""} {
                lappend sets $current
            }
            set current [dict create from $first to $last role $role condition "" disabled "" arcs {}]
            continue
        }
        if {$current eq ""} {
            ::hedrift::fail "ring: $where: '$line' before any arc set of $instance"
        }
        if {[regexp {^  Condition: (.+)$} $line -> condition]} {
            dict set current condition $condition
        } elseif {[regexp {^  Disabled by (.+)$} $line -> reason]} {
            dict set current disabled $reason
        } elseif {[regexp "^  (\[\\^v\]) -> (\[\\^v\]) ($number):($number)( disabled)?\$" $line -> \
                      fromEdge toEdge low high off]} {
            dict lappend current arcs [list $fromEdge $toEdge $low $high [expr {$off ne ""}]]
        } else {
            ::hedrift::fail "ring: $where: report_edges of $instance: cannot read '$line'"
        }
    }
    if {$current ne ""} {
        lappend sets $current
    }

    # the arc set of the stage's timing group
    set chosen {}
    foreach arcSet $sets {
        if {[dict get $arcSet from] eq $from && [dict get $arcSet to] eq $to
                && [::hedrift::sta::same_condition [dict get $arcSet condition] $when]} {
            lappend chosen $arcSet
        }
    }
    set arc "$instance $from to $to[expr {$when eq "" ? "" : " when '$when'"}]"
    if {[llength $chosen] != 1} {
        ::hedrift::fail "ring: report_edges holds [llength $chosen] arc sets for $arc"
    }
    set arcSet [lindex $chosen 0]
    set result {}
    foreach edgeArc [dict get $arcSet arcs] {
        lassign $edgeArc fromEdge toEdge low high off
        set edge [expr {$toEdge eq "^" ? "rise" : "fall"}]
        if {$off} {
            ::hedrift::fail "ring: OpenSTA has disabled $arc $fromEdge -> $toEdge ([dict get $arcSet disabled])"
        }
        if {[dict exists $result $edge] || $fromEdge eq $toEdge} {
            ::hedrift::fail "ring: report_edges of $arc: output $edge from input $fromEdge, the stage must invert once"
        }
        dict set result $edge [dict create min $low max $high]
    }
    foreach edge {rise fall} {
        if {![dict exists $result $edge]} {
            ::hedrift::fail "ring: report_edges of $arc has no output $edge"
        }
    }
    return [dict create rise [dict get $result rise] fall [dict get $result fall]]
}

# Input and output points of a report_checks path. Returns
# {delay D output EDGE}.
proc ::hedrift::ring::read_path {lines edge} {
    set paths [::hedrift::sta::read_paths $lines "ring: OpenSTA output"]
    set start ""
    set end   ""
    if {[llength $paths] == 1} {
        set path [lindex $paths 0]
        foreach point [dict get $path points] {
            if {[dict get $point description] eq "in (in)"} {
                set start $point
            }
            if {[dict get $point description] eq "out (out)"} {
                set end $point
            }
        }
    }
    if {$start eq "" || $end eq ""} {
        ::hedrift::fail "ring: OpenSTA printed no path from in to out for a $edge input"
    }
    if {[dict get $start edge] ne $edge} {
        ::hedrift::fail "ring: OpenSTA path for a $edge input starts [expr {[dict get $start edge] eq "rise" ? "^" : "v"}]"
    }
    set arrival [dict get $path arrival]
    if {abs($arrival - [dict get $end time]) > 1e-9} {
        ::hedrift::fail "ring: OpenSTA path arrival $arrival is not the time at out, [dict get $end time]"
    }
    return [dict create delay [expr {[dict get $end time] - [dict get $start time]}] \
        output [dict get $end edge]]
}

# OpenSTA output against the walk
proc ::hedrift::ring::sta_compare {description result text} {
    variable agreement
    set blocks [sta_blocks $text]
    read_parasitics   [block $blocks parasitics]
    read_interconnect [block $blocks interconnect]

    set instances [dict create]
    set largest   {0 "" ""}
    foreach stage [view_stages $description] value [dict get $result stages] {
        set instance [dict get $stage instance]
        set found [read_edges [block $blocks edges_$instance] $stage]
        foreach edge {rise fall} {
            set written [dict get $value $edge delay]
            foreach bound {min max} {
                set read [dict get $found $edge $bound]
                set difference [expr {abs($read - $written)}]
                if {$difference > $agreement} {
                    ::hedrift::fail [format "ring: OpenSTA reads %s %s delay (%s) as %s ns, the SDF holds %.10f ns" \
                        $instance $edge $bound $read $written]
                }
                if {$difference > [lindex $largest 0]} {
                    set largest [list $difference $instance $edge]
                }
            }
            dict set instances $instance $edge [dict create sdf $written sta [dict get $found $edge max]]
        }
    }
    set checked [dict create instances $instances \
        largest_ps [expr {1000.0 * [lindex $largest 0]}] largest_at [lrange $largest 1 2]]

    # chain paths from OpenSTA's own delay calculation and with the SDF
    if {[dict get $description kind] eq "chain"} {
        foreach edge {rise fall} {
            set path [read_path [block $blocks path_$edge] $edge]
            set annotated [read_path [block $blocks sdf_path_$edge] $edge]
            set calculated [dict get $result paths $edge]
            foreach {found how} [list $path "OpenSTA" $annotated "OpenSTA with the SDF"] {
                if {[dict get $found output] ne [dict get $calculated output]} {
                    ::hedrift::fail "ring: $how ends the $edge path with a [dict get $found output] output, the walk with [dict get $calculated output]"
                }
            }
            if {abs([dict get $annotated delay] - [dict get $calculated delay]) > $agreement * [llength [dict get $result stages]]} {
                ::hedrift::fail [format "ring: OpenSTA with the SDF times the %s path at %s ns, the walk at %.10f ns" \
                    $edge [dict get $annotated delay] [dict get $calculated delay]]
            }
            set difference [expr {[dict get $calculated delay] - [dict get $path delay]}]
            dict set checked paths $edge [dict create \
                calculator     [dict get $calculated delay] \
                sta            [dict get $path delay] \
                sta_sdf        [dict get $annotated delay] \
                output         [dict get $path output] \
                difference_ps  [expr {1000.0 * $difference}] \
                difference_pct [expr {100.0 * $difference / [dict get $path delay]}]]
        }
    }
    return $checked
}

# views of a walk through OpenSTA
proc ::hedrift::ring::sta_run {description corner paths result folder} {
    set description [check $description]
    set name  [dict get $description name]
    set files [dict create \
        verilog [file join $folder $name.v] \
        spef    [file join $folder $name.spef] \
        sdf     [file join $folder $name.sdf] \
        script  [file join $folder $name.sta.tcl] \
        log     [file join $folder $name.sta.log]]
    ::hedrift::write_text [dict get $files verilog] [verilog $description]
    ::hedrift::write_text [dict get $files spef]    [spef $description $corner $paths]
    ::hedrift::write_text [dict get $files sdf]     [sdf $description $result]

    set slew [expr {[dict get $description kind] eq "chain" ? [dict get $result input_slew] : ""}]
    set libraries [sta_libraries $paths $folder]
    ::hedrift::write_text [dict get $files script] [sta_script $description $libraries $files $slew]
    set output [::hedrift::sta::execute [dict get $files script]]
    ::hedrift::write_text [dict get $files log] $output

    set checked [sta_compare $description $result $output]
    return [dict merge [dict create folder $folder files $files result $result] $checked]
}

proc ::hedrift::ring::sta_check {description corner header args} {
    set description [check $description]
    options $args
    set paths  [libraries $description $corner $header]
    set result [walk $description $paths {*}$args]
    set folder [::hedrift::build rings [dict get $description name] [dict get $corner name]]
    return [sta_run $description $corner $paths $result $folder]
}
