# Held-out (slew, load): every twin-cell arc, shipped, 13x13 and adaptive grids

From `obtra heldout --lib hd|hdll --points 10 [--grid shipped]` at tt 25 C 1.8 V, lod netlists:
10 points per arc drawn log-uniform over each table's span and at least 5 % from every index
(seed 7); our Liberty looked up bilinearly, as STA does, against direct ngspice runs (worst over
side states where the table keeps the worst). 18 arcs in hd, 22 in hdll.

- **shipped**: the kit's 7x7 indices per cell (each table fitted to its 49 nodes and 36 cell
  centres, `src/fit/table_fit.cc`).
- **fine** (the default of `obtra liberty` since this report): the same indices plus the geometric
  midpoint of every interval, 13x13 (`del_1_13_13`), fitted the same way (169 nodes, 144 centres).
  Every shipped index is a node, so comparisons with the kit's tables read our values there.

| lib | grid | table | points | median | worst | worst at (table, direct) |
|---|---|---|---|---|---|---|
| hd | shipped | cell_rise | 180 | 0.11 % | -1.9 % | nand2_1 B->Y, 1097 ps, 6.78 fF (377.7, 385.1 ps) |
| hd | shipped | cell_fall | 180 | 0.29 % | +20.1 % | inv_8, 806 ps, 3.88 fF (-7.25, -6.04 ps) |
| hd | shipped | rise_transition | 180 | 0.16 % | +3.0 % | inv_1, 87.7 ps, 5.90 fF (64.3, 62.4 ps) |
| hd | shipped | fall_transition | 180 | 0.48 % | +2.9 % | a21oi_2 A1->Y, 33.8 ps, 0.91 fF (17.9, 17.4 ps) |
| hd | fine | cell_rise | 180 | 0.02 % | -0.6 % | inv_8, 515 ps, 66.7 fF (277.2, 279.0 ps) |
| hd | fine | cell_fall | 180 | 0.12 % | -6.8 % | inv_8, 548 ps, 2.25 fF (2.23, 2.39 ps) |
| hd | fine | rise_transition | 180 | 0.04 % | -0.7 % | inv_8, 515 ps, 66.7 fF (169.5, 170.7 ps) |
| hd | fine | fall_transition | 180 | 0.12 % | +1.5 % | inv_1, 12.2 ps, 0.88 fF (6.55, 6.45 ps) |
| hdll | fine | cell_rise | 220 | 0.02 % | -0.6 % | inv_8, 515 ps, 52.4 fF (240.7, 242.1 ps) |
| hdll | fine | cell_fall | 220 | 0.13 % | -9.7 % | inv_8, 806 ps, 3.50 fF (1.77, 1.96 ps) |
| hdll | fine | rise_transition | 220 | 0.01 % | -1.1 % | mux2i_1 A1->Y, 322 ps, 0.66 fF (141.5, 143.1 ps) |
| hdll | fine | fall_transition | 220 | 0.13 % | +0.9 % | inv_8, 513 ps, 500 fF (385.2, 381.8 ps) |
| hd | adaptive | cell_rise | 180 | 0.02 % | -0.6 % | nand2_1 A->Y, 1345 ps, 7.05 fF (405.5, 407.8 ps) |
| hd | adaptive | cell_fall | 180 | 0.08 % | -1.1 % | inv_8, 403 ps, 0.69 fF (3.85, 3.89 ps) |
| hd | adaptive | rise_transition | 180 | 0.02 % | -1.2 % | nor3_2 C->Y, 158.5 ps, 0.73 fF (70.65, 71.52 ps) |
| hd | adaptive | fall_transition | 180 | 0.11 % | -0.9 % | inv_8, 32.2 ps, 1.91 fF (7.31, 7.38 ps) |
| hdll | adaptive | cell_rise | 220 | 0.02 % | -0.5 % | nand2_1 A->Y when (B), 1345 ps, 5.95 fF (385.2, 387.2 ps) |
| hdll | adaptive | cell_fall | 220 | 0.10 % | -1.0 % | nor3_2 B->Y when (!A&!C), 1243 ps, 3.27 fF (80.81, 81.61 ps) |
| hdll | adaptive | rise_transition | 220 | 0.02 % | -2.0 % | nor3_2 C->Y when (!A&!B), 323 ps, 1.39 fF (129.8, 132.5 ps) |
| hdll | adaptive | fall_transition | 220 | 0.09 % | +1.4 % | nor3_2 B->Y when (!A&!C), 29.4 ps, 0.53 fF (12.88, 12.71 ps) |

