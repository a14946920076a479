# Figures of the steps

The figures below were measured while the steps of the order of work were built or reviewed, and belong to no finding of the
design review. Each names the run or commit that made it. Figures that the README or the other reports already give are not
repeated here.

## 1 Unit ELT step

The review of the unit ELT change worked cases on a clone at commit 18cb9b1. The table below gives what its runs showed beside
the findings.

| Figure | Value |
|---|---|
| `taskset -c 0,1 .ci/run` on a fresh clone | 397 s |
| Smallest inner side with one drain contact | d = 0.28 µm |
| Area capacitance across the ELT's own bin | moves by under 2 % (under 0.002 fF on the rest capacitor) |

When split was first built, on the unit ELT with the gap, its area capacitance was 6.247 fF/µm² at tt (0.75 of Cox) and the rest
of the drawn gate area 0.01455 µm², or 0.0909 fF.

In the same runs the drawn figures and Magic's W of 1.265 µm came out again, and no closed ring that was tried passed poly.11.

## 2 Twins against the kit

The table below gives each twin's kit median error (signoff's reference check) and the median absolute error per table, with the
median signed error in parentheses, from `signoff run signoff/twins.toml`, `signoff/twins_extracted.toml` and
`make signoff-study` at tt at commit 71f79dc. The bars are 25 % plain and 10 % extracted.

| Twin | Netlist | Kit median | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---:|---|---|---|---|
| inv_1 | plain | 11.73 % | 20.2 % (+20.2) | 8.8 % (−8.8) | 15.0 % (+9.9) | 6.8 % (−6.8) |
| inv_4 | plain | 7.21 % | 3.2 % (−1.7) | 8.3 % (−7.3) | 5.3 % (−5.3) | 9.7 % (−9.7) |
| nand2_1 | plain | 6.96 % | 11.0 % (+10.8) | 4.9 % (−2.2) | 10.5 % (+5.0) | 4.6 % (−0.1) |
| nor2_1 | plain | 9.64 % | 12.1 % (+11.8) | 7.4 % (−7.4) | 12.1 % (+7.6) | 5.8 % (−5.8) |
| mux2_1 | plain | 18.43 % | 14.6 % (−10.9) | 21.8 % (−21.8) | 19.8 % (+10.4) | 18.7 % (−18.7) |
| inv_1 | extracted | 9.37 % | 25.9 % (+25.9) | 3.5 % (−3.5) | 27.0 % (+27.0) | 3.9 % (−1.6) |
| inv_4 | extracted | 2.80 % | 1.7 % (+1.5) | 4.4 % (−1.4) | 1.2 % (+0.5) | 4.0 % (−3.1) |
| nand2_1 | extracted | 9.20 % | 17.9 % (+17.9) | 5.3 % (+5.2) | 19.6 % (+19.6) | 6.8 % (+6.8) |
| nor2_1 | extracted | 9.24 % | 21.2 % (+21.2) | 1.3 % (−0.0) | 24.3 % (+24.3) | 1.4 % (+0.3) |
| mux2_1 | extracted | 7.81 % | 14.5 % (+14.5) | 2.9 % (+2.9) | 22.0 % (+22.0) | 3.8 % (+1.7) |

Signoff's reference check takes one median over each library: 12.89 % for the five plain twins, 9.24 % for inv_1 and nand2_1
extracted (CI) and 7.30 % for all five extracted (`make signoff-study`), so every library met its bar. Extraction brings every
twin's fall tables within 7 % of the kit's, while the rise tables of inv_1, nand2_1 and nor2_1 go from 11 to 20 % slow (plain) to
18 to 27 % slow (extracted), because the junction and wiring capacitance that extraction adds slows an edge that was already too
slow. mux2_1's rise goes from 10.9 % fast to 14.5 % slow.

## 3 Three-state step

The CI run of commit 123aae3 on a clean clone (8 cores) gave the kit medians and playback figures below, and `.ci/run` on a clean
clone with an empty HOME gave the times.

