# ------------------------------------------------------------------
# characterise.tcl  NLDM tables, capacitance and leakage of cells
# ------------------------------------------------------------------

namespace eval ::hedrift::characterise {
    # share of the median edge asymmetry of the charge before the input
    # threshold that the pin's rise and fall capacitance take on
    variable edgeShare 0.5
}

# ------------------------------------------------------------------
# grid files
# ------------------------------------------------------------------
# Grids of named corners are committed in grids/. A grid chosen on
# demand is named after a fresh state (state_tt_025C_1v40_p0_n0) and
# lives in build/grids/, so that characterising a named corner never
# takes a grid that a query left behind.
proc ::hedrift::characterise::grid_path {gridCorner cellKey {folder ""}} {
    if {$folder eq ""} {
        if {[string match state_* $gridCorner]} {
            set folder [::hedrift::build grids]
        } else {
            set folder [::hedrift::root grids]
        }
    }
    return [file join $folder $gridCorner $cellKey.tcl]
}

proc ::hedrift::characterise::find_grid {gridCorner cellKey} {
    set path [grid_path $gridCorner $cellKey]
    if {[file exists $path]} {
        return $path
    }
    return ""
}

proc ::hedrift::characterise::read_grid {gridCorner cellKey} {
    set path [find_grid $gridCorner $cellKey]
    if {$path eq ""} {
        ::hedrift::fail "no grid for $cellKey at $gridCorner ([grid_path $gridCorner $cellKey]); run hedrift grid"
    }
    return [grid_file $path $cellKey]
}

# Every value of a grid file is checked as it is read, so that a hand
# edit or a damaged file stops the run, naming the file and the key,
# before any deck is simulated.
proc ::hedrift::characterise::grid_file {path cellKey} {
    set grid [::hedrift::read_dict $path]
    grid_keys $path $grid "group"
    set known {}
    foreach group [dict get [::hedrift::cell $cellKey] groups] {
        lappend known [dict get $group id]
    }
    dict for {group entry} $grid {
        if {$group ni $known} {
            ::hedrift::fail "$path: unknown group $group (groups of $cellKey: [join $known {, }])"
        }
    }
    foreach group $known {
        if {![dict exists $grid $group]} {
            ::hedrift::fail "$path: no group $group of $cellKey"
        }
        grid_entry "$path: group $group" [dict get $grid $group]
    }
    return $grid
}

# A dict whose keys are all different
proc ::hedrift::characterise::grid_keys {where value what} {
    if {[catch {dict size $value} size] || [llength $value] != 2 * $size} {
        ::hedrift::fail "$where is not a list of ${what}s and values, each $what once"
    }
}

proc ::hedrift::characterise::grid_list {where value} {
    if {[catch {llength $value}]} {
        ::hedrift::fail "$where is not a list: '$value'"
    }
    return $value
}

