# ------------------------------------------------------------------
# pending.tcl  key forms of the pending list
# ------------------------------------------------------------------

namespace eval ::hedrift::pending {
    # signoff configurations, both of the models kind
    variable names  {hedrift hedrift_sg13g2}
    # checks of signoff's models kind
    variable checks {lock logic liberty arcs reference spec rebuilt goals faults}

    # Accuracy gates and the words that name one in a key. signoff's
    # arcs and reference checks are its own accuracy gates, so their
    # names count as words of the validation and the kit median.
    # gate                             words
    variable gates {
        "kit median"                   {median medians reference}
        "validation off the grid"      {validation offgrid {off grid} arcs}
        "timed paths"                  {paths timed period periods}
        "held-out rings"               {heldout {held out}}
        "ageing shift"                 {shift shifts}
        "report_dcalc"                 {dcalc}
        "inverse planted shifts"       {planted}
        "stress-voltage projection"    {projection}
        "beta against gamma"           {beta gamma}
        "inverse uncertainty"          {uncertainty uncertainties}
        "chi-square of the residual"   {chi chisquare chi2}
        "never-below derates"          {neverbelow {never below}}
        "derate ratios"                {ratio ratios}
        "sense sweep"                  {sweep}
        "accuracy gate"                {accuracy gate gates}
    }
}

# ------------------------------------------------------------------
# one key
# ------------------------------------------------------------------
# Lower-case words of a key, split at every other character
proc ::hedrift::pending::words {key} {
    return [regexp -all -inline {[a-z0-9]+} [string tolower $key]]
}

# The accuracy gate a key names, or ""
proc ::hedrift::pending::gate_named {key} {
    variable gates
    set words [words $key]
    foreach {gate phrases} $gates {
        foreach phrase $phrases {
            set count [llength $phrase]
            for {set index 0} {$index + $count <= [llength $words]} {incr index} {
                if {[lrange $words $index [expr {$index + $count - 1}]] eq $phrase} {
                    return $gate
                }
            }
        }
    }
    return ""
}

# Form of a key (plan, goal, derate, arc or signoff), or an error naming
# what is wrong with it
proc ::hedrift::pending::form {key} {
    variable names
    variable checks
    if {[regexp {^(plan|goal):(.*)$} $key -> form name]} {
        if {![regexp {^[a-z0-9]+(-[a-z0-9]+)*$} $name]} {
            ::hedrift::fail "a $form: key names its part in lower-case words joined by hyphens, not '$name'"
        }
        if {$form eq "plan" && [lsearch -regexp [words $name] {^goals?$}] >= 0} {
            ::hedrift::fail "a goal beyond a gate that is met takes the goal: form, not plan:"
        }
        return $form
    }
    if {[regexp {^derate:(.*)$} $key -> rest]} {
        if {![regexp {^([A-Za-z0-9_]+)/(rise|fall)/([A-Za-z0-9_]+)$} $rest -> cell edge state]} {
            ::hedrift::fail "a derate: key is derate:CELL/rise|fall/STATE, not '$key'"
        }
        set known [lmap entry [dict values [::hedrift::cells]] {dict get $entry name}]
        if {$cell ni $known} {
            ::hedrift::fail "$cell is not a cell of the cell list"
        }
        return derate
    }
    # A timing group left out of a library because it missed its
    # validation stands by name, as a derate edge without a line does.
    if {[regexp {^arc:(.*)$} $key -> rest]} {
        if {![regexp {^([A-Za-z0-9_]+)/([A-Za-z0-9_]+)/([A-Za-z0-9_]+)$} $rest -> cell group corner]} {
            ::hedrift::fail "an arc: key is arc:CELL/GROUP/CORNER, not '$key'"
        }
        set known [lmap entry [dict values [::hedrift::cells]] {dict get $entry name}]
        if {$cell ni $known} {
            ::hedrift::fail "$cell is not a cell of the cell list"
        }
        return arc
    }
    if {![regexp {^([^:\s]+):([^:\s]+)(:(\S+))?$} $key -> name check -> item]} {
        ::hedrift::fail "no form of the list (plan:NAME, goal:NAME, derate:CELL/EDGE/STATE, arc:CELL/GROUP/CORNER, or NAME:CHECK and NAME:CHECK:ITEM as signoff prints them)"
    }
    if {$name ni $names} {
        ::hedrift::fail "'$name' is no signoff configuration ([join $names {, }]) and no form of the list (plan:, goal:, derate:, arc:)"
    }
    if {$check ni $checks} {
        ::hedrift::fail "'$check' is no check of signoff's models kind ([join $checks {, }])"
    }
    return signoff
}

# ------------------------------------------------------------------
# the list
# ------------------------------------------------------------------
# Rows of a pending list as {line key reason}, comment and blank lines
# left out. A row without its reason fails.
proc ::hedrift::pending::rows {path} {
    set rows {}
    set number 0
    foreach line [split [::hedrift::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            lappend rows [list $number $line ""]
            continue
        }
        lappend rows [list $number $key $reason]
    }
    return $rows
}

# Every row of the list in a known form, with its reason, once, and
# none naming an accuracy gate. Returns the count of each form; the
# error lists every row refused. A list of no row passes, as that is
# the list of a release.
proc ::hedrift::pending::check {path} {
    set name [file tail $path]
    set counts [dict create plan 0 goal 0 derate 0 arc 0 signoff 0]
    set problems {}
    set seen {}
    set rows [rows $path]
    foreach row $rows {
        lassign $row number key reason
        set where "$name line $number: $key"
        if {$reason eq ""} {
            lappend problems "$where: no reason"
            continue
        }
        if {[dict exists $seen $key]} {
            lappend problems "$where: listed before on line [dict get $seen $key]"
            continue
        }
        dict set seen $key $number
        if {[catch {form $key} form options]} {
            if {[dict get $options -errorcode] ne "HEDRIFT"} {
                return -options $options $form
            }
            lappend problems "$where: $form"
            continue
        }
        set gate [gate_named $key]
        if {$gate ne ""} {
            lappend problems "$where: names an accuracy gate ($gate), which never stands on the list"
            continue
        }
        dict incr counts $form
    }
    if {[llength $problems]} {
        ::hedrift::fail "$name: [llength $problems] of [llength $rows] rows refused\n[join $problems \n]"
    }
    return $counts
}
