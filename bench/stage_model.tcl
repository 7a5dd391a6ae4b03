#!/usr/bin/env tclsh
# ------------------------------------------------------------------
# stage_model.tcl  ring stage models against transient runs
# ------------------------------------------------------------------
# usage: tclsh bench/stage_model.tcl ?WORKERS? ?REPORT? ?BLENDS? ?RECEIVERS?
# Characterises the four CI corners with each input edge in a build
# folder of its own, walks the CI rings and chains and the study rings
# of bench/rings/ with each model of the receiving input, and compares
# every figure and every ageing shift with the transient runs. An edge
# of blend B lies B of the way from a linear ramp to the mean edge of
# the ring_clkinv_8 nets, share by share, in time from the 50% crossing
# over the 20-80% time; hedrift edge wrote the declared edge of
# templates/edge.tcl at blend 0.15. The folders share one cache, as a
# deck's text is its key. The report names the commit that made it.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require hedrift

set workers    [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set reportPath [expr {[llength $argv] > 1 ? [lindex $argv 1] : ""}]
set blends     [expr {[llength $argv] > 2 ? [lindex $argv 2] : {0 1}}]
set receivers  [expr {[llength $argv] > 3 ? [lindex $argv 3] : {pin first whole}}]
::hedrift::pool::configure $workers
set header  [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
set corners $::hedrift::paths::corners
set cells   [dict keys [::hedrift::cells]]

# input edges between a linear ramp (blend 0) and the mean edge of
# the nets of ring_clkinv_8 at tt_025C_1v80 (blend 1), as hedrift edge
# measures it; the ring's period from the tables of the build folder
# sets the run's length
set ringEdge [apply {{header} {
    set corner [::hedrift::corner tt_025C_1v80]
    set description [::hedrift::ring::read [::hedrift::root rings ring_clkinv_8.tcl]]
    set expected [dict get [::hedrift::ring::period $description $corner $header] period]
    return [::hedrift::edge::measure $description $corner $header $expected]
}} $header]
set edges {}
foreach blend $blends {
    dict set edges "blend_$blend" [::hedrift::edge::blend $ringEdge $blend {*}[::hedrift::edge::thresholds $header rise]]
}

# rings and chains: the CI set and the study's own
set descriptions [::hedrift::paths::descriptions]
foreach path [lsort [glob [file join [::hedrift::root bench rings] *.tcl]]] {
    lappend descriptions [::hedrift::ring::read $path]
}

set lines {}
proc say {line} {
    lappend ::lines $line
    puts $line
}

# ------------------------------------------------------------------
# libraries of one edge
# ------------------------------------------------------------------
proc characterise_corner {corner} {
    foreach key $::cells {
        ::hedrift::netlist::write [dict get $corner name] [dict get [::hedrift::cell $key] name] \
            [dict get $corner dvth_p] [dict get $corner dvth_n]
    }
    lassign [::hedrift::characterise::corner $corner $::cells $::header] library results
    lassign [::hedrift::characterise::validation $corner $::cells $library $::header $results] library rows
    set name [dict get $corner name]
    file mkdir [::hedrift::build reports]
    ::hedrift::validate::write_csv [::hedrift::build reports validation_$name.csv] $rows
    ::hedrift::liberty::write [::hedrift::build lib hedrift_$name.lib] $::header $corner $library \
        "Written by `tclsh bench/stage_model.tcl` for the stage-model study; not a product library."
}

# ------------------------------------------------------------------
# study
# ------------------------------------------------------------------
set commit [string trim [exec git -C [::hedrift::root] rev-parse --short HEAD]]
set dirty  [expr {[string trim [exec git -C [::hedrift::root] status --porcelain --untracked-files=no]] eq "" ? "" : " with uncommitted changes"}]
say "# ring stage models against transient runs, written by `tclsh bench/stage_model.tcl $workers REPORT {$blends} {$receivers}`"
say "# commit $commit$dirty; corners [join $corners {, }]; error % of the tables' figure against the transient run"
say ""

# errors: dict {kind corner name figure} -> dict model -> error, kind
# period (a gated figure) or shift; study rings are those of bench/
set errors {}
set models {}
set studyNames [lmap description [lrange $descriptions [llength [::hedrift::paths::descriptions]] end] {
    dict get $description name
}]
dict for {edgeName points} $edges {
    set ::env(HEDRIFT_BUILD) [::hedrift::root build study $edgeName]
    file mkdir [::hedrift::root build study cache] [::hedrift::build]
    if {![file exists [::hedrift::build cache]]} {
        file link -symbolic [::hedrift::build cache] [::hedrift::root build study cache]
    }
    set saved $::hedrift::edge::file
    set edgePath [::hedrift::build edge.tcl]
    ::hedrift::edge::write $edgePath $points "tclsh bench/stage_model.tcl"
    set ::hedrift::edge::file $edgePath
    foreach name $corners {
        characterise_corner [::hedrift::corner $name]
        ::hedrift::calculator::forget [::hedrift::build lib hedrift_$name.lib]
    }

    foreach receiver $receivers {
        set ::hedrift::ring::receiver $receiver
        set model "[string range $edgeName 6 end] $receiver"
        lappend models $model
        set rows {}
        foreach name $corners {
            lappend rows {*}[::hedrift::paths::corner_rows $descriptions [::hedrift::corner $name] $header]
        }
        foreach row $rows {
            if {![dict get $row gated]} continue
            dict set errors [list figure [dict get $row corner] [dict get $row name] [dict get $row figure]] $model \
                [dict get $row error]
        }
        foreach shift [::hedrift::paths::shifts $rows] {
            if {[string match *_nosdf [dict get $shift figure]]} continue
            dict set errors [list shift [dict get $shift fresh] [dict get $shift name] [dict get $shift figure]] $model \
                [dict get $shift error]
        }
    }
    set ::hedrift::edge::file $saved
}

# every error in %, a column a model (blend and receiving load)
say "## error % of every gated figure (at its corner) and ageing shift (from its fresh corner), each model"
say [format "%-6s %-26s %-22s %-11s %s" kind corner name figure [join [lmap model $models {format %11s [string map {" " "/"} $model]}] ""]]
dict for {key values} $errors {
    lassign $key kind corner name figure
    say [format "%-6s %-26s %-22s %-11s %s" $kind $corner $name $figure \
             [join [lmap model $models {format %+11.2f [expr {100.0 * [dict get $values $model]}]}] ""]]
}
say ""

say "## largest error % of each model, CI rings and chains and the study's own"
say [format "%-8s %-6s %10s %10s %10s %10s" blend input "CI figure" "CI shift" "study fig" "study shift"]
foreach model $models {
    set worst [dict create figure,ci 0.0 shift,ci 0.0 figure,study 0.0 shift,study 0.0]
    dict for {key values} $errors {
        lassign $key kind corner name
        set set [expr {$name in $studyNames ? "study" : "ci"}]
        dict set worst $kind,$set [expr {max([dict get $worst $kind,$set], abs([dict get $values $model]))}]
    }
    lassign $model blend receiver
    say [format "%-8s %-6s %10.2f %10.2f %10.2f %10.2f" $blend $receiver \
             [expr {100.0 * [dict get $worst figure,ci]}] [expr {100.0 * [dict get $worst shift,ci]}] \
             [expr {100.0 * [dict get $worst figure,study]}] [expr {100.0 * [dict get $worst shift,study]}]]
}
if {$reportPath ne ""} {
    ::hedrift::write_text $reportPath "[join $lines \n]\n"
}