proc ::hedrift::characterise::grid_entry {where entry} {
    set required {index_1 index_2 expected delay passes worst largest worst_at}
    grid_keys $where $entry key
    foreach key [dict keys $entry] {
        if {$key ni $required} {
            ::hedrift::fail "$where: unknown key $key"
        }
    }
    foreach key $required {
        if {![dict exists $entry $key]} {
            ::hedrift::fail "$where lacks $key"
        }
    }

    # axes: positive and strictly ascending, two points at least
    foreach key {index_1 index_2} {
        set axis [grid_list "$where $key" [dict get $entry $key]]
        if {[llength $axis] < 2} {
            ::hedrift::fail "$where $key has [llength $axis] points, at least 2 are needed"
        }
        set previous ""
        set position 0
        foreach point $axis {
            incr position
            ::hedrift::number $point "$where $key point $position" above 0
            if {$previous ne "" && $point <= $previous} {
                ::hedrift::fail "$where $key is not strictly ascending at point $position ($point after $previous)"
            }
            set previous $point
        }
    }
    set slews [dict get $entry index_1]
    set loads [dict get $entry index_2]

    # tables: a row per slew, a value per load; output slews positive,
    # delays of either sign (a slow input ramp can trail the output)
    foreach table {expected delay} {
        set edges [dict get $entry $table]
        grid_keys "$where $table" $edges edge
        foreach edge [dict keys $edges] {
            if {$edge ni {rise fall}} {
                ::hedrift::fail "$where $table: unknown edge $edge"
            }
        }
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                ::hedrift::fail "$where $table lacks $edge"
            }
            set name "$where $table $edge"
            set rows [grid_list $name [dict get $edges $edge]]
            if {[llength $rows] != [llength $slews]} {
                ::hedrift::fail "$name has [llength $rows] rows, index_1 has [llength $slews] points"
            }
            set row 0
            foreach values $rows {
                incr row
                grid_list "$name row $row" $values
                if {[llength $values] != [llength $loads]} {
                    ::hedrift::fail "$name row $row has [llength $values] values, index_2 has [llength $loads] points"
                }
                set column 0
                foreach value $values {
                    incr column
                    if {$table eq "expected"} {
                        ::hedrift::number $value "$name row $row value $column" above 0
                    } else {
                        ::hedrift::number $value "$name row $row value $column"
                    }
                }
            }
        }
    }

    # refinement record
    ::hedrift::count [dict get $entry passes] "$where passes"
    ::hedrift::number [dict get $entry worst] "$where worst" atleast 0
    set largest [::hedrift::number [dict get $entry largest] "$where largest" above 0]
    if {$largest != [lindex $loads end]} {
        ::hedrift::fail "$where largest is $largest, but the last load of index_2 is [lindex $loads end]"
    }
    set at [grid_list "$where worst_at" [dict get $entry worst_at]]
    if {[llength $at] != 6} {
        ::hedrift::fail "$where worst_at has [llength $at] values, not 6 (input edge, kind, slew, load, measured, interpolated)"
    }
    lassign $at edge kind slew load measured interpolated
    if {$edge ni {rise fall}} {
        ::hedrift::fail "$where worst_at input edge is neither rise nor fall: '$edge'"
    }
    if {$kind ni {delay slew}} {
        ::hedrift::fail "$where worst_at kind is neither delay nor slew: '$kind'"
    }
    ::hedrift::number $slew "$where worst_at slew" atleast [lindex $slews 0] atmost [lindex $slews end]
    ::hedrift::number $load "$where worst_at load" atleast [lindex $loads 0] atmost [lindex $loads end]
    ::hedrift::number $measured "$where worst_at measured value"
    ::hedrift::number $interpolated "$where worst_at interpolated value"
}

# grids of several cells, each file read once: cellKey -> grid
proc ::hedrift::characterise::read_grids {gridCorner cellKeys} {
    set grids {}
    foreach key $cellKeys {
        dict set grids $key [read_grid $gridCorner $key]
    }
    return $grids
}

# ------------------------------------------------------------------
# points of a group
# ------------------------------------------------------------------
# Grid files hold ns and pF; decks take seconds and farads.
proc ::hedrift::characterise::grid_points {entry header} {
    set time [dict get $header time_scale]
    set cap  [dict get $header cap_scale]
    set points {}
    foreach edge {rise fall} {
        set expected [dict get $entry expected $edge]
        set delays [dict get $entry delay $edge]
        set i 0
        foreach slew [dict get $entry index_1] {
            set j 0
            foreach load [dict get $entry index_2] {
                lappend points [dict create id [string index $edge 0]_${i}_$j edge $edge \
                    slew [expr {$slew * $time}] load [expr {$load * $cap}] \
                    expected [expr {[lindex $expected $i $j] * $time}] \
                    delay [expr {max(0.0, [lindex $delays $i $j]) * $time}] row $i column $j]
                incr j
            }
            incr i
        }
    }
    return $points
}

# ------------------------------------------------------------------
# jobs and their values
# ------------------------------------------------------------------
# A job of more points than a deck holds gets its text only when
# run_jobs cuts it.
proc ::hedrift::characterise::arc_job {name corner cellDef group state points header {options {}}} {
    variable deckPoints
    set text ""
    if {[llength $points] <= $deckPoints} {
        set text [::hedrift::deck::arc $corner [dict get $cellDef name] [dict get $group related] \
                      [dict get $cellDef output] $state [dict get $group sense] $points $header $options]
    }
    return [dict create name $name text $text expect [::hedrift::deck::arc_names $points] \
                points $points arc [list $corner $cellDef $group $state $header $options] \
                retry ::hedrift::characterise::nudge_retry]
}

