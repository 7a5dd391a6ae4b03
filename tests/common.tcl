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

# Every test file shares the deck cache of the main build, so that the
# build and the tests never run one deck twice in a CI run. A test of
# the cache itself names a cache of its own.
if {![info exists ::env(HEDRIFT_CACHE)]} {
    set ::env(HEDRIFT_CACHE) [file join [file dirname $testsDir] build cache]
}

# The library of a built corner and its validation rows, characterised
# in the tests' own corner folder when missing. Its runs come from the
# shared cache, so the build finds them there and the tests find the
# build's, and no test writes the product's build folder.
proc built_corner_library {corner} {
    set root [file dirname $::testsDir]
    set folder [file join $root build tests corners]
    set library [file join $folder lib hedrift_$corner.lib]
    set rows [file join $folder reports validation_$corner.csv]
    if {![file exists $library] || ![file exists $rows]} {
        set saved [array get ::env HEDRIFT_BUILD]
        set ::env(HEDRIFT_BUILD) $folder
        try {
            exec [info nameofexecutable] [file join $root bin hedrift] characterise -corner $corner >@ stdout 2>@ stderr
        } finally {
            unset -nocomplain ::env(HEDRIFT_BUILD)
            array set ::env $saved
        }
    }
    return [list $library $rows]
}
