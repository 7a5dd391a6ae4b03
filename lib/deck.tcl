# ------------------------------------------------------------------
# deck.tcl  ngspice deck text from templates
# ------------------------------------------------------------------

namespace eval ::hedrift::deck {
    variable version ""
    # step limits of one point (s); a 1 ps floor left about four steps
    # on a 4 ps output edge and missed the finer run by 1.2% in slew
    variable stepMin  0.1e-12
    variable stepMax  20e-12
    variable stepRatio 20
    # stop time in expected output slews after the input edge
    variable settle   10
    # input edge start (s)
    variable start    10e-12
    # folder of the deck templates, pointed elsewhere by the tests
    variable templates [::hedrift::root templates]
}

# ------------------------------------------------------------------
# templates
# ------------------------------------------------------------------
proc ::hedrift::deck::template_path {name} {
    variable templates
    return [file join $templates $name]
}

proc ::hedrift::deck::template {name} {
    set path [template_path $name]
    if {![file isfile $path]} {
        ::hedrift::fail "deck template $name not found: $path"
    }
    return [::hedrift::read_text $path]
}

# The fields of the template and the keys of the map must agree. A
# field without a value would reach the tool as text, and a value
# without its field would leave that setting (a load, a step) at the
# template's own number.
proc ::hedrift::deck::fill {text map {where template}} {
    variable matched
    set given [dict keys $map]

    # a template is matched against a set of fields once a run
    set key [list $text $given]
    if {![info exists matched] || ![dict exists $matched $key]} {
        foreach field [lsort -unique [regexp -all -inline {@[A-Za-z0-9_]+@} $text]] {
            if {$field ni $given} {
                ::hedrift::fail "$where: unknown field $field"
            }
        }
        foreach field $given {
            if {[string first $field $text] < 0} {
                ::hedrift::fail "$where: no field $field"
            }
        }
        dict set matched $key 1
    }

    set filled [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $filled left]} {
        ::hedrift::fail "$where: field $left left unfilled"
    }
    return $filled
}

proc ::hedrift::deck::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[auto_execok ngspice] eq ""} {
            ::hedrift::fail "ngspice not found on PATH"
        }
        catch {exec ngspice -v 2>@1} text
        if {![regexp {ngspice-(\S+)} $text -> version]} {
            ::hedrift::fail "cannot read the ngspice version: $text"
        }
    }
    return $version
}

# ------------------------------------------------------------------
# state of a simulation
# ------------------------------------------------------------------
# Models, wrappers and netlist of a corner state; the hash line names
# every included file and the start-up file, so that the deck text is
# a complete cache key.
proc ::hedrift::deck::setting {corner cell} {
    set models [::hedrift::models::section_lines [dict get $corner process]]
    set hashes {}
    foreach file [::hedrift::models::included_files $models] {
        lappend hashes "[file tail $file]=[string range [::hedrift::models::sha256_file $file] 0 15]"
    }

    # The wrapper file is included by its bare name, which the pool
    # places in every run folder, so that no deck holds a path of the
    # checkout or build folder and a copied tree keeps its cache keys.
    set aged [expr {[dict get $corner dvth_p] != 0 || [dict get $corner dvth_n] != 0}]
    if {$aged} {
        set wrapper [::hedrift::models::wrapper_path]
        lappend models ".include [file tail $wrapper]"
        lappend hashes "[file tail $wrapper]=[string range [::hedrift::models::sha256_file $wrapper] 0 15]"
    }
    lappend hashes "spiceinit=[string range [::hedrift::models::sha256_file [::hedrift::root templates spiceinit]] 0 15]"
    set netlist [::hedrift::netlist::text $cell [dict get $corner dvth_p] [dict get $corner dvth_n]]
    return [dict create models [join $models \n] hashes [join $hashes " "] netlist $netlist \
                ports [::hedrift::netlist::ports $netlist]]
}