# ------------------------------------------------------------------
# running arc jobs
# ------------------------------------------------------------------
namespace eval ::hedrift::characterise {
    # points a deck, so that the longest deck is a small part of a
    # corner and the two workers finish together
    variable deckPoints 60
    # a point whose step was longer than this share of the step its
    # measured slew asks for is simulated again
    variable stepSlack  1.25
    variable stepRounds 3
}

# Runs jobs as pool::run does. An arc job is cut into decks of at most
# deckPoints points, the decks go to the pool longest first, and every
# point whose maximum step was too long for the output slew it measured
# is simulated again with that slew, because an expected slew guessed
# too large gave slews up to 15% high.
proc ::hedrift::characterise::run_jobs {jobs {workers ""}} {
    variable stepRounds
    set pieces {}
    foreach job $jobs {
        lappend pieces {*}[cut_job $job]
    }
    set pieces [lsort -decreasing -integer -index 1 [lmap piece $pieces {
        list $piece [expr {[dict exists $piece points] ? [llength [dict get $piece points]] : 1}]
    }]]
    set results [merge_results [run_nudged [lmap piece $pieces {lindex $piece 0}] $workers]]

    # points of each arc job as last simulated, by job name
    set current {}
    foreach job $jobs {
        if {[dict exists $job points]} {
            dict set current [dict get $job name] $job
        }
    }
    for {set round 1} {1} {incr round} {
        set again {}
        dict for {name job} $current {
            set coarse [coarse_points [dict get $job points] [dict get $results $name] [lindex [dict get $job arc] 5]]
            if {[llength $coarse]} {
                lappend again [refined_job $job $coarse]
            }
        }
        if {![llength $again]} {
            return $results
        }
        if {$round > $stepRounds} {
            set first [lindex $again 0]
            ::hedrift::fail "[dict get $first name]: [llength [dict get $first points]] point(s) still measure an output slew too short for their step after $stepRounds new runs"
        }
        set pieces {}
        foreach job $again {
            lappend pieces {*}[cut_job $job]
        }
        set rerun [merge_results [run_nudged $pieces $workers]]
        foreach job $again {
            set name [dict get $job base]
            dict set results $name [dict merge [dict get $results $name] [dict get $rerun [dict get $job name]]]
            set refined {}
            foreach point [dict get $job points] {
                dict set refined [dict get $point id] $point
            }
            set points [lmap point [dict get $current $name points] {
                expr {[dict exists $refined [dict get $point id]] ? [dict get $refined [dict get $point id]] : $point}
            }]
            dict set current $name points $points
        }
    }
}

# ngspice now and then ends a transient with "Timestep too small" at
# its stop time, when the last step rounds to nothing. The pool hands
# an arc deck that fails only so to nudge_retry, which gives it back
# with every stop time moved by 1e-5, at most twice; its values then
# come from that complete run. The failed deck leaves a note under its
# own key, so that a later run goes straight to the nudged deck. The
# note holds no value.
proc ::hedrift::characterise::run_nudged {jobs workers} {
    return [::hedrift::pool::run [nudged_before $jobs] $workers]
}

proc ::hedrift::characterise::nudge_retry {job problems} {
    foreach problem $problems {
        if {![regexp {Timestep too small|simulation\(s\) aborted} $problem]} {
            return ""
        }
    }
    lassign [dict get $job arc] corner cellDef group state header arcOptions
    set nudge [expr {[dict exists $arcOptions nudge] ? [dict get $arcOptions nudge] + 1 : 1}]
    if {$nudge > 2} {
        return ""
    }
    set firstKey [expr {[dict exists $job first] ? [dict get $job first] : [dict get $job key]}]
    ::hedrift::write_text [note_path $firstKey] "nudge $nudge\n"
    dict set arcOptions nudge $nudge
    set again [arc_job [dict get $job name] $corner $cellDef $group $state [dict get $job points] $header $arcOptions]
    dict set again first $firstKey
    return $again
}

proc ::hedrift::characterise::note_path {key} {
    return [file rootname [::hedrift::pool::cache_path $key]].nudge
}

