package require tcltest
namespace import ::tcltest::*
test skip-1 {passes} -body { expr {1 + 1} } -result 2
test skip-2 {never runs} -constraints nosuchconstraint -body { expr {1 + 1} } -result 2
cleanupTests