# X-line nodes: supplies, the driven pin, the output and tied side
# pins; a ring stage names its own input and output nets
proc ::hedrift::deck::nodes {ports related output state {inNet in} {outNet out}} {
    set nodes {}
    foreach port $ports {
        if {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port eq $related} {
            lappend nodes $inNet
        } elseif {$port eq $output} {
            lappend nodes $outNet
        } elseif {[dict exists $state $port]} {
            lappend nodes [expr {[dict get $state $port] ? "vpwr" : "0"}]
        } else {
            ::hedrift::fail "port $port is neither driven, tied nor an output"
        }
    }
    return $nodes
}

proc ::hedrift::deck::state_text {state} {
    if {![dict size $state]} {
        return "no side inputs"
    }
    set words {}
    dict for {pin level} $state {
        lappend words "$pin=$level"
    }
    return [join $words " "]
}

# ------------------------------------------------------------------
# numerical settings of a point
# ------------------------------------------------------------------
proc ::hedrift::deck::step_of {expected {scale 1.0}} {
    variable stepMin
    variable stepMax
    variable stepRatio
    set step [expr {$expected / $stepRatio}]
    set step [expr {min($stepMax, max($stepMin, $step)) / $scale}]
    return $step
}

proc ::hedrift::deck::num {value} {
    return [format %.6g $value]
}

# ------------------------------------------------------------------
# arc deck
# ------------------------------------------------------------------
# points: list of dicts {id slew load edge expected ?delay?}, slew and
# load in s and F, edge the input edge (rise or fall), expected the
# expected output slew and delay the expected delay (s). thresholds from the kit header.
proc ::hedrift::deck::arc {corner cell related output state sense points header {options {}}} {
    variable start
    variable settle
    set reltol [expr {[dict exists $options reltol] ? [dict get $options reltol] : 1e-4}]
    set scale  [expr {[dict exists $options scale]  ? [dict get $options scale]  : 1.0}]
    set nudge  [expr {[dict exists $options nudge]  ? [dict get $options nudge]  : 0}]
    ::hedrift::count $nudge "arc deck stop-time nudge"
    ::hedrift::number $reltol "arc deck reltol" above 0
    ::hedrift::number $scale  "arc deck step scale" above 0
    set setting [setting $corner $cell]
    set vdd [dict get $corner vdd]

    # thresholds in volts
    set inRise   [expr {$vdd * [dict get $header input_threshold_pct_rise] / 100.0}]
    set inFall   [expr {$vdd * [dict get $header input_threshold_pct_fall] / 100.0}]
    set outRise  [expr {$vdd * [dict get $header output_threshold_pct_rise] / 100.0}]
    set outFall  [expr {$vdd * [dict get $header output_threshold_pct_fall] / 100.0}]
    set lowRise  [expr {$vdd * [dict get $header slew_lower_threshold_pct_rise] / 100.0}]
    set highRise [expr {$vdd * [dict get $header slew_upper_threshold_pct_rise] / 100.0}]
    set lowFall  [expr {$vdd * [dict get $header slew_lower_threshold_pct_fall] / 100.0}]
    set highFall [expr {$vdd * [dict get $header slew_upper_threshold_pct_fall] / 100.0}]
    set pointTemplate [template arc_point.sp]

    # The input is the declared edge, whose slew thresholds are crossed
    # one table slew apart; its points are breakpoints of the source.
    set blocks {}
    foreach point $points {
        set edge [dict get $point edge]
        set slew [dict get $point slew]
        set expected [dict get $point expected]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        lassign [::hedrift::edge::pwl $start $slew $v0 $v1 {*}[::hedrift::edge::thresholds $header $edge]] pairs t1
        set tmax [step_of $expected $scale]
        # A cell of two stages can take many output slews to respond,
        # so the expected delay is waited for twice as well.
        set delay [expr {[dict exists $point delay] ? [dict get $point delay] : 0.0}]
        set tstop [expr {($t1 + $settle * $expected + 2.0 * $delay) * (1.0 + 1e-5 * $nudge)}]
        # the last time point may fall just short of the stop time
        set tlast [expr {$tstop - 0.5 * $tmax}]
        set outEdge [output_edge $edge $sense]
        if {$outEdge eq "rise"} {
            set slew0 $lowRise
            set slew1 $highRise
            set vout $outRise
        } else {
            set slew0 $highFall
            set slew1 $lowFall
            set vout $outFall
        }
        lappend blocks [fill $pointTemplate [list \
            @PWL@ [join [lmap value $pairs {num $value}] " "] @T0@ [num $start] \
            @LOAD@ [num [dict get $point load]] @TMAX@ [num $tmax] @TSTOP@ [num $tstop] \
            @VIN@ [num [expr {$edge eq "rise" ? $inRise : $inFall}]] @INEDGE@ $edge \
            @VOUT@ [num $vout] @OUTEDGE@ $outEdge @VSLEW0@ [num $slew0] @VSLEW1@ [num $slew1] \
            @ID@ [dict get $point id] @TLAST@ [num $tlast] @WINDOW@ [num [expr {$tlast - $start}]]] \
            [template_path arc_point.sp]]
    }

    return [fill [template arc.sp] [list \
        @CELL@ $cell @RELATED@ $related @PIN@ $output @STATE@ [state_text $state] \
        @CORNER@ [dict get $corner name] @HASHES@ [dict get $setting hashes] \
        @VERSION@ [ngspice_version] @MODELS@ [dict get $setting models] \
        @TEMP@ [dict get $corner temp] @VDD@ $vdd @NETLIST@ [string trimright [dict get $setting netlist]] \
        @NODES@ [nodes [dict get $setting ports] $related $output $state] \
        @RELTOL@ $reltol @POINTS@ [join $blocks \n]] [template_path arc.sp]]
}