| Figure | Value |
|---|---|
| Kit median, six plain twins | 11.92 % (ebufn_1 9.60 %, rise tables 11.01 %, fall 7.88 %) |
| Kit median, inv_1 and nand2_1 extracted | 9.26 % (9.40 % and 9.23 %) |
| Extracted ebufn_1 alone, separate signoff run | 18.85 % (rise 22.83 %, fall 17.13 %) |
| Worst playback point | elt_nand2 A receiver_capacitance2_rise at 0.3437 ns and 30.6 fF, −2.24 % in eq1fit and split, −2.23 % in eq1 |
| Playback with the enable-swap patch | fails 67 of elt_ebufn's 306 points, +5.23 % (receiver_capacitance1_fall at 16.5 ps) to +34.4 % (receiver_capacitance2_rise at 1.36 ns) |
| `.ci/run`, 8 cores | 760 s (sample 414 s, playback 89 s) |
| `.ci/run`, 2 cores (`taskset -c 0,1`) | 1417 s (sample 1027 s, playback 104 s) |

Nearly every cell's worst playback point is a receiver_capacitance2 table read between grid points below the direct run. The
2-core time was well under 40 minutes, so inv_4, nor2_1 and mux2_1 extracted joined CI again after that run.

## 4 Midpoint-sweep step

### 4.1 Grids

The table below gives the grid of each cell of the CI sample in each round, with the midpoints outside 5 % or 2 ps (0.05 fF on
receiver tables) and those outside the sizing bound (80 % of it at the smallest value of their cell), from `make sample` at tt on
8 cores at the rules of commit d2a8a64. A midpoint is counted once per table, and a cell has eight tables per timing group and
input edge.

| Method | Cell | Rounds: grid (outside the bound and outside the sizing bound, of the midpoints run) |
|---|---|---|
| plain | ebufn_1 | 7 × 7 (0 and 5 of 648), 8 × 12 (0 and 0 of 1386) |
| plain | inv_1 | 7 × 7 (11 and 53 of 288), 11 × 13 (0 and 6 of 960), 14 × 17 (0 and 0 of 1664) |
| plain | inv_4 | 7 × 7 (13 and 47 of 288), 11 × 13 (2 and 14 of 960), 16 × 19 (0 and 0 of 2160) |
| plain | mux2_1 | 7 × 7 (0 and 14 of 1152), 8 × 10 (0 and 0 of 2016) |
| plain | nand2_1 | 7 × 7 (18 and 82 of 576), 11 × 13 (0 and 4 of 1920), 13 × 14 (0 and 0 of 2496) |
| plain | nor2_1 | 7 × 7 (16 and 68 of 576), 12 × 13 (0 and 4 of 2112), 14 × 16 (0 and 0 of 3120) |
| extracted | ebufn_1 | 7 × 7 (0 and 0 of 648) |
| extracted | inv_1 | 7 × 7 (9 and 43 of 288), 11 × 13 (0 and 1 of 960), 12 × 14 (0 and 0 of 1144) |
| extracted | inv_4 | 7 × 7 (12 and 43 of 288), 12 × 13 (1 and 6 of 1056), 14 × 16 (0 and 0 of 1560) |
| extracted | mux2_1 | 7 × 7 (2 and 25 of 1152), 10 × 13 (0 and 0 of 3456) |
| extracted | nand2_1 | 7 × 7 (9 and 65 of 576), 11 × 13 (0 and 0 of 1920) |
| extracted | nor2_1 | 7 × 7 (13 and 55 of 576), 11 × 13 (0 and 1 of 1920), 12 × 14 (0 and 0 of 2288) |
| eq1 | elt_ebufn | 7 × 7 (0 and 9 of 648), 9 × 13 (0 and 0 of 1728) |
| eq1 | elt_inv_x1 | 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792) |
| eq1 | elt_inv_x4 | 7 × 7 (13 and 49 of 288), 13 × 13 (2 and 15 of 1152), 17 × 18 (0 and 0 of 2176) |
| eq1 | elt_mux2 | 7 × 7 (6 and 19 of 1152), 9 × 13 (0 and 0 of 3072) |
| eq1 | elt_nand2 | 7 × 7 (27 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608) |
| eq1 | elt_nor2 | 7 × 7 (24 and 65 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328) |
| eq1fit | elt_inv_x1 | 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792) |
| eq1fit | elt_nand2 | 7 × 7 (26 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608) |
| eq1fit | elt_nor2 | 7 × 7 (23 and 65 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328) |
| magic | elt_inv_x1 | 7 × 7 (13 and 57 of 288), 12 × 13 (2 and 8 of 1056), 16 × 17 (0 and 0 of 1920) |
| magic | elt_nand2 | 7 × 7 (26 and 73 of 576), 12 × 13 (2 and 11 of 2112), 16 × 19 (0 and 0 of 4320) |
| magic | elt_nor2 | 7 × 7 (23 and 62 of 576), 12 × 13 (0 and 9 of 2112), 14 × 16 (0 and 0 of 3120) |
| perimeter | elt_inv_x1 | 7 × 7 (11 and 54 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792) |
| perimeter | elt_nand2 | 7 × 7 (26 and 72 of 576), 12 × 13 (3 and 13 of 2112), 16 × 19 (0 and 0 of 4320) |
| perimeter | elt_nor2 | 7 × 7 (24 and 64 of 576), 12 × 13 (1 and 8 of 2112), 14 × 16 (0 and 0 of 3120) |
| split | elt_inv_x1 | 7 × 7 (11 and 53 of 288), 13 × 13 (2 and 7 of 1152), 15 × 17 (0 and 0 of 1792) |
| split | elt_nand2 | 7 × 7 (26 and 76 of 576), 12 × 13 (3 and 16 of 2112), 17 × 19 (0 and 0 of 4608) |
| split | elt_nor2 | 7 × 7 (23 and 64 of 576), 12 × 13 (1 and 9 of 2112), 14 × 17 (0 and 0 of 3328) |

