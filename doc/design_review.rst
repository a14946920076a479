==================================
multilayout-pincap design review
==================================

The design review of the architecture lists twelve findings, each with the failing case that its document
gives and the fix that the architecture now carries. This document keeps the project's record of those
findings, the fix for each and the test or run of this project that covers it. Where the covering test
belongs to a later step of the order of work (the architecture, section 13), the row names that step. An
unbuilt item that is not an accuracy gate stands on the pending list until it is built. An accuracy gate
(midpoint sweep, capacitance playback, timed path) never stands there and will fail CI from the step that
builds it.


1 Findings of the plan review
=============================

The table below lists every finding of the design review of the architecture. Section numbers in the fix
column refer to the architecture. Steps of the order of work are named by their content, because the
architecture renumbered them on 2026-12-22. Built so far are the first step, the side-state step (elt_inv_x4,
elt_nand2, elt_nor2 and elt_mux2 with their twins plain and extracted, settled scalars, the length fault), the
unit ELT step (layout, Magic extraction, bins and the magic, perimeter and split methods), the three-state step
(ebufn_1 and elt_ebufn, capacitance playback, the enable-swap fault), the midpoint-sweep step (grids sized by
the sweep, Yosys mapping), the measurement-repair step (disable arcs and the scalar window, section 12) and the
reference-repair step (the ring closed by the strip across the source, split on the drawn edges, section 13).

.. list-table::
   :header-rows: 1
   :widths: 7 30 7 26 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - Repeated ``.lib`` loads slow down in one libngspice process. The inv_1 testbench loaded four times
       in one process took 6.7, 21.5, 42.6 and 59.9 s, and the 42 circuits of the tt study would spend
       55 minutes loading on 2 cores.
     - high
     - Decks carry the tt section's own ``.param`` and ``.include`` lines in place of ``.lib``, which load
       in about 0.4 s and stay flat (section 5.1).
     - tests/test_engine.py loads three benches in one worker and fails if the third load takes more than
       1.5 times the first. The measured load is about 0.17 to 0.20 s per circuit.
   * - B2
     - The kit's 7 × 7 index misses 5 % or 2 ps between points. The inv_1 fall delay misses at 11 of 36
       interval midpoints (worst −25.9 %), inv_4 at 13 of 36 and the mux2_1 S slew at 5 of 36 (−31.9 %).
       A 13 × 13 grid still misses 2 of 144.
     - high
     - A sweep runs every interval midpoint against direct runs, and the index gains points where one misses.
       The kit's values are kept and the budget is 19 × 19 (section 6.2).
     - Each cell's grid starts from the kit index and gains the middle of every missed interval on both
       axes until every midpoint passes (``sweep.characterise``), within 19 values per axis. ``make sweep``
       runs every midpoint and 36 unseen points of every written table in CI and fails it on a miss.
       tests/test_sweep.py finds inv_1's 11 misses of 36 on cell_fall at 7 × 7 and none at the 14 × 17 grid
       it settles on. The sizes of every cell are in section 10.
   * - B3
     - CI cannot build all 42 (cell, netlist) sets in 60 minutes. The tt corner alone takes about
       107 CPU minutes at 7 × 7, and faults placed in every variant would need 20 fault copies.
     - high
     - CI builds a fixed sample and ``make signoff-study`` runs the full build. Each fault sits in one
       configuration (sections 8.1 and 12).
     - CI builds the six twins plain and extracted, the six ELT cells in eq1 and elt_inv_x1, elt_nand2
       and elt_nor2 in eq1fit, magic, perimeter and split, and draws and extracts the unit ELT.
       ``.ci/run`` prints the wall time of each stage. The three faults sit in signoff/elt.toml (eq1 only).
       The figures of the clean-clone runs are in section 5 (C2).
   * - B4, O1
     - Charge integrated until the output settles makes rise equal fall, so the enable-swap fault cannot
       fail. On the kit's ebufn_1 TE_B rise is 2.312 to 2.333 fF and fall 2.335 to 2.365 fF, and the swap
       moves each by only 1 to 1.5 %, inside 5 % or 0.05 fF.
     - high
     - Pin capacitance is integrated over the input ramp, receiver-capacitance tables are written on the
       delay grid and the scalars are taken at a stated reference point. A rerun check holds them to
       0.5 % (sections 6.1 and 8.2).
     - Ramp-window charge in the receiver_capacitance1 and 2 tables on the delay grid. The scalars are the
       settled charge (section 6.1 as changed on 2026-12-22, finding C1), stated in a Liberty comment with the
       side state used. ``mlp rerun`` (src/mlp/checks.py) holds each scalar to a second simulation within
       0.5 % at the reference point and at the fastest and the slowest slew, and the receiver tables and both
       Miller parts at the reference point. tests/test_capacitance.py asserts a rise and fall gap above 5 % at
       the fastest slew on inv_1 and shows that a receiver table swapped between edges fails the rerun. The
       enable-swap fault is a [[fault]] entry of signoff/elt.toml whose command is the capacitance playback
       (section 9). On elt_ebufn TE_B's edges are 4.75 % apart at 10 ps, a listed miss in
       tests/test_three_state.py, and 26 % apart at 1.5 ns.
   * - B5
     - Committing every per-cell file at every corner is bulk results (about 4 MB at 7 × 7 for five
       methods and three corners, 23 MB at the refined grid).
     - medium
     - Only the CI sample libraries and the short study report are committed (section 7).
     - libs/ holds one library per CI method at tt (plain, extracted, eq1, eq1fit, magic, perimeter and
       split), each named by a ``[[rebuilt]]`` row. tests/test_repository.py fails on a libs/ file that no
       ``[[rebuilt]]`` row names.
   * - L1, O2
     - With TE_B high the kit's ebufn_1 leaves Z at 0.448 V (A low) and 1.345 V (A high), never within
       1.8 mV of a rail. A settle-based run never ends, and an enable arc that starts at the
       high-impedance level never crosses 50 %.
     - high
     - Ramp-window integration with no settle rule. TE_B is measured with Z held at the rail that A
       selects, and enable arcs start at the opposite rail (section 6.1).
     - The receiver tables need no settle rule, and the settled scalars end on the pin's own charge, never
       on the output (finding C1, section 5). tests/test_three_state.py runs ``mlp cap``'s figures on
       elt_ebufn A, TE_B and Z, and signoff's arcs check passes the enable arcs of ebufn_1 and elt_ebufn.
   * - L2, O3
     - Faults planted in the builder cancel. The factor 1 on the first term leaves K, the 4.40 µm bound
       and the corner term as they are while the aspect falls from 13.91 to 5.79, and a doubled L reaches
       both the Liberty and the simulated netlist. The named Eq. 1 tests never see the first term.
     - high
     - Each fault's build rewrites only what its patch touches (``mlp netlist`` or ``mlp lib``), and a
       hand calculation pins 13.91 (sections 4.2 and 8.1).
     - eq1_first_term_factor_one.patch and elt_length_doubled.patch are built with ``make netlist
       METHOD=eq1`` and capacitance_pf_as_ff.patch with ``make lib METHOD=eq1``, all in signoff/elt.toml.
       ``signoff run`` caught all three: the doubled L of elt_nand2's B device moves the B-Y output fall to
       38.21 ps in ngspice against 29.69 ps in the table (−22.3 %). tests/test_geometry.py holds the 13.91
       hand calculation.
   * - L3
     - The cache key misses included model files and the measurement code. sky130.lib.spice is 245
       ``.include`` lines, and a fault planted in the measurement code would be served from build/cache in
       the fault copy.
     - medium
     - The key covers every file the deck reads, the ngspice version, the measurement source and the
       header values (section 5.3).
     - The key (src/mlp/spice.py) is the SHA-256 of the point deck, every file reached through
       ``.include`` recursively, the libngspice binary, measure.py, char.py and spice.py, and the kit
       header values. tests/test_cache.py covers it.
   * - L4
     - The bin rule disagrees with ngspice at the edges. ngspice puts W 1.0 µm in the 0.55 to 1.0 µm bin
       and accepts 0.4191 µm, and in Python 0.42·1e-6 is below 4.2e-7, so a kept 0.42 µm PMOS would be
       flagged.
     - medium
     - Bins are taken from ngspice itself, and the project's table in integer nanometres is held to it at
       the edges (section 4.4).
     - src/mlp/bins.py reads the bins of each model from the kit in integer nanometres. ngspice 45 was
       found to hold a size within 1 nm of either edge and to take the card defined last where two hold
       it, and the table follows both. tests/test_bins.py holds the table to ngspice's own choice (read
       with ``show``) at W 0.42, 0.4195, 0.419 and 1.0 µm and L 0.18 µm, and at sizes just past the
       edges. Three sizes exactly 1 nm past an edge (L 0.149 and 0.181 µm, W 0.551 µm) are listed misses,
       where ngspice's double rounding is looser than the table. Every netlist that ``mlp`` writes is
       checked, and a device outside every bin is refused with its cell, method and size.
   * - L4, O4
     - The split reference was neither drive-true nor inside the bins. At the unit ELT (d 0.29 µm, c 0)
       split drove 745.9 µA against 684.8 µA for eq1fit (+8.9 %), its corner device of W 0.403 µm is
       fatal in ngspice, and L_c falls below 0.15 µm for c above 0.022 µm.
     - high
     - Split is the eq1fit device plus the rest of the drawn gate area as a measured gate-to-source
       capacitance (section 4.3).
     - Split is built (src/mlp/cells.py). The area capacitance is the gate charge difference of two
       nfet_01v8 of W 10 µm at L 0.15 and 0.175 µm (6.247 fF/µm² at tt, 0.75 of Cox). On the drawn unit
       ELT the rest of the gate area is 0.01455 µm², or 0.0909 fF. tests/test_methods.py holds the split
       drive to eq1fit within 1 % (equal in the run) and every method's elt_inv_x1 netlist to the bins.
   * - L5
     - Eq. 1 inputs crash or slip past the limit. α = 1 and LD = L divide by zero, and L 4.41 µm with
       LD 0.014 µm gives Leff 4.396 µm, which was accepted.
     - low
     - Guards on α, Leff, c and A run before evaluation, and the bound is printed in Leff and in drawn L
       (section 4.2).
     - The guards are in src/mlp/geometry.py. The aspect bound is one figure, 2.2348, the corner term at
       the length bound of the study's own device, and is held for every geometry. tests/test_geometry.py
       checks that each guard just past its limit exits 2, that Leff 4.40 µm is accepted and 4.401 µm
       refused, and that α = 0.01 at Leff 20 µm ((W/L)eff 1.60) is refused.
   * - O5
     - Yosys cannot map with a one-cell library. ABC reports "Library with only 1 cell classes cannot be
       used" for every per-cell file, and a six-cell file once gave "ABC failed with status B" with no
       cause found.
     - medium
     - Mapping uses each method's library, and per-cell files are read with a one-instance design
       (sections 8.2 and 10).
     - ``make map`` maps a small design with each method's library and reads every per-cell file under a
       one-instance design. Status B is ABC ending on signal 11 in its ``&nf`` mapper when the library holds no
       buffer, so the classic mapper is used. ABC also refuses two cell classes, so every method holds three
       cells in CI. tests/test_mapping.py reproduces both and section 10 gives the figures.

