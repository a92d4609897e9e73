package require tcltest
namespace import ::tcltest::*
test crash-1 {passes} -body { expr {1 + 1} } -result 2
exit 3
