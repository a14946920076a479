# ---------------------------------------------------------------------------
# yosys_equiv.tcl : mapped netlist against the design, by SAT
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(MLP_LIBERTY)
set design  $::env(MLP_DESIGN)
set top     $::env(MLP_TOP)
set mapped  $::env(MLP_MAPPED)

# design and netlist, the cells read with their functions
read_verilog $design
yosys rename $top gold
read_liberty $liberty
read_verilog $mapped
yosys rename $top gate

# every output equal for every input; Tcl has its own rename, so the Yosys one is called by name
miter -equiv -make_assert -flatten gold gate miter
hierarchy -top miter
sat -verify -prove-asserts miter
