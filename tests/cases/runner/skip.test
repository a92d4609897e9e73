# skip-2 never runs, because its constraint is never set, so the runner
# must count the skip as a failure

package require tcltest
namespace import ::tcltest::*
test skip-1 {passes} -body { expr {1 + 1} } -result 2
test skip-2 {never runs} -constraints nosuchconstraint -body { expr {1 + 1} } -result 2
cleanupTests
