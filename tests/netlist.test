# ------------------------------------------------------------------
# netlist.test  kit subcircuits, shifts, aged netlists and wrappers
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set inverter [::hedrift::netlist::kit_subckt sky130_fd_sc_hd__clkinv_8]
set wrapper  [::hedrift::models::wrapper_text]

# transistor lines of a subcircuit text, split into words
proc device_lines {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase X* [lindex $words 0]]} {
            lappend found $words
        }
    }
    return $found
}

# expected shifts of every transistor of the inverter, by its type
proc shifts_by_type {dvthP dvthN} {
    set shifts {}
    foreach device [::hedrift::netlist::transistors $::inverter] {
        lassign $device name type
        dict set shifts $name [expr {$type eq "pmos" ? $dvthP : $dvthN}]
    }
    return $shifts
}

# Lines of the aged text that break the wrapper rule: each transistor
# line must be its kit line with the wrapper model and its own dvth.
proc aged_faults {aged dvthP dvthN} {
    set names {
        sky130_fd_pr__pfet_01v8_hvt {hedrift_pfet_01v8_hvt p}
        sky130_fd_pr__nfet_01v8     {hedrift_nfet_01v8     n}
    }
    set faults {}
    foreach kit [device_lines $::inverter] new [device_lines $aged] {
        lassign [dict get $names [lindex $kit 5]] model type
        set shift [expr {$type eq "p" ? $dvthP : $dvthN}]
        set expected [concat [lreplace $kit 5 5 $model] [list [format dvth=%.6g $shift]]]
        if {$new ne $expected} {
            lappend faults $new
        }
    }
    return $faults
}

# ------------------------------------------------------------------
# kit subcircuit
# ------------------------------------------------------------------
test netlist-kit-subckt {clkinv_8 subcircuit from the kit netlist} -body {
    set lines [split [string trim $inverter] \n]
    list [lindex $lines 0] [lindex $lines end] [llength [device_lines $inverter]]
} -result {{.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y} .ends 20}

# The kit's clkinv_8 holds 12 pfet_01v8_hvt and 8 nfet_01v8 lines.
test netlist-transistor-types {types follow the kit model of each line} -body {
    set counts {pmos 0 nmos 0}
    foreach device [::hedrift::netlist::transistors $inverter] {
        dict incr counts [lindex $device 1]
    }
    list $counts [regexp -all {sky130_fd_pr__pfet_01v8_hvt\s} $inverter] \
        [regexp -all {sky130_fd_pr__nfet_01v8\s} $inverter]
} -result {{pmos 12 nmos 8} 12 8}

test netlist-transistor-gates {every transistor of the inverter has gate A} -body {
    lsort -unique [lmap device [::hedrift::netlist::transistors $inverter] {lindex $device 2}]
} -result A

test netlist-ports {ports of the subcircuit line} -body {
    ::hedrift::netlist::ports $inverter
} -result {A VGND VNB VPB VPWR Y}

test netlist-unknown-cell {a cell missing from the kit fails} -body {
    ::hedrift::netlist::kit_subckt sky130_fd_sc_hd__nosuch_1
} -returnCodes error -match glob -result {cell sky130_fd_sc_hd__nosuch_1 not found in *sky130_fd_sc_hd.spice}

# ------------------------------------------------------------------
# uniform shifts
# ------------------------------------------------------------------
test netlist-uniform-pmos-larger {PMOS 0.05, NMOS 0.02} -body {
    set shifts [::hedrift::netlist::uniform_shifts $inverter 0.05 0.02]
    list [dict size $shifts] [expr {$shifts eq [shifts_by_type 0.05 0.02]}]
} -result {20 1}

test netlist-uniform-nmos-larger {PMOS 0.02, NMOS 0.05} -body {
    set shifts [::hedrift::netlist::uniform_shifts $inverter 0.02 0.05]
    list [dict size $shifts] [expr {$shifts eq [shifts_by_type 0.02 0.05]}]
} -result {20 1}

test netlist-uniform-values {values by device, not by position} -body {
    set shifts [::hedrift::netlist::uniform_shifts $inverter 0.05 0.02]
    list [dict get $shifts X0] [dict get $shifts X1] [dict get $shifts X10] [dict get $shifts X18]
} -result {0.05 0.02 0.05 0.02}

test netlist-uniform-not-number {a word for a shift fails} -body {
    ::hedrift::netlist::uniform_shifts $inverter 0.05 abc
} -returnCodes error -result {dvth_n is not a number: abc}

test netlist-uniform-not-number-pmos {a word for the PMOS shift fails} -body {
    ::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 high 0.02
} -returnCodes error -result {dvth_p is not a number: high}

# ------------------------------------------------------------------
# aged netlist
# ------------------------------------------------------------------
test netlist-aged-pmos-larger {wrapper model and dvth on every line, 0.05/0.02} -body {
    set aged [::hedrift::netlist::aged $inverter [shifts_by_type 0.05 0.02]]
    list [llength [device_lines $aged]] [aged_faults $aged 0.05 0.02]
} -result {20 {}}

