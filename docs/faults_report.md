# The fixed list of planted faults: a run

`tests/faults/run_fixed.sh` (ctest `Faults.FixedListIsCaughtByItsGates`) on a clean clone of main
at 2975885 with an empty HOME and an empty ngspice cache (`bash .ci/run`, 8 cores): every fault of
`tests/faults/fixed.tsv`, each on a copy. "clean" is the same commands on the clean tree or file;
the figure is the gate instance the row names, as `--gate-results` wrote it (relative errors in %,
the tsense estimate in C). A fault is caught when that instance failed by its gated statistic past
its bound in a run that ended by its gates (tests/faults/judge.hh). The test took 394 s of the
814 s CI run (that run failed on an unrelated unit test, fixed in the next commit), the first
patched copy's build included.

| fault | kind | what | gate instance | clean | faulty | verdict |
|---|---|---|---|---|---|---|
| celsius_for_kelvin | patch | Celsius fed in place of kelvin to the two-point ln F = a/T + b fit | `tsense/tt/1.8V/estimate` | +0.20 C at 10 C | +279.96 C at 100 C | caught |
| lut_current_x1000 | patch | a device look-up table current written x1000 by the LUT writer | `lut_replay/tt/nfet_01v8_w0.65_l0.15/lut current` | worst -1.8 % at moderate inversion, 71 C, Vgs 0.717, Vds 0.066, Vsb 0.315 V | worst +100360.5 % at strong inversion, 38 C, Vgs 0.968, Vds 0.123, Vsb 0.428 V | caught |
| swap_rise_fall_hd | liberty | cell_rise and cell_fall (and the transitions) swapped on one arc, where they differ past 5 % | `direct_worst/verify/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine/nand2_1/cell_rise` | worst +0.7 % at A->Y (-) on-grid slew 988.0 ps, load 24.03 fF (table 582.75 ps, direct 578.92 ps) | worst -91.8 % at A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 16.48 ps, direct 201.95 ps) | caught |
| time_unit_hd | liberty | time_unit 1ns written as 1ps: every delay and transition 1000x off | `direct_worst/verify/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine/inv_1/cell_rise` | worst +0.7 % at A->Y (-) on-grid slew 650.7 ps, load 15.56 fF (table 365.29 ps, direct 362.87 ps) | worst -98.3 % at A->Y (-) off-grid slew 14.4 ps, load 44.45 fF (table 5.23 ps, direct 298.65 ps) | caught |
| wrong_sense_hd | liberty | timing_sense negative_unate flipped to positive_unate | `direct_worst/verify/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine/inv_1/cell_rise` | worst +0.7 % at A->Y (-) on-grid slew 650.7 ps, load 15.56 fF (table 365.29 ps, direct 362.87 ps) | worst +3837.7 % at A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 161.06 ps, direct 4.09 ps) | caught |
| swap_power_hd | liberty | rise_power and fall_power of one internal_power group swapped | `direct_worst/verify/obtra_sky130_fd_sc_hd__tt_025C_1v80_lod_fine/nand2_1/rise_power` | worst -0.4 % at internal_power A->Y on-grid slew 988.0 ps, load 39.00 fF (table 68.491/-64.057 fJ, direct 68.508/-64.044 fJ) | worst -11379.1 % at internal_power A->Y on-grid slew 988.0 ps, load 166.64 fF (table -270.620/275.413 fJ, direct 275.417/-270.619 fJ) | caught |
| nfet_length_x2_hd_readback | netlist | the nfet length of inv_1 doubled in the netlist the Liberty is made from, read back against the kit's netlist (tt 47 C 1.71 V) | `direct_worst/verify/obtra_sky130_fd_sc_hd__tt_047C_1v71_lod_fine/inv_1/cell_fall` | worst +0.9 % at A->Y (-) on-grid slew 988.0 ps, load 0.82 fF (table 58.78 ps, direct 58.25 ps) | worst +40.0 % at A->Y (-) on-grid slew 10.0 ps, load 3.57 fF (table 33.92 ps, direct 24.23 ps) | caught |
| nfet_length_x2_hd_shipped | netlist | the same doubled nfet length, gated by `obtra liberty` against the kit's tt_025C_1v80 tables | `shipped_median/hd/lod/tt_025C_1v80/inv_1/cell_fall` | median 3.3 % (worst -87.1 %) | median 22.9 % (worst -45.6 %) | survived (listed) |
| swap_rise_fall_hdll | liberty | cell_rise and cell_fall (and the transitions) swapped on one arc, where they differ past 5 % | `direct_worst/verify/obtra_sky130_fd_sc_hdll__tt_025C_1v80_lod_fine/nand2_1/cell_rise` | worst +0.6 % at A->Y when (B) on-grid slew 988.0 ps, load 11.91 fF (table 419.29 ps, direct 416.96 ps) | worst -91.7 % at A->Y when (B) on-grid slew 1500.0 ps, load 0.50 fF (table 18.15 ps, direct 219.25 ps) | caught |
| time_unit_hdll | liberty | time_unit 1ns written as 1ps: every delay and transition 1000x off | `direct_worst/verify/obtra_sky130_fd_sc_hdll__tt_025C_1v80_lod_fine/inv_1/cell_rise` | worst +0.6 % at A->Y (-) on-grid slew 650.7 ps, load 12.56 fF (table 318.98 ps, direct 317.15 ps) | worst -98.1 % at A->Y (-) off-grid slew 14.4 ps, load 33.63 fF (table 4.67 ps, direct 249.62 ps) | caught |
| wrong_sense_hdll | liberty | timing_sense negative_unate flipped to positive_unate | `direct_worst/verify/obtra_sky130_fd_sc_hdll__tt_025C_1v80_lod_fine/inv_1/cell_rise` | worst +0.6 % at A->Y (-) on-grid slew 650.7 ps, load 12.56 fF (table 318.98 ps, direct 317.15 ps) | worst +3854.2 % at A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 181.50 ps, direct 4.59 ps) | caught |
| swap_power_hdll | liberty | rise_power and fall_power of one internal_power group swapped | `direct_worst/verify/obtra_sky130_fd_sc_hdll__tt_025C_1v80_lod_fine/nand2_1/rise_power` | worst -0.2 % at internal_power A->Y when (B) on-grid slew 988.0 ps, load 29.47 fF (table 53.294/-49.158 fJ, direct 53.303/-49.150 fJ) | worst -8047.6 % at internal_power A->Y when (B) on-grid slew 1500.0 ps, load 114.68 fF (table -186.907/191.608 fJ, direct 191.610/-186.906 fJ) | caught |
| nfet_length_x2_hdll_readback | netlist | the nfet length of inv_1 doubled in the netlist the Liberty is made from, read back against the kit's netlist (tt 47 C 1.71 V) | `direct_worst/verify/obtra_sky130_fd_sc_hdll__tt_047C_1v71_lod_fine/inv_1/cell_fall` | worst +1.0 % at A->Y (-) on-grid slew 988.0 ps, load 0.79 fF (table 51.05 ps, direct 50.52 ps) | worst +42.7 % at A->Y (-) on-grid slew 10.0 ps, load 1.26 fF (table 20.64 ps, direct 14.46 ps) | caught |
| nfet_length_x2_hdll_shipped | netlist | the same doubled nfet length, gated by `obtra liberty` against the kit's tt_025C_1v80 tables | `shipped_median/hdll/lod/tt_025C_1v80/inv_1/cell_fall` | median 2.8 % (worst -85.9 %) | median 22.5 % (worst -48.9 %) | survived (listed) |

Both survivors are the doubled nfet length gated against the kit's tt_025C_1v80 tables by
`obtra liberty` (`shipped_median`, a median bound of 25 %): the median moves from 3.3 to 22.9 %
(hd) and from 2.8 to 22.5 % (hdll), inside the bound. They stand on `tests/not_yet_met.tsv`
(`fault/nfet_length_x2_<lib>_shipped`); the same fault is caught by the read-back against direct
runs of the kit netlist (`nfet_length_x2_<lib>_readback`).
