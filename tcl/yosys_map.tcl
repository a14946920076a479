# ---------------------------------------------------------------------------
# yosys_map.tcl : map the small design onto one library
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(MLP_LIBERTY)
set design  $::env(MLP_DESIGN)
set top     $::env(MLP_TOP)
set mapped  $::env(MLP_MAPPED)
set counts  $::env(MLP_COUNTS)

# generic synthesis
read_liberty -lib $liberty
read_verilog $design
synth -top $top -flatten

# ABC's default script runs the &nf mapper, which ends on signal 11 ("ABC failed with
# status B") when the library holds no buffer cell, so the classic mapper is used.
abc -liberty $liberty -script "+strash;dch,-f;map;topo"
opt_clean
check -assert

# cell counts and netlist
tee -q -o $counts stat -json -liberty $liberty
write_verilog -noattr $mapped