proc ::hedrift::characterise::nudged_before {jobs} {
    set arcs [lsearch -all -exact [lmap job $jobs {dict exists $job arc}] 1]
    if {![llength $arcs]} {
        return $jobs
    }
    set keys [::hedrift::models::sha256_texts [lmap index $arcs {dict get [lindex $jobs $index] text}]]
    foreach index $arcs key $keys {
        set note [note_path $key]
        if {![file exists $note]} {
            # the pool takes the hash made here
            lset jobs $index [dict replace [lindex $jobs $index] key $key]
            continue
        }
        set text [::hedrift::read_text $note]
        if {![regexp {^nudge ([12])\n$} $text -> nudge]} {
            ::hedrift::fail "garbled nudge note $note"
        }
        set job [lindex $jobs $index]
        lassign [dict get $job arc] corner cellDef group state header arcOptions
        dict set arcOptions nudge $nudge
        set nudged [arc_job [dict get $job name] $corner $cellDef $group $state [dict get $job points] $header $arcOptions]
        dict set nudged first $key
        lset jobs $index $nudged
    }
    return $jobs
}

proc ::hedrift::characterise::cut_job {job} {
    variable deckPoints
    if {![dict exists $job points] || [llength [dict get $job points]] <= $deckPoints} {
        return [list $job]
    }
    lassign [dict get $job arc] corner cellDef group state header options
    set points [dict get $job points]
    set pieces {}
    for {set first 0} {$first < [llength $points]} {incr first $deckPoints} {
        set part [lrange $points $first [expr {$first + $deckPoints - 1}]]
        lappend pieces [arc_job "[dict get $job name]#[llength $pieces]" $corner $cellDef $group $state $part $header $options]
    }
    return $pieces
}

# results of the pieces of a cut job merged under the job's name
proc ::hedrift::characterise::merge_results {results} {
    set merged {}
    dict for {name values} $results {
        regsub {#[0-9]+$} $name {} name
        if {[dict exists $merged $name]} {
            dict set merged $name [dict merge [dict get $merged $name] $values]
        } else {
            dict set merged $name $values
        }
    }
    return $merged
}

# Points whose maximum step was longer than stepSlack times the step
# of their measured output slew
proc ::hedrift::characterise::coarse_points {points values options} {
    variable stepSlack
    set scale [expr {[dict exists $options scale] ? [dict get $options scale] : 1.0}]
    set coarse {}
    foreach point $points {
        set id [dict get $point id]
        set measured [expr {abs([dict get $values s_$id])}]
        set used [::hedrift::deck::step_of [dict get $point expected] $scale]
        set needed [::hedrift::deck::step_of $measured $scale]
        if {$used > $stepSlack * $needed} {
            dict set point expected $measured
            dict set point delay [expr {max(0.0, [dict get $values d_$id])}]
            lappend coarse $point
        }
    }
    return $coarse
}

proc ::hedrift::characterise::refined_job {job points} {
    lassign [dict get $job arc] corner cellDef group state header options
    set refined [arc_job "[dict get $job name]@step" $corner $cellDef $group $state $points $header $options]
    dict set refined base [dict get $job name]
    return $refined
}

# Per point: delay and output slew (library time unit), internal
# energy (V times the capacitance unit), input capacitance and the
# receiver capacitance of both halves of the input edge (cap unit).
proc ::hedrift::characterise::point_values {values points corner group header} {
    set vdd    [dict get $corner vdd]
    set time   [dict get $header time_scale]
    set cap    [dict get $header cap_scale]
    set energy [expr {[dict get $header voltage_scale] * $cap}]
    set derate [dict get $header slew_derate_from_library]
    set found {}
    foreach point $points {
        set id [dict get $point id]
        set edge [dict get $point edge]
        foreach kind {d s q qi qh ia ib w} {
            set $kind [dict get $values ${kind}_$id]
        }
        set outEdge [::hedrift::deck::output_edge $edge [dict get $group sense]]

        # supply energy less leakage and, on the charging edge, the load's CV2
        set supplied [expr {-$q * $vdd}]
        set leaked   [expr {-($ia + $ib) / 2.0 * $vdd * $w}]
        set stored   [expr {$outEdge eq "rise" ? [dict get $point load] * $vdd * $vdd : 0.0}]

        # input charge before and after the input threshold
        lassign [expr {$edge eq "rise" ? [list 0.0 $vdd] : [list $vdd 0.0]}] v0 v1
        set threshold [expr {$vdd * [dict get $header input_threshold_pct_$edge] / 100.0}]
        if {!($threshold > 0.0 && $threshold < $vdd)} {
            ::hedrift::fail "point $id: input threshold $threshold V does not lie inside the swing 0 to $vdd V"
        }
        dict set found $id [dict create \
            delay     [expr {$d / $time}] \
            slew      [expr {$s / $derate / $time}] \
            energy    [expr {($supplied - $leaked - $stored) / $energy}] \
            cin       [expr {abs($qi) / $vdd / $cap}] \
            receiver1 [expr {abs($qh) / abs($threshold - $v0) / $cap}] \
            receiver2 [expr {abs($qi - $qh) / abs($v1 - $threshold) / $cap}] \
            out_edge  $outEdge]
    }
    return $found
}

# ------------------------------------------------------------------
# pin capacitance
# ------------------------------------------------------------------
# (rise - fall) / (rise + fall) of the receiver capacitance before the
# input threshold at every grid point of a group
proc ::hedrift::characterise::asymmetries {found rows columns} {
    set values {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set rise [dict get $found r_${i}_$j receiver1]
            set fall [dict get $found f_${i}_$j receiver1]
            if {!($rise > 0 && $fall > 0)} {
                ::hedrift::fail "grid point ${i}_$j: receiver capacitance before the threshold is\
                                 $rise on a rising and $fall on a falling input, not both above zero"
            }
            lappend values [expr {($rise - $fall) / ($rise + $fall)}]
        }
    }
    return $values
}

