# ------------------------------------------------------------------
# paths.test  timed-path gate of rings and chains
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set env(HEDRIFT_BUILD) [::hedrift::root build tests paths]
file delete -force $env(HEDRIFT_BUILD)

proc made_row {name error {corner tt_025C_1v80} {figure period}} {
    set transient 1.0
    return [::hedrift::paths::row [dict create corner $corner name $name kind ring readback_ps 0.0] \
                $figure [expr {$transient * (1.0 + $error)}] $transient]
}

proc misses_file {text} {
    return [::hedrift::write_text [::hedrift::build tests paths misses] $text]
}

# ------------------------------------------------------------------
# rows and bound
# ------------------------------------------------------------------
test paths-bound {9.99% passes and 10.01% fails, on either side} -body {
    lmap error {0.0999 0.1001 -0.0999 -0.1001} {dict get [made_row r $error] pass}
} -result {1 0 1 0}

test paths-error-sense {the error is the tables' figure over the transient one, less one} -body {
    set row [::hedrift::paths::row {corner c name n kind ring readback_ps 0} period 1.1 1.0]
    format %.4f [dict get $row error]
} -result 0.1000

test paths-worst {the row furthest from its run is picked in both orders} -body {
    set small [made_row small 0.02]
    set large [made_row large -0.05]
    list [dict get [::hedrift::paths::worst [list $small $large]] name] \
        [dict get [::hedrift::paths::worst [list $large $small]] name]
} -result {large large}

# ------------------------------------------------------------------
# judging with the list of misses
# ------------------------------------------------------------------
test paths-judge-pass {rows within the bound pass with an empty list} -body {
    ::hedrift::paths::judge [list [made_row a 0.05] [made_row b -0.03]] {}
} -result {2 {}}

test paths-judge-unlisted {a miss that is not listed fails} -body {
    list [catch {::hedrift::paths::judge [list [made_row a 0.05] [made_row b 0.12]] {}} message] \
        [string match "*1 row(s) outside 10.0% and not listed*tt_025C_1v80 b period*+12.00%*" $message]
} -result {1 1}

test paths-judge-listed {a listed miss at its listed error is printed and passes} -body {
    set misses [::hedrift::paths::read_misses [misses_file "b tt_025C_1v80 period +12.00% a made-up reason\n"]]
    lassign [::hedrift::paths::judge [list [made_row a 0.05] [made_row b 0.12]] $misses] passed listed
    list $passed [llength $listed] [string match "*(listed: a made-up reason)" [lindex $listed 0]]
} -result {1 1 1}

test paths-judge-listed-moved {a listed miss whose error moved fails} -body {
    set misses [::hedrift::paths::read_misses [misses_file "b tt_025C_1v80 period +12.00% reason\n"]]
    list [catch {::hedrift::paths::judge [list [made_row b 0.125]] $misses} message] \
        [string match "*stands on the list of misses at +12.00%*" $message]
} -result {1 1}

test paths-judge-listed-passing {a listed row that passes fails, so that the list stays true} -body {
    set misses [::hedrift::paths::read_misses [misses_file "b tt_025C_1v80 period +12.00% reason\n"]]
    list [catch {::hedrift::paths::judge [list [made_row b 0.02]] $misses} message] \
        [string match "*passes but stands on the list of misses*" $message]
} -result {1 1}

test paths-judge-empty {no rows fail} -body {
    list [catch {::hedrift::paths::judge {} {}} message] $message
} -result {1 {timed paths: no rows to judge}}

test paths-misses-garbled {a list line without its reason or with a bare error fails} -body {
    list [catch {::hedrift::paths::read_misses [misses_file "b tt_025C_1v80 period +12.00%\n"]}] \
        [catch {::hedrift::paths::read_misses [misses_file "b tt_025C_1v80 period 12 reason\n"]}] \
        [catch {::hedrift::paths::read_misses [::hedrift::build tests paths no_such_file]}]
} -result {1 1 1}

test paths-misses-committed {the committed list reads} -body {
    expr {[dict size [::hedrift::paths::read_misses [::hedrift::root rings misses]]] >= 0}
} -result 1

test paths-descriptions {the CI set holds seven rings and two chains} -body {
    set kinds [lmap description [::hedrift::paths::descriptions] {dict get $description kind}]
    list [llength [lsearch -all $kinds ring]] [llength [lsearch -all $kinds chain]]
} -result {7 2}

# ------------------------------------------------------------------
# one corner end to end
# ------------------------------------------------------------------
# A three-stage clkinv_8 ring and a two-cell chain at tt_025C_1v80,
# tables against transient runs; needs the built library.
test paths-corner-rows {a small ring and chain at tt_025C_1v80 are within the bound} -body {
    lassign [built_corner_library tt_025C_1v80] library rows
    file mkdir [::hedrift::build lib] [::hedrift::build reports]
    file copy -force $library [::hedrift::build lib]
    file copy -force $rows [::hedrift::build reports]
    set header [::hedrift::kit::liberty_header [::hedrift::kit::liberty_path tt_025C_1v80]]
    set descriptions [list [::hedrift::ring::read [case_path ring_three.tcl]] \
                          [::hedrift::ring::read [case_path ring_chain_two.tcl]]]
    set rows [::hedrift::paths::corner_rows $descriptions [::hedrift::corner tt_025C_1v80] $header]
    list [llength $rows] [lmap row $rows {dict get $row pass}] \
        [lmap row $rows {expr {[dict get $row transient] > 0}}]
} -result {3 {1 1 1} {1 1 1}}

cleanupTests
