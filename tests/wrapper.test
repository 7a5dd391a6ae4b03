# ------------------------------------------------------------------
# wrapper.test  aged wrapper devices against delvto alters
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set ::env(HEDRIFT_BUILD) [file join [file dirname [file dirname [file normalize [info script]]]] build tests wrapper]

# ------------------------------------------------------------------
# cell, corner and point
# ------------------------------------------------------------------
set cellKey    clkinv_8
set cornerName tt_025C_1v80
set slew       50e-12
set load       10e-15
set limit      0.001

# Each aged state names the output edge that its shifted type drives;
# that delay must move by more than the limit in both simulations.
set states {
    pmos {dvth_p 0.05 dvth_n 0    driven rise}
    nmos {dvth_p 0    dvth_n 0.02 driven fall}
}

# Stimulus and steps of the arc deck for this point (expected output
# slew 30 ps), so that the two simulations differ in the devices only.
set start  10e-12
set step   1.5e-12
set settle 300e-12

# ------------------------------------------------------------------
# kit devices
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

# ngspice name of the delvto of one kit device inside Xdut
proc delvto_vector {name model} {
    return "@m.xdut.[string tolower $name].m$model\[delvto\]"
}

# ------------------------------------------------------------------
# second bench
# ------------------------------------------------------------------
proc bench_nodes {ports cellDef} {
    set nodes {}
    foreach port $ports {
        switch -- $port {
            VGND - VNB { lappend nodes 0 }
            VPWR - VPB { lappend nodes vpwr }
            default {
                if {$port eq [dict get $cellDef output]} {
                    lappend nodes out
                } elseif {$port eq [lindex [dict get $cellDef inputs] 0]} {
                    lappend nodes in
                } else {
                    error "port $port has no bench node"
                }
            }
        }
    }
    return $nodes
}