At the kit index nearly every midpoint outside the bound lies on the cell_fall table of an inverting cell. elt_mux2 misses twice
on the cell_rise table of each of its pins, and elt_inv_x4 once on rise_transition. On inv_1 the midpoint furthest from its bound
is −17.5 % at 1.075 ns and 2.45 fF (31.10 ps written, 37.68 ps simulated), and the largest relative error −32.4 % at 1.075 ns and
0.92 fF.

### 4.2 Probes and mapping

A probe of every edge midpoint (one axis at an interval's middle, the other on the grid) at the grids of commit 0c41959, which were
smaller, found no point outside the bound. The worst was −4.85 % on plain mux2_1 A1 rise_transition at 1.5 ns and 6.4 fF. The
probe is not part of CI.

The runs of the review of the midpoint-sweep change gave the figures below.

| Figure | Value |
|---|---|
| Signoff's own point between grid points | an interval middle |
| Grid refined with the kit's seven loads kept | 8 of 9 cells still missed, so the middle is added on both axes |
| Steps per ramp, 20 to 200 | delays agree within 0.02 ps |
| Runs at the grids of commit 0c41959 | about 0.79 times those of the 19 × 19 sample |

Mapped with the classic mapper, the small design comes to 47 cells in every library, proved equal to the design by SAT: 14
inverters, 23 NAND2 and 10 NOR2 with plain, extracted and magic, and 14, 32 and 1 with eq1, eq1fit, perimeter and split. No
library's mux2 is used, and elt_ebufn is no cell class for ABC.

### 4.3 CI runs

| Run | Figures |
|---|---|
| Clean-clone CI, commit 834a471, 8 cores | passed in 1120 s (sample 647 s, sweep of the written tables 158 s, mapping 6 s) |
| Same run, worst midpoint or unseen point | 0.78 of its bound (elt_nand2 A receiver_capacitance2_rise in eq1fit, +3.88 % at 0.190 ns and 34.3 fF) |
| Same run, kit median | 9.53 % over the six plain twins, 7.37 % over the five extracted twins in the library |
| Clean-clone CI, commit df2569f, 2 cores (`taskset -c 0,1`) | passed in 2732 s: tests 157 s, sample 1932 s, rerun 115 s, playback 104 s, sweep 282 s, mapping 8 s, signoff 131 s |
| Same run, inv_4 and mux2_1 extracted | 57 s and 202 s of the sample |
| Extracted kit median over inv_1, nand2_1 and nor2_1 (libraries of that run) | 9.02 % (9.49, 8.80 and 9.27 % per cell) |
| `make signoff-study` at commit ccb4971, all six extracted | 7.37 % over the five in the library (inv_4 2.89 %, mux2_1 9.43 %) |

More grid entries at fast slews moved the plain kit median from 11.92 % to 9.53 %.

### 4.4 Cost of sizing

`farm-bench` timed the characterisation of the first step's sample (the six twins plain and extracted, the six ELT cells in eq1,
elt_inv_x1 and elt_nand2 in each other method) from an empty cache, at commit df2569f against commit 0608229 with its fixed
19 × 19 grid, in turn in one call, pinned to 4 cores with 4 workers, one run each.

