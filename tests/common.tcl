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
