# Deliberate test bug (planted by tests/00_harness.test): one passing test,
# then an error at the file's top level, before its cleanupTests.
package require tcltest 2
namespace import -force ::tcltest::*

test planted-1.1 {a test that passes} -body {expr {1 + 1}} -result 2

error "planted top-level error"

cleanupTests