# Transient runs of both edges, each driven by the declared input edge
# that the arc decks drive; d_rise and d_fall are the delays of the
# output edges in seconds.
proc bench_runs {vdd header} {
    global slew load start step settle
    set lines {}
    foreach inEdge {rise fall} outEdge {fall rise} {
        set vin    [expr {$vdd * [dict get $header input_threshold_pct_$inEdge] / 100.0}]
        set vout   [expr {$vdd * [dict get $header output_threshold_pct_$outEdge] / 100.0}]
        lassign [expr {$inEdge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        lassign [::hedrift::edge::pwl $start $slew $v0 $v1 {*}[::hedrift::edge::thresholds $header $inEdge]] pairs end
        lappend lines \
            "alter @vin\[pwl\] = \[ [join [lmap value $pairs {format %.6g $value}] { }] \]" \
            "alter cload = $load" \
            "tran $step [expr {$end + $settle}] 0 $step" \
            "meas tran d trig v(in) val=$vin $inEdge=1 targ v(out) val=$vout $outEdge=1" \
            [format {echo "d_%s = $&d"} $outEdge] \
            "destroy all"
    }
    return $lines
}

proc bench_deck {purpose control corner cellDef} {
    set subckt [::hedrift::netlist::kit_subckt [dict get $cellDef name]]
    set template [::hedrift::read_text [case_path alter_delvto.sp]]
    return [::hedrift::deck::fill $template [list \
        @CELL@ [dict get $cellDef name] @CORNER@ [dict get $corner name] @PURPOSE@ $purpose \
        @MODELS@ [join [::hedrift::models::section_lines [dict get $corner process]] \n] \
        @TEMP@ [dict get $corner temp] @VDD@ [dict get $corner vdd] \
        @NETLIST@ [string trimright $subckt] \
        @NODES@ [bench_nodes [::hedrift::netlist::ports $subckt] $cellDef] \
        @CONTROL@ [join $control \n]]]
}

# ------------------------------------------------------------------
# both simulations
# ------------------------------------------------------------------
# Returns a dict: delvto {name value}, and per state (fresh and each
# aged one) wrapper {rise D fall D} and alter {rise D fall D} in ns.
# The fresh state of the alter bench carries no alter.
proc measure {} {
    global cellKey cornerName slew load states measured
    if {[info exists measured]} {
        return $measured
    }
    require_tool ngspice
    set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path $cornerName]]
    set corner  [::hedrift::corner $cornerName]
    set cellDef [::hedrift::cell $cellKey]
    set group   [lindex [dict get $cellDef groups] 0]
    set vdd     [dict get $corner vdd]
    set time    [dict get $header time_scale]
    set devices [kit_devices [::hedrift::netlist::kit_subckt [dict get $cellDef name]]]
    set runs    [bench_runs $vdd $header]

    # wrapper decks through the product path
    set points [list [dict create id r edge rise slew $slew load $load expected 30e-12] \
                     [dict create id f edge fall slew $slew load $load expected 30e-12]]
    set jobs [list [::hedrift::characterise::arc_job wrapper/fresh $corner $cellDef $group {} $points $header]]
    dict for {name state} $states {
        set aged $corner
        dict set aged dvth_p [dict get $state dvth_p]
        dict set aged dvth_n [dict get $state dvth_n]
        lappend jobs [::hedrift::characterise::arc_job wrapper/$name $aged $cellDef $group {} $points $header]
    }

    # fresh kit bench, asked for every device's own delvto
    set control [list op]
    set expect {d_rise d_fall}
    foreach device $devices {
        lassign $device name type model
        set key delvto_[string tolower $name]
        lappend control "let dv = [delvto_vector $name $model]" [format {echo "%s = $&dv"} $key]
        lappend expect $key
    }
    lappend control {*}$runs
    lappend jobs [dict create name alter/fresh expect $expect \
                      text [bench_deck "fresh, own delvto of every device" $control $corner $cellDef]]
    set results [::hedrift::pool::run $jobs]

    set delvto {}
    foreach device $devices {
        set name [lindex $device 0]
        dict set delvto $name [dict get $results alter/fresh delvto_[string tolower $name]]
    }

    # kit bench with each device's delvto altered by its shift
    set jobs {}
    dict for {name state} $states {
        set control {}
        foreach device $devices {
            lassign $device deviceName type model
            set own [dict get $delvto $deviceName]
            set shifted [expr {$type eq "pmos" ? $own - [dict get $state dvth_p] : $own + [dict get $state dvth_n]}]
            lappend control "alter [delvto_vector $deviceName $model] = [format %.10g $shifted]"
        }
        lappend control {*}$runs
        set purpose "dvth_p [dict get $state dvth_p] V, dvth_n [dict get $state dvth_n] V by alter"
        lappend jobs [dict create name alter/$name expect {d_rise d_fall} \
                          text [bench_deck $purpose $control $corner $cellDef]]
    }
    set results [dict merge $results [::hedrift::pool::run $jobs]]

    # delays by output edge in ns
    set measured [dict create delvto $delvto]
    foreach name [list fresh {*}[dict keys $states]] {
        set found [::hedrift::characterise::point_values [dict get $results wrapper/$name] $points $corner $group $header]
        foreach id {r f} {
            dict set measured $name wrapper [dict get $found $id out_edge] [dict get $found $id delay]
        }
        foreach edge {rise fall} {
            dict set measured $name alter $edge [expr {[dict get $results alter/$name d_$edge] / $time}]
        }
    }

    # table for the log
    puts [format "%-6s %-5s %10s %10s %10s %10s" state edge wrapper alter "wrap move" "alter move"]
    foreach name [list fresh {*}[dict keys $states]] {
        foreach edge {rise fall} {
            set wrapper [dict get $measured $name wrapper $edge]
            set alter   [dict get $measured $name alter $edge]
            puts [format "%-6s %-5s %8.4f ps %7.4f ps %+9.3f%% %+9.3f%%" $name $edge \
                      [expr {$wrapper * 1000}] [expr {$alter * 1000}] \
                      [expr {100 * ($wrapper / [dict get $measured fresh wrapper $edge] - 1)}] \
                      [expr {100 * ($alter / [dict get $measured fresh alter $edge] - 1)}]]
        }
    }
    return $measured
}

