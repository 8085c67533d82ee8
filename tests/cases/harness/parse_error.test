# Deliberate test bug (planted by tests/00_harness.test): the body of the
# test below lacks its closing brace, so the file does not parse.
package require tcltest 2
namespace import -force ::tcltest::*

test planted-2.1 {a test that would pass} -body {
    expr {1 + 1}
-result 2

cleanupTests
