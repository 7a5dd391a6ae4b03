# ------------------------------------------------------------------
# faults.test  planted fault patches apply to the present files
# ------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]
set root [file dirname $testsDir]
set outDir [::hedrift::build tests faults]
file delete -force $outDir
set patches [lsort [glob -nocomplain -types f -directory [file join $testsDir faults] *]]

# Empty when git takes the patch, else its complaint
proc refusal {path} {
    require_tool git
    if {[catch {exec git -C $::root apply --check $path 2>@1} message]} {
        return $message
    }
    return ""
}

test faults-present {the fault folder holds patches} -body {
    expr {[llength $patches] > 0}
} -result 1

test faults-apply {every patch applies to the present files without fuzz} -body {
    set faults {}
    foreach path $patches {
        set message [refusal $path]
        if {$message ne ""} {
            lappend faults "[file tail $path]: $message"
        }
    }
    set faults
} -result {}

test faults-deliberate {every patch opens by saying that it is a deliberate test bug} -body {
    lmap path $patches {
        set first [lindex [split [::hedrift::read_text $path] \n] 0]
        expr {[string match "Deliberate test bug: *" $first] ? [continue] : [file tail $path]}
    }
} -result {}

# The first context line of each patch changed in a copy, which git
# must refuse like a stale patch
test faults-garbled {a patch with a changed context line is refused} -body {
    set faults {}
    foreach path $patches {
        set lines [split [::hedrift::read_text $path] \n]
        set hunk [lsearch -regexp $lines {^@@ }]
        set context [lsearch -start $hunk -regexp $lines {^ }]
        if {$hunk < 0 || $context < 0} {
            lappend faults "[file tail $path]: no hunk with a context line"
            continue
        }
        set copy [file join $outDir garbled_[file tail $path]]
        ::hedrift::write_text $copy [join [lreplace $lines $context $context "[lindex $lines $context] garbled"] \n]
        if {[refusal $copy] eq ""} {
            lappend faults "[file tail $path]: the garbled copy applies"
        }
    }
    set faults
} -result {}

cleanupTests