# Problems of one aged state: the driven edge must move in both
# simulations, and both edges must agree within the limit.
proc state_problems {name} {
    global states limit
    set measured [measure]
    set driven [dict get $states $name driven]
    set problems {}
    foreach edge {rise fall} {
        set wrapper [dict get $measured $name wrapper $edge]
        set alter   [dict get $measured $name alter $edge]
        set wrapperMove [expr {$wrapper / [dict get $measured fresh wrapper $edge] - 1}]
        set alterMove   [expr {$alter / [dict get $measured fresh alter $edge] - 1}]
        if {$edge eq $driven && abs($wrapperMove) <= $limit} {
            lappend problems [format "%s %s: wrapper delay %.5f ns moved %+.3f%% from fresh" \
                                  $name $edge $wrapper [expr {100 * $wrapperMove}]]
        }
        if {$edge eq $driven && abs($alterMove) <= $limit} {
            lappend problems [format "%s %s: alter delay %.5f ns moved %+.3f%% from fresh" \
                                  $name $edge $alter [expr {100 * $alterMove}]]
        }
        if {abs($wrapper / $alter - 1) > $limit} {
            lappend problems [format "%s %s: wrapper %.5f ns, alter %.5f ns, %+.3f%% apart" \
                                  $name $edge $wrapper $alter [expr {100 * ($wrapper / $alter - 1)}]]
        }
    }
    return $problems
}

# ------------------------------------------------------------------
# kit delvto
# ------------------------------------------------------------------
test wrapper-delvto-read {ngspice gives the own delvto of every kit device} -body {
    set delvto [dict get [measure] delvto]
    set devices [kit_devices [::hedrift::netlist::kit_subckt [dict get [::hedrift::cell $cellKey] name]]]
    set counts {pmos 0 nmos 0}
    foreach device $devices {
        lassign $device name type
        if {[dict exists $delvto $name] && [::hedrift::is_number [dict get $delvto $name]]} {
            dict incr counts $type
        }
    }
    set counts
} -result {pmos 12 nmos 8}

# ------------------------------------------------------------------
# benches
# ------------------------------------------------------------------
test wrapper-fresh-benches {fresh kit bench matches the arc deck} -body {
    set measured [measure]
    set problems {}
    foreach edge {rise fall} {
        set wrapper [dict get $measured fresh wrapper $edge]
        set alter   [dict get $measured fresh alter $edge]
        if {abs($wrapper / $alter - 1) > $limit} {
            lappend problems [format "fresh %s: arc deck %.5f ns, kit bench %.5f ns" $edge $wrapper $alter]
        }
    }
    set problems
} -result {}

# ------------------------------------------------------------------
# aged states
# ------------------------------------------------------------------
test wrapper-pmos-50mv {50 mV on every PMOS: wrapper equals delvto alter} -body {
    state_problems pmos
} -result {}

test wrapper-nmos-20mv {20 mV on every NMOS: wrapper equals delvto alter} -body {
    state_problems nmos
} -result {}

# ------------------------------------------------------------------
# deck text of two build folders
# ------------------------------------------------------------------
# An aged deck made in two build folders is the same text, so that a
# copied checkout or the tests' own build folder hits the cache of
# the main build. Neither text names a build folder.
proc aged_deck_in {folder} {
    set saved $::env(HEDRIFT_BUILD)
    set ::env(HEDRIFT_BUILD) $folder
    try {
        set corner [::hedrift::corner tt_025C_1v80_aged_p50_n20]
        set setting [::hedrift::deck::setting $corner [dict get [::hedrift::cell clkinv_8] name]]
        return [dict get $setting models]\n[dict get $setting hashes]
    } finally {
        set ::env(HEDRIFT_BUILD) $saved
    }
}

test wrapper-deck-folders {an aged deck made in two build folders is the same text and names neither} -body {
    set first  [file join $::env(HEDRIFT_BUILD) one]
    set second [file join $::env(HEDRIFT_BUILD) two]
    set textOne [aged_deck_in $first]
    set textTwo [aged_deck_in $second]
    list [expr {$textOne eq $textTwo}] [string first $first $textOne] [string first $second $textTwo] \
        [string first [file dirname $::testsDir] $textOne] \
        [regexp -line {^\.include hedrift_wrappers\.spice$} $textOne] \
        [regexp {hedrift_wrappers\.spice=[0-9a-f]{16}} $textOne]
} -result {1 -1 -1 -1 1 1}

cleanupTests
