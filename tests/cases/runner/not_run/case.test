package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass}

test runner-passes {a case that passes} -body {expr {1 + 1}} -result 2
test runner-fails {a case that fails} -body {expr {1 + 1}} -result 3

cleanupTests
