==================================
multilayout-pincap design review
==================================


1 Scope
=======

The plan was reviewed before any design work, and its later changes were reviewed in the same way, except the fix of
H1, a one-line model fix recorded without a review, and the timed path of the extracted twins' mapped design, which
the CI step added without a review. The tables below hold each fault that those reviews reported and each fault found while a step of the order of work was built, with the failing
case and its main figures, the severity, the fix or the reason for none, and the test or run that covers it. Section numbers in a
fix cell refer to the architecture.

The IDs are those of the reviews. Rows found while a step was built had no ID, and continue the series of the review that covered
that step. The three-state step had no review of its own, so it continues the C series of the change that planned it. Two reviews
used the E series, so an E row is read with its section. Rows found while a step was built also had no severity, and were given one
on the reviews' scale of high, medium and low.

A test is named by file and function under tests/. CI is ``.ci/run``. Its stage ``make sample`` characterises the fixed sample
afresh and runs the sweep, rerun, playback, disable check and signoff on it, and ``make judge`` runs the playback, mapping, timed
paths, device table and signoff on every committed file. ``make signoff-study`` builds and sizes the whole study outside CI. A fix
that a later change replaced names the row that replaced it. A cover that belongs to work not yet built says "not built:" and the
step. Figures of each step that are no finding (CI wall times, study counts, twins against the kit, grid sizes and probes) are in
the report "Figures of the steps".


2 Plan review
=============

The plan review covered ordinary operation (O), limits, errors and mode changes (L) and budgets (B). O6 and O7 were filed later from
reading the plan, and measured with ``make sample`` at tt at commit 64a7a5b. The table below gives every finding.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - B1
     - Repeated ``.lib`` loads slow down in one libngspice process: the inv_1 testbench loaded four times took 6.7, 21.5, 42.6 and
       59.9 s. The pooled study showed it again with section includes (elt_nand2: 0.36 s first, 3.47 s at the 40th load).
     - high
     - Decks carry the tt section's own ``.param`` and ``.include`` lines (section 5.1), about 0.17 to 0.20 s a load. The growth
       that stayed came from ngspice's ``.include`` itself (I6), so a worker loads each circuit with its includes written out
       (``spice.flat``) and serves the whole run; the replacement after ten loads, which stood in until then, is gone. The test
       counts CPU seconds, since wall time failed it on a loaded CI.
     - tests/test_engine.py::test_thirtieth_of_thirty_loads_within_1_5_times_the_first, tests/test_flat.py
   * - B2
     - The kit's 7 × 7 index misses 5 % or 2 ps between points: inv_1 fall delay at 11 of 36 midpoints (worst −25.9 %), inv_4 at
       13 of 36, mux2_1 S slew at 5 of 36 (−31.9 %). 13 × 13 still misses 2 of 144.
     - high
     - A midpoint sweep refines the index where a midpoint misses, keeps the kit values and stops at 19 × 19 (section 6.2). mux2_1
       showed no miss at 7 × 7 once S had a group per sense (F1), and the cause was not measured.
     - tests/test_sweep.py::test_inv1_misses_at_the_kit_index_and_none_at_its_sized_grid; ``mlp sweep`` in CI
   * - B3
     - CI cannot build all 42 (cell, netlist) sets in 60 minutes: about 107 CPU minutes at 7 × 7 for tt alone, and 20 fault copies
       if faults sit in every variant.
     - high
     - A fixed CI sample, ``make signoff-study`` for the full build, each fault in one configuration (sections 8.1 and 12).
       Replaced by the whole study in CI (S2, E3), which the second change of 2026-12-24 takes back to a sample (G1).
     - ``.ci/run`` prints the wall time of each stage
   * - B4, O1
     - Charge integrated until the output settles makes rise equal fall, so the enable-swap fault cannot fail: kit ebufn_1 TE_B is
       2.312 to 2.333 fF rising, 2.335 to 2.365 fF falling, and the swap moves each by 1 to 1.5 %.
     - high
     - Ramp-window charge in receiver tables on the delay grid, scalars at a stated reference point held to 0.5 % by ``mlp rerun``
       (sections 6.1 and 8.2). The scalars' settle rule was replaced by the 5 ns window (D1). See C9.
     - tests/test_capacitance.py::test_fastest_slew_lightest_load_rise_and_fall_differ_over_5_percent,
       ::test_receiver_table_swapped_between_edges_fails; the enable-swap [[fault]] of signoff/sample/eq1.toml
   * - B5
     - Committing every per-cell file at every corner is bulk results: about 4 MB at 7 × 7 for five methods and three corners, 23 MB
       at the refined grid.
     - medium
     - Only the CI sample libraries and the short report are committed (section 7). Replaced by each method's whole library at tt
       (S18), then by one file per cell, method and corner (G1).
     - tests/test_repository.py::test_the_committed_files_are_the_study_less_its_left_out_rows
   * - L1, O2
     - With TE_B high the kit's ebufn_1 leaves Z at 0.448 V (A low) and 1.345 V (A high), never within 1.8 mV of a rail, so a
       settle-based run never ends and an enable arc from that level never crosses 50 %.
     - high
     - Ramp-window integration with no settle rule. TE_B is measured with Z held at the rail that A selects, and enable arcs start
       at the opposite rail (section 6.1).
     - tests/test_three_state.py::test_pin_capacitance_finishes (A, TE_B, Z); signoff's arcs check on ebufn_1 and elt_ebufn
   * - L2, O3
     - Faults planted in the builder cancel: factor 1 on the first term leaves K, the 4.40 µm bound and the corner term unchanged
       while the aspect falls from 13.91 to 5.79, and a doubled L reaches both the Liberty and the netlist.
     - high
     - Each fault's build rewrites only what its patch touches (``make netlist`` or ``make lib``), and a hand calculation pins
       13.91 (sections 4.2 and 8.1). The doubled L moves elt_nand2 B-Y fall to 38.21 ps against 29.69 ps (−22.3 %).
     - tests/test_geometry.py::test_example_13_91_against_a_hand_calculation,
       tests/test_faults.py::test_first_term_factor_one_gives_5_79; the three builder [[fault]] entries of signoff/sample/eq1.toml
   * - L3
     - The cache key missed included model files and the measurement code. sky130.lib.spice is 245 ``.include`` lines, and a fault
       in the measurement code would be served from build/cache.
     - medium
     - The key is the SHA-256 of the deck, every file it includes, the libngspice binary, measure.py, spice.py and the kit header
       values (section 5.3), and of each point's loaded circuit, alters, stop, step and measurement settings as text (C11). The
       files are followed with the worker's own reader of includes (``spice.files_state``), so the key and the loaded circuit
       cover the same files. The pool and the cache live outside it (I7).
     - tests/test_cache.py::test_changed_include_in_a_kit_copy_misses, ::test_edited_measurement_module_misses,
       ::test_changed_header_values_miss, ::test_a_change_to_the_pool_keeps_every_key_and_one_to_the_measurement_changes_them,
       ::test_a_nested_file_that_gains_an_include_changes_the_key
   * - L4
     - The bin rule disagrees with ngspice at the edges. ngspice puts W 1.0 µm in the 0.55 to 1.0 µm bin and accepts 0.4191 µm, and
       0.42·1e-6 is below 4.2e-7 in Python.
     - medium
     - Bins are read from the kit in integer nanometres and held to ngspice's own choice (section 4.4). Three sizes exactly 1 nm
       past an edge (L 0.149 and 0.181 µm, W 0.551 µm) are listed misses.
     - tests/test_bins.py::test_edge_sizes_take_the_bin_ngspice_takes, ::test_sizes_exactly_one_nanometre_past_an_edge
   * - L4, O4
     - Split was neither drive-true nor inside the bins: at the unit ELT (d 0.29 µm, c 0) it drove 745.9 µA against 684.8 µA for
       eq1fit (+8.9 %), its corner device of W 0.403 µm is fatal in ngspice, and L_c falls below 0.15 µm for c above 0.022 µm.
     - high
     - Split is the eq1fit device plus the rest of the drawn gate area as a gate-to-source capacitance (section 4.3). D2 puts it on
       the drawn edges.
     - tests/test_methods.py::test_split_drive_within_1_percent_of_eq1fit, ::test_every_method_netlist_lies_inside_the_bins
   * - L5
     - Eq. 1 inputs crash or slip past the limit: α = 1 and LD = L divide by zero, and L 4.41 µm with LD 0.014 µm (Leff 4.396 µm)
       was accepted.
     - low
     - Guards on α, Leff, c and A run before evaluation, and the bound is printed in Leff and drawn L (section 4.2).
     - tests/test_geometry.py::test_point_just_past_a_guard_exits_2 (Leff 4.401 µm), ::test_point_just_inside_the_guards_is_accepted
   * - O5
     - Yosys cannot map with a one-cell library ("Library with only 1 cell classes cannot be used"), and a six-cell file once gave
       "ABC failed with status B".
     - medium
     - Each method's library is mapped, and per-cell files are read under a one-instance design (sections 8.2 and 10). Status B is
       ABC ending on signal 11 in ``&nf`` with no buffer cell, so the classic mapper (``+strash;dch,-f;map;topo``) is used.
     - tests/test_mapping.py::test_the_default_abc_script_fails_with_status_b_without_a_buffer,
       ::test_a_per_cell_file_reads_under_one_instance; ``mlp map`` in CI
   * - O6
     - The CI sample lacked the timed-path and Yosys cells. CI built elt_inv_x1 (eq1, eq1fit) and inv_1 only, while the timed path
       needs all six ELT cells and ABC refuses a library of one cell.
     - medium
     - CI built the six ELT cells in eq1 and three cells in every other method (E6 of section 6). Replaced by the whole study in CI
       (S2). The sample of the second change of 2026-12-24 adds elt_mux2 eq1 (G5).
     - ``mlp map`` and ``mlp path`` in CI
   * - O7
     - Scalar pin capacitance cannot meet 5 % playback across slews and loads: elt_inv_x1 eq1 A rise ramp-window charge runs from
       2.60 fF (10 ps, largest load) to 3.20 fF (1.5 ns, lightest load), 18.5 % from the scalar at the reference point.
     - high
     - The scalars became the settled charge (3.273 fF on both edges of elt_inv_x1 at commit c2c94ca), later the 5 ns window (D1).
       The receiver tables keep the ramp window.
     - ``mlp playback`` in CI; tests/test_playback.py::test_scaled_receiver_table_fails, ::test_doubled_rise_capacitance_fails