Two further observations of the review are not faults and have no row. At the unit ELT eq1 and eq1fit differ
by 0.35 % in W, and the W rule (W/L)eff × Leff differs by about 6 % in drive from a rule matched to the
model's own effective dimensions. On the drawn unit ELT eq1 and eq1fit differ by 0.36 % in W and 0.37 % in
drive (reports/unit_elt.md). The 6 % sensitivity is for the study report (the architecture, sections 4.2
and 4.5), which is a later step.


2 Later review of the plan
==========================

Two more cases, found by reading the plan and the specification with nothing simulated, were filed against
the plan. They were entered with figures from this project's run ``make sample`` at tt at commit 64a7a5b, and
the side-state step settles both, with figures from ``make sample`` and ``make rerun`` at tt at commit
c2c94ca.

.. list-table::
   :header-rows: 1
   :widths: 20 45 35

   * - Case
     - Measured
     - Status
   * - CI sample lacks the timed-path and Yosys cells
     - CI built only elt_inv_x1 (eq1, eq1fit) and the twin inv_1. The timed path needs elt_inv_x1,
       elt_nand2, elt_nor2, elt_mux2, elt_inv_x4 and elt_ebufn, and ABC refuses a library of one cell.
     - Settled. CI builds the six ELT cells in eq1, and elt_inv_x1, elt_nand2 and elt_nor2 in every
       other method, because ABC refuses a library of fewer than three cell classes (section 10).
   * - Scalar pin capacitance cannot meet 5 % playback across slews and loads
     - The ramp-window capacitance of elt_inv_x1 (eq1, pin A, rise) ran from 2.60 fF at the 10 ps slew and
       the largest load to 3.20 fF at the 1.5 ns slew and the lightest load, 18.5 % from the scalar at the
       reference point. The settled charge of elt_inv_x1 is 3.273 fF on both edges, and the second
       simulations at the fastest and the slowest slew agree with it within 0.5 % on every pin of the sample.
     - Settled. The scalars are the settled charge, and the receiver tables keep the ramp window. The
       playback at unseen points is the three-state step (an accuracy gate, so not on the pending list).

3 Findings of the unit ELT layout
=================================

Drawing the unit ELT showed that the kit's rules and the enclosed gate cannot both be met. The table below
lists what ``signoff run signoff/unit_elt.toml`` reports on the drawn device, from ``make layout`` at
commit 11fb713, and what a variant of the generator gave when run through the same drc check. Each open
item stands on the pending list under unit_elt.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured
     - Status
   * - A closed gate ring is not a rectangle
     - Magic's poly.11 (no bends in transistors) flags the ring at its 8 corners. A ring with square
       corners and a strip that crosses the source diffusion fails this rule alone.
     - Open (kit rule). No closed ring can pass it.
   * - 45 degree corner cuts on poly
     - Magic's x.2 allows only 90 degree angles on poly and flags the 8 cut edges.
     - Open (kit rule). Square corners pass x.2 but turn the gate by 90 degrees on diffusion, which the
       study's broken corners avoid.
   * - The strip leaves through a gap in the source
     - Behind the strip the gate is 0.15 µm deep, below diff/tap.2's transistor width of 0.42 µm, and
       0.075 µm of the ring's outer edge on each side of the strip has neither diffusion (poly.7) nor poly
       (poly.8) beyond it. A gap as wide as the strip still fails both at 2 places and adds poly.4 and
       difftap.3. A strip that crosses the source diffusion passes all three.
     - Closed in the reference-repair step (section 13). The strip now crosses the source diffusion, and
       diff/tap.2, poly.7 and poly.8 pass.
   * - LVS of the ring
     - Magic 8.3 gives W 1.265 µm and L 0.15 µm. The schematic carries the eq1fit W of 1.4587 µm, so LVS
       fails on size by −13.3 % (bound 1 %) with ports, wiring and kind matching.
     - Open. Magic's W is the study's method magic, 13.9 % weaker in drive than split in this drawing.
       Magic counts only the Manhattan terminal edges, so the figure moves with the strip's exit (R3).
       With the ring closed Magic gives W 1.55 µm, +6.3 % against the schematic (section 13).


4 Review of the unit ELT change
===============================

One reviewer with no part in the change read the specification, the architecture and the change (the unit ELT
drawing, the DRC items left open, the magic, perimeter and split methods, the bin check and the new CI
configurations) and worked cases on a clone at commit 18cb9b1. The table below gives its five findings. R4 is
answered with a reason and R5 is fixed. R1 to R3 stood on the pending list until the reference-repair step, which
fixes them (section 13).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The 0.30 µm gap leaves no source diffusion across the gate from the drain's +x edge. A uniform-sheet
       model of the drawn ring gives W/L 9.0 % below a closed ring, against 1.4 % for a strip crossing the
       source and 2.7 % for Eq. 1's K term. The drawn device is then 6 to 7 % weaker than the eq1fit drive
       of split. The gap also causes the open diff/tap.2, poly.7 and poly.8 items.
     - high
     - Not fixed in this step. The proposed fix is a strip that crosses the source diffusion, with its
       gate over the source added to split's drawn area. Pending row study:geometry:strip_exit, and the
       three DRC rows are worded as a design choice.
     - signoff/unit_elt.toml reports the DRC items. The reviewer's variant with a crossing strip left
       poly.11 and x.2 only.
   * - R2
     - Split carries W = 1.4587 µm of overlap on the drain, where the ring has 1.0497 µm of drain edge and
       1.7505 µm of source edge. The area capacitance was taken with D = S = B = 0, where the two errors
       cancel. With edge corrections elt_inv_x1 split's settled A capacitance falls from 3.372 to
       3.242 fF and its rise Miller part by 16.5 %.
     - high
     - Not fixed in this step. Split gains the drawn edges' overlap and junction terms, and a device check
       with the drain switching. Pending row study:method:split_edges.
     - None yet. tests/test_methods.py holds the DC drive and the full-swing charge with D = S = B = 0
       only.
   * - R3
     - Magic counts only the Manhattan terminal edges (D 0.88 µm, S 1.10 µm). Its W is 1.54 µm for a
       0.16 µm gap, 1.265 µm for 0.30 µm and 1.55 µm for a crossing strip, so magic's verdict against
       eq1fit runs from −13.3 % to +6.3 %.
     - medium
     - The magic figure is reported as that of this drawing (section 3 and the LVS pending row). It is
       settled with R1.
     - ``mlp extract`` and tests/test_layout.py (Magic's W·L against the drawn area).
   * - R4
     - The architecture asks for the smallest clean c, and c = 0 drops x.2. The table takes the largest
       c that keeps licon.11 (0.03 µm), and c = 0 would move eq1fit's W from 1.4587 to 1.3687 µm.
     - low
     - c keeps the study's 45 degree broken corners, so no gate turns by 90 degrees on diffusion. The x.2
       row now says it is a design choice against a kit rule.
     - signoff/unit_elt.toml, item x.2.
   * - R5
     - A device outside every bin refuses its netlist, and ``mlp study`` stops at the first such method
       instead of leaving the cell and method out and listing the rest. With Lm 0.145 µm the eq1 netlist
       exits 2 naming W 1.443418 µm.
     - low
     - Fixed. ``mlp study`` leaves a cell and method with a device outside every bin out of the
       library, removes its old measurements, goes on with the rest, prints every miss with its cell,
       method and size, and exits 1. ``mlp netlist`` and ``mlp char`` still refuse such a netlist.
     - tests/test_methods.py: a netlist below every bin is refused with its cell, method and size, and
       a study whose two methods both miss lists both and writes no library.

The reviewer also confirmed that no closed ring passes poly.11, that d = 0.28 µm is the smallest inner side
with one drain contact, that the drawn figures and Magic's 1.265 µm reproduce, that the area capacitance moves
by under 2 % across the ELT's own bin (under 0.002 fF on the rest capacitor), and that ``taskset -c 0,1
.ci/run`` took 397 s on a fresh clone.


5 Review of the change of 2026-12-22
====================================

The change of 2026-12-22 made the scalar capacitance a settled charge, widened the CI sample, took the extracted
twins from ``signoff extract`` and split the old second step. Its review found four faults (C1 to C4), each fixed
in the architecture. The table below gives the project's fix and the test or run that covers each, from the
side-state step.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix in the project
     - Test or run that covers it
   * - C1
     - A scalar that waits for the output to settle never ends on a pin whose output is off. On the kit's
       ebufn_1 with TE_B high, Z creeps from 0.237 V to 0.362 V over 5 µs while A's charge is final by
       0.3 ns.
     - high
     - Superseded by finding D1 (section 12). The window ends 5 ns after the switching is over, which is the
       ramp's end on a pin whose output is off, so no rule on the output or on the pin's charge is left.
     - tests/test_measure.py: a held output's window ends 5 ns after the ramp. tests/test_three_state.py:
       elt_ebufn A with TE_B high ends with rise and fall within 0.5 %.
   * - C2
     - The wider CI sample may not fit 60 minutes on 2 cores.
     - high
     - CI time measured at every step that grows the sample. Past 40 minutes on 2 cores the extracted twins
       in CI shrink to inv_1, nand2_1 and ebufn_1, and the rest run in ``make signoff-study``
       (signoff/twins_extracted_study.toml). The side-state step passed 40 minutes and shrank them; from the
       three-state step, whose CI runs well under 40 minutes (section 9), all six are in CI again. The
       midpoint-sweep step passed 40 minutes with all six (2732 s at commit df2569f), so CI keeps inv_1,
       nand2_1 and ebufn_1, with nor2_1 for ABC's third cell class (section 10); inv_4 and mux2_1 extracted
       run in ``make signoff-study``. The measurement-repair step took 2328 s on 2 cores at commit
       ded750f, under 40 minutes with the same sample (section 12).
     - ``taskset -c 0,1 .ci/run`` and ``.ci/run`` on a clean clone with an empty HOME, each stage timed
       (closing notes of the side-state and three-state steps).
   * - C3
     - The split of the old step promised a CI sample that needs the unit ELT, and left the length fault
       away from the cell it touches.
     - medium
     - The length fault lands with elt_nand2 in signoff/elt.toml. The magic, perimeter and split methods
       are in CI for elt_inv_x1 and elt_nand2, because the unit ELT step is built.
     - ``signoff run signoff/elt.toml``: elt_length_doubled caught by arcs:elt_nand2/tt/delay/B-Y/fall.
   * - C4
     - The plan's twin figures contradicted their conclusion.
     - low
     - The twins are reported per edge from signoff's models/reference.tt.csv, never by a table median
       alone.
     - Closing note of the side-state step, and the table in section 6.


6 Twins against the kit
=======================

The table below gives each twin's kit median error (signoff's reference check) and the median of the absolute
error per table, with the median signed error in parentheses, from ``signoff run signoff/twins.toml``,
``signoff/twins_extracted.toml`` and ``make signoff-study`` at tt at commit 71f79dc.
The bars are 25 % plain and 10 % extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 17 17 17 17

   * - Twin
     - Netlist
     - Kit median
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - inv_1
     - plain
     - 11.73 %
     - 20.2 % (+20.2)
     - 8.8 % (−8.8)
     - 15.0 % (+9.9)
     - 6.8 % (−6.8)
   * - inv_4
     - plain
     - 7.21 %
     - 3.2 % (−1.7)
     - 8.3 % (−7.3)
     - 5.3 % (−5.3)
     - 9.7 % (−9.7)
   * - nand2_1
     - plain
     - 6.96 %
     - 11.0 % (+10.8)
     - 4.9 % (−2.2)
     - 10.5 % (+5.0)
     - 4.6 % (−0.1)
   * - nor2_1
     - plain
     - 9.64 %
     - 12.1 % (+11.8)
     - 7.4 % (−7.4)
     - 12.1 % (+7.6)
     - 5.8 % (−5.8)
   * - mux2_1
     - plain
     - 18.43 %
     - 14.6 % (−10.9)
     - 21.8 % (−21.8)
     - 19.8 % (+10.4)
     - 18.7 % (−18.7)
   * - inv_1
     - extracted
     - 9.37 %
     - 25.9 % (+25.9)
     - 3.5 % (−3.5)
     - 27.0 % (+27.0)
     - 3.9 % (−1.6)
   * - inv_4
     - extracted
     - 2.80 %
     - 1.7 % (+1.5)
     - 4.4 % (−1.4)
     - 1.2 % (+0.5)
     - 4.0 % (−3.1)
   * - nand2_1
     - extracted
     - 9.20 %
     - 17.9 % (+17.9)
     - 5.3 % (+5.2)
     - 19.6 % (+19.6)
     - 6.8 % (+6.8)
   * - nor2_1
     - extracted
     - 9.24 %
     - 21.2 % (+21.2)
     - 1.3 % (−0.0)
     - 24.3 % (+24.3)
     - 1.4 % (+0.3)
   * - mux2_1
     - extracted
     - 7.81 %
     - 14.5 % (+14.5)
     - 2.9 % (+2.9)
     - 22.0 % (+22.0)
     - 3.8 % (+1.7)

