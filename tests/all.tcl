# Run every test file and fail on any failure

package require tcltest
namespace import ::tcltest::*
configure -testdir [file dirname [file normalize [info script]]] -verbose pe -singleproc 1
proc exit {args} {}
runAllTests
rename exit {}
if {$::tcltest::numTests(Failed) > 0} {
    ::exit 1
}
