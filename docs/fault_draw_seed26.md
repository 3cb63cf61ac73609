# Fault draw, seed 26, 50 faults

```
OBTRA_CACHE=/tmp/obcache-draw PDK_ROOT=/opt/pdk tests/scripts/fault_draw.sh --seed 26 --count 50 -j 6
```

Run at commit 39e50a0 (obtra, obtra_fault and fault_judge built from it, Release), exit status 0,
245 s on 6 workers; every ngspice point came from the cache, filled by the first run of the same
draw at dab26e0 (382 s; the same 50 outcomes; `obtra verify` then had no range check, which no
fault of this draw reaches). The faults are judged by `fault_judge` with no named instance
(tests/faults/judge.hh): the instance most past its bound is shown.

Baselines: `obtra liberty --lib hd` and `--lib hdll`, `--cells inv_1,nand2_1 --grid fine`, tt 47 C
1.71 V (no shipped Liberty at that condition, so `obtra liberty` gates nothing and a faulty netlist
still yields a file); both pass `obtra verify` (26 of 26 gate instances each). `obtra_fault draw
--seed 26 --count 50` drew 11 netlist faults (one FET's W or L times 1.3..3), 9 scale_entry and 7
scale_table (one table entry or one whole table times 1.1..3), 5 swap_rise_fall, 5 wrong_sense,
5 move_when and 8 pin_cap (x0.5 or x2); each was applied to a copy and judged by `obtra verify`'s
`--gate-results` file: caught when an instance failed with an empty message and its gated statistic
past its bound in a run that exited 1.

**caught 50 of 50 (100 %)**. No survivor; `tests/faults/draw_survivors.tsv` holds its header only.

The least margin: f49, one fall_transition entry of hdll inv_1 times 1.25, caught at +25.45 % (5.1x
the 5 % bound) on that very index point; every other catch of `direct_worst` is 10x its bound or
more, and each move_when is caught by `liberty_arcs` counting 2 mismatches against a bound of 0
(the moved group's state the kit cell lacks, and the kit arc the file then lacks). This says what
the draw's ranges are: a table fault of x1.1 or more is 10 % or more off at the index point it
changes, and `obtra verify` reads every index point, so a table fault of these ranges is expected to
be caught; a FET W or L x1.3 moves delay, power, capacitance or leakage by 50 % or more here.
The draw does not test faults smaller than the bound, the families it does not draw (time_unit and
swap_power are in `tests/faults/fixed.tsv`), edits of leakage values, or cells other than inv_1 and
nand2_1.

Instance ids below are `<gate>/verify/obtra_sky130_fd_sc_<lib>__tt_047C_1v71_lod_fine/<cell>/<kind>`,
shortened to `<gate> <cell>/<kind>`.

| id | family | lib | cell | item | factor | outcome | caught by (gate, cell/kind) | value | where |
|---|---|---|---|---|---|---|---|---|---|
| f01 | pin_cap | hd | inv_1 | pin A | 2 | caught | direct_worst inv_1/rise_capacitance | +100.00 % (bound 5 %; 3 instances past their bound) | pin A (file 4.1598 fF, direct 2.0799 fF, median over 1 arc(s)' index points) |
| f02 | swap_rise_fall | hdll | nand2_1 | timing[0] A->Y when (B) | 1 | caught | direct_worst nand2_1/cell_fall | +402.11 % (bound 5 %; 4 instances past their bound) | A->Y when (B) on-grid slew 1500.0 ps, load 0.50 fF (table 226.48 ps, direct 45.11 ps) |
| f03 | netlist | hd | inv_1 | fet 1 X1 sky130_fd_pr__pfet_01v8_hvt l | 2.14 | caught | direct_worst inv_1/internal energy/cycle | -583.72 % (bound 5 %; 12 instances past their bound) | internal_power A->Y on-grid slew 650.7 ps, load 181.28 fF (table 250.814/-267.628 fJ, direct 269.833/-266.357 fJ) |
| f04 | pin_cap | hdll | nand2_1 | pin A | 0.5 | caught | direct_worst nand2_1/fall_capacitance | -50.00 % (bound 5 %; 3 instances past their bound) | pin A (file 1.1160 fF, direct 2.2319 fF, median over 1 arc(s)' index points) |
| f05 | netlist | hdll | inv_1 | fet 1 XMIP1 sky130_fd_pr__pfet_01v8_hvt w | 1.31 | caught | direct_worst inv_1/rise_power | +50.08 % (bound 5 %; 12 instances past their bound) | internal_power A->Y on-grid slew 122.5 ps, load 0.50 fF (table 6.489/-4.027 fJ, direct 5.410/-3.256 fJ) |
| f06 | scale_entry | hd | nand2_1 | timing[1] B->Y rise_transition[12,5] | 2.93 | caught | direct_worst nand2_1/rise_transition | +194.05 % (bound 5 %) | B->Y (-) on-grid slew 1500.0 ps, load 5.63 fF (table 875.83 ps, direct 297.85 ps) |
| f07 | scale_entry | hd | inv_1 | timing[0] A->Y cell_rise[4,3] | 1.88 | caught | direct_worst inv_1/cell_rise | +88.37 % (bound 5 %) | A->Y (-) on-grid slew 53.1 ps, load 2.18 fF (table 89.03 ps, direct 47.27 ps) |
| f08 | pin_cap | hdll | nand2_1 | pin A | 2 | caught | direct_worst nand2_1/rise_capacitance | +100.00 % (bound 5 %; 3 instances past their bound) | pin A (file 4.4640 fF, direct 2.2320 fF, median over 1 arc(s)' index points) |
| f09 | netlist | hdll | nand2_1 | fet 0 XMP0 sky130_fd_pr__pfet_01v8_hvt w | 1.8 | caught | direct_worst nand2_1/rise_power | +94.28 % (bound 5 %; 12 instances past their bound) | internal_power A->Y when (B) on-grid slew 185.9 ps, load 0.50 fF (table 8.143/-4.434 fJ, direct 5.393/-2.475 fJ) |
| f10 | swap_rise_fall | hd | inv_1 | timing[0] A->Y | 1 | caught | direct_worst inv_1/cell_fall | +300.91 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 151.21 ps, direct 37.72 ps) |
| f11 | scale_entry | hdll | nand2_1 | timing[0] A->Y when (B) cell_fall[8,5] | 2.63 | caught | direct_worst nand2_1/cell_fall | +164.47 % (bound 5 %) | A->Y when (B) on-grid slew 282.3 ps, load 4.81 fF (table 289.06 ps, direct 109.30 ps) |
| f12 | move_when | hd | inv_1 | timing[0] A->Y when moved | 1 | caught | liberty_arcs inv_1/mismatches | 2 (bound 0) | timing group A->Y when A the kit cell does not have; kit arc A->Y (-) missing |
| f13 | scale_entry | hd | nand2_1 | timing[0] A->Y rise_transition[12,10] | 2.72 | caught | direct_worst nand2_1/rise_transition | +170.95 % (bound 5 %) | A->Y (-) on-grid slew 1500.0 ps, load 63.29 fF (table 2127.68 ps, direct 785.25 ps) |
| f14 | scale_table | hdll | inv_1 | timing[0] A->Y cell_rise | 2.78 | caught | direct_worst inv_1/cell_rise | +179.72 % (bound 5 %) | A->Y (-) on-grid slew 988.0 ps, load 12.56 fF (table 1185.65 ps, direct 423.87 ps) |
| f15 | pin_cap | hd | nand2_1 | pin A | 0.5 | caught | direct_worst nand2_1/capacitance | -50.00 % (bound 5 %; 3 instances past their bound) | pin A (file 1.0338 fF, direct 2.0676 fF, median over 1 arc(s)' index points) |
| f16 | netlist | hd | inv_1 | fet 1 X1 sky130_fd_pr__pfet_01v8_hvt l | 2.77 | caught | direct_worst inv_1/internal energy/cycle | -2242.59 % (bound 5 %; 12 instances past their bound) | internal_power A->Y on-grid slew 650.7 ps, load 181.28 fF (table 193.909/-268.385 fJ, direct 269.833/-266.357 fJ) |
| f17 | move_when | hd | nand2_1 | timing[0] A->Y when moved | 1 | caught | liberty_arcs nand2_1/mismatches | 2 (bound 0) | timing group A->Y when !B the kit cell does not have; kit arc A->Y (-) missing |
| f18 | scale_table | hd | inv_1 | timing[0] A->Y cell_fall | 2.09 | caught | direct_worst inv_1/cell_fall | +110.93 % (bound 5 %) | A->Y (-) on-grid slew 988.0 ps, load 0.82 fF (table 122.86 ps, direct 58.25 ps) |
| f19 | netlist | hd | inv_1 | fet 0 X0 sky130_fd_pr__nfet_01v8 w | 1.48 | caught | direct_worst inv_1/cell_fall | -76.75 % (bound 5 %; 12 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 8.77 ps, direct 37.72 ps) |
| f20 | swap_rise_fall | hd | nand2_1 | timing[1] B->Y | 1 | caught | direct_worst nand2_1/cell_fall | +268.18 % (bound 5 %; 4 instances past their bound) | B->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 261.69 ps, direct 71.08 ps) |
| f21 | wrong_sense | hdll | nand2_1 | timing[1] B->Y when (A) timing_sense | 1 | caught | direct_worst nand2_1/cell_rise | +328.59 % (bound 5 %; 4 instances past their bound) | B->Y when (A) on-grid slew 1500.0 ps, load 0.50 fF (table 290.79 ps, direct 67.85 ps) |
| f22 | swap_rise_fall | hdll | inv_1 | timing[0] A->Y | 1 | caught | direct_worst inv_1/cell_fall | +509.04 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 184.54 ps, direct 30.30 ps) |
| f23 | move_when | hdll | inv_1 | timing[0] A->Y when moved | 1 | caught | liberty_arcs inv_1/mismatches | 2 (bound 0) | timing group A->Y when A the kit cell does not have; kit arc A->Y (-) missing |
| f24 | pin_cap | hdll | nand2_1 | pin B | 2 | caught | direct_worst nand2_1/capacitance | +100.00 % (bound 5 %; 3 instances past their bound) | pin B (file 4.3773 fF, direct 2.1886 fF, median over 1 arc(s)' index points) |
| f25 | swap_rise_fall | hd | nand2_1 | timing[0] A->Y | 1 | caught | direct_worst nand2_1/cell_fall | +284.89 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 196.66 ps, direct 51.09 ps) |
| f26 | netlist | hdll | nand2_1 | fet 1 XMP1 sky130_fd_pr__pfet_01v8_hvt w | 1.83 | caught | direct_worst nand2_1/rise_power | +54.60 % (bound 5 %; 12 instances past their bound) | internal_power B->Y when (A) on-grid slew 282.3 ps, load 0.50 fF (table 8.807/-2.793 fJ, direct 5.944/-0.699 fJ) |
| f27 | pin_cap | hdll | nand2_1 | pin B | 0.5 | caught | direct_worst nand2_1/rise_capacitance | -50.00 % (bound 5 %; 3 instances past their bound) | pin B (file 1.1025 fF, direct 2.2049 fF, median over 1 arc(s)' index points) |
| f28 | pin_cap | hd | nand2_1 | pin B | 2 | caught | direct_worst nand2_1/rise_capacitance | +100.00 % (bound 5 %; 3 instances past their bound) | pin B (file 4.0809 fF, direct 2.0405 fF, median over 1 arc(s)' index points) |
| f29 | scale_entry | hd | inv_1 | timing[0] A->Y cell_rise[5,5] | 2.26 | caught | direct_worst inv_1/cell_rise | +126.07 % (bound 5 %) | A->Y (-) on-grid slew 80.7 ps, load 5.83 fF (table 191.33 ps, direct 84.63 ps) |
| f30 | pin_cap | hd | inv_1 | pin A | 0.5 | caught | direct_worst inv_1/fall_capacitance | -50.00 % (bound 5 %; 3 instances past their bound) | pin A (file 1.0399 fF, direct 2.0797 fF, median over 1 arc(s)' index points) |
| f31 | wrong_sense | hd | inv_1 | timing[0] A->Y timing_sense | 1 | caught | direct_worst inv_1/cell_rise | +300.91 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 151.21 ps, direct 37.72 ps) |
| f32 | netlist | hdll | inv_1 | fet 0 XMIN1 sky130_fd_pr__nfet_01v8 w | 1.75 | caught | direct_worst inv_1/leakage_power | +145.72 % (bound 5 %; 12 instances past their bound) | when !A (file 0.8948 pW, direct 0.3642 pW) |
| f33 | move_when | hdll | nand2_1 | timing[1] B->Y when (A) when moved | 1 | caught | liberty_arcs nand2_1/mismatches | 2 (bound 0) | timing group B->Y when !A the kit cell does not have; kit arc B->Y when (A) missing |
| f34 | move_when | hdll | nand2_1 | timing[0] A->Y when (B) when moved | 1 | caught | liberty_arcs nand2_1/mismatches | 2 (bound 0) | timing group A->Y when !B the kit cell does not have; kit arc A->Y when (B) missing |
| f35 | scale_table | hdll | inv_1 | timing[0] A->Y cell_rise | 1.6 | caught | direct_worst inv_1/cell_rise | +60.99 % (bound 5 %) | A->Y (-) on-grid slew 988.0 ps, load 12.56 fF (table 682.39 ps, direct 423.87 ps) |
| f36 | wrong_sense | hd | nand2_1 | timing[0] A->Y timing_sense | 1 | caught | direct_worst nand2_1/cell_rise | +284.89 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 196.66 ps, direct 51.09 ps) |
| f37 | netlist | hdll | inv_1 | fet 0 XMIN1 sky130_fd_pr__nfet_01v8 l | 2.83 | caught | direct_worst inv_1/cell_fall | +138.25 % (bound 5 %; 10 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 72.19 ps, direct 30.30 ps) |
| f38 | netlist | hdll | inv_1 | fet 1 XMIP1 sky130_fd_pr__pfet_01v8_hvt l | 2.28 | caught | direct_worst inv_1/cell_rise | +162.61 % (bound 5 %; 12 instances past their bound) | A->Y (-) on-grid slew 10.0 ps, load 1.26 fF (table 64.48 ps, direct 24.55 ps) |
| f39 | wrong_sense | hdll | inv_1 | timing[0] A->Y timing_sense | 1 | caught | direct_worst inv_1/cell_rise | +509.04 % (bound 5 %; 4 instances past their bound) | A->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 184.54 ps, direct 30.30 ps) |
| f40 | scale_table | hdll | inv_1 | timing[0] A->Y cell_fall | 1.49 | caught | direct_worst inv_1/cell_fall | +50.56 % (bound 5 %) | A->Y (-) on-grid slew 988.0 ps, load 0.79 fF (table 76.07 ps, direct 50.52 ps) |
| f41 | scale_table | hd | nand2_1 | timing[0] A->Y fall_power | 2.63 | caught | direct_worst nand2_1/internal energy/cycle | -9124.51 % (bound 5 %; 2 instances past their bound) | internal_power A->Y on-grid slew 988.0 ps, load 166.64 fF (table 248.580/-642.297 fJ, direct 248.582/-244.219 fJ) |
| f42 | wrong_sense | hd | nand2_1 | timing[1] B->Y timing_sense | 1 | caught | direct_worst nand2_1/cell_rise | +268.18 % (bound 5 %; 4 instances past their bound) | B->Y (-) on-grid slew 1500.0 ps, load 0.50 fF (table 261.69 ps, direct 71.08 ps) |
| f43 | scale_entry | hd | inv_1 | timing[0] A->Y cell_rise[1,12] | 2.71 | caught | direct_worst inv_1/cell_rise | +171.00 % (bound 5 %) | A->Y (-) on-grid slew 15.2 ps, load 181.28 fF (table 3359.34 ps, direct 1239.61 ps) |
| f44 | netlist | hd | inv_1 | fet 0 X0 sky130_fd_pr__nfet_01v8 l | 2.44 | caught | direct_worst inv_1/fall_transition | +84.21 % (bound 5 %; 11 instances past their bound) | A->Y (-) on-grid slew 10.0 ps, load 0.50 fF (table 9.66 ps, direct 5.25 ps) |
| f45 | scale_table | hd | nand2_1 | timing[1] B->Y fall_transition | 2.89 | caught | direct_worst nand2_1/fall_transition | +190.09 % (bound 5 %) | B->Y (-) on-grid slew 988.0 ps, load 5.63 fF (table 486.98 ps, direct 167.87 ps) |
| f46 | scale_table | hd | nand2_1 | timing[1] B->Y cell_rise | 1.91 | caught | direct_worst nand2_1/cell_rise | +92.21 % (bound 5 %) | B->Y (-) on-grid slew 988.0 ps, load 24.03 fF (table 1179.50 ps, direct 613.64 ps) |
| f47 | scale_entry | hd | inv_1 | timing[0] A->Y fall_power[2,12] | 2.68 | caught | direct_worst inv_1/internal energy/cycle | -11765.89 % (bound 5 %; 2 instances past their bound) | internal_power A->Y on-grid slew 23.1 ps, load 181.28 fF (table 270.033/-713.505 fJ, direct 270.035/-266.233 fJ) |
| f48 | scale_entry | hd | nand2_1 | timing[0] A->Y cell_rise[1,0] | 1.98 | caught | direct_worst nand2_1/cell_rise | +97.95 % (bound 5 %) | A->Y (-) on-grid slew 15.2 ps, load 0.50 fF (table 42.67 ps, direct 21.56 ps) |
| f49 | scale_entry | hdll | inv_1 | timing[0] A->Y fall_transition[8,1] | 1.25 | caught | direct_worst inv_1/fall_transition | +25.45 % (bound 5 %) | A->Y (-) on-grid slew 282.3 ps, load 0.79 fF (table 55.50 ps, direct 44.24 ps) |
| f50 | netlist | hdll | inv_1 | fet 1 XMIP1 sky130_fd_pr__pfet_01v8_hvt l | 1.31 | caught | direct_worst inv_1/leakage_power | -86.58 % (bound 5 %; 11 instances past their bound) | when A (file 0.06137 pW, direct 0.4572 pW) |