Signoff's reference check takes one median over each library: 12.89 % for the five plain twins, 9.24 % for
inv_1 and nand2_1 extracted (CI) and 7.30 % for all five extracted (``make signoff-study``), so every library
meets its bar. Extraction brings every twin's fall tables within 7 % of the kit's (median of the absolute error),
while the rise tables of inv_1, nand2_1 and nor2_1 go from 11 to 20 % slow (plain) to 18 to 27 % slow
(extracted), because the junction and wiring capacitance that extraction adds slows an edge that was already
too slow. This is the rise gap of section 3 of the architecture: neither model set on this machine reproduces
the kit's rise. mux2_1's rise goes from 10.9 % fast to 14.5 % slow.


7 Findings of the side-state step
=================================

Building the side states showed the faults and weak points below. The figures come from ``make sample``,
``make rerun`` and ``mlp cap`` at tt on the work tree while the step was built, before the fix that each row
names, and the last three rows from commit c2c94ca.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured
     - Status
   * - ngspice stops on the last step before the stop time
     - inv_4 extracted, input rising at the 1.217 ns slew and 1.61 fF, refined to a 1.86 ps step: "Timestep
       too small" at 2.6427 ns, the stop time itself. The same run 0.1 % longer passes.
     - Fixed. A refused transient runs once more, 0.1 % longer (``spice.MAX_NUDGES`` = 1), and fails past
       that. tests/test_limits.py covers one refusal and two.
   * - The fastest ramp's step over the longest run
     - inv_4 at the 10 ps slew and its two largest loads needs 21 502 and 27 718 time points, past the old
       limit of 20 000.
     - The limit is 50 000 points. The step is held to a twentieth of the ramp for the whole run, which is
       what makes the fast rows cost most. A step relaxed after the ramp moved inv_4's receiver tables by up
       to 3.7 % at the fastest slews, so it was not taken.
   * - A Miller part at the level of numerical noise
     - elt_mux2 S: the ramp-window Miller part was 0.0007 fF rise in the characterisation and −0.0017 fF in
       the rerun, 0.0024 fF apart on a 5.2 fF pin, past the 0.002 fF floor.
     - Fixed. The loaded and held runs at the reference point take a step five times finer than the grid's
       (a hundredth of the ramp, twice the rerun's). Every Miller comparison of the sample now lies within
       0.0007 fF.
   * - Settled rise and fall differ on a stack
     - elt_nand2 B (A = 1): 3.2025 fF rise and 3.1385 fF fall, because the node between the two devices ends
       at 0 V after a rise and creeps up after a fall. A single inverter's settled rise and fall are equal
       (inv_1: 2.0564 fF on both).
     - Reported. On such a pin the rerun catches a swapped scalar (tests/test_settled.py); on inv_1 a swap
       shows only in the receiver tables (tests/test_capacitance.py).
   * - Side states of elt_mux2 differ widely in delay
     - At the reference point elt_mux2 A0's output fall is 33.8 % slower with A1 = 0 than with A1 = 1, and S's
       output rise 44.1 % apart between its two states. The settled capacitance of S differs by 6.0 % rise and
       5.3 % fall between states.
     - Handled. Delay tables take the slowest state point by point, and capacitance the largest state,
       both recorded in the Liberty comments.
   * - Every NMOS finger becomes one unit ELT
     - mux2_1's eight 0.42 µm NMOS become unit ELTs of W 1.4535 µm (eq1) beside the 0.42 µm PMOS, so
       elt_mux2's internal stages are far stronger pulling down than up.
     - The architecture's rule, kept. The study step reports it beside the method comparison.


8 Review of the side-state step
===============================

One reviewer with no part in the step read the specification, the architecture, the task and the change, ran
``mlp cap``, ``mlp char``, ``mlp rerun``, separate ngspice decks and OpenSTA on its own build, and reported five
faults. The table below gives each with its fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - elt_mux2 S was one non_unate timing group whose cell_rise took the slower of both input edges at every
       point. OpenSTA gave S rising to X rising 263.0 ps at the reference point against 147.1 ps in ngspice
       (+79 %), and 8.7 times the run at 1.5 ns and 0.5 fF, so a timed path through S would miss its 10 %.
     - high
     - Fixed. A non_unate pin gets one timing group per sense (positive_unate and negative_unate, as the
       kit writes mux2_1's S), each from its own side states and with its own receiver tables.
     - tests/test_side_states.py (each group's tables equal its own runs), tests/test_liberty_read.py
       (tables read back by sense); signoff's arcs check on elt_mux2 and mux2_1.
   * - F2
     - The settled window ends while a stack's middle node still creeps. elt_nand2 B falling (A = 1) gives
       3.1385 fF at the 1.12 ns run, 3.1564 fF at 10 ns and 3.196 fF at 10 µs, each run meeting the 0.1 %
       last-tenth rule, against 3.2025 fF rising. Because the first stop grows with load, the figure moves
       0.59 % over the grid's corners.
     - medium
     - Closed by finding D1 (section 12). The window ends 5 ns after the switching is over, so a longer run
       no longer moves it, and the creep to 50 ns is reported beside each scalar.
     - tests/test_settled.py (fastest and slowest slew within 0.5 %; elt_mux2 S's settled Miller part at
       50 ns within the 0.002 fF floor of the one at 5 ns, which was the listed miss).
   * - F3
     - The receiver tables came from the state of the largest settled charge. On elt_mux2 A0 rising the two
       states settle 27 zF apart, and the one taken has the smaller ramp-window charge:
       receiver_capacitance2_rise 2.7133 fF against 3.0538 fF in the other state (−11.1 %).
     - medium
     - Fixed. Each receiver table takes, point by point, the state of the largest ramp-window charge, and
       the state at the reference point is recorded. The scalars keep the state of the largest settled
       charge.
     - tests/test_side_states.py (both orders, with the settled pick the other way); ``mlp rerun`` holds the
       receiver tables in the recorded state.
   * - F4
     - At the reference point the rerun ran the characterisation's own deck with the same step and stop, so
       only the integration differed.
     - medium
     - Fixed in part. The rerun's step is half the reference runs' (a two-hundredth against a hundredth of
       the ramp). Its window is the characterisation's rule, found by ngspice's own ``meas`` on the output in
       the rerun's own run (section 12). The deck and its side sources are shared, because the playback of
       the three-state step must run the recorded state of the very netlist.
     - ``make rerun``; tests/test_settled.py (a second simulation at one point of elt_nand2 B).
   * - F5
     - ``mlp rerun --jobs`` was ignored, so the rerun ran one ngspice per core of the affinity mask.
     - low
     - Fixed. ``--jobs`` reaches the rerun's thread pool.
     - ``mlp rerun --jobs 1``.


9 Findings of the three-state step
==================================

Building elt_ebufn and ebufn_1 and the capacitance playback showed the cases below. The figures come from
``make sample``, ``make rerun``, ``make playback``, ``make signoff`` and ``mlp cap`` at tt on the work tree of the
step, on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured
     - Status
   * - A three-state output's charge never settles
     - ebufn_1 plain, Z driven with TE_B high and A high: the charge over swing grows with the log of time,
       1.5079 fF at 2 ns, 1.5261 fF at 5 ns, 1.5464 fF at 20 ns and 1.5569 fF at 50 ns, because the node
       between the PMOS pair follows Z through a device that is turning off. On elt_ebufn with A low the same
       happens through the ELT (3.479 fF at 5.4 ns, 3.539 fF at 21.6 ns, 3.626 fF at 200 ns). The settled rule
       ran out of its three doublings.
     - Z's charge was taken over a fixed window that ends 5 ns after its ramp. That window is now the rule
       of every scalar (section 12), and Z's creep to 50 ns is written in the Liberty comment.
   * - Z's fixed-window charge moves with slew
     - elt_ebufn Z rising (A low): 3.4781 fF at the reference slew, 3.4991 fF at the fastest (−0.60 % against
       the rerun's 0.5 %).
     - The rerun judges Z at the reference point only and prints its fastest and slowest figures as not
       judged, because a fixed-window charge is no state-to-state quantity. The playback holds Z at 5 % or
       0.05 fF at 18 slews off the grid, and passes.
   * - A disabled output into a resistive load
     - ebufn_1's driver is weak. With a pull resistor to the other rail, Z driven low sits at 0.99 V with 5 kΩ,
       0.50 V with 10 kΩ and 0.10 V with 50 kΩ, and driven high at 0.31, 0.59 and 1.50 V below VDD's 1.8 V
       respectively (DC operating points of the kit's SPICE).
     - Superseded by finding D3 (section 12). The pull of 100 kΩ set the delay by its RC, so the delay grew
       with load (841 and 1013 ps at the reference point), while the kit's disable tables stay between 30
       and 107 ps at every load.
   * - OpenSTA asks for disable transitions
     - Without transition tables on the three_state_disable group OpenSTA warns "missing rise_transition"
       and "missing fall_transition" (warning 1210), which fails signoff's liberty check.
     - The group carries scalar zero transitions, as the kit writes them, with a comment that a disabled
       output has no driven edge.
   * - The extracted ebufn_1 misses the kit median
     - Signoff's reference check on inv_1, nand2_1 and ebufn_1 extracted: 14.4 %, against the 10 % bar;
       ebufn_1 alone 18.85 %, every table slower than the kit's (signed medians +14 % cell_rise on A, +22 % on
       TE_B, +37 % rise_transition on A). The plain ebufn_1 lies at 9.6 %.
     - ebufn_1 extracted is characterised, rerun and played back in CI and left out of mlp_extracted_tt.lib
       (cells/left_out.toml). It stands in signoff/pending under twins_extracted:liberty by name with its
       error.
   * - TE_B's edges are close at the fastest slew on elt_ebufn
     - At 10 ps and the reference load elt_ebufn TE_B receiver_capacitance1 is 3.2390 fF rising and
       3.0853 fF falling, 4.75 % apart, inside the playback bound. The written tables are 26.5 %
       (receiver_capacitance1) and 27.6 % (receiver_capacitance2) apart at 1.5 ns and 3 fF.
     - The enable-swap fault is caught at the slower slews, not at the fast ones that the kit's ebufn_1
       showed (design review B4). tests/test_three_state.py holds the fastest slew as a listed miss.
   * - Time steps across the output edge
     - The least number of steps across a 20 % to 80 % edge was 40. At 20 inv_1 plain's 19 × 19 delay and
       slew tables moved by at most 0.26 % and its receiver tables by 0.43 %, and the run took a quarter less
       time; at 10 the slews moved by 1.2 %.
     - 20 steps (``measure.EDGE_STEPS``), to leave room for the three ebufn cells in CI.
   * - The cache key held the deck alone
     - Two points with the same deck and another largest step or measurement setting (an output measured
       or only the pin's charge) shared one key. No such pair occurred in the sample, but a scalar run of an
       ordinary cell built apart from its arc run would have taken the arc run's figures.
     - Fixed. The key also holds each point's stop, largest step and measurement settings
       (``spice.Point.identity``). A scalar run of an ordinary cell is its arc's loaded run
       (``Bench.scalar_point``), and a run that two roles share is simulated once. The libraries of the
       sample came out byte for byte the same.

The CI run of commit 123aae3 on a clean clone (8 cores) gave the figures below. Signoff's reference check gives a
kit median of 11.92 % over the six plain twins, with ebufn_1 at 9.60 % (rise tables 11.01 %, fall 7.88 %), and
9.26 % over inv_1 and nand2_1 extracted (9.40 % and 9.23 %). The extracted ebufn_1, outside the library, gives
18.85 % (rise 22.83 %, fall 17.13 %) in a separate signoff run on a library of that cell alone. The capacitance
playback passed every point of the sample. Its worst point is elt_nand2 A's receiver_capacitance2_rise at
0.3437 ns and 30.6 fF, −2.24 % in eq1fit and split and −2.23 % in eq1, and nearly every cell's worst point is a
receiver_capacitance2 table read between grid points below the direct run. With the enable-swap patch applied the
playback fails 67 of elt_ebufn's 306 points, from +5.23 % on receiver_capacitance1_fall at 16.5 ps to +34.4 % on
receiver_capacitance2_rise at 1.36 ns. ``.ci/run`` on a clean clone with an empty HOME took 760 s on 8 cores and
1417 s on 2 cores (``taskset -c 0,1``), of which the sample took 414 s and 1027 s and the playback 89 s and
104 s. That is well under the 40 minutes of finding C2, so inv_4, nor2_1 and mux2_1 extracted joined CI again
after that run, and the closing note of the three-state step gives the CI time with them.


10 Findings of the midpoint-sweep step
======================================

Every table now starts from the twin's kit index and grows where the sweep finds a midpoint too far from a
direct run (README, section 4). The table below gives the grid of each cell of the CI sample in each round, with
the midpoints outside 5 % or 2 ps (0.05 fF on receiver tables) and those outside the sizing bound (80 % of it at
the smallest value of their cell), from ``make sample`` at tt on 8 cores at the rules of commit d2a8a64. A
midpoint is counted once per table, and a cell has eight tables per timing group and input edge.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Method
     - Cell
     - Rounds: grid (outside the bound and outside the sizing bound, of the midpoints run)
   * - plain
     - ebufn_1
     - 7 × 7 (0 and 5 of 648), 8 × 12 (0 and 0 of 1386)
   * - plain
     - inv_1
     - 7 × 7 (11 and 53 of 288), 11 × 13 (0 and 6 of 960), 14 × 17 (0 and 0 of 1664)
   * - plain
     - inv_4
     - 7 × 7 (13 and 47 of 288), 11 × 13 (2 and 14 of 960), 16 × 19 (0 and 0 of 2160)
   * - plain
     - mux2_1
     - 7 × 7 (0 and 14 of 1152), 8 × 10 (0 and 0 of 2016)
   * - plain
     - nand2_1
     - 7 × 7 (18 and 82 of 576), 11 × 13 (0 and 4 of 1920), 13 × 14 (0 and 0 of 2496)
   * - plain
     - nor2_1
     - 7 × 7 (16 and 68 of 576), 12 × 13 (0 and 4 of 2112), 14 × 16 (0 and 0 of 3120)
   * - extracted
     - ebufn_1
     - 7 × 7 (0 and 0 of 648)
   * - extracted
     - inv_1
     - 7 × 7 (9 and 43 of 288), 11 × 13 (0 and 1 of 960), 12 × 14 (0 and 0 of 1144)
   * - extracted
     - inv_4
     - 7 × 7 (12 and 43 of 288), 12 × 13 (1 and 6 of 1056), 14 × 16 (0 and 0 of 1560)
   * - extracted
     - mux2_1
     - 7 × 7 (2 and 25 of 1152), 10 × 13 (0 and 0 of 3456)
   * - extracted
     - nand2_1
     - 7 × 7 (9 and 65 of 576), 11 × 13 (0 and 0 of 1920)
   * - extracted
     - nor2_1
     - 7 × 7 (13 and 55 of 576), 11 × 13 (0 and 1 of 1920), 12 × 14 (0 and 0 of 2288)
   * - eq1
     - elt_ebufn
     - 7 × 7 (0 and 9 of 648), 9 × 13 (0 and 0 of 1728)
   * - eq1
     - elt_inv_x1
     - 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792)
   * - eq1
     - elt_inv_x4
     - 7 × 7 (13 and 49 of 288), 13 × 13 (2 and 15 of 1152), 17 × 18 (0 and 0 of 2176)
   * - eq1
     - elt_mux2
     - 7 × 7 (6 and 19 of 1152), 9 × 13 (0 and 0 of 3072)
   * - eq1
     - elt_nand2
     - 7 × 7 (27 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608)
   * - eq1
     - elt_nor2
     - 7 × 7 (24 and 65 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328)
   * - eq1fit
     - elt_inv_x1
     - 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792)
   * - eq1fit
     - elt_nand2
     - 7 × 7 (26 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608)
   * - eq1fit
     - elt_nor2
     - 7 × 7 (23 and 65 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328)
   * - magic
     - elt_inv_x1
     - 7 × 7 (13 and 57 of 288), 12 × 13 (2 and 8 of 1056), 16 × 17 (0 and 0 of 1920)
   * - magic
     - elt_nand2
     - 7 × 7 (26 and 73 of 576), 12 × 13 (2 and 11 of 2112), 16 × 19 (0 and 0 of 4320)
   * - magic
     - elt_nor2
     - 7 × 7 (23 and 62 of 576), 12 × 13 (0 and 9 of 2112), 14 × 16 (0 and 0 of 3120)
   * - perimeter
     - elt_inv_x1
     - 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792)
   * - perimeter
     - elt_nand2
     - 7 × 7 (26 and 72 of 576), 12 × 13 (3 and 13 of 2112), 16 × 19 (0 and 0 of 4320)
   * - perimeter
     - elt_nor2
     - 7 × 7 (24 and 64 of 576), 12 × 13 (1 and 8 of 2112), 14 × 16 (0 and 0 of 3120)
   * - split
     - elt_inv_x1
     - 7 × 7 (11 and 53 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792)
   * - split
     - elt_nand2
     - 7 × 7 (26 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608)
   * - split
     - elt_nor2
     - 7 × 7 (23 and 64 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328)

At the kit index nearly every midpoint outside the bound lies on the cell_fall table of an inverting cell.
elt_mux2 misses twice on the cell_rise table of each of its pins, and elt_inv_x4 once on rise_transition. The
table below lists what else the step showed.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured
     - Status
   * - inv_1 at the kit index (B2)
     - 11 of 36 midpoints of cell_fall miss, as the plan review found. The one furthest from its bound is
       −17.5 % at 1.075 ns and 2.45 fF (31.10 ps written, 37.68 ps simulated), and the largest relative error
       −32.4 % at 1.075 ns and 0.92 fF. The plan review gave −25.9 % as the worst.
     - Sized to 14 × 17. tests/test_sweep.py holds the 11 misses and the clean grid.
   * - mux2_1 at the kit index (B2)
     - No midpoint misses the bound on plain or extracted mux2_1 at 7 × 7. The plan review found 5 of 36 on
       the S slew (−31.9 %), before S was written as one timing group per sense (finding F1). The cause of the
       difference was not measured.
     - Both grow under the sizing bound, to 8 × 10 and 10 × 13.
   * - A transition taken from the slowest delay's run jumps
     - mux2_1 plain A0 and A1 rise_transition took the transition of the run with the slowest delay. Where
       the two side states' delays cross, the table jumps between their transitions (88.8 ps written against
       80.9 ps simulated at 1.46 ns and 5.4 fF, +9.8 %). Sizing against that rule ran to 19 × 19 with 10
       midpoints still outside the bound, more than at 8 × 8 (2).
     - Fixed. A transition table takes the slowest state point by point, as a delay table does, so both are
       continuous. mux2_1 plain then needs 8 × 10. Signoff's arcs check accepts a slew within the range of
       the side states. tests/test_side_states.py holds a point where the faster state has the slower edge.
   * - Receiver tables share the grid
     - Sized on delay and transition alone, the grids left receiver_capacitance2_rise of elt_nand2 A 5.08 %
       below a direct run (design review, section 11, E2).
     - Fixed. Receiver tables are swept and sized with the rest, against 5 % or 0.05 fF. ``make playback``
       passes on the sample.
   * - An error that peaks off the middle of a cell
     - elt_ebufn eq1 A receiver_capacitance2_rise rises over the first third of the 23 to 53 ps interval and
       then flattens. With the sizing bound at the full 5 % of the cell's smallest value, its midpoint passed
       and a point at 31.7 ps and 47.4 fF missed (3.3406 fF written, 3.5245 fF simulated, −5.22 %).
     - Fixed by the 80 % margin of the sizing bound, which takes the cell to 9 × 13. The point then passes,
       and so do the 36 unseen points per table of every cell of the sample.
   * - Edge midpoints
     - A probe of every edge midpoint (one axis at an interval's middle, the other on the grid) at the grids
       of commit 0c41959, which were smaller, found no point outside the bound. The worst was −4.85 % on plain
       mux2_1 A1 rise_transition at 1.5 ns and 6.4 fF.
     - Not part of CI. The 36 unseen points per table stand for the points between in CI.
   * - ABC refuses two cell classes
     - The two-cell libraries of eq1fit, magic, perimeter and split (elt_inv_x1 and elt_nand2) fail with
       "Library with only 2 cell classes cannot be used", as a one-cell file does with 1.
     - elt_nor2 joins those methods in CI (signoff/elt_methods.toml), the cheapest third class.
       tests/test_mapping.py holds one and two classes failing and three mapping.
   * - ABC failed with status B (O5)
     - ABC's default script ends on signal 11 in ``&nf`` when the library holds no buffer cell. The kit's own
       inv_1, nand2_1 and nor2_1 fail the same way and map once buf_1 is added.
     - ``mlp map`` uses the classic mapper (``+strash;dch,-f;map;topo``). tests/test_mapping.py reproduces
       both outcomes with the kit's cells. The design maps onto 47 cells in every library, proved equal to it
       by SAT: 14 inverters, 23 NAND2 and 10 NOR2 with plain, extracted and magic, and 14, 32 and 1 with eq1,
       eq1fit, perimeter and split. No library's mux2 is used.
   * - The point key was slow to compute
     - Each point's cache key followed the deck's 250 included model files with a list search, about 6 ms a
       point, 33 s of one process for elt_nand2's sweep.
     - The included files are collected in insertion-ordered dicts and resolved paths are kept, 0.8 ms a
       point. The keys are unchanged.

The clean-clone CI run of commit 834a471 on 8 cores passed in 1120 s, of which the sample took 647 s, the sweep
of the written tables 158 s and the mapping 6 s. Every midpoint and unseen point of the sample lies within its
bound, the worst at 0.78 of it (elt_nand2 A receiver_capacitance2_rise in eq1fit, +3.88 % at 0.190 ns and
34.3 fF). Signoff's reference check gives a kit median of 9.53 % over the six plain twins and 7.37 % over the
five extracted twins in the library; more grid entries at fast slews moved the plain figure from 11.92 %.

The same CI run of commit df2569f on 2 cores (``taskset -c 0,1``) passed in 2732 s: tests 157 s, sample
1932 s, rerun 115 s, playback 104 s, sweep 282 s, mapping 8 s and signoff 131 s. That is past the 40 minutes
of finding C2, so CI now builds inv_1, nand2_1, nor2_1 and ebufn_1 extracted. nor2_1 stays beside the three
cells that C2 names, because ebufn_1 is left out of the library and ABC needs three cell classes. Over inv_1,
nand2_1 and nor2_1 the extracted kit median is 9.02 % (9.49, 8.80 and 9.27 % per cell), from signoff's
reference check on the libraries of that run. inv_4 and mux2_1 extracted, 57 s and 202 s of that sample, stand
in signoff/pending under study:sample:extracted_twins. ``make signoff-study`` at commit ccb4971 built all six
extracted and gave a kit median of 7.37 % over the five in its library (inv_4 2.89 %, mux2_1 9.43 %). It had
failed since the three-state step, because the pending row of the left-out ebufn_1 named twins_extracted alone;
the row's key now covers both configurations.

``farm-bench`` timed the characterisation of the first step's sample (the six twins plain and extracted, the six
ELT cells in eq1, elt_inv_x1 and elt_nand2 in each other method) from an empty cache, at commit df2569f
against commit 0608229 with its fixed 19 × 19 grid, in turn in one call, pinned to 4 cores with 4 workers,
one run each. The sweep's sizing took 1.26 times the wall time (1102 s against 874 s) and 1.18 times the
processor time, for 1.04 times the points (42994 against 41292) and 1.08 times the transients. The midpoints
of every round are direct runs, and the final grids of the inverting cells run to 14 × 16 to 17 × 19.


11 Review of the midpoint-sweep change
======================================

The change sized the grids by the sweep, added the Yosys mapping and took a third cell into the CI sample of
every other method. One reviewer with no part in it read the specification, the architecture and the change,
ran the sweep, the playback, a probe of quarter points and ABC on copies of the sample, and reported four faults.
Each was checked. The table below gives the fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - A grid that passes at its midpoints can miss between them. eq1 elt_inv_x1 A cell_fall passed at the
       middle of the cell 1.288 to 1.5 ns by 9.52 to 17.47 fF (−4.35 %) and missed at 1.4646 ns and
       12.17 fF (−5.17 %, −3.02 ps against 2.91 ps allowed), because the delay rises steeply with load. The CI
       sweep ran the sizing's own midpoints from the cache, so it could not find such a point.
     - high
     - Fixed. The sizing bound is 80 % of the bound taken at the smallest value of the cell, and ``mlp sweep``
       also runs 36 points per table that the sizing never ran, each inside a table cell drawn from a fixed
       seed.
     - tests/test_sweep.py (the sizing bound just past, the unseen points). ``make sweep`` in CI.
   * - E2
     - The receiver tables share the grid but were not sized. ``mlp playback`` failed in six of seven methods,
       among them elt_nand2 A receiver_capacitance2_rise at 38.1 ps and 1.11 fF (−5.08 %) and nand2_1 plain at
       1.288 ns and 115 fF (+6.12 %).
     - high
     - Fixed. Receiver tables are swept and sized with the delay and transition tables.
     - ``make playback`` and ``make sweep`` in CI.
   * - E3
     - A cell left out at the budget passes ``mlp sweep``, and in a three-cell method it would take the library
       below three cell classes, so the mapping would fail with a message about ABC alone.
     - medium
     - In part. Leaving the cell out and listing it by name with its error is the specification's rule for a
       model that misses, and signoff's present item then fails unless signoff/pending lists the cell, so
       ``mlp sweep`` still names it without judging it. A refused mapping now names the cells of the sample
       that the library lacks.
     - tests/test_sweep.py (a cell left out at a budget of 7), tests/test_mapping.py (a refusal naming
       elt_nor2).
   * - E4
     - The change's edge-midpoint probe read as if it settled the accuracy between grid points.
     - low
     - Fixed. Section 10 says which points the probe covered, and the unseen points of CI stand for the rest.
     - This document.

The reviewer also confirmed that signoff's own point between grid points is an interval middle, that adding the
middle on both axes is needed (with the kit's seven loads kept, 8 of 9 cells still missed), that three cell
classes map with the SAT proof passing while elt_ebufn is no class for ABC, that 20 to 200 steps per ramp agree
within 0.02 ps in delay, and that the grids of commit 0c41959, before the fixes, needed about 0.79 times the runs
of the 19 × 19 sample.


12 Findings of the measurement-repair step
==========================================

The review of the change of 2026-12-23 found that no rule on the pin's own charge ends every run (D1) and that no
held-output current rule fits both of ebufn_1's disable tables (D3). The architecture fixed both rules before any
comparison (section 6.1). The table below gives the project's fix and the test or run that covers each. The
figures come from ``make sample``, ``make rerun``, ``make playback``, ``make sweep`` and ``make disable`` at tt
on the work tree of the step, on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix in the project
     - Test or run that covers it
   * - D1
     - The scalar window ended on a rule that no run meets where a stack's middle node creeps. elt_nand2 B
       falling read 3.1384 fF in the library and 3.175 fF in a run to 200 ns, and the charge rises 0.4 to
       0.6 % a decade up to 10 µs.
     - high
     - Fixed. rise_capacitance, fall_capacitance and Z's capacitance take the charge from the ramp's start
       until 5 ns (``measure.WINDOW``) after the later of the ramp's end and the output's last entry within
       1 % of its rail (``measure.SETTLED``), or the ramp's end where no output is driven. The
       characterisation, ``mlp cap`` and the playback use ``measure.arc``. The rerun finds the same window
       with ngspice's own ``meas`` in its own run (templates/control.sp). The creep, the charge from 5 to
       50 ns past that point, is measured in a run of its own at the grid's step and written in the Liberty
       comment and by ``mlp cap``. Of the 104 scalars of the sample none moved by more than 0.5 %. The
       largest moves are elt_nand2 B falling, +0.44 % in eq1 (3.1384 to 3.1522 fF) and eq1fit and +0.43 %
       in perimeter. The largest creeps are elt_ebufn Z rising in eq1 (+2.74 %), ebufn_1 Z falling
       (+2.10 % extracted, +1.96 % plain) and elt_nand2 B falling (+0.44 to +0.46 % in every method).
     - tests/test_measure.py: a hand-computed window and creep; an output ending 0.99 % and 1.01 % of VDD
       from its rail; a run just inside and just past the creep's end. tests/test_settled.py: elt_nand2 B in
       every method within the count limits; B against a second simulation with the same window (within
       0.01 %) and its creep against a second simulation (a factor of 2 fails). ``make rerun`` in CI.
   * - D3
     - The disable arcs were the RC of the 100 kΩ pull, 4 to 400 times the kit's ebufn_1 tables, and no
       held-output current rule of 80 tried fits both of the kit's tables.
     - high
     - Fixed as the architecture states it. The disable run holds Z at VDD/2 with a DC source and no load,
       one run per slew, and the delay ends where the holding source's current falls to 10 % of its value
       before the edge (``measure.DISABLE_SHARE``). ``mlp disable`` compares each of the plain ebufn_1's
       two tables with the kit's at the kit's 49 points, each error over the larger of the kit's magnitude
       and 20 ps: cell_fall (1 to Z) 26.9 % and cell_rise (0 to Z) 33.4 %, both past 25 %. The disable arcs
       of ebufn_1 and elt_ebufn are left out of every written library, and stand in signoff/pending by
       name with both errors.
     - tests/test_measure.py: a hand-computed 10 % crossing, and a current that stays 0.01 % of its first
       value above the tenth asks for a longer run. tests/test_disable.py: the median just inside and past
       25 %, entries on both sides of the 20 ps floor, a missing or garbled kit table and a missing or
       truncated measurement fail; one point of each table against ngspice's own ``meas`` in a separate
       process (+0.098 % and −0.065 %), where a factor of 2 and the other table fail. ``make disable`` in
       CI also fails on a written library that keeps the arcs or a missing row.

The table below gives the plain ebufn_1's disable delays by slew against the kit's, each the median over the
kit's seven loads (our tables are flat in load).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Slew (ns)
     - 1 to Z ours (ps)
     - 1 to Z kit (ps)
     - Error
     - 0 to Z ours (ps)
     - 0 to Z kit (ps)
     - Error
   * - 0.01
     - 31.6
     - 31.8
     - −0.9 %
     - 24.1
     - 35.7
     - −32.5 %
   * - 0.0230506
     - 32.7
     - 27.2
     - +20.3 %
     - 28.7
     - 41.0
     - −30.0 %
   * - 0.0531329
     - 28.2
     - 28.3
     - −0.4 %
     - 36.6
     - 52.4
     - −30.2 %
   * - 0.122474
     - 18.4
     - 25.2
     - −26.9 %
     - 45.3
     - 68.0
     - −33.4 %
   * - 0.282311
     - 1.8
     - 16.0
     - −70.9 %
     - 49.9
     - 84.9
     - −41.3 %
   * - 0.650743
     - −31.9
     - −6.3
     - −127.8 %
     - 45.3
     - 101.2
     - −55.2 %
   * - 1.5
     - −108.8
     - −58.6
     - −85.7 %
     - 6.3
     - 106.9
     - −94.1 %

elt_ebufn's disable delays at the reference point (0.122474 ns) are 18.24 ps (1 to Z) and 33.64 ps (0 to Z) in
eq1. Its 1 to Z table equals the twin's at the slow slews (−108.8 ps at 1.5 ns), because the standard PMOS turns
off there, while its 0 to Z table falls from 33.6 ps at the reference slew to −83.8 ps at 1.5 ns.

Three choices that the architecture leaves open were made here.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured
     - Status
   * - The disable group's receiver tables
     - With Z held at VDD/2 the driver conducts through the edge, which is no state that a disable passes
       through. The receiver tables and the Miller part of the disable edge are taken from a run with Z
       floating on the load at the level it was driven to. On elt_ebufn TE_B rising at 10 ps
       receiver_capacitance1 moved from 3.2390 fF (with the pull) to 3.2258 fF.
     - The enable-swap fault still moves the disable run's tables into the enable group, which is written,
       and the playback must catch it there (signoff/elt.toml).
   * - Tables of arcs left out
     - The 1 to Z delay jumps between neighbouring slews near 0.05 ns (28.5 ps against 34.9 ps at the
       midpoints of the sizing), and no grid interpolates a jump to 5 %. The cause of the jump was not
       looked into. Sized by the sweep, ebufn_1 plain ran to 18 × 19 and still missed 18 midpoints, so the
       whole cell was left out.
     - Arcs that the written libraries leave out are measured on the cell's grid but do not size it; the
       kit's index, where the twin check reads, is always in the grid.
   * - Runs that give a window
     - The reference step over a 50 ns run passed the limit of 50 000 time points on elt_inv_x4, and a
       window's run at the grid's step asked for a finer run to resolve an output edge that it does not
       measure.
     - The creep takes a run of its own at the grid's step, and a window's run measures the pin's charge
       alone.

``.ci/run`` on a clean clone with an empty HOME took 1661 s on 8 cores at commit 5550d05 (sample 844 s, rerun
112 s, playback 120 s, sweep 206 s) and 2328 s on 2 cores (``taskset -c 0,1``) at commit ded750f (sample 1478 s,
rerun 183 s, playback 156 s, sweep 192 s). The two commits differ only in a rerun note's wording and a test's
set-up. A first 2-core run of commit 5550d05 took 2586 s while ``make signoff-study`` ran on the other six cores,
so it is not a figure of CI alone.


13 Findings of the reference-repair step
========================================

The unit ELT review (R1 to R3, section 4) and the review of the change of 2026-12-23 (D2) found the split reference
biased twice: the strip left the ring through a gap in the source, and split carried the eq1fit W of overlap on both
terminals. The architecture closes the ring and puts split on the drawn edges (sections 4.1 and 4.3). The table below
gives the project's fix and the test or run that covers each finding. The figures come from ``mlp layout``,
``mlp extract``, ``mlp device`` and ``mlp cap`` at tt at commit d8ed7c0 on 8 cores, and the figures before the change
from ``mlp cap`` and the committed libraries at commit 4870a92.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix in the project
     - Test or run that covers it
   * - R1
     - The 0.30 µm gap took 0.30 µm of source edge away where Eq. 1 counts A = 0.15 µm, and opened
       diff/tap.2, poly.7 and poly.8.
     - high
     - Fixed. The strip crosses the source diffusion to the gate pad, so the ring is closed (cells/unit_elt.toml
       has no gap). ``signoff run signoff/unit_elt.toml`` reports x.2 at 8 places and poly.11 at 12 places and
       nothing else, and the rows of diff/tap.2, poly.7, poly.8 and study:geometry:strip_exit are gone.
     - signoff/unit_elt.toml in CI. tests/test_layout.py: the gate area, drain edge, source edge and source
       junction of the GDS against a hand calculation, for cells/unit_elt.toml and
       tests/cases/unit_elt_all_differ.toml; a gate that is not a closed ring is refused.
   * - R2, D2
     - Split carried W = 1.4587 µm of overlap on the drain, where the ring has 1.0497 µm of drain edge, and its
       rest capacitor left out the strip's gate over the source.
     - high
     - Fixed. Split reads the gate area (0.27610 µm², of which the strip over the source is 0.04275 µm²), the
       drain edge (1.0497 µm) and the source edge (2.4705 µm, the strip's sides included) from the drawn GDS. The
       rest capacitor is 0.3579 fF from gate to source. A correction capacitor of (edge − W) times the overlap per
       length sits on each terminal: −0.1008 fF on the drain and +0.2493 fF on the source. The overlap per length
       is the gate charge per µm of the eq1fit device in the terminal's own bench (0.2464 fF/µm on both, against
       the card's CGDO of 0.2449 fF/µm). A correction that leaves W times the overlap plus the correction at or
       below zero is refused.
     - ``mlp device`` in CI fails when a bench or the drive misses: split's charge in the drain bench and in the
       source bench (less the rest capacitor's) against a plain nfet_01v8 whose W is the drawn edge, +0.004 % and
       −0.004 % (bound 1 %), and split's drive against eq1fit, +0.000 %. tests/test_device.py: the bound just
       inside and past 1 % on both benches and both signs, the exchanged charges, the overlap against a separate
       ngspice run. tests/test_methods.py: the corrections against the drawn edges, a correction moved by 0.98 % of
       its edge's charge passes and one moved by 1.02 % fails, on each terminal and in both senses, a split netlist
       with its corrections exchanged fails both benches (+135 % and −41 %), and a correction just past a zero
       overlap is refused.
   * - R3
     - Magic's W moved with the strip's exit, from 1.265 µm with the gap.
     - medium
     - Settled with R1. Magic gives W 1.55 µm and L 0.15 µm for the closed ring, within 0.01 % of the ring's
       centre-line perimeter (1.5501 µm), and the LVS row is restated (+6.3 % against the eq1fit schematic).
     - ``mlp extract`` and tests/test_layout.py (Magic's W·L against the drawn area).
   * - Fault draw, seed 7310
     - Three single-token faults passed every test: the gate pad widened by ``4 * POLY_LICON``, the pad moved
       out by ``licon * 2``, and ``found == 1`` in the bin check, which passes a netlist with no device line.
     - medium
     - Fixed by tests. Each fault, applied by hand to a copy, fails the tests named here.
     - tests/test_layout.py: the gate licon, the poly beyond the diffusion and the npc against a hand calculation
       from the rules of both tables. tests/test_bins.py: a split netlist with capacitors and no device line is
       refused.

The table below gives the drawn unit ELT before and after the change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - With the gap
     - Closed ring
   * - Gate area (µm²)
     - 0.23335
     - 0.27610
   * - Gate edge facing the drain (µm)
     - 1.0497
     - 1.0497
   * - Gate edge facing the source (µm)
     - 1.7505
     - 2.4705
   * - Source junction AS (µm²) and PS (µm)
     - 0.92705 and 6.6205
     - 0.96980 and 6.9205
   * - Magic's W (µm)
     - 1.265
     - 1.550
   * - Perimeter method's W (µm)
     - 1.4001 (less the strip)
     - 1.5501

With the ring closed the perimeter method takes the whole centre line of the ring, because the source faces every
gate edge, and the strip's gate over the source is left out as the naive rule would. The magic and perimeter methods
now differ by 0.01 % in W, so the study cannot tell them apart on this drawing.

The table below gives the settled capacitance, the Miller part and the output fall delay at the reference point
(0.122474 ns, 9.52 fF for elt_inv_x1 and 9.13 fF for elt_nand2) of each method against split, before and after the
change. Capacitances are in fF and the delay in ps.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Pin
     - Method
     - Rise, before
     - Rise, after
     - Miller rise and fall, after
     - cell_fall, after
   * - elt_inv_x1 A
     - split
     - 3.3721
     - 3.6870
     - 0.5084, 0.4540
     - 48.28
   * -
     - eq1
     - −2.9 %
     - −11.2 %
     - +19.5 %, +21.9 %
     - +1.4 %
   * -
     - eq1fit
     - −2.7 %
     - −11.0 %
     - +19.8 %, +22.2 %
     - +1.1 %
   * -
     - magic
     - −11.5 %
     - −7.2 %
     - +26.5 %, +27.2 %
     - −2.9 %
   * -
     - perimeter
     - −5.3 %
     - −7.2 %
     - +26.5 %, +27.2 %
     - −2.9 %
   * - elt_nand2 A
     - split
     - 3.3721
     - 3.6869
     - 0.8274, 0.4541
     - 60.67
   * -
     - eq1
     - −2.9 %
     - −11.2 %
     - −0.5 %, +21.9 %
     - +0.8 %
   * -
     - eq1fit
     - −2.7 %
     - −11.0 %
     - −0.2 %, +22.2 %
     - +0.6 %
   * -
     - magic
     - −11.5 %
     - −7.2 %
     - +5.6 %, +27.1 %
     - −3.3 %
   * -
     - perimeter
     - −5.3 %
     - −7.2 %
     - +5.6 %, +27.2 %
     - −3.3 %
   * - elt_nand2 B
     - split
     - 3.3011
     - 3.6359
     - 0.2266, 0.3658
     - 65.65
   * -
     - eq1
     - −3.0 %
     - −11.9 %
     - +7.2 %, +18.2 %
     - −1.0 %
   * -
     - eq1fit
     - −2.8 %
     - −11.7 %
     - +7.5 %, +18.5 %
     - −1.2 %
   * -
     - magic
     - −11.4 %
     - −8.0 %
     - +12.2 %, +22.7 %
     - −4.6 %
   * -
     - perimeter
     - −5.4 %
     - −8.0 %
     - +12.2 %, +22.7 %
     - −4.6 %

Before the change eq1fit lay nearest split in capacitance (−2.7 %). After it magic and perimeter lie nearest
(−7.2 % to −8.0 %) and eq1 furthest (−11.2 % to −11.9 %), as the architecture's reviewer foresaw (3.687 fF and
3.420 fF on elt_inv_x1 A). Every method's Miller part now lies above split's, because split's drain carries 0.41 µm
less overlap edge than W. The fall delays of eq1 and eq1fit lie within 1.4 % of split, whose drive is eq1fit's, and
magic and perimeter, 6.3 % stronger, are 2.9 to 4.6 % faster.

Two choices that the architecture leaves open were made here, and one weakness was found and left.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured or read
     - Status
   * - The overlap per length of the corrections
     - The card of the ELT's bin (nshort_model.32) gives CGDO = CGSO = 0.2449 fF/µm with CGDL = CGSL = 0. The gate
       charge per µm of the eq1fit device with the gate at 0 V and one terminal rising is 0.2464 fF/µm, which
       holds the fringe as well. Devices of W 1.0497, 1.4587, 2.4705 and 10 µm give 0.2464, 0.2464, 0.2464 and
       0.2463 fF/µm.
     - The measured figure is used. The correction is exact at the bench's bias, and the card has no bias-dependent
       overlap (CGDL = 0), so it holds at other biases as far as the model goes.
   * - The source bench and the rest capacitor
     - The rest capacitor runs from the gate to the source, so it takes C × VDD in the source bench, where a plain
       device of the source edge holds overlap alone.
     - The bench takes the rest capacitor's charge (0.644 fC) off split's source charge before it compares.
   * - Junction sidewall on the gate edge
     - The kit's card has PERMOD = 1, so the model takes W of PD and PS as gate-edge sidewall (CJSWGS 0.238 fF/µm)
       and the rest as isolation sidewall (CJSWS 0.037 fF/µm). Every method gives the drain W of gate edge where
       the ring has 1.0497 µm, and PD (1.0497 µm) lies below W, so no isolation sidewall is left. Read from the
       card, not simulated.
     - Left. It moves the drain junction of every method alike (about 0.1 fF at 0 V for split), and the cell
       layouts will bring their own extracted junctions.


14 Review of the study change
=============================

The study step added `mlp study` over every cell and method, the verdict against split, the enclosed-gate
cost, the twins against the kit, `make signoff-study` on the study build and its three configurations. One
reviewer with no part in it read the specification, the architecture and the change, and read the build of the
first characterisation run (twins, eq1 and eq1fit complete) with the study's own functions. It reported twelve
faults. Each was checked, and the table below gives the fix or the reason for none.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - The enclosed-gate cost was taken against the extracted twin only, which carries the layout's wiring that
       the schematic ELT netlists lack. eq1 elt_inv_x1 A is ×1.59 against the plain inv_1 and ×1.35 against
       the extracted one, elt_mux2 A1 ×2.44 and ×1.21, and elt_nor2 A cell_rise ×1.092 and ×1.000.
     - high
     - The cost is given against both twins, plain (schematic against schematic) and extracted, each labelled,
       and the report says that the extracted ebufn_1 stands outside its own library.
     - tests/test_study.py::test_the_report_shows_the_hand_figure_of_the_cost
   * - S2
     - Once make signoff-study is CI's sign-off stage, CI would characterise the sample and the study in two
       build folders whose caches share no point (the deck holds the netlist path): 1,478 s and 2,900 s on 2
       cores before any check, past 90 minutes with the checks.
     - high
     - Fixed in the step of the whole study in CI (section 16). CI builds one folder (build/) with one pool
       over every cell, make signoff-study is its main stage, and the faults and [[rebuilt]] judge that build.
     - .ci/run on a clean clone (section 16)
   * - S3
     - Each method was compared with split on the points that the two held, so methods were judged on
       different points. The point set alone moves a delay median by 1 to 1.3 points (nand2_1 plain against
       extracted: 5.53 % over 143 common points, 6.65 % over the kit's 49), more than eq1 and eq1fit differ.
     - medium
     - Every method is judged on the points that split and every other method hold, and the report says that
       each point counts once, so that cells with larger grids weigh more.
     - tests/test_study.py::test_every_method_is_judged_on_the_points_that_all_hold
   * - S4
     - The worst error was the largest relative one, so a 0.51 ps shift of a cell_fall near zero (−0.53 against
       −1.04 ps) stood as +25.1 %. The cost's grid ratio took in ratios down to −44.9 and dropped 14 points
       without a word.
     - medium
     - The worst figure is the one furthest past 5 % or the floor, printed with its difference in ps or fF. The
       cost's ratio uses points where both delays lie 20 ps or more from zero, and the report gives the points
       used and left out.
     - tests/test_study.py::test_worst_is_furthest_past_the_bound_in_either_order,
       ::test_enclosed_gate_cost_against_the_hand_figures
   * - S5
     - The cause rule labelled a flat gap of about 0 % as a drive difference, and gave plain mux2_1 rise
       (−25.2 % to +19.6 %) and plain nor2_1 rise (−10.7 % to +22.6 %) opposite causes for the same shape.
     - medium
     - Each edge is split into a drive part (the error at the largest load) and a self-load part (the smallest
       load's error less it), delay and slew apart. A part of 5 points or less is not named, and an edge with
       neither says so.
     - tests/test_study.py::test_cause_names_each_part_just_past_five_points
   * - S6
     - The per-edge figure was a signed median over delay and slew together, so opposite errors cancelled.
       Plain mux2_1 rise printed −3.6 % where cell_rise lies at −12.1 %, rise_transition at +10.8 % and the
       median absolute error at 18.1 %.
     - medium
     - The twins table gives the median absolute error per edge, then delay and slew apart, each absolute with
       the signed median beside it.
     - tests/test_study.py::test_kit_map_entries_against_the_hand_figures
   * - S7
     - Split's drive is eq1fit's by construction and the tables are taken on fixed loads, so the delay
       ranking follows the distance of each method's W from eq1fit's and would read as a finding.
     - medium
     - The report says so, and a fifth kind of figure, the fanout delay (cell_rise and cell_fall at the
       reference slew into four times the pin's own capacitance, from each method's own tables), brings each
       method's input capacitance into a delay.
     - tests/test_study.py::test_fanout_delay_against_the_hand_figures
   * - S8
     - Removing study:sample:other_methods after a manual make signoff-study would leave elt_inv_x4, elt_mux2
       and elt_ebufn in four methods judged by no CI run, with no row saying so.
     - medium
     - The row stays, reworded: make signoff-study signs these cells off and CI does not, until CI runs the whole
       study.
     - signoff/pending
   * - S9
     - The report quoted the sign-off record of the build whatever its age, so a rebuilt library could be
       reported as signed off by a run that judged an older one.
     - low
     - make signoff-study records the SHA-256 hash of every library that signoff judged. The report quotes the
       record only when every hash agrees with the libraries of the run, and says why not otherwise.
     - tests/test_study.py::test_the_signoff_record_is_quoted_only_for_the_libraries_it_judged
   * - S10
     - The timing record was rewritten by any run that simulated a point, so one changed cell would replace
       the whole study's figure.
     - low
     - The record is written only by a run that starts from an empty cache, and a later run quotes it with its
       commit.
     - tests/test_study.py::test_timing_is_recorded_from_an_empty_cache_only
   * - S11
     - elt_ebufn Z, the three-state output, was counted in the input-pin cost, and its written scalar comes
       from different states in different methods (eq1 at A = 0, both twins at A = 1).
     - low
     - The cost takes input pins only. Z stays in the capacitance verdict because the Liberty publishes it,
       and the report says that each method writes the largest of its states.
     - tests/test_study.py::test_enclosed_gate_cost_against_the_hand_figures
   * - S12
     - A tie of 0.01 % named one nearest method on a gap (eq1 against eq1fit, 0.09 % in delay) that the
       project's own 0.5 % rerun bound cannot resolve, and a pin that picked one half of an overall tie was
       listed as a change of order.
     - low
     - Methods within 0.5 points tie. A pin is a change of order only when its pick shares no method with the
       overall one.
     - tests/test_study.py::test_nearest_lists_every_method_of_a_tie_and_none_just_past_it,
       ::test_an_order_change_needs_a_pick_outside_the_overall_one


15 Findings of the study step
=============================

The first run of the whole study at tt did not end. elt_ebufn in split stalled in its first round at the
fastest slew (10 ps) and the two largest loads, 12 of its 338 points. ngspice accepted steps of about 1e-24 s at
1.5245 ns and never reached the stop time, about 1,400 time points a second, so the run held its workers for
ten minutes until it was stopped. The other cells in split, and elt_ebufn in the other methods, had run.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured or read
     - Status
   * - Trapezoidal ringing on split's negative drain corrections
     - Removing the negative correction between X1's gate and the stack's middle node alone lets the point run
       (the others, on X0, X2 and X7, do not). Gear integration and a damped trapezoidal rule (xmu 0.49 and
       0.45) run it in under a second. At the A fall Miller run of elt_ebufn split, the undamped rule gives a
       settled charge of 3.396 fF against 3.309 fF from gear, xmu 0.49 and xmu 0.45 (+2.6 %), so the ringing
       also corrupted a point that ended. On elt_nand2 and elt_nor2 in split and elt_inv_x1 in eq1, xmu 0.49
       moves every figure by 0.01 % or less.
     - Fixed: every deck carries xmu = 0.49, and all 338 points of elt_ebufn split run. The CI sample and its
       committed libraries were rebuilt with it. A nudge of the stop time or a halved step does not help.
   * - No count limit inside a transient
     - MAX_POINTS is checked when ngspice returns, so a run that creeps at a collapsed step never returns. The
       stalled run reached 19,500 time points in 15 s, past no limit that the engine could see.
     - Left. A hang is no pass (CI's own time limit fails it), but it is not a listed failure. A background run
       polled for its point count would turn it into one.
   * - The capacitance rerun of elt_ebufn in split
     - make signoff-study at commit 1b0da19 ran every check on the study build. The rerun of elt_ebufn in split
       failed: its separate ngspice run of A rising with TE_B high at 10 ps and the reference load, with a step
       of 0.083 ps, timed out. The same deck ends with xmu 0.45, 0.4 or gear, and stalls with 0.49. The other
       five cells in split passed the rerun (136 figures), and the playback and the sweep passed on all six.
     - Open. xmu 0.45 would move every deck again and needs the study rebuilt. Until it is repaired, make
       signoff-study ends with this failure and the report quotes it.

The study at tt (make signoff-study at commit 1b0da19, reports/study.md) gives the verdict below, each figure the
median absolute error against split over every figure of its kind on the grid points that every method holds.
Every capacitance error is negative, because no method but split carries the drawn gate area outside W × L.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figures
     - eq1
     - eq1fit
     - magic
     - perimeter
     - Nearest
   * - Settled pin capacitance (24)
     - 11.25 %
     - 11.03 %
     - 7.25 %
     - 7.24 %
     - magic, perimeter
   * - Receiver tables (9,170)
     - 15.11 %
     - 14.93 %
     - 11.01 %
     - 11.00 %
     - magic, perimeter
   * - Delay (4,702)
     - 1.63 %
     - 1.59 %
     - 2.42 %
     - 2.43 %
     - eq1, eq1fit
   * - Slew (4,702)
     - 0.78 %
     - 0.72 %
     - 1.58 %
     - 1.58 %
     - eq1, eq1fit
   * - Delay into four times its own pin (24)
     - 6.49 %
     - 6.38 %
     - 4.67 %
     - 4.67 %
     - magic, perimeter

The enclosed gate costs 1.79 to 2.83 times the plain twin's input capacitance in split, and 1.36 to 1.70 times
the extracted twin's. Signoff's kit median over the study's twins is 9.54 % plain (PASS) and 7.39 % extracted
over the five twins in its library. The project's own per-edge figures and their drive and self-load parts are
in reports/study.md, section 3.

16 Findings of the step of the whole study in CI
================================================

The step brings every cell of every method into CI. The cells are listed once in cells/study.toml, CI runs
make signoff-study on one build folder (build/), and the 42 cell and method pairs run on one pool of workers.
The findings below were measured while the step was built.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured or read
     - Status
   * - Circuit loads slow down in a long-lived worker
     - The pool keeps its workers for the whole run, so one libngspice process loads hundreds of testbenches.
       Loading elt_nand2's two arc benches in turn in one process took 0.36 s at the first load, 1.32 s at
       the 20th and 3.47 s at the 40th, while the transient itself stayed at 80 to 190 ms. The first pooled
       study ran at about 6 points a second after 20 minutes, against 44 in the study of commit 1ebb87c, whose
       workers lived for one request each. This is design review B1 again, for testbenches that carry the
       section's includes rather than a .lib.
     - Fixed: a worker is replaced after ten loads (spice.LOADS_PER_WORKER), with a test that the results of
       a replaced worker equal those of one that was not.
   * - A loaded testbench serves every point of its edge
     - Every point sets its ramp and load by alter, so the circuit that a job loads is rendered at a fixed ramp
       (100 ps) and load (1 fF). On 15 points each of elt_ebufn in split and mux2_1 plain, runs on a reused
       circuit, in either order, gave results equal to the last digit with runs on freshly loaded decks.
     - Kept, with tests/test_pool.py::test_points_on_a_reused_circuit_equal_fresh_loads_in_either_order.
   * - The capacitance rerun of elt_ebufn in split (section 15)
     - Every deck now carries xmu 0.45, at which the stalled rerun deck ends. On 13 points of elt_nand2 in eq1,
       xmu 0.45 and 0.49 took 87 and 93 ms a point.
     - Fixed in the decks; the whole study and its checks on xmu 0.45 are in the closing note of the step.
   * - disable.py and playback.py imported each other
     - The Liberty table reading that both use is in tables.py, which imports neither.
     - Fixed.
   * - A clean-clone CI of the whole study
     - make signoff-study at commit 1aa3c8f on this machine (8 workers): the study took 1,309 s, with 78,070
       points in 8,003 busy seconds (wall time against busy seconds over the workers 1.31), and every library's
       SHA-256 hash equalled the one that the project's CI printed for commit 0117e77. That CI run failed on
       [[rebuilt]] (libs/ still held the sample) and on the unit ELT's pex item, because make signoff-study drew
       no unit ELT.
     - Fixed: libs/ holds the whole study's libraries, and make signoff-study runs mlp layout and mlp extract
       first. .ci/run prints the step record and the pending list when the study stage fails.


17 Findings of the timed-path step
==================================

The step times the ten-stage chain and the mapped design with every ELT method's library and the plain twins'
in OpenSTA, with the project's SPEF, and simulates the same paths in ngspice. The table below gives what the
review of 2026-12-24 asked of this step (E1, E2, E4 and E5 of that review) and what was found while it was
built, with figures from ``mlp path --corner tt`` on the build of make signoff-study at commit 1aa3c8f, equal to those of the clean-clone CI at commit 3612a51 (reports/paths.md).

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Measured or read
     - Status
   * - E1: side inputs at the recorded states
     - elt_mux2 S and mux2_1 S have two timing groups, positive and negative unate, each with its own slowest
       state (A0=0 A1=1 and A0=1 A1=0). Keyed by pin alone, the second group's state was applied to a
       positive-unate path and u4's output rose where OpenSTA's fell, so ngspice never crossed. The states are
       now keyed by pin and by the pair of input and output edges.
     - Built. tests/test_paths.py::test_the_mux2_states_are_those_of_its_liberty_comments and the chain in
       every method.
   * - E2: an enabled three-state driver's own Z capacitance
     - ``set_load -subtract_pin_load`` on a net makes its value the net's whole load, lumped, in place of its
       SPEF, and OpenSTA refuses -rise and -fall on a net (Warning 466). Each launch therefore gets its own SDC,
       whose value is the sinks' written capacitance for that launch's edge and the net's wire. The eq1 chain is
       +2.46 % and +2.50 % with it, +6.36 % and +5.71 % without it; elt_ebufn's stage is +3.5 %.
     - Built, and stated in the README. tests/test_paths.py::test_the_three_state_net_load_leaves_out_the_drivers_own_capacitance
       holds the value against a hand sum.
   * - E4: the load part and the capacitance a timer should use
     - Every stage alone on OpenSTA's load of its net lies within 1.05 % of its own tables, and up to 17.0 ps
       slower than in the chain (eq1 u3, elt_nor2 into elt_mux2 S). With the ramp-window charge as each pin's
       scalar the ELT chains lie within +0.7 to +1.3 %, with the chain charge to the driver's 50 % crossing
       within −0.2 to −2.2 %, and with the written scalar within +2.0 to +2.6 %.
     - Reported in reports/paths.md and the README, not gated beyond the 10 % path bound.
   * - E5: SDF with four digits, read back
     - The rise launches and the mapped design read back within 0.3 ps. The chain's fall launch misses by 7.4
       to 27.2 ps: OpenSTA 3.1 writes the two S to X arcs of each mux2 as two ``IOPATH S X`` entries without
       COND, and read_sdf puts one of them on both arcs. The kit's mux2_1 has the same two groups.
     - Open: study:format:sdf stands in signoff/pending until arcs with ``when`` and ``sdf_cond`` are written.
       tests/test_sta.py holds the read-back of a 30-stage inverter chain (0.1 ps at four digits, 1.9 ps at
       three); tests/test_paths.py lists the chain's fall launch as a miss.
   * - The kit's written capacitance read by kit.cell_pin_capacitance
     - The function read a pin group only up to its first closing brace, so it missed a figure written after
       a nested group (nand2_1 A had no rise_capacitance by it). checks.py reads the project's own libraries
       with it, where the three figures precede every nested group, so no check had read a wrong figure.
     - Fixed: the pin's own attributes are read with its nested groups taken out.
       tests/test_liberty_read.py::test_pin_capacitance_written_after_a_nested_group_is_read.
   * - The unit ELT's contacts on the grid (the fault draw of 2026-12-24)
     - A rule value whose half lies off the 5 nm grid (licon 0.175 µm, guard_width 0.295 µm) was drawn with 142
       and 89 coordinates off the grid, without an error.
     - Fixed: the generator refuses such a table. tests/test_tap_contacts.py and tests/test_fault_draw.py.
   * - The load-time test of design review B1 on a loaded machine
     - On the clean-clone CI of commit ec59750 (8 cores, with other tests running beside it) the third load of
       tests/test_engine.py took 0.534 s against 0.334 s for the first in wall time, past the test's 1.5 times.
       In CPU seconds of the worker the three loads took 0.377, 0.377 and 0.373 s, and 0.435 to 0.493 s with
       eight busy loops beside them.
     - Fixed: spice.load_times gives CPU seconds, so the test judges ngspice's own work.
   * - CI's budget on 2 cores (E3 of the review of 2026-12-24)
     - Clean-clone .ci/run with taskset -c 0,1 at commit d15fbae: green in 6,206 s, past the 90 minutes. Tests
       451 s; the study 3,544 s (73,824 points, 6,100 busy seconds, wall against busy over 2 workers 1.14); the
       rerun, playback and sweep of seven methods 1,557 s; mlp path 304 s; signoff 275 s; the report 54 s. On 8
       cores at commit 3612a51 the same run took 3,569 s (study 1,288 s). The inv_1 plain set took 1,647
       transients for 1,014 points: about 40 % of transients rerun a point at the finer step that its first
       run's step did not resolve.
     - Open: nothing is taken out of CI. A first step from the twin's transition table, so that a point runs
       once, is the next saving to build.
