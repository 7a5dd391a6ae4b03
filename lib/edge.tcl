# ------------------------------------------------------------------
# edge.tcl  declared input edge, normalised from a cell output
# ------------------------------------------------------------------

namespace eval ::hedrift::edge {
    # shares of the swing whose crossing times are measured
    variable shares {0.01 0.02 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.85 0.9 0.95 0.98 0.99}
    # edge of the ring net that is measured, counted from the start
    variable edgeCount 5
    # the committed edge, written by hedrift edge
    variable file [::hedrift::root templates edge.tcl]
    variable cache {}
}

# ------------------------------------------------------------------
# the committed edge
# ------------------------------------------------------------------
# points: {time share} pairs from share 0 to share 1, times rising
# from 0. A time unit is arbitrary, as in signoff's [models] waveform;
# every use scales the points so that the slew thresholds' crossings
# lie one table slew apart.
proc ::hedrift::edge::check_points {points {where edge}} {
    if {[catch {llength $points} count] || $count < 3} {
        ::hedrift::fail "$where: an edge needs at least three points"
    }
    set lastTime ""
    set lastShare ""
    foreach point $points {
        if {[llength $point] != 2} {
            ::hedrift::fail "$where: point '$point' is not a time and a share"
        }
        lassign $point time share
        ::hedrift::number $time "$where: time" atleast 0
        ::hedrift::number $share "$where: share" atleast 0 atmost 1
        if {$lastTime ne "" && ($time <= $lastTime || $share <= $lastShare)} {
            ::hedrift::fail "$where: point {$time $share} does not follow {$lastTime $lastShare}; times and shares must both rise"
        }
        set lastTime $time
        set lastShare $share
    }
    lassign [lindex $points 0] firstTime firstShare
    lassign [lindex $points end] -> endShare
    if {$firstTime != 0 || $firstShare != 0 || $endShare != 1} {
        ::hedrift::fail "$where: an edge runs from time 0 at share 0 to share 1"
    }
    return [lmap point $points {lrange $point 0 end}]
}

proc ::hedrift::edge::points {} {
    variable file
    variable cache
    set stamp [list [file size [::hedrift::require_file $file "declared input edge"]] [file mtime $file]]
    if {[lindex $cache 0] ne $stamp} {
        set values [::hedrift::read_dict $file]
        if {![dict exists $values points]} {
            ::hedrift::fail "[file tail $file] holds no points"
        }
        set cache [list $stamp [check_points [dict get $values points] [file tail $file]]]
    }
    return [lindex $cache 1]
}

# Time at which the edge crosses a share, by linear interpolation
proc ::hedrift::edge::crossing {points share} {
    set previous ""
    foreach point $points {
        lassign $point time level
        if {$level >= $share} {
            if {$previous eq ""} {
                return $time
            }
            lassign $previous time0 level0
            return [expr {$time0 + ($share - $level0) / ($level - $level0) * ($time - $time0)}]
        }
        set previous $point
    }
    ::hedrift::fail "edge: share $share is never reached"
}

# The points in seconds for one table slew: the crossings of the lower
# and upper slew thresholds (shares of the swing) lie SLEW apart.
proc ::hedrift::edge::scaled {points slew lower upper} {
    ::hedrift::number $slew "edge: slew" above 0
    if {!($lower > 0 && $lower < $upper && $upper < 1)} {
        ::hedrift::fail "edge: slew thresholds $lower and $upper are not two shares between 0 and 1"
    }
    set scale [expr {$slew / ([crossing $points $upper] - [crossing $points $lower])}]
    return [lmap point $points {list [expr {[lindex $point 0] * $scale}] [lindex $point 1]}]
}

# PWL pairs of the source: V0 until START, then the edge to V1.
# Returns {pairs end}, end the time at which V1 is reached.
proc ::hedrift::edge::pwl {start slew v0 v1 lower upper {points ""}} {
    if {$points eq ""} {
        set points [points]
    }
    set pairs [list 0 $v0]
    foreach point [scaled $points $slew $lower $upper] {
        lassign $point time share
        lappend pairs [expr {$start + $time}] [expr {$v0 + ($v1 - $v0) * $share}]
    }
    return [list $pairs [lindex $pairs end-1]]
}