| Figure | df2569f against 0608229 |
|---|---|
| Wall time | 1102 s against 874 s (1.26 times) |
| Processor time | 1.18 times |
| Points | 42994 against 41292 (1.04 times) |
| Transients | 1.08 times |

The final grids of the inverting cells run to 14 × 16 to 17 × 19.

## 5 Measurement-repair step

### 5.1 Scalars on the 5 ns window

From `make sample` and `make rerun` at tt on the work tree of the step, on 8 cores: of the 104 scalars of the sample none moved by
more than 0.5 %. The largest moves and creeps are given below.

| Figure | Cell and pin | Value |
|---|---|---|
| Move | elt_nand2 B falling, eq1 | +0.44 % (3.1384 to 3.1522 fF), the same in eq1fit |
| Move | elt_nand2 B falling, perimeter | +0.43 % |
| Creep | elt_ebufn Z rising, eq1 | +2.74 % |
| Creep | ebufn_1 Z falling | +2.10 % extracted, +1.96 % plain |
| Creep | elt_nand2 B falling | +0.44 to +0.46 % in every method |

### 5.2 Disable delays

The table below gives the plain ebufn_1's disable delays by slew against the kit's, each the median over the kit's seven loads
(the project's tables are flat in load), from `make disable` at tt on the work tree of the step. The test of one point of each
table against ngspice's own `meas` in a separate process gave +0.098 % and −0.065 %.

| Slew (ns) | 1 to Z ours (ps) | 1 to Z kit (ps) | Error | 0 to Z ours (ps) | 0 to Z kit (ps) | Error |
|---:|---:|---:|---:|---:|---:|---:|
| 0.01 | 31.6 | 31.8 | −0.9 % | 24.1 | 35.7 | −32.5 % |
| 0.0230506 | 32.7 | 27.2 | +20.3 % | 28.7 | 41.0 | −30.0 % |
| 0.0531329 | 28.2 | 28.3 | −0.4 % | 36.6 | 52.4 | −30.2 % |
| 0.122474 | 18.4 | 25.2 | −26.9 % | 45.3 | 68.0 | −33.4 % |
| 0.282311 | 1.8 | 16.0 | −70.9 % | 49.9 | 84.9 | −41.3 % |
| 0.650743 | −31.9 | −6.3 | −127.8 % | 45.3 | 101.2 | −55.2 % |
| 1.5 | −108.8 | −58.6 | −85.7 % | 6.3 | 106.9 | −94.1 % |

elt_ebufn's disable delays at the reference point (0.122474 ns) are 18.24 ps (1 to Z) and 33.64 ps (0 to Z) in eq1. Its 1 to Z
table equals the twin's at the slow slews (−108.8 ps at 1.5 ns), because the standard PMOS turns off there, while its 0 to Z
table falls from 33.6 ps at the reference slew to −83.8 ps at 1.5 ns.

### 5.3 CI runs

| Run | Figures |
|---|---|
| `.ci/run`, clean clone, empty HOME, commit 5550d05, 8 cores | 1661 s (sample 844 s, rerun 112 s, playback 120 s, sweep 206 s) |
| `.ci/run`, clean clone, empty HOME, commit ded750f, 2 cores (`taskset -c 0,1`) | 2328 s (sample 1478 s, rerun 183 s, playback 156 s, sweep 192 s) |

The two commits differ only in a rerun note's wording and a test's set-up. A first 2-core run of commit 5550d05 took 2586 s while
`make signoff-study` ran on the other six cores, so it is not a figure of CI alone.

## 6 Reference-repair step

### 6.1 Drawn unit ELT with the gap

The table below gives the drawn unit ELT with the strip leaving through the gap, before the step. The closed ring's gate area,
edges and widths are in the unit ELT device table (sections 1 and 2), and its source junction from `mlp layout` at commit d8ed7c0
is given beside.

| Figure | With the gap | Closed ring |
|---|---|---|
| Gate area (µm²) | 0.23335 | |
| Gate edge facing the drain (µm) | 1.0497 | unchanged |
| Gate edge facing the source (µm) | 1.7505 | |
| Source junction AS (µm²) and PS (µm) | 0.92705 and 6.6205 | 0.96980 and 6.9205 |
| Magic's W (µm) | 1.265 | |
| Perimeter method's W (µm) | 1.4001 (less the strip) | |

With the ring closed the perimeter method takes the whole centre line of the ring, because the source faces every gate edge, and
the strip's gate over the source is left out as the naive rule would. The magic and perimeter methods now differ by 0.01 % in W,
so the study cannot tell them apart on this drawing.

### 6.2 Methods against split before the step

The table below gives the settled rise capacitance at the reference point (0.122474 ns, 9.52 fF for elt_inv_x1 and 9.13 fF for
elt_nand2) of each method against split, from `mlp cap` and the committed libraries at commit 4870a92, before the step.

| Pin | split (fF) | eq1 | eq1fit | magic | perimeter |
|---|---:|---:|---:|---:|---:|
| elt_inv_x1 A | 3.3721 | −2.9 % | −2.7 % | −11.5 % | −5.3 % |
| elt_nand2 A | 3.3721 | −2.9 % | −2.7 % | −11.5 % | −5.3 % |
| elt_nand2 B | 3.3011 | −3.0 % | −2.8 % | −11.4 % | −5.4 % |

Before the step eq1fit lay nearest split in capacitance (−2.7 %). After it, at commit d8ed7c0, magic and perimeter lie nearest
and eq1 furthest, as the review of the architecture foresaw (3.687 fF and 3.420 fF on elt_inv_x1 A). Every method's Miller part
now lies above split's, because split's drain carries 0.41 µm less overlap edge than W. The study report gives the same pins after
the step, from a later build, in its sections 1.2 and 1.3.

## 7 Study step

The first run of the whole study at tt stalled on elt_ebufn in split at about 1,400 time points a second and held its workers for
ten minutes until it was stopped. `make signoff-study` at commit 1b0da19 then ran every check on the study build. The capacitance
rerun failed on elt_ebufn in split (design review, S15) and passed the other five cells in split (136 figures), and the playback
and the sweep passed on all six.

The table below gives the verdict of that run, each figure the median absolute error against split over every figure of its kind
on the grid points that every method holds.

| Figures | eq1 | eq1fit | magic | perimeter | Nearest |
|---|---:|---:|---:|---:|---|
| Settled pin capacitance (24) | 11.25 % | 11.03 % | 7.25 % | 7.24 % | magic, perimeter |
| Receiver tables (9,170) | 15.11 % | 14.93 % | 11.01 % | 11.00 % | magic, perimeter |
| Delay (4,702) | 1.63 % | 1.59 % | 2.42 % | 2.43 % | eq1, eq1fit |
| Slew (4,702) | 0.78 % | 0.72 % | 1.58 % | 1.58 % | eq1, eq1fit |
| Delay into four times its own pin (24) | 6.49 % | 6.38 % | 4.67 % | 4.67 % | magic, perimeter |

On elt_nand2 and elt_nor2 in split and elt_inv_x1 in eq1, xmu 0.49 moved every figure by 0.01 % or less. Gear integration and
the damped trapezoidal rule (xmu 0.49 and 0.45) ran the stalled point in under a second.

Signoff's kit median over the study's twins in that run was 9.54 % plain (PASS) and 7.39 % extracted over the five twins in its
library.

## 8 Step of the whole study in CI

| Run | Figures |
|---|---|
| First pooled study, after 20 minutes | about 6 points a second, against 44 in the study of commit 1ebb87c, whose workers lived for one request each |
| `make signoff-study` at commit 1aa3c8f, 8 workers | study 1,309 s, 78,070 points in 8,003 busy seconds (wall time against busy seconds over the workers 1.31) |
| Same run, libraries | every SHA-256 hash equal to the one that the project's CI printed for commit 0117e77 |
| 13 points of elt_nand2 in eq1 | 87 ms a point at xmu 0.45, 93 ms at xmu 0.49 |

## 9 Timed-path step

The table below gives the clean-clone CI runs of the step and the load times that changed the load test.

| Run | Figures |
|---|---|
| `.ci/run` with `taskset -c 0,1`, commit d15fbae | green in 6,206 s: tests 451 s, study 3,544 s, rerun, playback and sweep of seven methods 1,557 s, `mlp path` 304 s, signoff 275 s, report 54 s |
| Same run, study | 73,824 points, 6,100 busy seconds, wall against busy over 2 workers 1.14 |
| Same run, inv_1 plain | 1,647 transients for 1,014 points |
| `.ci/run`, commit 3612a51, 8 cores | 3,569 s |
| Clean-clone CI, commit ec59750, 8 cores, third load of the load test | 0.534 s against 0.334 s for the first, in wall time |
| Same loads in the worker's CPU seconds | 0.377, 0.377 and 0.373 s, and 0.435 to 0.493 s with eight busy loops beside them |

About 40 % of the transients of inv_1 plain rerun a point at the finer step that its first run's step did not resolve. A first
step taken from the twin's transition table, so that a point runs once, is the next saving to build.

## 10 Step of CI within the specification's 60 minutes

CI rebuilds the fixed sample of cells/ci_sample.toml on the index of its committed files and judges every committed
file (`make sample`, `make judge`). The whole study that wrote libs/ ran at commit d0b74f4 on 7 workers (73,824 points,
943 s of characterisation), and every assembled library had the SHA-256 hash of the library that commit held. The table below gives
the clean-clone `.ci/run` with an empty HOME at commits 1055643 (8 cores) and e4e9743 (2 cores, `taskset -c 0,1`).

| Stage | 8 cores | 2 cores |
|---|---|---|
| tests (`make test`) | 274 s | 297 s |
| `make sample` | 285 s | 531 s |
| of which `mlp sample` (13,830 points) | 110 s | 283 s |
| of which `signoff run signoff/sample.toml -D method=eq1` (five faults) | 46 s | 53 s |
| `make judge` | 262 s | 358 s |
| of which the playback of the 41 committed files | 105 s | 203 s |
| of which `mlp path` | 108 s | 108 s |
| total | 822 s | 1,186 s |

Both runs passed 718 tests (717 at the first commit) with 8 listed misses, and signoff gave a kit median of 9.52 %
over the six plain twins and 7.42 % over the five committed extracted twins. The playback runs eight points per
table and compared 4,470 points over the 41 committed files in `make signoff-study` at commit 877980f, none outside
5 % or 0.05 fF.

## 11 Step of the study's speed

Each `mlp study` run below started from an empty cache and a fresh build (`mlp layout` and `mlp extract` first) on a
clean clone, with `taskset` giving it the cores named. Transients and loads are the study's own engine line, and the
shares come from the per-job reports of the same run.

| Run | Wall | Points | Transients | Reruns at a finer step | Busy s | Wall against busy over the workers |
|---|---|---|---|---|---|---|
| commit 685290e (before), 8 cores | 721.2 s | 73,824 | 116,989 | not counted (its per-job reports were lost) | 4,110.3 | 1.40 |
| commit 685290e (before), 2 cores | 1,922.3 s | 73,824 | 116,993 | 41,830 | 3,345.6 | 1.15 |
| commit 66a4e2e, first step and written-out includes, 8 cores | 667.4 s | 74,046 | 83,044 | 7,663 | 3,598.8 | 1.48 |
| commit 4ba70a2, parent-side fixes, 8 cores | 466.0 s | 74,046 | 83,044 | 7,663 | 3,296.5 | 1.13 |
| commit d33bbaa, held circuits, 8 cores | 410.2 s | 74,046 | 83,044 | 7,663 | 2,861.3 | 1.15 |
| commit d33bbaa, 2 cores | 1,503.9 s | 74,046 | 83,044 | 7,663 | 2,834.6 | 1.06 |
| commit b98908c, review fixes, 8 cores | 449.6 s | 74,046 | 83,044 | 7,663 | 3,067.5 | 1.17 |

The 2-core run of d33bbaa shared the machine with `make signoff-study` on the other six cores. Its transients took
the same count as the 8-core runs. At b98908c every transient took about 10 % longer than at d33bbaa, with the same
code for the transient, so the two runs differ by the machine's own spread. The figures of each run's busy time by
kind are below.

| Share of busy time | 685290e, 2 cores | 66a4e2e, 8 cores | d33bbaa, 8 cores |
|---|---|---|---|
| sweep midpoints | 44.9 % | 38.2 % | 43.9 % |
| grid points | 38.7 % | 34.7 % | 39.9 % |
| loads | 13.5 % (1,819 loads) | 21.8 % (3,341) | 12.8 % (1,478) |
| creep runs | 1.3 % | 3.7 % | 1.5 % |
| free, held and scalar window runs | 1.7 % | 1.7 % | 1.9 % |

At 66a4e2e the creep runs also took the edge's first step over their 50 ns, at 556 ms a point against 180 ms. They
keep their own step since 4ba70a2. Twin points reran at a finer step once in 16,450 and ELT points in 7,662 of 57,600
(design review R-S2). elt_inv_x4 in magic, perimeter and split gained a slew row (17 to 18) at the first step,
because one more midpoint of the 13 × 13 round fell past the sizing line at the cell's smallest value (15 against 14).
`make signoff-study` at d33bbaa rebuilt libs/ and ended as at commit 877980f: SIGNOFF PASS for the plain twins, every
ELT method and every sample variant, twins_extracted OPEN on the extracted ebufn_1 and unit_elt OPEN on its pending
rows. Its figures moved in the last digit, and the verdict's order did not change.

The load probes of 2026-12-25, in one libngspice process (CPU seconds):

| Probe | First | Later |
|---|---|---|
| 200 includes of a one-line file, a load | 0.020 s | 0.557 s at the 30th |
| 100 distinct included files, a load | 0.006 s | 0.111 s at the 30th |
| inv_1 point deck with its includes | 0.27 s | 0.48 s at the 30th |
| the same deck written out | 0.16 s | 0.16 s at the 30th |
| written-out loads with 16 circuits held, none removed | 0.177 s over the first 20 | 0.304 s over loads 180 to 200 |
| the same, every held circuit removed after 50 loads | 0.18 s | 0.21 s at most |
| a warm-cache study (the parent's own work), 8 cores | 399.6 s under a profiler at 66a4e2e | 65.2 s at d33bbaa |

The table below gives the clean-clone `.ci/run` with an empty HOME at commit 29c21ce on 2 cores (`taskset -c 0,1`),
against the run of section 10 at commit e4e9743. It passed 744 tests with 8 listed misses, and signoff gave a kit
median of 9.52 % over the six plain twins and 7.40 % over the five committed extracted twins.

| Stage | e4e9743 | 29c21ce |
|---|---|---|
| tests (`make test`) | 297 s | 266 s |
| `make sample` | 531 s | 393 s |
| of which `mlp sample` (13,830 points) | 283 s | 202 s (368.4 busy seconds) |
| of which `signoff run signoff/sample.toml -D method=eq1` (five faults) | 53 s | 43 s |
| `make judge` | 358 s | 287 s |
| of which the playback of the 41 committed files | 203 s | 163 s |
| of which `mlp path` | 108 s | 85 s |
| total | 1,186 s | 946 s |
