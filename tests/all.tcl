# Run every test file and fail on any failure

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -verbose pe -singleproc 1
proc exit {args} {}
set failed [runAllTests]
rename exit {}

# Take the verdict from runAllTests, because its last summary resets the
# counts of failed tests before they can be read here.
if {$failed} {
    ::exit 1
}