# Slew thresholds of an input edge from the kit header, as shares of
# the swing the edge has covered: a falling edge covers share 0.2 when
# it reaches its upper threshold of 80%.
proc ::hedrift::edge::thresholds {header edge} {
    if {$edge ni {rise fall}} {
        ::hedrift::fail "edge: an input edge is rise or fall, not '$edge'"
    }
    set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
    set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    switch -- $edge {
        rise { return [list $lower $upper] }
        fall { return [list [expr {1.0 - $upper}] [expr {1.0 - $lower}]] }
    }
}

# The edge as signoff's [models] waveform value
proc ::hedrift::edge::toml {points} {
    return "\[[join [lmap point $points {format {[%s, %s]} {*}$point}] {, }]\]"
}

# ------------------------------------------------------------------
# the edge of a ring net
# ------------------------------------------------------------------
# Crossing times of one rising and one falling edge of a ring net,
# normalised: tau(share) is the time from the 50% crossing over the
# time between the slew thresholds. crossings: dict share -> time.
proc ::hedrift::edge::normalise {crossings lower upper} {
    set span [expr {[time_at $crossings $upper] - [time_at $crossings $lower]}]
    if {$span <= 0} {
        ::hedrift::fail "edge: the slew thresholds are crossed in the wrong order"
    }
    set middle [time_at $crossings 0.5]
    set taus {}
    set last ""
    foreach share [lsort -real [dict keys $crossings]] {
        set tau [expr {([dict get $crossings $share] - $middle) / $span}]
        if {$last ne "" && $tau <= $last} {
            ::hedrift::fail "edge: the crossing at share $share does not follow the one below it"
        }
        dict set taus $share $tau
        set last $tau
    }
    return $taus
}

# The crossing of a share, matched to 1e-9 so that 1 - 0.8 finds 0.2
proc ::hedrift::edge::time_at {crossings share} {
    dict for {key time} $crossings {
        if {abs($key - $share) < 1e-9} {
            return $time
        }
    }
    ::hedrift::fail "edge: no crossing at share $share"
}

# Mean of normalised edges, extended to share 0 and 1 by the slope of
# the two outermost shares, and moved to start at time 0.
proc ::hedrift::edge::from_taus {edges} {
    set shares [lsort -real [dict keys [lindex $edges 0]]]
    set mean {}
    foreach share $shares {
        set sum 0.0
        foreach taus $edges {
            if {![dict exists $taus $share]} {
                ::hedrift::fail "edge: an edge lacks share $share"
            }
            set sum [expr {$sum + [dict get $taus $share]}]
        }
        dict set mean $share [expr {$sum / [llength $edges]}]
    }
    lassign [lrange $shares 0 1] s1 s2
    lassign [lrange $shares end-1 end] s3 s4
    set t1 [dict get $mean $s1]
    set t2 [dict get $mean $s2]
    set t3 [dict get $mean $s3]
    set t4 [dict get $mean $s4]
    set first [expr {$t1 - $s1 * ($t2 - $t1) / ($s2 - $s1)}]
    set last  [expr {$t4 + (1.0 - $s4) * ($t4 - $t3) / ($s4 - $s3)}]
    set points [list [list 0 0]]
    foreach share $shares {
        lappend points [list [format %.6g [expr {[dict get $mean $share] - $first}]] $share]
    }
    lappend points [list [format %.6g [expr {$last - $first}]] 1]
    return [check_points $points "edge from a ring net"]
}

