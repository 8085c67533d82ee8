# Control for the planted test files (tests/00_harness.test): one passing
# test and its cleanupTests.
package require tcltest 2
namespace import -force ::tcltest::*

test planted-3.1 {a test that passes} -body {expr {2 + 2}} -result 4

cleanupTests
