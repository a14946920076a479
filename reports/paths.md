# Timed paths

Made by `mlp path --corner tt at commit d33bbaa-dirty`. OpenSTA 3.1 times each design with the method's library, the project's SPEF and an SDC, and ngspice simulates the same path on transistors, every stage and its loads, side inputs at the states the library records. The bound is 10 % per path and launch edge.

## 1 Paths

The table below gives the arrival at the end of each path (ps) and its error against ngspice. The column Z kept is OpenSTA with the enabled three-state driver's own Z capacitance left on its net.

| Design | Method | Launch | OpenSTA | ngspice | Error | Z kept | Worst stage | Window | Chain charge |
|---|---|---|---|---|---|---|---|---|---|
| chain | eq1 | rise | 1550.1 | 1512.8 | +2.46% | +6.36% | u3 elt_nor2 B +9.8% | +0.82% | -0.53% |
| chain | eq1 | fall | 1877.6 | 1831.8 | +2.50% | +5.72% | u6 elt_inv_x4 A +8.7% | +1.23% | -0.90% |
| chain | eq1fit | rise | 1552.1 | 1514.7 | +2.47% | +6.36% | u3 elt_nor2 B +9.7% | +0.83% | -0.52% |
| chain | eq1fit | fall | 1880.2 | 1834.2 | +2.51% | +5.72% | u6 elt_inv_x4 A +8.9% | +1.23% | -0.89% |
| chain | magic | rise | 1588.3 | 1548.8 | +2.55% | +6.50% | u3 elt_nor2 B +10.5% | +0.92% | -0.45% |
| chain | magic | fall | 1926.7 | 1877.4 | +2.63% | +5.89% | u6 elt_inv_x4 A +9.3% | +1.35% | -0.77% |
| chain | perimeter | rise | 1588.4 | 1548.9 | +2.55% | +6.50% | u3 elt_nor2 B +10.5% | +0.92% | -0.44% |
| chain | perimeter | fall | 1926.8 | 1877.4 | +2.63% | +5.89% | u6 elt_inv_x4 A +9.4% | +1.34% | -0.77% |
| chain | split | rise | 1642.5 | 1609.4 | +2.06% | +5.94% | u3 elt_nor2 B +9.2% | +0.75% | -0.19% |
| chain | split | fall | 1993.7 | 1954.3 | +2.02% | +5.21% | u6 elt_inv_x4 A +8.5% | +1.00% | -0.64% |
| chain | plain | rise | 1084.3 | 1074.3 | +0.93% | +3.80% | u6 sky130_fd_sc_hd__inv_4 A +6.2% | -1.29% | -2.68% |
| chain | plain | fall | 1303.8 | 1298.1 | +0.44% | +2.81% | u6 sky130_fd_sc_hd__inv_4 A +6.4% | -1.42% | -2.52% |
| mapped | eq1 | rise | 413.7 | 400.9 | +3.19% | +3.19% | x65 elt_nand2 A +12.3% | -0.45% | -2.12% |
| mapped | eq1 | fall | 491.8 | 481.6 | +2.11% | +2.11% | x55 elt_inv_x1 A +5.8% | +0.45% | -2.17% |
| mapped | eq1fit | rise | 413.8 | 401.0 | +3.19% | +3.19% | x65 elt_nand2 A +12.4% | -0.45% | -2.12% |
| mapped | eq1fit | fall | 492.1 | 481.9 | +2.11% | +2.11% | x55 elt_inv_x1 A +5.7% | +0.43% | -2.16% |
| mapped | magic | rise | 416.5 | 402.6 | +3.46% | +3.46% | x65 elt_nand2 A +12.6% | -0.02% | -2.01% |
| mapped | magic | fall | 498.0 | 486.9 | +2.28% | +2.28% | x55 elt_inv_x1 A +6.2% | +0.70% | -2.12% |
| mapped | perimeter | rise | 416.5 | 402.6 | +3.46% | +3.46% | x65 elt_nand2 A +12.6% | -0.02% | -2.01% |
| mapped | perimeter | fall | 498.0 | 486.9 | +2.28% | +2.28% | x55 elt_inv_x1 A +6.4% | +0.70% | -2.12% |
| mapped | split | rise | 419.0 | 407.4 | +2.84% | +2.84% | x65 elt_nand2 A +13.2% | -0.55% | -1.53% |
| mapped | split | fall | 503.6 | 494.5 | +1.83% | +1.83% | x55 elt_inv_x1 A +5.0% | +0.28% | -1.70% |
| mapped | plain | rise | 404.5 | 400.0 | +1.12% | +1.12% | x41 sky130_fd_sc_hd__inv_1 A +5.6% | -1.73% | -2.81% |
| mapped | plain | fall | 503.6 | 502.3 | +0.27% | +0.27% | x73 sky130_fd_sc_hd__nor2_1 A -2.7% | -2.28% | -2.98% |
| mapped | extracted | rise | 483.0 | 477.4 | +1.17% | +1.17% | x41 sky130_fd_sc_hd__inv_1 A +5.5% | -1.68% | -2.84% |
| mapped | extracted | fall | 593.1 | 593.9 | -0.14% | -0.14% | x41 sky130_fd_sc_hd__inv_1 A +3.4% | -2.66% | -3.57% |

