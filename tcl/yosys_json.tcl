# ---------------------------------------------------------------------------
# yosys_json.tcl : a gate-level design's cells and nets as JSON
# ---------------------------------------------------------------------------
yosys -import

set liberty $::env(MLP_LIBERTY)
set design  $::env(MLP_DESIGN)
set top     $::env(MLP_TOP)
set json    $::env(MLP_JSON)

read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top
check -assert
write_json $json