"fine" here is the 13x13 grid of session 4; "adaptive" is what `--grid fine` writes since
session 5: the 13x13 grid, then (twice at most) every grid cell whose centre the fitted table
misses by more than 2 % (floor 0.05 ps) split again along its curved axis. The held-out points
are drawn off each table's own indices, so they differ between the grids.

Splits at tt 25 C 1.8 V (from the run's progress lines):

| lib | arc | first pass | second pass | final grid |
|---|---|---|---|---|
| hd | inv_1 A->Y | cell_fall 1 cell | - | 14x13 |
| hd | inv_8 A->Y | cell_fall 9 cells | cell_fall 8 cells | 22x22 |
| hd | nor3_2 B->Y | cell_fall 3 cells | - | 14x13 |
| hd | nor3_2 C->Y | cell_fall 6 cells | cell_fall 5 cells | 18x15 |
| hd | a21oi_2 B1->Y | cell_fall 6 cells | cell_fall 3 cells | 18x16 |
| hdll | inv_1 A->Y | cell_fall 1 cell | - | 14x13 |
| hdll | inv_8 A->Y | cell_fall 7, rise/fall_transition 2 each | cell_fall 5 cells | 22x18 |
| hdll | nor3_2 C->Y when (!A&!B) | cell_fall 3 cells | cell_fall 1 cell | 15x13 |
| hdll | a21oi_2 B1->Y (three `when`s) | cell_fall 6 cells each | cell_fall 2-4 cells | 17x14 to 18x16 |

Every other arc keeps 13x13. A 1 % criterion was tried first: 15 of 18 hd arcs split, inv_8 grew
to 35x33 and the hd library took 2.4x the points of 13x13 for a held-out worst of 0.8 %; 2 %
costs about 2000 extra points in hd (+30 %; the run simulated 2292 with the held-out points) for 1.2 %.

## Reading it

- On the shipped grid the misses beyond 3 % other than inv_8 are all cell_fall at a slow input
  and a small load: nor3_2 C->Y -6.7 % (1136 ps, 3.00 fF: 28.7 against 30.8 ps), nand2_1 A->Y
  -4.1 % (1054 ps, 2.30 fF), xor2_1 B->X -3.2 % (950 ps, 1.64 fF). The delay is concave along
  slew there and the shipped slew index steps from 650.7 to 1500 ps; the same chord gave the
  -6.2 % of `docs/tvcheck_report.md`.
- On the 13x13 grid every table of every cell is within 1.5 % except one: inv_8 cell_fall where
  the delay itself is about 2 ps (a slow input reaches 50 % after an 8-finger pull-down has already
  pulled the output half-way). The miss there is 0.16 ps (hd) and 0.19 ps (hdll). It is reported
  as measured; the bound is not changed. Second worst cell_fall: hdll a21oi_2 -2.7 %, hd nor3_2 -1.4 %.
  The adaptive grid splits exactly there (table above) and every table is within 2.0 %.
- With T and V interpolated as well (`obtra tvcheck`, hd inv_1, 16 libraries, cubic Lagrange in
  T and V), the fine grid takes the worst from -6.2 % to -0.8 % (`docs/tvcheck_report.md`).
- Cost: 313 points per arc and side state against 85, so 3.7x the ngspice time of a library;
  `--grid shipped` stays for runs that only compare with the kit's tables (`obtra compare` uses it).
