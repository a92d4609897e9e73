# A file that exits before tcltest prints its totals

package require tcltest
namespace import ::tcltest::*
test crash-1 {passes} -body { expr {1 + 1} } -result 2
exit 3
