#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# pin_capacitance.tcl  input capacitance definitions on timed paths
# ------------------------------------------------------------------
# usage: tclsh bench/pin_capacitance.tcl ?WORKERS? ?REPORT? ?DEFINITIONS?
# Takes the libraries of hedrift build and the transient runs of the
# last hedrift paths (build/reports/paths.csv), writes each library
# again with rise_capacitance and fall_capacitance of each definition,
# and walks every ring and chain of every set at its corners on those
# libraries, with the study's own fan-out chains of bench/rings/fanout/
# at every built corner, whose transient runs are made here. A driven
# chain is walked at the slews that its run measured at net in. The
# report names the commit that made it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require hedrift
package require csv

set workers     [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set reportPath  [expr {[llength $argv] > 1 ? [lindex $argv 1] : ""}]
set definitions [expr {[llength $argv] > 2 ? [lindex $argv 2] : {share/0 first share/0.5 share/1}}]
::hedrift::pool::configure $workers
set header [::hedrift::kit::header]

set lines {}
proc say {line} {
    lappend ::lines $line
    puts $line
}

# ------------------------------------------------------------------
# definitions
# ------------------------------------------------------------------
# Per cell and input pin, from the runs of hedrift build in the shared
# cache: the charge over the swing of each edge at the first grid
# point, largest over groups (swing), the asymmetries that characterise
# takes from every grid point of every group, and the receiver
# capacitance before the threshold of each edge at every grid point.
proc corner_points {corner} {
    set corner [::hedrift::corner $corner]
    set cellKeys [dict keys [::hedrift::cells]]
    set grids [::hedrift::characterise::read_grids [dict get $corner grid] $cellKeys]
    set jobs {}
    set plan {}
    foreach key $cellKeys {
        set cellDef [::hedrift::cell $key]
        foreach group [dict get $cellDef groups] {
            set entry [dict get $grids $key [dict get $group id]]
            set points [::hedrift::characterise::grid_points $entry $::header]
            lappend jobs [::hedrift::characterise::arc_job $key/[dict get $group id] $corner $cellDef $group \
                              [dict get $group state] $points $::header]
            lappend plan [list $key $group $entry $points]
        }
    }
    set results [::hedrift::characterise::run_jobs $jobs]
    set found [dict create]
    foreach item $plan {
        lassign $item key group entry points
        set values [::hedrift::characterise::point_values [dict get $results $key/[dict get $group id]] \
                        $points $corner $group $::header]
        set keys [list [dict get [::hedrift::cell $key] name] [dict get $group related]]
        foreach edge {rise fall} {
            set swing [dict get $values [string index $edge 0]_0_0 cin]
            if {![dict exists $found {*}$keys swing $edge] || $swing > [dict get $found {*}$keys swing $edge]} {
                dict set found {*}$keys swing $edge $swing
            }
        }
        set list [expr {[dict exists $found {*}$keys asymmetry] ? [dict get $found {*}$keys asymmetry] : {}}]
        lappend list {*}[::hedrift::characterise::asymmetries $values \
                             [llength [dict get $entry index_1]] [llength [dict get $entry index_2]]]
        dict set found {*}$keys asymmetry $list
        foreach point $points {
            set edge [dict get $point edge]
            set list [expr {[dict exists $found {*}$keys first $edge] ? [dict get $found {*}$keys first $edge] : {}}]
            dict set found {*}$keys first $edge [lappend list [dict get $values [dict get $point id] receiver1]]
        }
    }
    return $found
}

# {rise C fall C} of one definition:
#   first     the receiver capacitance before the input threshold of
#             each edge, median over every grid point of the pin
#   share/K   as characterise writes them, with K in place of its
#             edgeShare: the charge over the swing as the mean, the
#             edges parted by K times the median asymmetry (share/0
#             gives the charge over the swing to both edges)
proc definition {name corner cell pin} {
    if {![dict exists $::points $corner]} {
        dict set ::points $corner [corner_points $corner]
    }
    set values [dict get $::points $corner $cell $pin]
    lassign [split $name /] kind strength
    switch -- $kind {
        first {
            return [dict create rise [::hedrift::characterise::median [dict get $values first rise]] \
                                fall [::hedrift::characterise::median [dict get $values first fall]]]
        }
        share {
            set kept $::hedrift::characterise::edgeShare
            set ::hedrift::characterise::edgeShare $strength
            lassign [::hedrift::characterise::edge_capacitances [dict get $values swing rise] \
                         [dict get $values swing fall] [dict get $values asymmetry]] mean rise fall
            set ::hedrift::characterise::edgeShare $kept
            return [dict create rise $rise fall $fall]
        }
    }
    error "no definition $name"
}
set points [dict create]

# The library text with the pin capacitances of a definition
proc rewritten {path name corner} {
    set lines {}
    set cell ""
    set pin ""
    foreach line [split [::hedrift::read_text $path] \n] {
        if {[regexp {^\s*cell\s*\("?([^")]+)"?\)} $line -> cell]} {
            set pin ""
        } elseif {[regexp {^\s*pin\s*\("?([^")]+)"?\)} $line -> pin]} {
        } elseif {$pin ne "" && [regexp {^(\s*)(rise|fall)_capacitance\s*:} $line -> indent edge]} {
            set values [definition $name $corner $cell $pin]
            set line "${indent}${edge}_capacitance : [format %.10g [dict get $values $edge]];"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# ------------------------------------------------------------------
# transient runs and driven slews
# ------------------------------------------------------------------
set transient [dict create]
set file [open [::hedrift::build reports paths.csv]]
gets $file columns
set columns [::csv::split $columns]
while {[gets $file line] >= 0} {
    set row [dict create {*}[concat {*}[lmap column $columns value [::csv::split $line] {list $column $value}]]]
    dict set transient [list [dict get $row corner] [dict get $row name] [dict get $row figure]] \
        [dict get $row transient]
}
close $file

set sets [::hedrift::paths::sets]
set built [dict keys [::hedrift::read_dict [::hedrift::validate::built_path]]]
set plan [::hedrift::paths::plan $sets $built]

# the slews of a driven chain's run, from the deck that hedrift paths ran
proc driven_slews {description corner} {
    set check [::hedrift::ring::sta_check $description $corner $::header -slew $::hedrift::paths::slew]
    set expected [expr {max([dict get $check paths rise sta], [dict get $check paths fall sta])}]
    set name [dict get $description name]
    set job [::hedrift::ringsim::chain_job $description $corner $::hedrift::paths::slew \
                 [dict create expected $expected] $name]
    set results [::hedrift::pool::run [list $job]]
    return [::hedrift::ringsim::chain_slews $description $results $name $::header]
}

# the study's own fan-out chains (bench/rings/fanout/), whose transient
# runs are made here as hedrift paths makes those of a driven chain
set study {}
foreach path [lsort [glob [file join [::hedrift::root bench rings fanout] *.tcl]]] {
    lappend study [::hedrift::ring::read $path]
}
dict set sets study $study
dict set plan study $built
set jobs {}
foreach corner $built {
    foreach description $study {
        set check [::hedrift::ring::sta_check $description [::hedrift::corner $corner] $header -slew $::hedrift::paths::slew]
        set expected [expr {max([dict get $check paths rise sta], [dict get $check paths fall sta])}]
        lappend jobs [::hedrift::ringsim::chain_job $description [::hedrift::corner $corner] $::hedrift::paths::slew \
                          [dict create expected $expected] [dict get $description name]/$corner]
    }
}
set results [::hedrift::pool::run $jobs]
foreach corner $built {
    foreach description $study {
        set name [dict get $description name]
        set delays [::hedrift::ringsim::chain_result $description $results $name/$corner]
        foreach edge {rise fall} {
            dict set transient [list $corner $name ${edge}_input] [dict get $delays $edge]
        }
    }
}

set slews [dict create]
dict for {set descriptions} $sets {
    foreach corner [dict get $plan $set] {
        foreach description $descriptions {
            if {[dict exists $description driver]} {
                dict set slews [list $corner [dict get $description name]] \
                    [driven_slews $description [::hedrift::corner $corner]]
            }
        }
    }
}

# ------------------------------------------------------------------
# walks
# ------------------------------------------------------------------
proc walk_rows {definition} {
    set folder [::hedrift::build study pin_capacitance [string map {/ _} $definition]]
    file mkdir $folder
    set rows {}
    dict for {set descriptions} $::sets {
        foreach corner [dict get $::plan $set] {
            set path [file join $folder hedrift_$corner.lib]
            if {![file exists $path]} {
                ::hedrift::write_text $path [rewritten [::hedrift::build lib hedrift_$corner.lib] $definition $corner]
            }
            foreach description $descriptions {
                set name [dict get $description name]
                set count [expr {[llength [dict get $description cells]] + [dict exists $description sink]}]
                set paths [lrepeat $count $path]
                set options {}
                if {[dict exists $::slews [list $corner $name]]} {
                    set measured [dict get $::slews [list $corner $name]]
                    set options [list -slew [dict get $measured rise] -fall_slew [dict get $measured fall]]
                } elseif {[dict get $description kind] eq "chain"} {
                    set options [list -slew $::hedrift::paths::slew]
                }
                set result [::hedrift::ring::walk $description $paths {*}$options]
                if {[dict get $description kind] eq "ring"} {
                    set figures [list period [dict get $result period]]
                } else {
                    set figures [list rise_input [dict get $result paths rise delay] \
                                      fall_input [dict get $result paths fall delay]]
                }
                foreach {figure tables} $figures {
                    set run [dict get $::transient [list $corner $name $figure]]
                    lappend rows [dict create set $set corner $corner name $name figure $figure tables $tables \
                                      transient $run error [expr {$tables / $run - 1.0}]]
                }
            }
        }
    }
    return $rows
}

set commit [string trim [exec git -C [::hedrift::root] rev-parse --short HEAD]]
say "# input capacitance definitions on timed paths, written by `tclsh bench/pin_capacitance.tcl $workers REPORT {$definitions}`"
say "# commit $commit; transient runs of build/reports/paths.csv; error % of the walk against the transient run"

set all [dict create]
foreach definition $definitions {
    dict set all $definition [walk_rows $definition]
}

say ""
say "## error % of every figure, each definition"
set format "%-8s %-26s %-22s %-11s"
set head [format $format set corner name figure]
foreach definition $definitions {
    append head [format " %10s" $definition]
}
say $head
set first [dict get $all [lindex $definitions 0]]
for {set index 0} {$index < [llength $first]} {incr index} {
    set row [lindex $first $index]
    set line [format $format [dict get $row set] [dict get $row corner] [dict get $row name] [dict get $row figure]]
    foreach definition $definitions {
        append line [format " %+10.2f" [expr {100.0 * [dict get [lindex [dict get $all $definition] $index] error]}]]
    }
    say $line
}

say ""
say "## ageing shift error %, each definition"
say $head
set largestShift [dict create]
for {set index 0} {$index < [llength $first]} {incr index} {
    set row [lindex $first $index]
    set fresh [::hedrift::paths::fresh_corner [dict get $row corner]]
    if {$fresh eq ""} continue
    set line [format $format [dict get $row set] [dict get $row corner] [dict get $row name] [dict get $row figure]]
    foreach definition $definitions {
        set rows [dict get $all $definition]
        set aged [lindex $rows $index]
        set base ""
        foreach other $rows {
            if {[dict get $other corner] eq $fresh && [dict get $other name] eq [dict get $aged name]
                    && [dict get $other figure] eq [dict get $aged figure] && [dict get $other set] eq [dict get $aged set]} {
                set base $other
            }
        }
        set tables [expr {[dict get $aged tables] - [dict get $base tables]}]
        set run [expr {[dict get $aged transient] - [dict get $base transient]}]
        set error [expr {100.0 * ($tables / $run - 1.0)}]
        append line [format " %+10.2f" $error]
        set key [list [dict get $aged set] $definition]
        if {![dict exists $largestShift $key] || abs($error) > [dict get $largestShift $key]} {
            dict set largestShift $key [expr {abs($error)}]
        }
    }
    say $line
}

# largest figure errors as {set definition} -> %, as the shifts are
set largestFigure [dict create]
foreach definition $definitions {
    foreach row [dict get $all $definition] {
        set key [list [dict get $row set] $definition]
        set error [expr {100.0 * abs([dict get $row error])}]
        if {![dict exists $largestFigure $key] || $error > [dict get $largestFigure $key]} {
            dict set largestFigure $key $error
        }
    }
}
foreach {title largest} [list figures $largestFigure "ageing shifts" $largestShift] {
    say ""
    say "## largest error % of each set, $title"
    foreach set [dict keys $sets] {
        set line [format "%-8s" $set]
        foreach definition $definitions {
            append line [format " %s %.2f" $definition [dict get $largest [list $set $definition]]]
        }
        say $line
    }
}

if {$reportPath ne ""} {
    ::hedrift::write_text $reportPath "[join $lines \n]\n"
}
