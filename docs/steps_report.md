# Step study: the NLDM and leakage values at half the maximum step and at a tenth of reltol

Runs: `obtra -j 5 --gate-results <set>.tsv steps --lib hd --cells twins` and `... --lib hdll --cells twins` (default fine adaptive grid, lod, tt 25 C 1.8 V), a binary built from the tree at d11e28e (the NLDM and leakage decks of this commit's HEAD are the same), on this machine (8 cores shared with other runs; the times below are not a benchmark: see bench/steps.sh). Each set: the characterisation (cache hits where it ran before), then every index point and cell centre of every arc's final grid and every side state three times (the chosen settings, half each point's maximum step, a tenth of reltol), and each leakage state at the chosen reltol and a tenth of it. Change (other - chosen): delay and transition relative to the larger of the time and 5 ps; each edge's internal energy as a share of the energy per output cycle; input charge and leakage relative. Gate `step_converged`: worst within 1 %. Every instance passed (exit 0).

| cells | run | kind | n | median | worst | worst at |
|---|---|---|---|---|---|---|
| hd twins | half step | delay | 17038 | 0.001 % | -0.833 % | inv_8 A->Y (-) (no side input), slew 1500.0 ps, load 14.12 fF: cell_fall |
| hd twins | half step | transition | 17038 | 0.007 % | -0.131 % | nand2_1 B->Y (-) (A=1), slew 428.6 ps, load 2.14 fF: fall_transition |
| hd twins | half step | internal energy | 17038 | 0.001 % | -0.100 % | mux2i_1 A1->Y (-) (A0=0 S=1), slew 1244.0 ps, load 57.12 fF: rise_power |
| hd twins | half step | pin charge | 17038 | 0.000 % | -0.101 % | nand2_1 A->Y (-) (B=1), slew 539.7 ps, load 82.99 fF: input charge, rising input |
| hd twins | reltol / 10 | delay | 17038 | 0.003 % | +0.912 % | inv_8 A->Y (-) (no side input), slew 1425.7 ps, load 13.08 fF: cell_fall |
| hd twins | reltol / 10 | transition | 17038 | 0.027 % | -0.177 % | nand2_1 B->Y (-) (A=1), slew 819.4 ps, load 11.97 fF: fall_transition |
| hd twins | reltol / 10 | internal energy | 17038 | 0.003 % | -0.080 % | mux2i_1 A1->Y (-) (A0=0 S=1), slew 1244.0 ps, load 57.12 fF: rise_power |
| hd twins | reltol / 10 | pin charge | 17038 | 0.000 % | +0.076 % | xor2_1 B->X (+) (A=0), slew 428.6 ps, load 76.91 fF: input charge, rising input |
| hd twins | reltol / 10 | leakage | 36 | 0.000 % | -0.033 % | nand2_1 when !A&!B |
| hdll twins | half step | delay | 15988 | 0.001 % | +0.607 % | inv_8 A->Y (-) (no side input), slew 1500.0 ps, load 10.30 fF: cell_fall |
| hdll twins | half step | transition | 15988 | 0.006 % | -0.122 % | mux2i_1 A1->Y when (A0&S) (A0=1 S=1), slew 1244.0 ps, load 0.89 fF: rise_transition |
| hdll twins | half step | internal energy | 15988 | 0.001 % | -0.098 % | mux2i_1 A0->Y when (!A1&!S) (A1=0 S=0), slew 1500.0 ps, load 45.33 fF: rise_power |
| hdll twins | half step | pin charge | 15988 | 0.000 % | +0.126 % | inv_8 A->Y (-) (no side input), slew 890.1 ps, load 711.37 fF: input charge, rising input |
| hdll twins | reltol / 10 | delay | 15988 | 0.002 % | +0.587 % | a21oi_2 B1->Y when (!A1&!A2) (A1=0 A2=0), slew 1425.7 ps, load 2.02 fF: cell_fall |
| hdll twins | reltol / 10 | transition | 15988 | 0.025 % | -0.166 % | nand2_1 B->Y when (A) (A=1), slew 355.5 ps, load 1.01 fF: rise_transition |
| hdll twins | reltol / 10 | internal energy | 15988 | 0.002 % | -0.097 % | mux2i_1 A0->Y when (!A1&!S) (A1=0 S=0), slew 1500.0 ps, load 45.33 fF: rise_power |
| hdll twins | reltol / 10 | pin charge | 15988 | 0.000 % | +0.104 % | nand2_1 A->Y when (B) (B=1), slew 988.0 ps, load 114.68 fF: input charge, rising input |
| hdll twins | reltol / 10 | leakage | 36 | 0.000 % | +0.020 % | a21oi_2 when !A1&!A2&!B1 |

hd twins: 29755 points simulated in 1410 s wall on 5 workers, 2 of them on the finer-step second attempt after a timestep abort; hdll twins: 27175 points in 1500 s, 2 likewise (0.112 and 0.123 CPU-s per NLDM point, on a machine loaded by other runs).

## The four multi-finger cells (hd, shipped grid)

Runs (binary of 228d7dd plus `--runs`, -j 4): `obtra steps --lib hd --cells o21ai_4,a31oi_4,nand3b_4,xnor3_4 --grid shipped` stopped in its tenth-of-reltol run: hd a31oi_4 A2->Y point p5 ended with 'Timestep too small' at 4.717 ns on vin#branch (a 4e-24 s step at the input ramp's corner), its finer-step attempt too (3 A2->Y and 2 B1->Y points of a31oi_4 took that attempt). From the same cache: `--runs step_half` on the four cells, and `--runs reltol_tenth` on o21ai_4, nand3b_4 and xnor3_4. a31oi_4 at a tenth of reltol is listed in tests/not_yet_met.tsv (no value).

| cells | run | kind | n | median | worst | worst at |
|---|---|---|---|---|---|---|
| hd o21ai_4, a31oi_4, nand3b_4, xnor3_4 | half step | delay | 5100 | 0.001 % | -0.518 % | o21ai_4 B1->Y (-) (A1=0 A2=1), slew 1500.0 ps, load 3.83 fF: cell_fall |
| hd o21ai_4, a31oi_4, nand3b_4, xnor3_4 | half step | transition | 5100 | 0.006 % | +0.106 % | nand3b_4 C->Y (-) (A_N=0 B=1), slew 650.7 ps, load 4.93 fF: rise_transition |
| hd o21ai_4, a31oi_4, nand3b_4, xnor3_4 | half step | internal energy | 5100 | 0.001 % | +0.096 % | xnor3_4 A->X (-) (B=1 C=1), slew 87.8 ps, load 1.05 fF: fall_power |
| hd o21ai_4, a31oi_4, nand3b_4, xnor3_4 | half step | pin charge | 5100 | 0.000 % | +0.017 % | xnor3_4 A->X (+) (B=1 C=0), slew 1500.0 ps, load 554.82 fF: input charge, rising input |
| hd o21ai_4, nand3b_4, xnor3_4 | reltol / 10 | delay | 3400 | 0.002 % | +0.334 % | o21ai_4 B1->Y (-) (A1=1 A2=1), slew 1500.0 ps, load 3.83 fF: cell_fall |
| hd o21ai_4, nand3b_4, xnor3_4 | reltol / 10 | transition | 3400 | 0.028 % | -0.139 % | o21ai_4 B1->Y (-) (A1=0 A2=1), slew 53.1 ps, load 0.50 fF: fall_transition |
| hd o21ai_4, nand3b_4, xnor3_4 | reltol / 10 | internal energy | 3400 | 0.001 % | -0.080 % | xnor3_4 A->X (-) (B=0 C=0), slew 53.1 ps, load 0.50 fF: fall_power |
| hd o21ai_4, nand3b_4, xnor3_4 | reltol / 10 | pin charge | 3400 | 0.000 % | -0.014 % | xnor3_4 C->X (+) (A=1 B=0), slew 282.3 ps, load 554.82 fF: input charge, rising input |
| hd o21ai_4, nand3b_4, xnor3_4 | reltol / 10 | leakage | 24 | 0.000 % | +0.007 % | nand3b_4 when A_N&!B&!C |
