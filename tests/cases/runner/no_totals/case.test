package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass}

test runner-passes {a case that passes} -body {expr {1 + 1}} -result 2
error "the file stops before its totals"

cleanupTests