test netlist-aged-nmos-larger {wrapper model and dvth on every line, 0.02/0.05} -body {
    set aged [::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0.02 0.05]
    list [llength [device_lines $aged]] [aged_faults $aged 0.02 0.05]
} -result {20 {}}

test netlist-aged-other-lines {subcircuit and ends lines are kept} -body {
    set aged [split [string trim [::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0.05 0.02]] \n]
    list [lindex $aged 0] [lindex $aged end] [llength $aged]
} -result {{.subckt sky130_fd_sc_hd__clkinv_8 A VGND VNB VPB VPWR Y} .ends 22}

test netlist-aged-no-kit-model {no kit device model is left} -body {
    set aged [::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0.05 0.02]
    regexp -all {sky130_fd_pr__} $aged
} -result 0

test netlist-fresh-unchanged {the fresh state is the kit text} -body {
    expr {[::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0 0] eq $inverter}
} -result 1

test netlist-one-shift-aged {a shift of one type alone ages the cell} -body {
    set aged [::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0 0.02]
    aged_faults $aged 0 0.02
} -result {}

test netlist-missing-shift {a transistor without a shift fails} -body {
    ::hedrift::netlist::aged $inverter [dict remove [shifts_by_type 0.05 0.02] X7]
} -returnCodes error -result {no shift given for transistor X7}

test netlist-aged-not-number {a word as a transistor shift fails} -body {
    ::hedrift::netlist::aged $inverter [dict replace [shifts_by_type 0.05 0.02] X3 abc]
} -returnCodes error -match glob -result {*abc*}

# ------------------------------------------------------------------
# wrapper devices
# ------------------------------------------------------------------
test netlist-wrapper-signs {one plus and one minus dvth, each in delvto} -body {
    list [regexp -all {\+ dvth} $wrapper] [regexp -all {\- dvth} $wrapper] \
        [regexp -all {(?n)^\+\s*delvto\s*=\s*\{[^\n]*\+ dvth\}\s*$} $wrapper] \
        [regexp -all {(?n)^\+\s*delvto\s*=\s*\{[^\n]*- dvth\}\s*$} $wrapper]
} -result {1 1 1 1}

test netlist-wrapper-sign-by-type {nmos adds dvth, pmos subtracts it} -body {
    set nmos [::hedrift::models::block $wrapper {^\.subckt\s+hedrift_nfet_01v8\s} {^\.ends}]
    set pmos [::hedrift::models::block $wrapper {^\.subckt\s+hedrift_pfet_01v8_hvt\s} {^\.ends}]
    list [regexp {(?n)^\+\s*delvto\s*=.*\+ dvth\}\s*$} $nmos] \
         [regexp {(?n)^\+\s*delvto\s*=.*- dvth\}\s*$} $pmos]
} -result {1 1}

test netlist-wrapper-names {both wrapper subcircuits, each once} -body {
    list [regexp -all {(?n)^\.subckt\s+hedrift_pfet_01v8_hvt\s} $wrapper] \
         [regexp -all {(?n)^\.subckt\s+hedrift_nfet_01v8\s} $wrapper] \
         [regexp -all {(?n)^\.ends} $wrapper]
} -result {1 1 2}

test netlist-wrapper-param {each wrapper declares dvth with default 0} -body {
    regexp -all {(?n)^\.param dvth = 0 } $wrapper
} -result 2

# ------------------------------------------------------------------
# model cards
# ------------------------------------------------------------------
test netlist-section-tt {tt includes the fet models and tt parameters by whole path} -body {
    set lines [::hedrift::models::section_lines tt]
    set folder [file join [::hedrift::kit::root] libs.tech combined continuous]
    list [expr {".include [file join $folder models_fet.spice]" in $lines}] \
         [expr {".include [file join $folder parameters_fet_tt.spice]" in $lines}] \
         [file pathtype $folder]
} -result {1 1 absolute}

test netlist-section-paths {every included file is an absolute path that exists} -body {
    set faults {}
    foreach file [::hedrift::models::included_files [::hedrift::models::section_lines tt]] {
        if {[file pathtype $file] ne "absolute" || ![file isfile $file]} {
            lappend faults $file
        }
    }
    set faults
} -result {}

test netlist-section-unknown {an unknown process fails} -body {
    ::hedrift::models::section_lines zz
} -returnCodes error -match glob -result {process zz has no section in *sky130.lib.spice}

test netlist-kit-nokit {a wrong kit name fails and is named} -setup {
    set saved [array get env PDK]
    set env(PDK) nokit
} -body {
    ::hedrift::models::section_lines tt
} -cleanup {
    unset env(PDK)
    array set env $saved
} -returnCodes error -match glob -result {kit: no kit nokit at *nokit}

test netlist-kit-restored {the kit is found again after the wrong name} -body {
    file tail [::hedrift::kit::root]
} -result sky130A

cleanupTests
