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
# garbled shifts and device lines
# ------------------------------------------------------------------
# a made-up cell of the case file
proc case_cell {name} {
    set text [::hedrift::read_text [case_path netlist_devices.spice]]
    return "[::hedrift::models::block $text "^\\.subckt\\s+$name\\s" {^\.ends}]\n"
}

# 0x0 compared equal to 0 and gave the fresh kit text
test netlist-text-hex-zero {a hexadecimal zero shift is refused, not taken as fresh} -body {
    ::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0x0 0
} -returnCodes error -result {dvth_p is not a number: 0x0}

test netlist-text-octal {an octal-looking shift is refused} -body {
    ::hedrift::netlist::text sky130_fd_sc_hd__clkinv_8 0.05 0125
} -returnCodes error -result {dvth_n is not a number: 0125}

test netlist-uniform-hex {a hexadecimal shift is refused} -body {
    ::hedrift::netlist::uniform_shifts $inverter 0x10 0.02
} -returnCodes error -result {dvth_p is not a number: 0x10}

test netlist-aged-octal {an octal-looking transistor shift is refused} -body {
    ::hedrift::netlist::aged $inverter [dict replace [shifts_by_type 0.05 0.02] X3 0125]
} -returnCodes error -result {shift of transistor X3 is not a number: 0125}

test netlist-aged-extra-shift {a shift for a transistor the cell lacks fails} -body {
    ::hedrift::netlist::aged $inverter [dict replace [shifts_by_type 0.05 0.02] X99 0.05]
} -returnCodes error -result {shift given for X99, which is no transistor of the cell}

# An M line was skipped and stayed fresh in the aged netlist.
test netlist-device-mos-line {a device line other than a kit subcircuit fails} -body {
    ::hedrift::netlist::transistors [case_cell hedrift_case_mos]
} -returnCodes error -result {subcircuit hedrift_case_mos line 3: not a transistor line: 'M1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u'}

test netlist-device-no-wrapper {a kit model without a wrapper names the device and line} -body {
    ::hedrift::netlist::aged [case_cell hedrift_case_special] {X0 0.05 X1 0.02}
} -returnCodes error -result {subcircuit hedrift_case_special line 3: device X1 model sky130_fd_pr__special_nfet_01v8 has no wrapper}

test netlist-device-continued {a device line continued with + fails} -body {
    ::hedrift::netlist::uniform_shifts [case_cell hedrift_case_continued] 0.05 0.02
} -returnCodes error -result {subcircuit hedrift_case_continued line 2: device X0 goes on to line 3, which is not read}

test netlist-device-short {a three-word device line is not skipped} -body {
    ::hedrift::netlist::uniform_shifts [case_cell hedrift_case_resistor] 0.05 0.02
} -returnCodes error -result {subcircuit hedrift_case_resistor line 4: device XR0 model sky130_fd_pr__res_generic_po has no wrapper}

test netlist-device-kit-cell {an aged kit cell with a special nfet names the kit file} -body {
    ::hedrift::netlist::text sky130_fd_sc_hd__dlclkp_1 0.05 0.02
} -returnCodes error -match glob -result {*sky130_fd_sc_hd.spice: subcircuit sky130_fd_sc_hd__dlclkp_1 line *: device * model sky130_fd_pr__special_nfet_01v8 has no wrapper}

test netlist-ports-continued {ports on a + line after the subcircuit card are kept} -body {
    ::hedrift::netlist::ports [::hedrift::netlist::kit_subckt sky130_fd_sc_hd__sdfbbn_1]
} -result {CLK_N D RESET_B SCD SCE SET_B VGND VNB VPB VPWR Q Q_N}

test netlist-kit-cell-no-ends {a cell cut short before the next subcircuit fails} -body {
    set text [string map {".ends\n" ""} [::hedrift::read_text [case_path netlist_devices.spice]]]
    ::hedrift::models::subckt $text hedrift_case_mos cell netlist_devices.spice
} -returnCodes error -result {cell hedrift_case_mos in netlist_devices.spice has no .ends}

test netlist-kit-cell-runs-on {a cell without .ends before the next one fails} -body {
    set text [string map {"l=150000u\n.ends\n\n.subckt hedrift_case_special" "l=150000u\n\n.subckt hedrift_case_special"} \
                  [::hedrift::read_text [case_path netlist_devices.spice]]]
    ::hedrift::models::subckt $text hedrift_case_mos cell netlist_devices.spice
} -returnCodes error -result {cell hedrift_case_mos in netlist_devices.spice has no .ends before the next .subckt}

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

test netlist-wrapper-no-subckt {a model file without the nfet subcircuit is named} -body {
    ::hedrift::models::wrapper_text [case_path models_fet_no_nfet.spice]
} -returnCodes error -match glob -result {subcircuit sky130_fd_pr__nfet_01v8 not found in */models_fet_no_nfet.spice}

test netlist-wrapper-no-ends {an nfet subcircuit without .ends is refused} -body {
    ::hedrift::models::wrapper_text [case_path models_fet_open.spice]
} -returnCodes error -match glob -result {subcircuit sky130_fd_pr__nfet_01v8 in */models_fet_open.spice has no .ends before the next .subckt}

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

set sections [case_path models_sections.lib.spice]

test netlist-section-case {a section of the case library, quotes taken off the include} -body {
    ::hedrift::models::section_lines fine $sections
} -result [list .param\ corner_factor=1 ".include [case_path models_card.spice]"]

test netlist-section-made-up {a made-up process has no section} -body {
    ::hedrift::models::section_lines xx $sections
} -returnCodes error -match glob -result {process xx has no section in */models_sections.lib.spice}

test netlist-section-missing-include {a missing include names the library line} -body {
    ::hedrift::models::section_lines lost $sections
} -returnCodes error -match glob -result {*/models_sections.lib.spice line 13: model file not found: */models_absent.spice}

test netlist-section-no-endl {a section running into the next one fails} -body {
    ::hedrift::models::section_lines open $sections
} -returnCodes error -match glob -result {*/models_sections.lib.spice: section open of line 16 has no .endl before section after at line 20}

test netlist-section-no-endl-at-end {a section cut by the end of the file fails} -body {
    ::hedrift::models::section_lines last $sections
} -returnCodes error -match glob -result {*/models_sections.lib.spice: section last of line 37 has no .endl}

test netlist-section-crossed-endl {a section closed under another name fails} -body {
    ::hedrift::models::section_lines crossed $sections
} -returnCodes error -match glob -result {*/models_sections.lib.spice line 26: section crossed of line 24 ends with '.endl fine'}

test netlist-section-unread-line {a card without its dot is not dropped} -body {
    ::hedrift::models::section_lines nodot $sections
} -returnCodes error -match glob -result {*/models_sections.lib.spice line 30: section nodot: cannot read 'include models_card.spice'}

test netlist-section-loop {a section that includes itself fails} -body {
    ::hedrift::models::section_lines loop $sections
} -returnCodes error -match glob -result {section loop of */models_sections.lib.spice includes itself}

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
