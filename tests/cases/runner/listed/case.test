package require tcltest 2.5
namespace import ::tcltest::*

test runner-pass {passing test} -body {expr {1 + 1}} -result 2

test runner-fail {failing test} -body {expr {1 + 1}} -result 3

cleanupTests