## 2 Stages alone and the load part

Each stage runs alone on a capacitor equal to OpenSTA's load of its output net, at the transition ngspice gave its input in the chain. The table below gives the worst stage against its own tables (bound 5 % or 2 ps) and the largest load part, the stage alone minus the stage in the chain.

| Design | Method | Within bound | Worst against tables | Largest load part |
|---|---|---|---|---|
| chain | eq1 | 20 of 20 | u8 fall -0.91% | u3 fall +17.0 ps |
| chain | eq1fit | 20 of 20 | u3 rise -0.87% | u3 fall +16.6 ps |
| chain | magic | 20 of 20 | u3 rise -0.96% | u3 fall +16.3 ps |
| chain | perimeter | 20 of 20 | u3 rise -0.96% | u3 fall +16.2 ps |
| chain | split | 20 of 20 | u3 rise -0.85% | u3 fall +15.3 ps |
| chain | plain | 20 of 20 | u8 rise -0.81% | u5 fall +8.4 ps |
| mapped | eq1 | 11 of 11 | x65 rise -1.00% | x51 fall +7.3 ps |
| mapped | eq1fit | 11 of 11 | x65 rise -1.00% | x51 fall +7.2 ps |
| mapped | magic | 11 of 11 | x65 rise -1.03% | x51 fall +7.9 ps |
| mapped | perimeter | 11 of 11 | x65 rise -1.03% | x51 fall +7.9 ps |
| mapped | split | 11 of 11 | x65 rise -1.09% | x51 fall +6.0 ps |
| mapped | plain | 10 of 10 | x42 fall -0.76% | x73 rise -4.6 ps |
| mapped | extracted | 10 of 10 | x42 fall -0.91% | x73 rise -5.0 ps |

## 3 SDF and the kit's own Liberty

The SDF is written with four digits and read back into a fresh run. The table below gives the largest difference in arrival (bound 1 ps) and, on the twins, the kit's own Liberty against the same ngspice run, which is not gated.

| Design | Method | SDF rise | SDF fall | Kit rise | Kit fall |
|---|---|---|---|---|---|
| chain | eq1 | 0.2 ps | 9.4 ps | none | none |
| chain | eq1fit | 0.2 ps | 9.2 ps | none | none |
| chain | magic | 0.3 ps | 7.5 ps | none | none |
| chain | perimeter | 0.5 ps | 7.2 ps | none | none |
| chain | split | 0.2 ps | 12.2 ps | none | none |
| chain | plain | 0.0 ps | 27.4 ps | +23.58% | +17.77% |
| mapped | eq1 | 0.2 ps | 0.0 ps | none | none |
| mapped | eq1fit | 0.2 ps | 0.1 ps | none | none |
| mapped | magic | 0.2 ps | 0.2 ps | none | none |
| mapped | perimeter | 0.2 ps | 0.2 ps | none | none |
| mapped | split | 0.1 ps | 0.1 ps | none | none |
| mapped | plain | 0.1 ps | 0.2 ps | +4.64% | -1.72% |
| mapped | extracted | 0.1 ps | 0.2 ps | -12.32% | -16.89% |
