# multilayout-pincap

multilayout-pincap (command `mlp`) characterises radiation-tolerant sky130 cells whose NMOS transistors are
enclosed-gate (annular) devices, and compares ways of modelling the enclosed gate in SPICE by the pin capacitance
and delay that each gives. Every figure comes from the project's own ngspice runs on the sky130A device models.
Each ELT cell has a sky130_fd_sc_hd twin, characterised the same way, so that the method can be held to the kit's
own tables.

## 1 Set-up

Two commands do everything on a fresh clone. The first sets up and runs the main job, the second sets up and runs
the tests.

```
make signoff-study
make test
```

Both create a virtual environment in `.venv` on the system Python 3.13 and install the package with InSpice 1.7,
NumPy, Matplotlib and KLayout's Python module from PyPI. `make signoff-study` characterises the whole study at tt
into build/, refreshes the committed per-cell Liberty in libs/ from it, judges every committed file with the checks
of section 5 and signoff, and writes reports/study.md with its figures (section 6). Python 3.13 is used because
InSpice 1.6, which is what pip gives on Python 3.11, fails to import, while InSpice 1.7 on Python 3.13 works.

The project needs these tools on PATH, as installed on the machine: ngspice 45 with libngspice
(/usr/local/lib/libngspice.so), Magic 8.3, OpenSTA (`sta`), Yosys, and `signoff`. The kit is read from `$PDK_ROOT/sky130A`
(default /opt/pdk).

`signoff` is the project's sign-off. It re-simulates the written Liberty in ngspice, reads it in OpenSTA and
Yosys, and compares the twins with the kit's tables. Only a run whose last line is SIGNOFF PASS is signed off.

## 2 Commands

The commands below are run as `.venv/bin/mlp` or through the Makefile. Every command exits 2 on a refused input
(an unknown kit, cell, pin or method, a missing kit file, or a point outside the validity limits of Eq. 1) and 1
on a failed simulation, for which nothing is written.

| Command | Does |
|---|---|
| `mlp aspect --d --c --alpha --strip --L --LD` | Eq. 1: K, Leff, each term, (W/L)eff, the equivalent W and the validity limits |
| `mlp layout` | draws the unit ELT from cells/unit_elt.toml into build/gds, with its schematic, and prints drawn against table figures |
| `mlp extract` | Magic 8.3 extraction of the drawn unit ELT (W, L, AD, AS, PD, PS and coupling capacitance) |
| `mlp device [--report FILE]` | drain current at VGS = VDS = VDD and full-swing gate charge of the unit ELT in every method, against split; split's drain and source benches against devices of the drawn edges (1 %) and its drive against eq1fit (1 %), failing on a miss |
| `mlp char --method METHOD [--cell CELL ...]` | characterises the cells (default: every cell of the method in cells/study.toml) on one pool of workers, on grids sized by the midpoint sweep, and rewrites that method's Liberty; a cell that fails is listed with its failed points, the others are written, and the command exits 1 |
| `mlp cap --cell CELL --pin PIN --method METHOD` | settled and ramp-window capacitance of a pin (an input, or a three-state output) per edge and state, its creep, each Miller part, the state used and the spread |
| `mlp rerun --method METHOD [--cell CELL ...]` | the written capacitance, Miller parts and side states against separate ngspice runs (0.5 % and 2 %) |
| `mlp sample [--libs ROOT]` | characterises the cells of cells/ci_sample.toml on one pool of workers, each on the index of its committed file and with no sizing round, and writes their Liberty into build/ |
| `mlp playback --method METHOD [--cell CELL ...] [--libs ROOT]` | every receiver table and scalar capacitance of the per-cell files under ROOT (default libs/) against direct runs at slews and loads off the grid (5 % or 0.05 fF); reads the grid, timing groups and side states from the file itself; prints the worst point per cell and pin |
| `mlp sweep --method METHOD [--cell CELL ...]` | every written delay and transition table against direct runs at the middle of every interval (5 % or 2 ps); prints the worst midpoint per table |
| `mlp disable [--cell TWIN ...]` | the plain twin's disable tables against the kit's (25 % median), one point per table against a second simulation (0.5 %), and the disable arcs that every written library leaves out |
| `mlp map --method METHOD [--cell CELL ...] [--libs ROOT]` | Yosys maps tests/cases/map_design.v with the method's library assembled from the per-cell files under ROOT, checks the cells used and proves the netlist equal to the design, then reads each per-cell file under a one-instance design |
| `mlp path [--method METHOD] [--design NAME] [--report DIR] [--libs ROOT]` | times the designs of cells/paths.toml (the ten-stage chain and the mapped design) with each method's library in OpenSTA, with the project's SPEF and SDF, against ngspice on the same path (10 % per path and launch), each stage alone against its own tables (5 % or 2 ps), the SDF read back (1 ps), two capacitance variants and, on the twins, the kit's own Liberty; exits 1 on a miss |
| `mlp netlist --method METHOD` | writes the cell netlists of one method only |
| `--cell CELL` (rerun, playback, sweep, map, disable, netlist) | the named cells in place of every cell of the method in cells/study.toml |
| `--sample` (rerun, playback, sweep, map) | the cells of cells/ci_sample.toml in the method |
| `mlp lib --method METHOD` | rewrites Liberty from saved measurements only |
| `mlp lib --refresh` | copies into libs/ every per-cell file of the study build that its method's library holds, and removes any other file there |
| `mlp lib --assemble [--libs ROOT]` | one library per method from the per-cell files under ROOT (default libs/), into build/lib/CORNER/assembled |
| `mlp study --kit sky130A [--build DIR] [--report DIR] [--report-only]` | characterises every cell in every method (the six ELT cells in five methods, the six twins plain and extracted) into build/ on one pool of workers, writes the per-cell files and libraries, the verdict against split, the enclosed-gate cost, the twins against the kit, the histograms and maps and study.md, prints the misses and exits 1 on any that is not on the pending list |

