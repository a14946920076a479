# ---------------------------------------------------------------------------
# yosys_cell.tcl : read one per-cell Liberty with one instance
# ---------------------------------------------------------------------------
yosys -import

set liberty  $::env(MLP_LIBERTY)
set instance $::env(MLP_DESIGN)
set top      $::env(MLP_TOP)
set counts   $::env(MLP_COUNTS)

read_liberty -lib $liberty
read_verilog $instance
hierarchy -check -top $top
check -assert
tee -q -o $counts stat -json -liberty $liberty
