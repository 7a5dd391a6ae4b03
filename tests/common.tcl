# ------------------------------------------------------------------
# common.tcl  shared set-up for every test file
# ------------------------------------------------------------------
package require tcltest 2.5
namespace import ::tcltest::*

set testsDir [file normalize [file dirname [info script]]]
lappend auto_path [file join [file dirname $testsDir] lib]
package require hedrift

proc case_path {args} {
    return [file join $::testsDir cases {*}$args]
}

proc fixture_path {args} {
    return [file join $::testsDir fixtures {*}$args]
}

# tools on the machine decide which tests can run; a missing tool is
# a failure of the test that needs it, never a skip
proc require_tool {name} {
    if {[auto_execok $name] eq ""} {
        error "tool not found on PATH: $name"
    }
}

# The library of a built corner and its validation rows in the main
# build folder, characterised there when missing, so that the main
# build that follows in CI finds the runs in its cache
proc built_corner_library {corner} {
    set root [file dirname $::testsDir]
    set library [file join $root build lib hedrift_$corner.lib]
    set rows [file join $root build reports validation_$corner.csv]
    if {![file exists $library] || ![file exists $rows]} {
        set saved [array get ::env HEDRIFT_BUILD]
        unset -nocomplain ::env(HEDRIFT_BUILD)
        try {
            exec [info nameofexecutable] [file join $root bin hedrift] characterise -corner $corner >@ stdout 2>@ stderr
        } finally {
            array set ::env $saved
        }
    }
    return [list $library $rows]
}