Two observations of the plan review are no faults. At the unit ELT eq1 and eq1fit differ by 0.35 % in W, and the W rule (W/L)eff ×
Leff differs by about 6 % in drive from a rule matched to the model's own effective dimensions (section 4.2). The study report does
not yet give that 6 % as a sensitivity.


3 Unit ELT step
===============

R1 to R5 come from the review of the unit ELT change, on a clone at commit 18cb9b1. R6 and R7 were found when ``signoff run
signoff/unit_elt.toml`` first judged the drawn device (``make layout`` at commit 11fb713), which also showed the faults of R1 and
R4. The table below gives them, and R2 stands with D2 in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The strip left the ring through a 0.30 µm gap in the source. A uniform-sheet model gives W/L 9.0 % below a closed ring (1.4 %
       for a strip crossing the source, 2.7 % for Eq. 1's K term). Behind the strip the gate is 0.15 µm deep, below diff/tap.2's
       0.42 µm, and the outer edge beside the strip fails poly.7 and poly.8.
     - high
     - Fixed in the reference-repair step. The strip crosses the source diffusion, so the ring is closed, and DRC reports only x.2
       (8 places) and poly.11 (12 places).
     - ``signoff run signoff/unit_elt.toml`` in CI; tests/test_layout.py::test_drawn_figures_by_hand,
       ::test_gate_that_is_not_a_closed_ring_is_refused
   * - R3
     - Magic counts only the Manhattan terminal edges (D 0.88 µm, S 1.10 µm). Its W is 1.54 µm for a 0.16 µm gap, 1.265 µm for
       0.30 µm and 1.55 µm for a crossing strip, so magic against eq1fit runs from −13.3 % to +6.3 %.
     - medium
     - Settled with R1. Magic gives W 1.55 µm and L 0.15 µm for the closed ring, within 0.01 % of its centre-line perimeter.
     - tests/test_layout.py::test_magic_w_times_l_against_the_drawn_gate_area; ``mlp extract`` in CI
   * - R4
     - Magic's x.2 allows only 90 degree angles on poly and flags the 8 edges of the 45 degree corner cuts. The architecture asks
       for the smallest clean c, and c = 0 passes x.2 but moves eq1fit's W from 1.4587 to 1.3687 µm.
     - low
     - None. c keeps the study's 45 degree broken corners, so no gate turns by 90 degrees on diffusion. The pending row says so.
     - signoff/unit_elt.toml, item x.2 (open)
   * - R5
     - ``mlp study`` stopped at the first method with a device outside every bin. With Lm 0.145 µm the eq1 netlist exits 2 naming
       W 1.443418 µm.
     - low
     - ``mlp study`` leaves the pair out, lists every miss with its cell, method and size, and exits 1.
     - tests/test_methods.py::test_netlist_with_a_device_below_every_bin_is_refused, ::test_study_lists_every_bin_miss_and_goes_on
   * - R6
     - Magic's poly.11 (no bends in transistors) flags the gate ring at its 8 corners (12 places once the ring is closed). A ring
       with square corners fails this rule alone.
     - medium
     - None, kit rule. No closed ring can pass it, and the item stands in signoff/pending.
     - signoff/unit_elt.toml, item poly.11 (open)
   * - R7
     - LVS of the ring fails on size: Magic 8.3 gives W 1.265 µm against the schematic's eq1fit W 1.4587 µm (−13.3 %, bound 1 %),
       with ports, wiring and device kind matching.
     - medium
     - None. Magic's W is the study's magic method. With the ring closed it is 1.55 µm (+6.3 %), on signoff/pending.
     - signoff/unit_elt.toml, item lvs (open)


4 Change of 2026-12-22 and the three-state step
===============================================

The change made the scalar capacitance a settled charge, widened the CI sample, took the extracted twins from ``signoff extract``
and split the old second step. Its review found C1 to C4. C5 to C11 were found while the three-state step was built (``make
sample``, ``make rerun``, ``make playback``, ``make signoff`` and ``mlp cap`` at tt on 8 cores). The table below gives both. The
step's disable arcs into a pull resistor stand with D3 in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - C1
     - A scalar that waits for the output to settle never ends on a pin whose output is off. On the kit's ebufn_1 with TE_B high, Z
       creeps from 0.237 V to 0.362 V over 5 µs while A's charge is final by 0.3 ns.
     - high
     - The window ended on the pin's own charge. Replaced by the 5 ns window of D1.
     - tests/test_measure.py::test_held_output_window_ends_5_ns_after_the_ramp,
       tests/test_three_state.py::test_a_settled_rise_and_fall_agree
   * - C2
     - The wider CI sample may not fit 60 minutes on 2 cores (about 35 to 52 CPU minutes before the midpoint sweep, by the
       review's estimate).
     - high
     - CI time is measured at each step that grows the sample, and past 40 minutes on 2 cores the extracted twins in CI shrink to
       inv_1, nand2_1 and ebufn_1 (applied after commit df2569f). Replaced by E3 of section 9: CI never shrinks a gate's share.
     - ``taskset -c 0,1 .ci/run`` on a clean clone
   * - C3
     - The split of the old step promised a CI sample that needs the unit ELT, and left the length fault away from elt_nand2, the
       first cell with two ELTs.
     - medium
     - The length fault lands with elt_nand2 in the eq1 configuration, and magic, perimeter and split join CI with the unit ELT.
     - ``signoff run signoff/sample.toml -D method=eq1``: elt_length_doubled fails arcs:elt_nand2/tt/delay/B-Y/fall
   * - C4
     - The plan's twin figures contradicted their conclusion. It called 136 ps slower than 143 ps, and used the 26 % table median
       for a point whose error is 18.7 %.
     - low
     - The twins are reported per edge from signoff's models/reference.tt.csv, never by a table median alone.
     - tests/test_study.py::test_kit_map_entries_against_the_hand_figures; the study report, section 3
   * - C5
     - A three-state output's charge never settles. ebufn_1 plain Z (TE_B high, A high) grows with the log of time, 1.5079 fF at
       2 ns to 1.5569 fF at 50 ns, and elt_ebufn Z (A low) 3.479 fF at 5.4 ns to 3.626 fF at 200 ns.
     - high
     - Z's charge is taken over a window that ends 5 ns after its ramp, since then the rule of every scalar (D1). The creep to
       50 ns is written in the Liberty comment.
     - tests/test_measure.py::test_held_output_window_ends_5_ns_after_the_ramp,
       tests/test_three_state.py::test_z_driver_off_capacitance_against_a_second_simulation
   * - C6
     - Z's fixed-window charge moves with slew. elt_ebufn Z rising (A low) is 3.4781 fF at the reference slew and 3.4991 fF at the
       fastest (−0.60 % against the rerun's 0.5 %).
     - medium
     - None needed. The rerun judges Z at the reference point only and prints the other slews as not judged. The playback holds Z
       to 5 % or 0.05 fF at 18 slews off the grid.
     - ``mlp rerun`` and ``mlp playback`` in CI
   * - C7
     - Without transition tables on the three_state_disable group OpenSTA warns "missing rise_transition" and "missing
       fall_transition" (warning 1210), which fails signoff's liberty check.
     - medium
     - The group carries scalar zero transitions, as the kit writes them. No library holds the group while D3 leaves it out.
     - signoff's liberty check on every configuration in CI
   * - C8
     - The extracted ebufn_1 misses the kit median: 14.4 % over inv_1, nand2_1 and ebufn_1 against 10 %, and 18.85 % alone, every
       table slower than the kit's (+37 % rise_transition on A). The plain ebufn_1 lies at 9.6 %.
     - high
     - None for the model. The cell is characterised, rerun and played back, left out of mlp_extracted_tt.lib
       (cells/left_out.toml) and listed on signoff/pending with its error. See G2.
     - tests/test_left_out.py::test_left_out_cells_have_no_committed_file_and_a_pending_row;
       ``signoff run signoff/twins_extracted.toml`` ends OPEN
   * - C9
     - elt_ebufn TE_B's edges are close at the fastest slew: receiver_capacitance1 at 10 ps and the reference load is 3.2390 fF
       rising and 3.0853 fF falling (4.75 %), inside the playback bound. At 1.5 ns and 3 fF they are 26.5 % apart.
     - medium
     - None. The enable-swap fault is caught at the slower slews, not at the fast ones that B4 expected.
     - tests/test_three_state.py::test_te_b_ramp_window_rise_and_fall_differ_past_the_playback_bound (listed miss)
   * - C10
     - At 20 steps per 20 % to 80 % output edge, against 40, inv_1 plain's 19 × 19 delay and slew tables moved by at most 0.26 %
       and its receiver tables by 0.43 %. At 10 steps the slews moved by 1.2 %.
     - low
     - 20 steps (``measure.EDGE_STEPS``), a quarter less run time, to leave room for the three ebufn cells in CI.
     - No test of the count. ``mlp sweep`` and ``mlp playback`` in CI judge the tables built with it.
   * - C11
     - The cache key held the deck alone, so two points with the same deck and another largest step or measurement setting shared
       one key. No such pair occurred in the sample.
     - medium
     - The key also holds each point's stop, largest step and measurement settings (``spice.Point.identity``). The sample's
       libraries came out byte for byte the same.
     - tests/test_cache.py::test_same_deck_with_another_step_or_measurement_misses


5 Side-state step
=================

F1 to F5 come from the review of the side-state step on its own build. F6 to F11 were found while the step was built (``make
sample``, ``make rerun`` and ``mlp cap`` at tt, the last three at commit c2c94ca). The table below gives both, and F2 stands with
D1 in section 7.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - F1
     - elt_mux2 S was one non_unate timing group whose cell_rise took the slower of both input edges. OpenSTA gave S rising to X
       rising 263.0 ps against 147.1 ps in ngspice (+79 %).
     - high
     - A non_unate pin gets one timing group per sense, as the kit writes mux2_1 S, each from its own side states. G5 adds a
       fault on it.
     - tests/test_side_states.py::test_non_unate_pin_gets_one_timing_group_per_sense,
       tests/test_liberty_read.py::test_table_of_each_sense
   * - F3
     - The receiver tables came from the state of the largest settled charge. On elt_mux2 A0 rising the state taken gives
       receiver_capacitance2_rise 2.7133 fF against 3.0538 fF in the other (−11.1 %).
     - medium
     - Each receiver table takes, point by point, the state of the largest ramp-window charge. The scalars keep the largest settled
       charge.
     - tests/test_side_states.py::test_receiver_tables_take_the_largest_ramp_charge_point_by_point
   * - F4
     - At the reference point the rerun ran the characterisation's own deck with the same step and stop, so only the integration
       differed.
     - medium
     - In part. The rerun's step is half the reference runs' and its window comes from ngspice's own ``meas``. The deck stays
       shared, because the playback must run the recorded state of that netlist.
     - tests/test_settled.py::test_nand2_b_settled_scalar_against_a_second_simulation; ``mlp rerun`` in CI
   * - F5
     - ``mlp rerun --jobs`` was ignored, so the rerun ran one ngspice per core of the affinity mask.
     - low
     - ``--jobs`` reaches the rerun's thread pool.
     - ``mlp rerun --jobs 1``. No test.
   * - F6
     - inv_4 extracted at the 1.217 ns slew and 1.61 fF, refined to a 1.86 ps step, stops with "Timestep too small" at 2.6427 ns,
       the stop time itself. A run 0.1 % longer passes.
     - medium
     - A refused transient runs once more, 0.1 % longer (``spice.MAX_NUDGES`` = 1), and fails past that.
     - tests/test_limits.py::test_transient_refused_once_runs_again_a_little_longer, ::test_transient_refused_past_the_limit_fails
   * - F7
     - inv_4 at the 10 ps slew and its two largest loads needs 21 502 and 27 718 time points, past the limit of 20 000.
     - medium
     - The limit is 50 000 points. A step relaxed after the ramp moved inv_4's receiver tables by up to 3.7 %, so it was not taken.
     - tests/test_limits.py::test_time_points_at_and_past_the_limit
   * - F8
     - elt_mux2 S's Miller part was 0.0007 fF in the characterisation and −0.0017 fF in the rerun, 0.0024 fF apart on a 5.2 fF pin,
       past the 0.002 fF floor.
     - medium
     - The runs at the reference point take a step five times finer than the grid's. Every Miller comparison of the sample then
       lay within 0.0007 fF.
     - tests/test_capacitance.py::test_miller_part_agrees_with_its_second_simulation; ``mlp rerun`` in CI
   * - F9
     - Settled rise and fall differ on a stack: elt_nand2 B (A = 1) gives 3.2025 fF rising and 3.1385 fF falling, where inv_1 gives
       2.0564 fF on both edges.
     - low
     - None, reported. The rerun catches a swapped scalar on such a pin. On inv_1 a swap shows only in the receiver tables.
     - tests/test_settled.py::test_nand2_b_settled_scalar_against_a_second_simulation,
       tests/test_capacitance.py::test_receiver_table_swapped_between_edges_fails
   * - F10
     - The side states of elt_mux2 differ widely: A0's output fall is 33.8 % slower with A1 = 0 than with A1 = 1, and S's output
       rise 44.1 % apart between its states.
     - medium
     - Delay and transition tables take the slowest state point by point and capacitance the largest, recorded in the Liberty
       comments. See E5 of section 6.
     - tests/test_side_states.py::test_slowest_takes_the_larger_delay_in_either_order,
       ::test_largest_takes_the_larger_capacitance_in_either_order_and_sign
   * - F11
     - Every NMOS finger becomes one unit ELT: mux2_1's eight 0.42 µm NMOS become unit ELTs of W 1.4535 µm (eq1) beside 0.42 µm
       PMOS, so elt_mux2's internal stages pull down far harder than up.
     - low
     - None. It is the architecture's rule, and the study reports each ELT cell's delay against its twins.
     - tests/test_derived_netlists.py::test_device_counts_equal_the_twin; the study report, section 2


6 Midpoint-sweep step
=====================

E1 to E4 of this section come from the review of the midpoint-sweep change, which ran the sweep, the playback, a probe of quarter
points and ABC on copies of the sample. E5 to E7 were found while the step was built (``make sample`` at tt on 8 cores at the rules
of commit d2a8a64). The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - A grid that passes at its midpoints can miss between them. eq1 elt_inv_x1 A cell_fall passed at the middle of a cell
       (−4.35 %) and missed at 1.4646 ns and 12.17 fF (−5.17 %). elt_ebufn eq1 A receiver_capacitance2_rise passed its midpoint and
       missed at 31.7 ps and 47.4 fF (−5.22 %).
     - high
     - The sizing bound is 80 % of the bound at the cell's smallest value, and ``mlp sweep`` also runs 36 points per table that the
       sizing never ran, drawn from a fixed seed.
     - tests/test_sweep.py::test_the_sizing_bound_at_the_cells_smallest_value,
       ::test_unseen_points_lie_inside_their_cells_away_from_edges_and_middles; ``mlp sweep`` in CI
   * - E2
     - The receiver tables shared the grid but were not sized. ``mlp playback`` failed in six of seven methods, among them
       elt_nand2 A receiver_capacitance2_rise at 38.1 ps and 1.11 fF (−5.08 %).
     - high
     - Receiver tables are swept and sized with the delay and transition tables, against 5 % or 0.05 fF.
     - tests/test_sweep.py::test_receiver_midpoints_take_the_capacitance_bound; ``mlp playback`` and ``mlp sweep`` in CI
   * - E3
     - A cell left out at the budget passes ``mlp sweep``, and in a three-cell method it would take the library below three cell
       classes, so the mapping would fail with a message about ABC alone.
     - medium
     - In part. The cell is left out and listed by name with its error, as the specification asks, and a refused mapping names
       the cells that the library lacks.
     - tests/test_sweep.py::test_a_cell_that_misses_at_the_budget_is_left_out_by_name,
       tests/test_mapping.py::test_a_refusal_names_the_cells_left_out_of_the_library
   * - E4
     - The change's edge-midpoint probe read as if it settled the accuracy between grid points.
     - low
     - The probe is reported as a probe of the grids it ran on ("Figures of the steps", section 4).
     - The 36 unseen points per table of ``mlp sweep`` in CI
   * - E5
     - A transition taken from the slowest delay's run jumps where the side states' delays cross: mux2_1 plain A0 and A1
       rise_transition 88.8 ps written against 80.9 ps simulated (+9.8 %), and sizing ran to 19 × 19 with 10 midpoints still outside.
     - medium
     - A transition table takes the slowest state point by point, as a delay table does. mux2_1 plain then needs 8 × 10.
     - tests/test_side_states.py::test_transition_takes_the_slowest_state_even_where_its_delay_is_not
   * - E6
     - ABC refuses two cell classes: the two-cell libraries of eq1fit, magic, perimeter and split fail with "Library with only 2
       cell classes cannot be used".
     - medium
     - elt_nor2 joined those methods in CI as the cheapest third class. Every method has held all six cells since S2.
     - tests/test_mapping.py::test_a_library_of_fewer_than_three_classes_fails_with_its_reason,
       ::test_an_inverter_nand_and_nor_are_enough
   * - E7
     - Each point's cache key followed the deck's 250 included files with a list search, about 6 ms a point and 33 s of one
       process for elt_nand2's sweep.
     - low
     - Included files are kept in insertion-ordered dicts with resolved paths, 0.8 ms a point. The keys are unchanged.
     - tests/test_cache.py holds the key. The speed has no test.


7 Change of 2026-12-23: measurement and reference repairs
=========================================================

The review of the change of 2026-12-23 found D1 to D3. D4 to D6 were found while the measurement-repair step was built (``make
sample``, ``make rerun``, ``make playback``, ``make sweep`` and ``make disable`` at tt on 8 cores), and D7 to D10 while the
reference-repair step was built (``mlp layout``, ``mlp extract``, ``mlp device`` and ``mlp cap`` at tt at commit d8ed7c0). The
table below gives them. F2 of the side-state review and R2 of the unit ELT review are the faults of D1 and D2, and D3 also holds the
three-state step's disable arcs into a pull resistor.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - D1, F2
     - No settle rule on the pin's own charge ends where a stack's middle node creeps. elt_nand2 B falling read 3.1384 fF in the
       library and 3.175 fF in a run to 200 ns, and the charge rises 0.4 to 0.6 % a decade up to 10 µs. Before, each run met the
       0.1 % last-tenth rule at its own stop, so the figure moved 0.59 % over the grid's corners.
     - high
     - Scalars take the charge until 5 ns (``measure.WINDOW``) after the later of the ramp's end and the output's last entry within
       1 % of its rail (``measure.SETTLED``). The creep to 50 ns is written beside each scalar.
     - tests/test_measure.py::test_window_ends_5_ns_after_the_output_settles, ::test_output_just_inside_and_past_settled_of_its_rail;
       tests/test_settled.py::test_nand2_b_with_a_creeping_stack_node_finishes_in_every_method
   * - R2, D2
     - Split carried W = 1.4587 µm of overlap on the drain, where the ring has 1.0497 µm of drain edge, and its drawn edges were
       those of the gap drawing (1.75 µm of source edge against about 2.47 µm). elt_inv_x1 A in split is 3.372 fF as built and
       3.687 fF on the closed ring's edges.
     - high
     - Split reads the gate area and both edges from the GDS, with a correction capacitor of (edge − W) times the overlap per
       length on each terminal (−0.1008 fF drain, +0.2493 fF source). A correction that leaves no overlap is refused.
     - ``mlp device`` in CI; tests/test_methods.py::test_correction_moved_by_about_one_percent_of_the_edge_charge,
       ::test_split_with_drain_and_source_corrections_exchanged_fails_the_benches
   * - D3
     - The disable arcs were the RC of a 100 kΩ pull on Z (841 and 1013 ps at the reference point, against 30 to 107 ps in the
       kit's tables), and of 80 held-output current rules tried only 2 met 25 % pooled over both of ebufn_1's tables.
     - high
     - Z held at VDD/2, delay to 10 % of the holding source's current (``measure.DISABLE_SHARE``). The plain ebufn_1 misses
       (26.9 % and 33.4 %, bound 25 %), so the disable arcs of ebufn_1 and elt_ebufn are left out and listed on signoff/pending.
     - tests/test_disable.py::test_median_just_inside_and_just_past_the_bound,
       ::test_disable_point_against_ngspice_meas_in_a_separate_process; ``mlp disable`` in CI
   * - D4
     - With Z held at VDD/2 the driver conducts through the disable edge, a state that no disable passes through, so the disable
       group's receiver tables cannot come from that run.
     - low
     - They come from a run with Z floating on the load at its driven level. elt_ebufn TE_B rising receiver_capacitance1 at
       10 ps moved from 3.2390 to 3.2258 fF.
     - The enable-swap [[fault]] of signoff/sample/eq1.toml, which moves these tables into the written enable group
   * - D5
     - The 1 to Z delay of a left-out arc jumps between neighbouring slews near 0.05 ns (28.5 ps against 34.9 ps at the sizing
       midpoints), and sized by it ebufn_1 plain ran to 18 × 19 and still missed 18 midpoints.
     - medium
     - Arcs that the written libraries leave out are measured on the cell's grid but do not size it. The cause of the jump was
       not looked into.
     - tests/test_disable.py::test_left_out_arcs_leave_the_rest (what the sizing sweeps),
       tests/test_grid.py::test_every_table_starts_from_the_twins_kit_index
   * - D6
     - The reference step over a 50 ns run passed the 50 000-point limit on elt_inv_x4, and a window's run at the grid's step asked
       for a finer run to resolve an output edge that it does not measure.
     - medium
     - The creep takes a run of its own at the grid's step, and a window's run measures the pin's charge alone.
     - tests/test_measure.py::test_window_ends_5_ns_after_the_output_settles, ::test_run_without_a_window_gives_no_settled_charge
   * - D7
     - A fault draw (seed 7310) left three single-token faults that passed every test: the gate pad widened by ``4 * POLY_LICON``,
       the pad moved out by ``licon * 2``, and ``found == 1`` in the bin check, which passes a netlist with no device line.
     - medium
     - Tests were added, and each fault applied to a copy fails them.
     - tests/test_layout.py::test_gate_pad_size_and_place_by_hand, tests/test_bins.py::test_netlist_with_no_device_line_fails,
       tests/test_fault_draw.py::test_fault_is_caught_by_its_test_file
   * - D8
     - The card of the ELT's bin (nshort_model.32) gives CGDO = CGSO = 0.2449 fF/µm with CGDL = CGSL = 0, while the eq1fit device's
       gate charge per µm with one terminal rising is 0.2464 fF/µm.
     - low
     - The measured figure is used, because it holds the fringe and the card has no bias-dependent overlap.
     - tests/test_device.py::test_overlap_against_batch_run
   * - D9
     - The rest capacitor runs from gate to source, so it takes C × VDD in the source bench, where a plain device of the source edge
       holds overlap alone.
     - medium
     - The bench takes the rest capacitor's charge (0.644 fC) off split's source charge before it compares.
     - tests/test_device.py::test_bench_takes_the_area_capacitor_off_the_source_only
   * - D10
     - With PERMOD = 1 the model takes W of PD as gate-edge sidewall (CJSWGS 0.238 fF/µm), while the ring has 1.0497 µm of drain
       edge, so no isolation sidewall is left. Read from the card, not simulated.
     - low
     - None. It moves every method's drain junction alike (about 0.1 fF at 0 V for split), and the cell layouts will bring their
       own extracted junctions.
     - not built: the cell-layout step (pending row study:extracted:elt_cell_layouts)


8 Study step and the whole study in CI
======================================

The review of the study change read the build of the first characterisation run and found S1 to S12. S13 to S15 were found in the
first run of the whole study at tt (``make signoff-study`` at commit 1b0da19), and S16 to S18 while the step that put the whole
study in CI was built. The table below gives all three.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - S1
     - The enclosed-gate cost was taken against the extracted twin only, which carries wiring that the ELT netlists lack: eq1
       elt_inv_x1 A is ×1.59 against plain inv_1 and ×1.35 against extracted, elt_mux2 A1 ×2.44 and ×1.21.
     - high
     - The cost is given against both twins, each labelled, and the report says that the extracted ebufn_1 stands outside its
       library.
     - tests/test_study.py::test_the_report_shows_the_hand_figure_of_the_cost
   * - S2
     - With make signoff-study as a CI stage, CI would characterise the sample and the study in two build folders whose caches
       share no point: 1,478 s and 2,900 s on 2 cores before any check.
     - high
     - CI builds one folder (build/) on one pool, with make signoff-study as its main stage. The second change of 2026-12-24 takes
       the whole study out of CI again (G1).
     - ``.ci/run`` on a clean clone
   * - S3
     - Each method was compared with split on the points that the two held. The point set alone moves a delay median by 1 to 1.3
       points (nand2_1 plain against extracted: 5.53 % over 143 common points, 6.65 % over the kit's 49).
     - medium
     - Every method is judged on the points that split and every other method hold, each point once.
     - tests/test_study.py::test_every_method_is_judged_on_the_points_that_all_hold
   * - S4
     - The worst error was the largest relative one, so a 0.51 ps shift near zero stood as +25.1 %. The cost's ratio took in
       ratios down to −44.9 and dropped 14 points without a word.
     - medium
     - The worst figure is the one furthest past 5 % or the floor, with its difference. The cost's ratio uses delays 20 ps or more
       from zero and reports the points used and left out.
     - tests/test_study.py::test_worst_is_furthest_past_the_bound_in_either_order,
       ::test_cost_ratio_takes_a_delay_at_ten_floors_and_not_just_under
   * - S5
     - The cause rule labelled a flat gap of about 0 % as a drive difference, and gave plain mux2_1 rise (−25.2 % to +19.6 %) and
       plain nor2_1 rise (−10.7 % to +22.6 %) opposite causes for the same shape.
     - medium
     - Each edge is split into a drive part (the error at the largest load) and a self-load part. A part of 5 points or less is
       not named.
     - tests/test_study.py::test_cause_names_each_part_just_past_five_points
   * - S6
     - The per-edge figure was a signed median over delay and slew together: plain mux2_1 rise printed −3.6 % where cell_rise lies
       at −12.1 %, rise_transition at +10.8 % and the median absolute error at 18.1 %.
     - medium
     - The median absolute error per edge, then delay and slew apart, each with its signed median.
     - tests/test_study.py::test_kit_map_entries_against_the_hand_figures
   * - S7
     - Split's drive is eq1fit's by construction and the tables are on fixed loads, so the delay ranking follows each method's
       distance in W from eq1fit and would read as a finding.
     - medium
     - The report says so, and the fanout delay into four times the pin's own capacitance brings the input capacitance in.
     - tests/test_study.py::test_fanout_delay_against_the_hand_figures
   * - S8
     - Removing study:sample:other_methods after a manual make signoff-study would leave elt_inv_x4, elt_mux2 and elt_ebufn in four
       methods judged by no CI run, with no row saying so.
     - medium
     - The row stayed until CI ran the whole study (S2). Under the second change of 2026-12-24 CI judges every committed file (G1).
     - See G1.
   * - S9
     - The report quoted the sign-off record whatever its age, so a rebuilt library could read as signed off by a run that judged
       an older one.
     - low
     - make signoff-study records the SHA-256 hash of each library judged, and the report quotes the record only when all agree.
     - tests/test_study.py::test_the_signoff_record_is_quoted_only_for_the_libraries_it_judged
   * - S10
     - The timing record was rewritten by any run that simulated a point, so one changed cell replaced the whole study's figure.
     - low
     - Only a run from an empty cache writes the record, and a later run quotes it with its commit.
     - tests/test_study.py::test_timing_is_recorded_from_an_empty_cache_only
   * - S11
     - elt_ebufn Z was counted in the input-pin cost, and its written scalar comes from different states in different methods (eq1
       at A = 0, both twins at A = 1).
     - low
     - The cost takes input pins only, and the report says that each method writes the largest of its states.
     - tests/test_study.py::test_enclosed_gate_cost_against_the_hand_figures
   * - S12
     - A tie of 0.01 % named one nearest method on a gap that the 0.5 % rerun bound cannot resolve, and a pin that picked one half
       of a tie was listed as a change of order.
     - low
     - Methods within 0.5 points tie, and a pin changes the order only when its pick shares no method with the overall one.
     - tests/test_study.py::test_nearest_lists_every_method_of_a_tie_and_none_just_past_it,
       ::test_an_order_change_needs_a_pick_outside_the_overall_one
   * - S13
     - elt_ebufn in split stalled at 10 ps and the two largest loads (12 of 338 points): ngspice took steps of about 1e-24 s at
       1.5245 ns. The undamped rule also gave 3.396 fF against 3.309 fF from gear (+2.6 %) on a point that ended.
     - high
     - Every deck carries a damped trapezoidal rule, xmu 0.49 and then 0.45 (S15), and all 338 points run.
     - ``mlp study`` and ``mlp rerun --method split`` in ``make signoff-study``
   * - S14
     - No count limit acts inside a transient. MAX_POINTS is checked when ngspice returns, and the stalled run reached 19,500 time
       points in 15 s, past no limit that the engine could see.
     - medium
     - Left. A hang is no pass, but it ends only at CI's time limit, not as a listed failure. A background run polled for its
       point count would make it one.
     - None. CI's time limit ends a hang.
   * - S15
     - The capacitance rerun of elt_ebufn in split timed out at xmu 0.49 (A rising, TE_B high, 10 ps, step 0.083 ps). The deck ends
       with xmu 0.45, 0.4 or gear.
     - high
     - Every deck carries xmu 0.45.
     - ``mlp rerun --method split`` in ``make signoff-study``
   * - S16
     - A loaded testbench serves every point of its edge: the circuit is rendered at a fixed ramp (100 ps) and load (1 fF), and each
       point sets its own by ``alter``.
     - low
     - None needed. On 15 points each of elt_ebufn split and mux2_1 plain, a reused circuit in either order equalled fresh loads
       to the last digit.
     - tests/test_pool.py::test_points_on_a_reused_circuit_equal_fresh_loads_in_either_order
   * - S17
     - disable.py and playback.py imported each other.
     - low
     - The Liberty table reading that both use moved to tables.py, which imports neither.
     - ``make test``, which imports both
   * - S18
     - The first clean-clone CI of the whole study failed on [[rebuilt]], because libs/ still held the sample, and on the unit
       ELT's pex item, because make signoff-study drew no unit ELT.
     - high
     - libs/ holds the whole study's libraries, make signoff-study draws and extracts the unit ELT first, and ``.ci/run`` prints
       the step record and the pending list when the stage fails.
     - ``.ci/run`` on a clean clone; tests/test_repository.py::test_a_missing_or_unread_committed_file_is_found


9 First change of 2026-12-24 and the timed-path step
====================================================

The change brought the whole study into CI ahead of the timed paths. Its review timed a ten-stage chain of eq1 netlists with 20 µm
of met1 per fanout in OpenSTA 3.1 and ngspice, and found E1 to E5 of this section. E6 and E7 were found while the timed-path step
was built (``mlp path --corner tt`` on the build of make signoff-study at commit 1aa3c8f). The table below gives both.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - E1
     - A side input at a passing level other than the arc's recorded state fails a correct library. elt_mux2 A0 to X falling is
       293.4 ps with A1 low and 451.3 ps with A1 high (OpenSTA 459.2 ps), and the chain's rise launch +23.0 % with A1 low.
     - high
     - Each side input sits at its arc's recorded state from a DC source (section 10), keyed by pin and by the pair of edges,
       because mux2 S has two groups with different states.
     - tests/test_paths.py::test_the_mux2_states_are_those_of_its_liberty_comments,
       ::test_the_chain_stages_carry_the_recorded_mux2_levels; ``mlp path`` in CI
   * - E2
     - OpenSTA adds an enabled three-state driver's own Z capacitance to its load. elt_ebufn drives 6.52 fF of input pins and
       OpenSTA counts 10.00 to 10.32 fF, so A to Z rising is 215.5 ps against 145.6 ps in ngspice (+48 %).
     - high
     - Each launch gets its own SDC with ``set_load -subtract_pin_load``, because OpenSTA refuses -rise and -fall on a net (Warning
       466). The README (section 7) states it, and the timed-path report gives each path both ways.
     - tests/test_paths.py::test_the_three_state_net_load_leaves_out_the_drivers_own_capacitance; ``mlp path`` in CI
   * - E3
     - The whole study costs about twice the CI sample (4,790 CPU s against 2,240), so CI would take 70 to 76 minutes on 2 cores.
       At commit d15fbae it took 6,206 s with ``taskset -c 0,1``, past 90 minutes.
     - high
     - CI may take up to 90 minutes on 2 cores with 60 the target, and never shrinks what a gate judges (section 12). Nothing was
       taken out. The second change of 2026-12-24 takes the whole study out of CI (G1).
     - ``taskset -c 0,1 .ci/run`` on a clean clone; not built: the study's speed step (I3)
   * - E4
     - No OpenSTA delay calculator reads a table-only Liberty's receiver tables: doubling them moves none of six calculators,
       doubling the scalars moves 0.6820 ns to 0.7349 ns. elt_inv_x1 into elt_inv_x1 is 44.53 ps in the chain, 49.43 ps alone.
     - medium
     - Each stage alone is held to its own tables, the difference from the chain is reported as the load part, and the chain is
       also timed with ramp-window and chain-charge scalars. Not gated beyond the 10 % path bound.
     - tests/test_paths.py::test_every_stage_alone_lies_within_its_own_tables, ::test_a_stage_alone_off_its_tables_fails;
       ``mlp path`` in CI
   * - E5
     - OpenSTA's default SDF rounds each delay to 1 ps (1.5890 ns read back against 1.5901 ns). At four digits the chain's fall
       launch still misses by 7.4 to 27.2 ps, because OpenSTA 3.1 writes both S to X arcs as ``IOPATH S X`` without COND.
     - medium
     - SDF is written with ``write_sdf -digits 4``. The fall launch is open, on signoff/pending as study:format:sdf until arcs
       with ``when`` and ``sdf_cond`` are written.
     - tests/test_sta.py::test_the_sdf_reads_back_within_a_picosecond_with_four_digits,
       tests/test_paths.py::test_the_sdf_of_the_fall_launch_reads_back_within_a_picosecond (listed miss)
   * - E6
     - kit.cell_pin_capacitance read a pin group only up to its first closing brace, so nand2_1 A had no rise_capacitance. The
       project's own libraries write the figures before every nested group, so no check had read a wrong one.
     - medium
     - The pin's own attributes are read with its nested groups taken out.
     - tests/test_liberty_read.py::test_pin_capacitance_written_after_a_nested_group_is_read
   * - E7
     - A fault draw found that a rule value whose half lies off the 5 nm grid (licon 0.175 µm, guard_width 0.295 µm) was drawn
       with 142 and 89 coordinates off the grid, without an error.
     - medium
     - The generator refuses such a table.
     - tests/test_tap_contacts.py::test_rule_with_an_odd_half_is_refused_or_drawn_on_the_grid,
       tests/test_fault_draw.py::test_fault_is_caught_by_its_test_file


10 Second change of 2026-12-24
==============================

The change takes the whole study out of CI again. CI rebuilds a fixed sample afresh and judges every committed per-cell file, and
libs/ holds one file per cell, method and corner. The review worked cases with ``signoff``, the project's commands and the committed
libraries. The fixes are being built, and the covers below are those of that work.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - G1
     - The checks read build/meas, which only the sample has. ``mlp playback --method eq1 --cell elt_mux2`` with the committed
       elt_mux2 and no measurements exits 1, and 32 of 42 tt files could not be played back.
     - high
     - Every check of a committed file reads its grid, groups, side states and output condition from that file, and ``mlp lib
       --assemble`` builds each method's library from libs/ (sections 7 and 8.1).
     - tests/test_committed.py::test_playback_and_mapping_read_the_committed_file, and CI's playback, map and path stages over
       libs/
   * - G2
     - A left-out cell, once committed, is signed off by the pooled kit median. A stand-in extracted ebufn_1 (every table 1.11
       times slower) fails alone at 19.15 % and passes at 8.28 % pooled with the five committed extracted twins.
     - high
     - No committed file for a cell of cells/left_out.toml. The cell stays in the configuration's cell list, so that its present
       item fails onto its pending row (section 7).
     - tests/test_repository.py::test_a_left_out_cell_has_no_committed_file (a planted
       libs/tt/extracted/sky130_fd_sc_hd__ebufn_1.lib fails), and signoff/twins_extracted.toml stays OPEN on its present row
   * - G3
     - The sample's twin judged alone against the 10 % kit median fails on a change that [[rebuilt]] accepts: inv_1 extracted
       alone is at 9.612 %, and at 10.068 % after a 1.005 scale, while the committed extracted library pools at 7.42 %.
     - medium
     - The kit medians are judged on the committed files only, and the sample configuration reads every cell at transistor level
       with no reference check (section 8.1). See I2.
     - tests/test_repository.py::test_no_sample_configuration_names_a_kit_cell, and the pooled kit median that ``signoff run
       signoff/twins_extracted.toml`` prints in CI
   * - G4
     - A change far below 1 % can move a sized grid's index and fail [[rebuilt]]. elt_inv_x1 eq1's 15 × 17 grid rests on 7 of
       1,152 midpoints near the 80 % line, and 1.5 % on every entry fails where 0.8 % passes.
     - medium
     - The sample is characterised on its committed file's index with no sizing round, and grids are re-sized only in ``make
       signoff-study`` (section 8.1). I5 replaces the proposed test.
     - tests/test_sample.py::test_the_sample_keeps_the_committed_index_past_the_sizing_line
   * - G5
     - The sample holds no non_unate arc and no three-input cell, so the non_unate split and every mux2 path never run in CI.
     - medium
     - elt_mux2 eq1 joins the tt sample, on its committed index (section 8.1).
     - The [[fault]] of signoff/sample/eq1.toml with tests/faults/mux2_side_states_swapped.patch, which fails the [[rebuilt]] row
       of elt_mux2


11 PMOS junctions of the ELT netlists
=====================================

A probe on elt_inv_x1 eq1 gave the PMOS the junctions of inv_1's Magic extraction and changed nothing else, with decks written
apart from the project's. The table below gives the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - H1
     - Every ELT netlist's PMOS, copied from the kit's schematic, has no AD, AS, PD or PS. elt_inv_x1 eq1 at 0.0531 ns and 0.5 fF
       rises in 41.35 ps without them against 43.60 ps with them (+5.4 %) and falls in 11.67 against 13.14 ps (+12.6 %), and the
       rising-edge supply energy is 7.96 against 8.84 fJ (+11 %).
     - medium (every method alike, so the verdict's order holds)
     - Every ELT PMOS takes AD, AS, PD and PS from the twin's extraction on the same nets, and the ELT cell's power is compared
       with the extracted twin (sections 3 and 4.3).
     - not built: the PMOS junction step


12 Work items of 2026-12-24
===========================

The review read the four work items of steps 11 to 13 before they were handed over, and tried the doubtful points with ``signoff``
and the project's commands on a copy. The covers below are those of that work. Rows I6 to I8 were found while the study's
speed step was built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - I1
     - One sample configuration cannot hold elt_inv_x1 in five methods: ``signoff run`` on one with the eq1 and eq1fit files ends
       "corner tt has elt_inv_x1 twice", SIGNOFF FAIL.
     - high
     - One sample configuration per method (``-D method=``), with the faults in the eq1 variant (section 8.1).
     - signoff/sample.toml, one variant per method (``-D method=``), each run whole by ``.ci/run``
   * - I2
     - A transistor-level configuration still runs the reference check on kit cells, so the sample's twins judged alone bring G3
       back (inv_1 extracted at 10.068 % after a 1.005 change that [[rebuilt]] accepts).
     - high
     - The sample's twins get their [[rebuilt]] rows in twins.toml and twins_extracted.toml, which pool the median over libs/, and
       no sample configuration names a kit cell (section 8.1).
     - The sample's twins have their [[rebuilt]] rows in signoff/twins.toml and signoff/twins_extracted.toml;
       tests/test_repository.py::test_no_sample_configuration_names_a_kit_cell
   * - I3
     - The load test cannot see the growth it guards: the third of three loads within 1.5 times the first passes (0.317, 0.318,
       0.334 s), while the 30th load takes 0.78 s against 0.18 s.
     - medium
     - The 30th of 30 loads within 1.5 times the first, by CPU time, or a listed miss with the cause measured (section 5.1).
     - tests/test_engine.py::test_thirtieth_of_thirty_loads_within_1_5_times_the_first (the cause is I6)
   * - I4
     - With playback on committed files only, the enable-swap fault has nothing to fail: it rebuilds elt_ebufn eq1 from the
       sample's measurements, and a playback of libs/tt/eq1/elt_ebufn.lib passes.
     - high
     - The playback also runs on the sample's built files (section 8.1).
     - The enable-swap [[fault]] of signoff/sample/eq1.toml, whose command plays back the sample's built files
   * - I5
     - A uniform 0.3 % scale of every measurement cannot show that the sample skips sizing, because the sweep's overshoot is judged
       against a bound that scales with the figure.
     - medium
     - One midpoint moved past the 80 % sizing line, still inside 5 %, must leave the committed index and run no sizing round.
     - tests/test_sample.py::test_the_sample_keeps_the_committed_index_past_the_sizing_line
   * - I6
     - Each ``.include`` that one libngspice process reads takes longer than the one before it, across circuits and after
       ``remcirc``: 200 includes of a one-line file took 0.020 s of CPU at the first load and 0.557 s at the 30th, and 100
       distinct files 0.006 and 0.111 s, while 3,000 ``.param`` lines, 3,000 ``.model`` lines and 200 subcircuits read
       without an include stayed flat. A point deck reads 118 kit files and its netlist, 70,707 lines. (Probes of 2026-12-25
       with decks apart from the project's.)
     - high
     - A worker writes each circuit's includes out in place before it loads it (``spice.flat``), which refuses a ``.lib``
       line, an ``.end`` in an included file, a missing file and nesting past eight files (section 5.1). The written-out
       deck gave inv_1's waveform sample for sample. The cause inside ngspice was not looked for: its source was not read.
     - tests/test_engine.py::test_thirtieth_of_thirty_loads_within_1_5_times_the_first, tests/test_flat.py
   * - I7
     - The pool lived in spice.py, a source of the cache key, so a change to the scheduling missed every cached point.
     - medium
     - The pool is in scheduler.py and the cache and its keys in store.py, neither of them a key source; spice.py keeps the
       worker's run of a point, which shapes a figure (section 5.3).
     - tests/test_cache.py::test_a_change_to_the_pool_keeps_every_key_and_one_to_the_measurement_changes_them
   * - I8
     - About 40 % of transients reran a point at a finer step (inv_1 plain: 1,014 points in 1,647 transients).
     - medium
     - A loaded run with an output edge takes its first largest step from the least of the twin's kit transition tables at its
       slew and load, over 30 steps (``char.first_step``); the finer rerun stays as the guard. The issue also asked for the
       measured transition of the neighbouring point; that part is not built, because a point's step, and so its last digits,
       would then depend on which points a worker ran before it and on what the cache held, which the key cannot hold.
     - tests/test_first_step.py
   * - I9
     - Every key, deck and request is built in the one parent process between the workers' reports, so its time idles them. At
       commit 66a4e2e the tt study took 667.4 s on 8 workers with the pool 53 to 88 % busy throughout, and the same study on its
       warm cache took 399.6 s under a profiler, mostly in 33 million ``stat`` calls of the per-point file digests, a template
       read per deck and the twin's Liberty read per bench.
     - high
     - Each batch of points digests its includes once (``store.point_key`` with ``batch``); templates and the twin's transition
       tables are read once per process while the file stays the same; one circuit text serves each edge and side state. The
       warm study then took 65.2 s and the cold one 466.0 s.
     - tests/test_cache.py (the kit-copy and module tests still miss on every changed file outside a batch);
       ``mlp study`` prints its wall time against busy seconds
   * - I10
     - Loads were 22.7 % of the study's busy time on 8 workers (3,454 loads of 4,414 jobs, commit 4ba70a2), because a worker
       held one circuit and the next job was often on another.
     - medium
     - A worker keeps up to 16 circuits loaded and switches by ``setcirc``; the pool gives a free worker a job on a circuit it
       holds first (section 5.1). A failed load clears every held circuit. 1,475 loads (12.8 % of busy) at commit d33bbaa, at
       478 MB a worker against 198 MB.
     - tests/test_held_circuits.py


13 Review of the speed step
===========================

The speed step changed the plan's engine (section 5.1), its first step (section 5.2) and its cache key (section 5.3). One
reviewer with no part in the change read the specification, the plan and the changed parts at commit d33bbaa, ran short
probes with the project's code on two cores, and reported five faults. The table below gives each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 25 25

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R-S1
     - A worker knew a held circuit by its text alone. With inv_1's NMOS rewritten from w=650000u to w=1300000u while a worker
       held the circuit, the rise:3:3 point got a new key and ran on the old circuit: 80.33 ps fall delay and 57.09 ps
       transition cached under the new key, against 52.43 and 40.88 ps from a fresh worker. No flow rewrites a netlist during
       one pool's life today.
     - medium
     - A held circuit is known by its text and the path, modification time and size of every file written into it, and is
       loaded again when one has changed (section 5.1).
     - tests/test_held_circuits.py::test_a_held_circuit_whose_netlist_changed_is_loaded_again
   * - R-S2
     - The twin's kit edge is too coarse a first step for ELT output falls: 6,090 of 12,174 committed ELT fall entries are
       faster than two thirds of the twin's, from 0.35 to 0.91 of it, and the finer rerun takes them. In the study 7,662 of
       57,600 ELT points reran, against 1 of 16,450 twin points.
     - medium
     - None. A fixed factor of 0.5 on every ELT fall's expected edge removed every rerun of elt_inv_x1, elt_nand2 and
       elt_nor2 in eq1 (884 of 6,859 transients), but they took 109.4 busy seconds against 102.4 on 4 workers each (commit
       b98908c), because every fall then runs at the finer step. The guard rerun stays.
     - ``mlp study`` prints the reruns at a finer step (7,663 at commit d33bbaa)
   * - R-S3
     - With 16 circuits held, each load takes longer than the last: 0.190 s of CPU over the first 30 loads and 0.32 to 0.35 s
       past 150. The load test removed each circuit, so it could not see it.
     - low
     - A worker removes every held circuit after 50 loads (``spice.CLEAR_LOADS``). A probe of 200 distinct loads then gave
       0.18 to 0.21 s throughout.
     - tests/test_engine.py::test_loads_with_circuits_held_stay_within_1_25_times_the_first,
       tests/test_held_circuits.py::test_every_held_circuit_is_removed_after_the_clear_count_of_loads
   * - R-S4
     - A held circuit takes about 14 MB (122.9 MB a worker with one held, 332.2 MB with 16), not the 5 MB first stated.
     - low
     - The figure is corrected where ``spice.MAX_CIRCUITS`` is set. The study's peak of 478 MB a worker stands.
     - None; the study prints each worker's peak memory
   * - R-S5
     - ``setcirc`` to a number that ngspice lacks only warns, so a held list out of step with ngspice's would run points on
       the wrong circuit without an error.
     - low
     - Each circuit is loaded under a title of its own, and the title that ``setcirc`` echoes must be it. A mismatch or a
       failed removal clears every held circuit and the job's circuit is loaded afresh.
     - tests/test_held_circuits.py::test_a_held_list_out_of_step_with_ngspice_loads_afresh