proc ::hedrift::characterise::median {values} {
    if {![llength $values]} {
        ::hedrift::fail "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Returns {capacitance rise_capacitance fall_capacitance}. The mean of
# the two edges is the charge over the swing. A receiving input draws
# more of its charge before the threshold on one edge than on the
# other, which moves its driver's 50% crossing, while the rest of the
# charge slows the tail of the edge that the next stage sees, so the
# two edges part by edgeShare of the median asymmetry of the charge
# before the threshold.
proc ::hedrift::characterise::edge_capacitances {rise fall asymmetries} {
    variable edgeShare
    set mean [expr {($rise + $fall) / 2.0}]
    set part [expr {$edgeShare * [median $asymmetries]}]
    return [list $mean [expr {$mean * (1.0 + $part)}] [expr {$mean * (1.0 - $part)}]]
}

# ------------------------------------------------------------------
# leakage
# ------------------------------------------------------------------
proc ::hedrift::characterise::leakage_job {name corner cellDef} {
    set inputs [dict get $cellDef inputs]
    set text [::hedrift::deck::leakage $corner [dict get $cellDef name] $inputs [dict get $cellDef output]]
    set expect {}
    for {set code 0} {$code < (1 << [llength $inputs])} {incr code} {
        lappend expect leak_$code
    }
    return [dict create name $name text $text expect $expect]
}

proc ::hedrift::characterise::leakage_states {values corner cellDef header} {
    set inputs [dict get $cellDef inputs]
    set count [llength $inputs]
    set scale [dict get $header power_scale]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set terms {}
        for {set bit 0} {$bit < $count} {incr bit} {
            set pin [lindex $inputs $bit]
            lappend terms [expr {($code >> ($count - 1 - $bit)) & 1 ? $pin : "!$pin"}]
        }
        set power [expr {[dict get $values leak_$code] * [dict get $corner vdd] / $scale}]
        lappend states [dict create when [join $terms &] value $power]
    }
    return $states
}

# ------------------------------------------------------------------
# tables of a group
# ------------------------------------------------------------------
# found: the point values of the group's one side state. Delay, slew
# and power tables are named by the output edge, receiver tables by
# the input edge.
proc ::hedrift::characterise::group_tables {entry group found} {
    set rows [llength [dict get $entry index_1]]
    set columns [llength [dict get $entry index_2]]
    set tables {}
    foreach edge {rise fall} {
        set outEdge [::hedrift::deck::output_edge $edge [dict get $group sense]]
        foreach {table kind} [list cell_$outEdge delay ${outEdge}_transition slew ${outEdge}_power energy \
                                  receiver_capacitance1_$edge receiver1 receiver_capacitance2_$edge receiver2] {
            set values {}
            for {set i 0} {$i < $rows} {incr i} {
                set row {}
                for {set j 0} {$j < $columns} {incr j} {
                    lappend row [dict get $found [string index $edge 0]_${i}_$j $kind]
                }
                lappend values $row
            }
            dict set tables $table $values
        }
    }
    return $tables
}

# ------------------------------------------------------------------
# cells of a corner
# ------------------------------------------------------------------
# Returns {cells results}: the Liberty cell dicts and every run. Every
# deck of every cell, the validation decks too, goes to the pool in one
# call so that both workers finish together.
proc ::hedrift::characterise::corner {corner cellKeys header} {
    set grids [read_grids [dict get $corner grid] $cellKeys]
    set jobs {}
    set plan {}
    foreach key $cellKeys {
        set cellDef [::hedrift::cell $key]
        set grid [dict get $grids $key]
        foreach group [dict get $cellDef groups] {
            set id [dict get $group id]
            if {![dict exists $grid $id]} {
                ::hedrift::fail "grid of $key at [dict get $corner grid] has no group $id"
            }
            set points [grid_points [dict get $grid $id] $header]
            set name $key/$id
            lappend jobs [arc_job $name $corner $cellDef $group [dict get $group state] $points $header]
            dict lappend plan $key [list $id $name $points]
        }
        lappend jobs [leakage_job $key/leakage $corner $cellDef]
    }
    lappend jobs {*}[validation_jobs $corner $cellKeys $grids $header]

    set results [run_jobs $jobs]

    set cells {}
    foreach key $cellKeys {
        lappend cells [assemble $key [::hedrift::cell $key] [dict get $grids $key] [dict get $plan $key] \
                           $results $corner $header]
    }
    return [list $cells $results]
}

proc ::hedrift::characterise::validation_jobs {corner cellKeys grids header} {
    set jobs {}
    foreach key $cellKeys {
        set cellDef [::hedrift::cell $key]
        set grid [dict get $grids $key]
        foreach group [dict get $cellDef groups] {
            lappend jobs {*}[::hedrift::validate::jobs $corner $key $group [limited_entry $cellDef $grid $group] $header]
        }
    }
    return $jobs
}

# A group's grid entry with the output's limits, where validation
# takes a point of its own
proc ::hedrift::characterise::limited_entry {cellDef grid group} {
    set entry [dict get $grid [dict get $group id]]
    dict set entry limit [output_limits $cellDef $grid]
    return $entry
}

# {max_transition max_capacitance} of the output: the smallest last
# slew index and the smallest last load index over the cell's groups,
# so that every legal point lies inside every table of the output
proc ::hedrift::characterise::output_limits {cellDef grid} {
    set maxSlew ""
    set maxLoad ""
    foreach group [dict get $cellDef groups] {
        set id [dict get $group id]
        if {![dict exists $grid $id]} {
            ::hedrift::fail "[dict get $cellDef name]: the grid has no group $id"
        }
        set lastSlew [lindex [dict get $grid $id index_1] end]
        set lastLoad [lindex [dict get $grid $id index_2] end]
        if {$maxSlew eq "" || $lastSlew < $maxSlew} {
            set maxSlew $lastSlew
        }
        if {$maxLoad eq "" || $lastLoad < $maxLoad} {
            set maxLoad $lastLoad
        }
    }
    return [list $maxSlew $maxLoad]
}

proc ::hedrift::characterise::assemble {key cellDef grid plan results corner header} {
    set output [dict get $cellDef output]
    set timing {}
    set power {}
    set capacitance {}
    set asymmetry {}
    foreach group [dict get $cellDef groups] {
        set id [dict get $group id]
        set entry [dict get $grid $id]
        set found ""
        foreach item $plan {
            lassign $item groupId name points
            if {$groupId eq $id} {
                set found [point_values [dict get $results $name] $points $corner $group $header]
            }
        }
        if {$found eq ""} {
            ::hedrift::fail "$key: group $id was not swept"
        }
        set tables [group_tables $entry $group $found]
        set rows [llength [dict get $entry index_1]]
        set columns [llength [dict get $entry index_2]]

        # timing and power groups
        set common [dict create pin $output related_pin [dict get $group related] \
                        index_1 [dict get $entry index_1] index_2 [dict get $entry index_2]]
        set arc [dict merge $common [dict create timing_sense [dict get $group sense]]]
        foreach attribute {when sdf_cond} {
            if {[dict exists $group $attribute]} {
                dict set arc $attribute [dict get $group $attribute]
            }
        }
        foreach table {cell_rise cell_fall rise_transition fall_transition
                       receiver_capacitance1_rise receiver_capacitance2_rise
                       receiver_capacitance1_fall receiver_capacitance2_fall} {
            dict set arc $table [dict get $tables $table]
        }
        lappend timing $arc
        set energy $common
        if {[dict exists $group when]} {
            dict set energy when [dict get $group when]
        }
        dict set energy rise_power [dict get $tables rise_power]
        dict set energy fall_power [dict get $tables fall_power]
        lappend power $energy

        # charge over the swing at the first grid point, largest over
        # groups, and the edge asymmetry of the charge before the input
        # threshold at every grid point
        set pin [dict get $group related]
        foreach edge {rise fall} {
            set value [dict get $found [string index $edge 0]_0_0 cin]
            if {![dict exists $capacitance $pin $edge] || $value > [dict get $capacitance $pin $edge]} {
                dict set capacitance $pin $edge $value
            }
        }
        dict lappend asymmetry $pin {*}[asymmetries $found $rows $columns]
    }
    lassign [output_limits $cellDef $grid] maxSlew maxLoad

    # pins
    set pins {}
    foreach pin [dict get $cellDef inputs] {
        if {![dict exists $capacitance $pin]} {
            ::hedrift::fail "$key: input $pin has no timing group, so no capacitance was measured"
        }
        lassign [edge_capacitances [dict get $capacitance $pin rise] [dict get $capacitance $pin fall] \
                     [dict get $asymmetry $pin]] mean rise fall
        dict set pins $pin [dict create direction input capacitance $mean \
            rise_capacitance $rise fall_capacitance $fall max_transition $maxSlew]
    }
    dict set pins $output [dict create direction output function [dict get $cellDef function] \
        max_capacitance $maxLoad max_transition $maxSlew]

    # leakage
    set leakage [leakage_states [dict get $results $key/leakage] $corner $cellDef $header]
    set total 0.0
    foreach state $leakage {
        set total [expr {$total + [dict get $state value]}]
    }

    return [dict create name [dict get $cellDef name] area [::hedrift::kit::lef_area [dict get $cellDef name]] \
        leakage $leakage cell_leakage_power [expr {$total / [llength $leakage]}] \
        pins $pins timing $timing power $power]
}

# ------------------------------------------------------------------
# validation off the grid
# ------------------------------------------------------------------
# Simulates the validation points of every group, compares them with
# the tables, and drops from the library every timing group (and its
# power group) that misses. Returns {library rows}.
# results: the validation runs where characterise::corner made them
proc ::hedrift::characterise::validation {corner cellKeys library header {results ""}} {
    set grids [read_grids [dict get $corner grid] $cellKeys]
    if {$results eq ""} {
        set results [run_jobs [validation_jobs $corner $cellKeys $grids $header]]
    }

    set rows {}
    set kept {}
    foreach key $cellKeys cell $library {
        set cellDef [::hedrift::cell $key]
        set grid [dict get $grids $key]
        set timing {}
        set power {}
        foreach group [dict get $cellDef groups] arc [dict get $cell timing] energy [dict get $cell power] {
            set entry [limited_entry $cellDef $grid $group]
            set simulated [::hedrift::validate::simulated $results $corner $key $group $entry $header]
            set groupRows [::hedrift::validate::compare $corner $key $group $arc $simulated]
            lappend rows {*}$groupRows
            set missed 0
            foreach row $groupRows {
                if {![dict get $row pass]} {
                    set missed 1
                }
            }
            if {!$missed} {
                lappend timing $arc
                lappend power $energy
            }
        }
        dict set cell timing $timing
        dict set cell power $power
        lappend kept $cell
    }
    return [list $kept $rows]
}