The methods are eq1 (Eq. 1 with alpha 0.05), eq1fit (alpha 0.056), magic (Magic's W and L of the drawn unit ELT),
perimeter (the centre-line perimeter of the gate ring) and split (the eq1fit device, the rest of the drawn gate area
as a measured gate-to-source capacitance, and a correction capacitor on the drain and on the source that puts the
gate's overlap on each terminal's drawn edge) for ELT cells, and plain (the kit's SPICE) and
extracted (the netlist that `signoff extract` writes from the kit's layout, in build/extracted) for twins.
Split's drain corrections are negative capacitors, so a split netlist must be simulated with a damped
trapezoidal rule (`.option xmu=0.45`, as in every transient deck of the project) or with Gear. With ngspice's
default rule the split elt_ebufn diverges or stalls at its smallest slew and largest loads (design review S13).
An ELT cell's netlist is its twin's kit subcircuit with every nfet_01v8 finger turned into one unit ELT, drain on the node
farther from VGND. Side states come from the cell's function: a delay or transition table takes the slowest state
point by point and the capacitance the largest, and the choices are written into the Liberty comments. On the three-state cells
(ebufn_1 and elt_ebufn) A is measured with TE_B high (driver off), TE_B with Z held at the rail that A selects, and
Z with the driver off. Enable arcs start with Z at the other rail. A disable arc is measured with Z held at VDD/2
by a DC source, free of load, from the enable pin's 50 % crossing until the holding source's current has fallen to
10 % of its value before the edge; its receiver tables come from the run with Z floating on the load at the level
it was driven to. The scalar rise and fall capacitance is the pin's charge from the ramp's start until 5 ns after
the switching is over (the later of the ramp's end and the output's settling within 1 % of its rail, or the
ramp's end where no output is driven), the same in the characterisation, the rerun, the playback and `mlp cap`.
The charge from 5 to 50 ns past that point, the creep, is written beside each scalar in the Liberty comment.
The input ramp runs from rail to rail at the slope that gives the index's transition between the kit's slew
thresholds (20 and 80 %). The receiver tables are the pin's charge over VDD/2 in two windows of that ramp:
receiver_capacitance1 from the ramp's start to the input's 50 % crossing, receiver_capacitance2 from that crossing
to the ramp's end.
Every netlist is checked against the model bins and refused when a device lies outside every bin. Outputs go to `build/`: netlists in `build/netlist/METHOD/`, measurements in
`build/meas/CORNER/METHOD/`, per-cell Liberty in `build/libs/CORNER/METHOD/CELL.lib` (laid out as libs/ is), one
library per method in `build/lib/CORNER/library/`, and the result cache in `build/cache/`.

## 3 What is built

The study's cells are listed once, in cells/study.toml, and the signoff configurations name the same cells
(a repository test holds them to it). The Liberty that the study writes is one file per cell, method and corner,
and the repository commits these files in `libs/CORNER/METHOD/CELL.lib`, 41 at tt. The table below gives them.

| Cells | Method | Committed files |
|---|---|---|
| sky130_fd_sc_hd__inv_1, inv_4, nand2_1, nor2_1, mux2_1, ebufn_1 | plain | libs/tt/plain/ |
| sky130_fd_sc_hd__inv_1, inv_4, nand2_1, nor2_1, mux2_1 (ebufn_1 characterised, left out) | extracted | libs/tt/extracted/ |
| elt_inv_x1, elt_inv_x4, elt_nand2, elt_nor2, elt_mux2, elt_ebufn | eq1, eq1fit, magic, perimeter, split | libs/tt/METHOD/ |

The area written for each ELT cell is its twin's, from the kit's Liberty (elt_inv_x1 has inv_1's 3.7536 µm²), a
placeholder until the ELT cell layouts are drawn. It understates the cell: the p+ guard ring of one drawn unit ELT
(`mlp layout`, tap layer of build/gds/unit_elt.gds) alone spans 2.68 × 2.27 µm, 6.08 µm².

A library per method is not committed. `make assemble` writes one into build/lib/tt/assembled from the committed
files, for users who want a single file, and the mapping and the timed paths assemble their own the same way.
Any change that moves a figure must be followed by `make signoff-study`, which rewrites libs/ from the whole
study (`make libs` does only that step), and the changed files are committed with it.

All 42 cell and method pairs are characterised on one pool of workers. Each pair's sizing rounds run as soon as
its own runs of the last round are back, while the other pairs keep the workers busy, and the pairs with the most
points of a first round start first. A worker keeps up to 16 testbenches loaded, switches between them with
ngspice's `setcirc`, and takes a queued job on a testbench it holds before any other, because every point sets its
own ramp and load by `alter` (tests hold the results of held, switched and freshly loaded testbenches equal). A
worker writes a testbench's `.include` files out in place before it loads it, because in one libngspice process
each `.include` read takes longer than the last, and it serves the whole run. A loaded run's first largest step is fine enough for 30 steps across the output edge that the twin's
kit transition tables give at its slew and load; a point whose edge still falls short of 20 steps reruns at a
finer step. The pool (src/mlp/scheduler.py) and the cache (src/mlp/store.py) are outside the cache key, so a
change to either keeps every cached point.

A cell whose model misses its bar is characterised and played back as usual, written to its own per-cell file in
build/, and left out of its method's library and of libs/, with its measured error in cells/left_out.toml and a row
in signoff/pending. It stays in its signoff configuration's cell list, so that the configuration stays OPEN on that
row rather than passing the cell on a median pooled over the others. The extracted ebufn_1 is such a cell: its kit
median is 18.85 % against the 10 % bar of extracted netlists.

The disable arcs of ebufn_1 and elt_ebufn are left out of every written library in the same way. Signoff neither
simulates nor compares disable arcs, so `mlp disable` compares the plain ebufn_1's two disable tables with the
kit's, entry by entry, each error taken over the larger of the kit's magnitude and 20 ps. A table whose median
passes 25 % leaves the disable arcs of the twin and of every ELT cell built on it out of every written library,
and each stands in signoff/pending with both tables' errors. `make disable` fails when a written or committed file
keeps arcs that the check leaves out, when a row is missing, or when a point misses its second simulation.

Everything else that the specification asks for stands in `signoff/pending`, one row each with its reason, and CI
prints that list. No accuracy gate stands on that list, because each fails CI when missed, and a repository test
fails on a row whose key names one. The design review is kept as a table in doc/design_review.rst, and the figures
of each step of the work in reports/step_figures.md.

## 4 Grids

Every table of a cell starts from its twin's kit index (7 × 7). After each characterisation the cell's delay,
transition and receiver tables are compared with direct runs at the middle of every interval on both axes. A
delay or transition takes the slowest side state run there, and a receiver table the state of the largest ramp
charge, as the tables do point by point. The bound is 5 % or 2 ps (0.05 fF on receiver tables), whichever is
larger. While the grid is sized a midpoint may use 80 % of that bound, taken at the smallest value of its table
cell (its four corners and the midpoint), so that the bound holds over the whole cell where the interpolation
error peaks at the middle, with room where it peaks elsewhere. Where a midpoint misses, the
middle of that interval is added on both axes, so the missed point becomes a grid point, and the cell is
characterised again. The kit's values and the reference point (the kit index's middle slew and load) are kept.
The budget is 19 values per axis, spent on the worst misses first. A cell that still misses 5 % or 2 ps at the
budget is left out of its method's library with its error, and `mlp sweep` names it without judging it. Each
cell's Liberty comment gives the size and misses of every round.

CI characterises its sample on the index of each committed file and runs no sizing round, because a hard
refinement line lets a change far below 1 % add or drop an index value. Grids are sized only in
`make signoff-study`.

`mlp sweep` is the CI gate on the written tables. It reads each per-cell Liberty and compares every table with
direct runs at every interval midpoint and at 36 points that the sizing never ran, each inside a table cell drawn
from a fixed seed, against 5 % or 2 ps (0.05 fF). The midpoints come from the result cache of the sizing runs, so
that half judges the written file, and the 36 points are simulated afresh.

## 5 Checks

CI (`.ci/run`) installs what it uses and runs `make test`, `make sample` and `make judge`, then prints the record
of each, the kit medians from signoff's report.json, signoff/pending and the wall time of each stage. Every step of
a make target runs, and CI fails at the end if any step failed. The two targets do the following.

| Target | Steps |
|---|---|
| `make sample` | draws and extracts the unit ELT; `mlp sample` characterises the cells of cells/ci_sample.toml from an empty cache on their committed index (elt_inv_x1 in every ELT method, elt_nand2, elt_mux2 and elt_ebufn in eq1, inv_1 plain and extracted, ebufn_1 plain); the midpoint sweep, the capacitance rerun and the playback of the rebuilt files; the disable check; `signoff run signoff/sample.toml -D method=M` for each ELT method |
| `make judge` | writes every netlist; plays back and maps every committed file of every method; times the paths with every committed library; the unit ELT device table; `signoff run` on twins.toml, twins_extracted.toml, elt_methods.toml (`-D method=M` for each ELT method) and unit_elt.toml |

A clean-clone `.ci/run` with an empty HOME took 822 s on 8 cores (commit 1055643) and 1,186 s on 2 cores
(`taskset -c 0,1`, commit e4e9743): tests 297 s, `make sample` 531 s and `make judge` 358 s on 2 cores. The stages
are in the report "Figures of the steps", section 10.

The playback runs eight unseen points on every receiver table and scalar of each committed file, reading the grid,
the timing groups and their side states from the file, so it needs no measurement. Yosys maps with ABC's classic
mapper (`abc -liberty LIB -script +strash;dch,-f;map;topo`). ABC's default script runs the `&nf` mapper, which
ends on signal 11 ("ABC failed with status B") when the library holds no buffer cell. The kit's own inv_1,
nand2_1 and nor2_1 fail the same way and map once buf_1 is added (tests/test_mapping.py). The mapped netlist must
hold library cells only and is proved equal to the design by SAT in Yosys.

The signoff configurations are listed below. Signoff refuses a corner that holds one cell twice, so the sample is
judged in one variant per method, and it runs its kit comparison on every kit cell, so the sample's twins are
compared with their rebuilt files in twins.toml and twins_extracted.toml, where the kit median pools every twin.

| Configuration | Reads | Reference |
|---|---|---|
| signoff/twins.toml | libs/tt/plain/, and [[rebuilt]] rows for the sample's inv_1 and ebufn_1 | kit median error at most 25 % |
| signoff/twins_extracted.toml | libs/tt/extracted/ (ebufn_1 left out), and a [[rebuilt]] row for the sample's inv_1 | kit median error at most 10 % |
| signoff/elt_methods.toml (`-D method=eq1`, `eq1fit`, `magic`, `perimeter`, `split`) | libs/tt/METHOD/ | transistor runs only, no kit table |
| signoff/sample.toml (`-D method=...`, with signoff/sample/METHOD.toml) | the rebuilt sample files of that method, one [[rebuilt]] row each; the eq1 variant carries the planted faults | transistor runs only, no kit table |
| signoff/unit_elt.toml (kind analog) | the drawn unit ELT | the kit's DRC, LVS against the eq1fit schematic |

The four planted faults of the specification and a fifth that exchanges the side states of elt_mux2's positive and
negative S groups sit in signoff/sample/eq1.toml and are patches in tests/faults. The enable-swap fault is caught by
the capacitance playback of the rebuilt files, whose command the entry runs.

The unit ELT's configuration ends SIGNOFF OPEN, not PASS. The poly strip crosses the source diffusion to its
contact, so the gate ring is closed, and the kit's rules poly.11 and x.2 refuse a closed gate ring with 45 degree
corners. These items and the LVS size stand in signoff/pending with their measured reasons (design review R rows).
The device figures per method and split's terminal benches are in reports/unit_elt.md.

## 6 The study

`mlp study --kit sky130A` (or `make study`) characterises the six ELT cells in eq1, eq1fit, magic, perimeter
and split and the six twins plain and extracted at tt, 42 cell and method pairs, into build/. It prints a
progress line per sizing round, the simulated points and busy seconds of each pair, then writes reports/study.md with its figures in
reports/study/. Split is the reference (the eq1fit device with the drawn gate area and edges). Every figure is
read back from the per-cell Liberty files, and each method is compared with split at the grid points that every
method holds. A pair that fails is left out and listed, and the rest go on. The command exits 1 when any pair,
library or figure misses, unless the miss already stands in signoff/pending. `make signoff-study` runs the study,
the project's checks and signoff on the same build and writes the report last, so that it quotes the sign-off.

The verdict below comes from the run that reports/study.md names (`mlp study` within `make signoff-study` at
commit d33bbaa, corner tt). Each figure is the median absolute error against split over every figure of its
kind. Every capacitance and fanout-delay error is negative.

| Figures | eq1 | eq1fit | magic | perimeter | Nearest |
|---|---|---|---|---|---|
| settled pin capacitance (24) | 11.25 % | 11.03 % | 7.24 % | 7.24 % | magic = perimeter |
| receiver tables (9,170 entries) | 15.11 % | 14.93 % | 11.01 % | 11.00 % | magic = perimeter |
| delay (4,702 entries) | 1.62 % | 1.59 % | 2.43 % | 2.43 % | eq1 = eq1fit |
| slew (4,702 entries) | 0.78 % | 0.71 % | 1.58 % | 1.58 % | eq1 = eq1fit |
| delay into four times its own pin (24) | 6.49 % | 6.38 % | 4.67 % | 4.66 % | magic = perimeter |

Every method understates the pin capacitance of the drawn gate, because none of them carries the gate area
outside W × L. Magic's W and the centre-line perimeter are the same to 0.01 %, and lie nearest. Split's drive is
eq1fit's by construction, so eq1 and eq1fit lie nearest in delay and slew at fixed loads. Once the cell drives
four copies of its own pin, the capacitance deficit dominates and magic and perimeter lie nearest again. The
order changes only on elt_mux2's delay, where magic and perimeter lie nearest. The enclosed gate costs 1.79 to
2.83 times the input capacitance of the plain twin in split (1.36 to 1.70 times the extracted twin's). Its wider
NMOS makes the inverters, nand2 and nor2 fall 34 to 43 % faster than the plain twin at the reference point,
while elt_mux2's output falls 1.75 to 1.78 times slower, and the rises stay within 20 %.

`make signoff-study` at commit d33bbaa signed off the plain twins and every ELT method (SIGNOFF PASS; kit median
9.52 % plain over the six twins), and left the extracted twins OPEN on the extracted ebufn_1 alone (kit median
7.40 % over the other five), which stands in signoff/pending. Every check of the project passed, the capacitance
rerun of elt_ebufn in split among them (32 of 32 within bound on xmu 0.45). Its refresh rewrote libs/, whose
figures moved in the last digit with the first step of the speed step, and elt_inv_x4 in magic, perimeter and
split gained a slew row.

## 7 Timed paths

`mlp path` (in `make judge` and `make signoff-study`) times two designs with the committed libraries of every ELT
method and of the plain twins, and the mapped design with the extracted twins' library. That library leaves out
ebufn_1 (section 3), so it cannot link the chain, and `mlp path` names the left-out cell and does not time the
extracted chain. The chain
(cells/chain.v) runs through ten stages, one of each ELT cell kind and elt_mux2 through S and through A0, with
off-path loads that give a fanout of two or three at five stages. The twins' chain is the same netlist with the
twin cells. The mapped design is tests/cases/map_design.v mapped by Yosys with the method's library, and its path
is the worst that OpenSTA reports. cells/paths.toml gives each design's wire rule with its reason and the SDC's
input transition (0.1 ns) and output load (5 fF).

Every net is wired as a star of met1 branches, 20 µm from the driver to each sink, one π section each. R and C per
µm are read from the kit's nominal tech LEF at met1's minimum width of 0.14 µm (0.893 Ω/µm and 0.0847 fF/µm). The
project writes these wires as SPEF for OpenSTA and as the same R and C in the ngspice deck. OpenSTA reads the
library, the Verilog, the SPEF and the SDC, reports both launch edges, and writes SDF with four digits, which a
fresh run reads back. Any OpenSTA warning or error fails the command.

ngspice simulates the same path on transistors: every instance on and off the path as its method's netlist, the
launch as a ramp by the library's thresholds at the SDC's transition. Each side input of a stage sits, from a DC
source, at the state that the library's comment records as the slowest for that arc and pair of edges, because a
table without `when` holds that state only. An off-path load's other inputs sit at the state of its written
capacitance. Each stage's arrival and transition are read at the library's thresholds.

An enabled three-state output carries its driver-off capacitance as the `capacitance` of Z, and OpenSTA adds it
to the load of Z's own net, while the driven tables were measured with that capacitance inside the cell. Time
these cells with `set_load -subtract_pin_load C [get_nets NET]` on every net that an enabled three-state output
drives, where C is the net's real load in the library's unit (the sinks' written capacitance and the wire). OpenSTA
then takes C as the net's whole load, lumped, in place of its SPEF, so that net loses its wire resistance (18 Ω a
branch here). The report gives each path both ways.

The table below gives the chain's error against ngspice from `mlp path --corner tt` at the commit that
reports/paths.md names (d33bbaa, within `make signoff-study`). The bound is 10 % per path and launch edge, and it fails CI when missed.

| Method | Rise launch | Fall launch | Z capacitance kept | Mapped design |
|---|---|---|---|---|
| eq1 | +2.46 % | +2.50 % | +6.36 %, +5.72 % | +3.19 %, +2.11 % |
| eq1fit | +2.47 % | +2.51 % | +6.36 %, +5.72 % | +3.19 %, +2.11 % |
| magic | +2.55 % | +2.63 % | +6.50 %, +5.89 % | +3.46 %, +2.28 % |
| perimeter | +2.55 % | +2.63 % | +6.50 %, +5.89 % | +3.46 %, +2.28 % |
| split | +2.06 % | +2.02 % | +5.94 %, +5.21 % | +2.84 %, +1.83 % |
| plain twins | +0.93 % | +0.44 % | +3.80 %, +2.81 % | +1.12 %, +0.27 % |
| extracted twins | not timed | not timed | not timed | +1.17 %, −0.14 % |

Each stage is also run alone on a capacitor equal to OpenSTA's load of its output net, at the transition that
ngspice gave its input in the chain, and held to its own tables (5 % or 2 ps). All 20 chain stages and all mapped
stages pass, within 1.09 %. A stage alone on its written load is up to 17 ps slower than the same stage in the
chain (elt_nor2 driving elt_mux2 S and two off-path loads), which is the load part of the path error. Timed again
with each pin's scalar replaced by its ramp-window charge from the receiver tables, the ELT chains lie within
+0.7 to +1.3 % of ngspice and the mapped design within ±0.7 %. With the charge each input drew in the chain up to
its driver's 50 % crossing they lie within −0.2 to −2.2 %. For an enclosed gate the ramp-window charge is
therefore the nearest capacitance for a timer in these runs, while on the plain twins the written settled
capacitance is nearest (+0.3 to +1.1 %, against −1.3 to −3.0 % for the two variants). The kit's own Liberty on the
same twins' chain is +23.6 % and +17.8 % off the project's ngspice run (not gated), the gap between the kit's
tables and the device models on this machine.

The SDF read back agrees within 0.5 ps on every rise launch and on the mapped design, but the chain's fall launch
misses by 7.2 to 27.4 ps. elt_mux2 S and mux2_1 S have a positive and a negative timing group without `when`, as
the kit's mux2_1 has, and OpenSTA 3.1 writes two `IOPATH S X` entries without a condition, so read_sdf puts one of
them on both arcs. This stands in signoff/pending as study:format:sdf until per-state arcs with `when` and
`sdf_cond` are written.

