# One passing and one failing test

package require tcltest
namespace import ::tcltest::*
test fail-0 {passes} -body { expr {1 + 1} } -result 2
test fail-1 {fails} -body { expr {1 + 1} } -result 3
cleanupTests