# An edge BLEND of the way from a linear ramp to the given edge, share
# by share, both in time from the 50% crossing over the time between
# the lower and upper shares (0.2 and 0.8 for a 20-80% slew). Blend 0
# is the ramp and blend 1 the edge itself.
proc ::hedrift::edge::blend {points blend lower upper} {
    ::hedrift::number $blend "edge: blend" atleast 0 atmost 1
    set points [check_points $points]
    set span   [expr {[crossing $points $upper] - [crossing $points $lower]}]
    set middle [crossing $points 0.5]
    set taus {}
    foreach point $points {
        lassign $point time share
        set ramp [expr {($share - 0.5) / ($upper - $lower)}]
        set edge [expr {($time - $middle) / $span}]
        lappend taus [expr {(1.0 - $blend) * $ramp + $blend * $edge}]
    }
    set first [lindex $taus 0]
    return [check_points [lmap tau $taus point $points {
        list [format %.6g [expr {$tau - $first}]] [lindex $point 1]
    }] "edge of blend $blend"]
}

# Measurement lines added to a ring deck: the 50% crossing of the
# edge counted EDGECOUNT of net, rising and falling, then every share
# as the last crossing before it or the first after it. Counting each
# level's own crossings would take a Miller dip near a rail for an
# edge. Names carry the net.
proc ::hedrift::edge::measures {net vdd} {
    variable shares
    variable edgeCount
    set lines {}
    set names {}
    foreach direction {rise fall} {
        set middle ${net}_[string index $direction 0]_middle
        lappend lines "meas tran $middle when v($net)=[format %.6g [expr {0.5 * $vdd}]] $direction=$edgeCount"
        set index 0
        foreach share $shares {
            set level [expr {$direction eq "rise" ? $share * $vdd : (1.0 - $share) * $vdd}]
            set name ${net}_[string index $direction 0]_$index
            if {$share < 0.5} {
                set window "$direction=last to=\$&$middle"
            } elseif {$share > 0.5} {
                set window "$direction=1 td=\$&$middle"
            } else {
                set window "$direction=$edgeCount"
            }
            lappend lines "meas tran $name when v($net)=[format %.6g $level] $window" \
                          "echo \"$name = \$&$name\""
            lappend names $name
            incr index
        }
    }
    return [list $lines $names]
}

# Runs the ring and returns the normalised mean of the rising and the
# falling edge of every net, so that a ring of several cells gives the
# mean edge of their outputs.
proc ::hedrift::edge::measure {description corner header expected} {
    variable shares
    set vdd [dict get $corner vdd]
    set text [::hedrift::ringsim::ring_deck $description $corner [dict create expected $expected]]
    set nets [lmap stage [::hedrift::ring::stages $description] {dict get $stage out}]
    set lines {}
    set names {}
    foreach net $nets {
        lassign [measures $net $vdd] netLines netNames
        lappend lines {*}$netLines
        lappend names {*}$netNames
    }
    set end [string first "\nquit\n.endc" $text]
    if {$end < 0} {
        ::hedrift::fail "edge: the ring deck has no control block to add measurements to"
    }
    set text "[string range $text 0 $end][join $lines \n][string range $text $end end]"
    set name "edge/[dict get $description name]"
    set results [::hedrift::pool::run [list [dict create name $name text $text expect $names]]]
    set values [dict get $results $name]

    set edges {}
    foreach net $nets {
        foreach direction {rise fall} {
            lassign [thresholds $header $direction] lower upper
            set crossings {}
            set index 0
            foreach share $shares {
                set time [dict get $values ${net}_[string index $direction 0]_$index]
                dict set crossings $share [::hedrift::number $time "edge: $net $direction crossing at share $share"]
                incr index
            }
            lappend edges [normalise $crossings $lower $upper]
        }
    }
    return [from_taus $edges]
}

proc ::hedrift::edge::write {path points command} {
    check_points $points
    set lines [list \
        "# ------------------------------------------------------------------" \
        "# [file tail $path]  declared input edge of every arc deck" \
        "# ------------------------------------------------------------------" \
        "# Generated by `$command`; do not edit. Each point is a time and a" \
        "# share of the swing; times are scaled so that the slew thresholds" \
        "# are crossed one table slew apart." \
        "points \{"]
    foreach point $points {
        lappend lines "    \{[format %-9s [lindex $point 0]] [lindex $point 1]\}"
    }
    lappend lines "\}"
    return [::hedrift::write_text $path "[join $lines \n]\n"]
}
