package require tcltest 2.5
namespace import ::tcltest::*

test runner-pass {passing test} -body {expr {1 + 1}} -result 2

error "planted load error"

cleanupTests
