package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass}

test runner-passes {a case that passes} -body {expr {1 + 1}} -result 2
test runner-skipped {a case that is skipped} -constraints knownBug -body {expr {1 + 1}} -result 2

cleanupTests
