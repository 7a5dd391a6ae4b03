# ------------------------------------------------------------------
# calculator.tcl  delay and slew of one arc from Liberty
# ------------------------------------------------------------------

namespace eval ::hedrift::calculator {
    variable libraries {}
}

# Liberty files are read once a process.
proc ::hedrift::calculator::library {path} {
    variable libraries
    set path [file normalize $path]
    if {![dict exists $libraries $path]} {
        ::hedrift::require_file $path "Liberty file"
        dict set libraries $path [::hedrift::nldm::read_liberty $path]
    }
    return [dict get $libraries $path]
}

proc ::hedrift::calculator::check_point {slew load} {
    foreach {name value} [list slew $slew load $load] {
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "$name is not a number: '$value'"
        }
        if {$value < 0} {
            ::hedrift::fail "$name must not be negative: $value"
        }
    }
}

# edge is the output edge. Returns {delay D slew S when W sense T}
# in the library's units, interpolated as OpenSTA does.
proc ::hedrift::calculator::lookup {path cell pin related edge slew load {when ""}} {
    check_point $slew $load
    if {$edge ni {rise fall}} {
        ::hedrift::fail "edge must be rise or fall (the output edge), not '$edge'"
    }
    set liberty [library $path]
    if {![dict exists $liberty cells $cell]} {
        ::hedrift::fail "cell $cell is not in $path"
    }
    if {$when eq ""} {
        set arc [::hedrift::nldm::find_arc $liberty $cell $pin $related]
    } else {
        set arc [::hedrift::nldm::find_arc $liberty $cell $pin $related $when]
    }
    set result [dict create when [dict get $arc when] sense [dict get $arc timing_sense]]
    foreach {key table} [list delay cell_$edge slew ${edge}_transition] {
        if {![dict exists $arc $table]} {
            ::hedrift::fail "$cell $related to $pin has no $table table"
        }
        dict set result $key [::hedrift::nldm::lookup [dict get $arc $table] $slew $load]
    }
    return $result
}

# ------------------------------------------------------------------
# state of a query
# ------------------------------------------------------------------
proc ::hedrift::calculator::same {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

proc ::hedrift::calculator::corners {} {
    set found {}
    foreach path [lsort [glob -nocomplain [::hedrift::root corners *.tcl]]] {
        set name [file rootname [file tail $path]]
        if {$name ne "built"} {
            lappend found [::hedrift::corner $name]
        }
    }
    return $found
}

# Named as the corners are (tt_025C_1v80), shifts in mV, with p for a
# decimal point: state_tt_025C_1v80_p30_n10
proc ::hedrift::calculator::state_name {process vdd temp dvthP dvthN} {
    # kept out of expr, which would read 025 as an octal number
    if {$temp < 0} {
        set temperature [format n%02g [expr {-$temp}]]
    } else {
        set temperature [format %03g $temp]
    }
    set supply [string map {. v} [format %.2f $vdd]]
    set shifts {}
    foreach value [list $dvthP $dvthN] {
        lappend shifts [string map {. p - m} [format %g [expr {$value * 1000.0}]]]
    }
    return [format "state_%s_%sC_%s_p%s_n%s" $process [string map {. p} $temperature] $supply {*}$shifts]
}

# The corner that holds a state, or a new on-demand corner whose grid
# is that of the fresh corner with the same process, supply and
# temperature, or its own when there is none.
proc ::hedrift::calculator::state {process vdd temp dvthP dvthN} {
    foreach {name value} [list vdd $vdd temp $temp dvth_p $dvthP dvth_n $dvthN] {
        if {![::hedrift::is_number $value]} {
            ::hedrift::fail "$name is not a number: '$value'"
        }
    }
    if {$process ni {tt ss ff sf fs}} {
        ::hedrift::fail "unknown process '$process' (tt, ss, ff, sf or fs)"
    }
    if {$vdd <= 0} {
        ::hedrift::fail "vdd must be positive: $vdd"
    }
    set grid ""
    foreach corner [corners] {
        if {[dict get $corner process] ne $process || ![same [dict get $corner vdd] $vdd]
                || ![same [dict get $corner temp] $temp]} continue
        if {[same [dict get $corner dvth_p] $dvthP] && [same [dict get $corner dvth_n] $dvthN]} {
            return $corner
        }
        if {[dict get $corner dvth_p] == 0 && [dict get $corner dvth_n] == 0} {
            set grid [dict get $corner name]
        }
    }
    set name [state_name $process $vdd $temp $dvthP $dvthN]
    if {$grid eq ""} {
        set grid $name
    }
    return [dict create name $name process $process vdd $vdd temp $temp dvth_p $dvthP dvth_n $dvthN grid $grid]
}

# ------------------------------------------------------------------
# library of a state
# ------------------------------------------------------------------
# A built corner's Liberty when it holds the cell; otherwise the cell
# is characterised at the state through the pool, whose cache makes a
# repeated query free.
proc ::hedrift::calculator::library_path {corner cellKey header} {
    set name [dict get $corner name]
    set cellName [dict get [::hedrift::cell $cellKey] name]
    set built [::hedrift::build lib hedrift_$name.lib]
    if {[file exists $built] && [dict exists [library $built] cells $cellName]} {
        return $built
    }

    set path [::hedrift::build lib ondemand hedrift_${name}__$cellKey.lib]
    if {[file exists $path]} {
        return $path
    }
    set gridCorner [dict get $corner grid]
    if {[::hedrift::characterise::find_grid $gridCorner $cellKey] eq ""} {
        set fresh [dict merge $corner [dict create name $gridCorner dvth_p 0 dvth_n 0]]
        set chosen [::hedrift::grid::choose $fresh [list $cellKey] $header]
        ::hedrift::grid::write $gridCorner $chosen "hedrift delay (on-demand state $name)" [::hedrift::build grids]
    }
    lassign [::hedrift::characterise::corner $corner [list $cellKey] $header] cells
    set comment "Generated on demand by `hedrift delay` for state $name; do not edit."
    ::hedrift::liberty::write $path $header $corner $cells $comment
    return $path
}

# ------------------------------------------------------------------
# query
# ------------------------------------------------------------------
# options: cell arc edge dvth_p dvth_n vdd temp process slew load when
proc ::hedrift::calculator::query {options header} {
    set cellKey [dict get $options cell]
    regsub {^sky130_fd_sc_hd__} $cellKey {} cellKey
    set cellDef [::hedrift::cell $cellKey]
    if {![regexp {^([A-Za-z0-9_]+)-([A-Za-z0-9_]+)$} [dict get $options arc] -> related pin]} {
        ::hedrift::fail "arc must be written INPUT-OUTPUT (e.g. A-Y), not '[dict get $options arc]'"
    }
    if {$pin ne [dict get $cellDef output] || $related ni [dict get $cellDef inputs]} {
        ::hedrift::fail "[dict get $cellDef name] has no arc $related-$pin (inputs [dict get $cellDef inputs], output [dict get $cellDef output])"
    }
    check_point [dict get $options slew] [dict get $options load]
    set corner [state [dict get $options process] [dict get $options vdd] [dict get $options temp] \
                    [dict get $options dvth_p] [dict get $options dvth_n]]
    set path [library_path $corner $cellKey $header]
    set result [lookup $path [dict get $cellDef name] $pin $related [dict get $options edge] \
                    [dict get $options slew] [dict get $options load] [dict get $options when]]
    return [dict merge $result [dict create library $path corner [dict get $corner name] \
                cell [dict get $cellDef name] related $related pin $pin]]
}