proc ::hedrift::deck::output_edge {inputEdge sense} {
    switch -- $sense {
        negative_unate { return [expr {$inputEdge eq "rise" ? "fall" : "rise"}] }
        positive_unate { return $inputEdge }
        default { ::hedrift::fail "an arc deck needs a unate sense, not $sense" }
    }
}

# names a point prints
proc ::hedrift::deck::arc_names {points} {
    set names {}
    foreach point $points {
        set id [dict get $point id]
        foreach kind {d s q qi qh ia ib w} {
            lappend names ${kind}_$id
        }
    }
    return $names
}

# ------------------------------------------------------------------
# leakage deck
# ------------------------------------------------------------------
# One operating point for every static input state.
proc ::hedrift::deck::leakage {corner cell inputs output} {
    set setting [setting $corner $cell]
    set vdd [dict get $corner vdd]
    set sources {}
    foreach pin $inputs {
        lappend sources "V_$pin p_$pin 0 0"
    }
    set nodes {}
    foreach port [dict get $setting ports] {
        if {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in {VPWR VPB}} {
            lappend nodes vpwr
        } elseif {$port in $inputs} {
            lappend nodes p_$port
        } elseif {$port eq $output} {
            lappend nodes out
        } else {
            ::hedrift::fail "port $port of $cell is neither an input nor the output"
        }
    }
    set stateTemplate [template leakage_state.sp]
    set blocks {}
    set count [llength $inputs]
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set alters {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set level [expr {($code >> ($count - 1 - $bit)) & 1}]
            lappend alters "alter v_[string tolower [lindex $inputs $bit]] dc = [expr {$level ? $vdd : 0}]"
        }
        lappend blocks [fill $stateTemplate [list @ALTERS@ [join $alters \n] @ID@ $code] \
                            [template_path leakage_state.sp]]
    }
    return [fill [template leakage.sp] [list \
        @CELL@ $cell @CORNER@ [dict get $corner name] @HASHES@ [dict get $setting hashes] \
        @VERSION@ [ngspice_version] @MODELS@ [dict get $setting models] \
        @TEMP@ [dict get $corner temp] @VDD@ $vdd @NETLIST@ [string trimright [dict get $setting netlist]] \
        @SOURCES@ [join $sources \n] @NODES@ $nodes @STATES@ [join $blocks \n]] \
        [template_path leakage.sp]]
}
