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

hd twins: 29755 points simulated in 1410 s wall on 5 workers, 2 of them on the finer-step second attempt after a timestep abort; hdll twins: 27175 points in 1500 s, 2 likewise (0.112 and 0.123 CPU-s per NLDM point, on a machine loaded by other runs). The four multi-finger cells: see below.
