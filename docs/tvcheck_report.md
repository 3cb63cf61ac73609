# Held-out (slew, load, T, V)

## hdll inv_1, nand2_1, xor2_1 with internal power (session 6)

`obtra tvcheck --lib hdll --cells inv_1,nand2_1,xor2_1 --points 6` (lod, tt): the same 4x4 T x V
libraries and cubic Lagrange weights as below, on the adaptive fine grid; the energy per output
cycle (rise_power + fall_power) interpolated the same way. 30 min on 6 workers beside other runs,
232 ngspice runs, 37283 points (one on a finer step after a timestep abort, see the README).

| table | points | median | worst | worst at |
|---|---|---|---|---|
| cell_fall | 42 | 0.08 % | -0.5 % | sky130_fd_sc_hdll__nand2_1 A->Y when (B) slew 530.8 ps, load 1.69 fF, 67.5 C, 1.756 V |
| cell_rise | 42 | 0.13 % | -0.4 % | sky130_fd_sc_hdll__inv_1 A->Y (-) slew 101.0 ps, load 1.77 fF, 89.4 C, 1.781 V |
| fall_transition | 42 | 0.17 % | +0.9 % | sky130_fd_sc_hdll__xor2_1 A->X when (!B) slew 245.9 ps, load 0.64 fF, 96.5 C, 1.724 V |
| internal energy/cycle | 42 | 0.07 % | +0.3 % | sky130_fd_sc_hdll__xor2_1 B->X when (A) slew 535.5 ps, load 5.38 fF, 115.5 C, 1.876 V |
| rise_transition | 42 | 0.16 % | +0.7 % | sky130_fd_sc_hdll__nand2_1 A->Y when (B) slew 69.1 ps, load 0.98 fF, 101.9 C, 1.588 V |

## Every hd twin arc, adaptive fine grid (session 5)

`obtra tvcheck --lib hd --cells twins --points 6` (lod netlists, tt): 16 libraries at
V 1.5/1.65/1.8/1.95 x T -40/15/70/125 C, each on the adaptive fine grid (`docs/heldout_report.md`);
between libraries the table lookups are combined with cubic Lagrange weights in V and T, inside each
library bilinear (as STA does). 6 points per arc (108 per table kind), log-uniform in slew and load
and at least 5 % from every index of the reference library, T and V uniform and at least 2 C and
10 mV from every library's; where a table keeps the worst over side states, so does the direct
value. 97 min on 8 cores (a ring batch shared two of them); a first attempt stopped on a leakage
convergence failure (below) and its points were cached.

| table | points | median | worst | worst at |
|---|---|---|---|---|
| cell_fall | 108 | 0.10 % | -1.6 % | sky130_fd_sc_hd__inv_8 A->Y (-) slew 245.9 ps, load 0.76 fF, -30.4 C, 1.872 V |
| cell_rise | 108 | 0.10 % | -0.6 % | sky130_fd_sc_hd__inv_8 A->Y (-) slew 938.3 ps, load 18.58 fF, 103.3 C, 1.570 V |
| fall_transition | 108 | 0.11 % | +0.9 % | sky130_fd_sc_hd__a21oi_2 B1->Y (-) slew 12.6 ps, load 0.87 fF, 47.8 C, 1.751 V |
| rise_transition | 108 | 0.13 % | -0.9 % | sky130_fd_sc_hd__nand2_1 A->Y (-) slew 101.0 ps, load 1.89 fF, 89.4 C, 1.781 V |

| cell | arc | table | points | median | worst | worst at |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_rise | 6 | 0.12 % | -0.4 % | slew 101.0 ps, load 1.89 fF, 89.4 C, 1.781 V |
| sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_rise | 6 | 0.13 % | -0.6 % | slew 1181.8 ps, load 2.44 fF, 90.8 C, 1.601 V |
| sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_rise | 6 | 0.11 % | +0.2 % | slew 19.8 ps, load 89.53 fF, -16.3 C, 1.529 V |
| sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_rise | 6 | 0.19 % | -0.6 % | slew 938.3 ps, load 18.58 fF, 103.3 C, 1.570 V |
| sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_rise | 6 | 0.07 % | -0.1 % | slew 354.1 ps, load 3.27 fF, 86.3 C, 1.812 V |
| sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_rise | 6 | 0.12 % | +0.3 % | slew 339.4 ps, load 54.74 fF, -22.3 C, 1.914 V |
| sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_rise | 6 | 0.16 % | -0.3 % | slew 535.5 ps, load 7.44 fF, -15.4 C, 1.635 V |
| sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_rise | 6 | 0.08 % | -0.3 % | slew 1124.0 ps, load 2.35 fF, -16.6 C, 1.667 V |
| sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_rise | 6 | 0.08 % | +0.3 % | slew 17.9 ps, load 0.71 fF, -28.9 C, 1.872 V |
| sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_rise | 6 | 0.10 % | -0.2 % | slew 1365.4 ps, load 6.64 fF, -6.3 C, 1.510 V |
| sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_rise | 6 | 0.09 % | +0.3 % | slew 42.8 ps, load 36.56 fF, -15.3 C, 1.528 V |
| sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_rise | 6 | 0.03 % | -0.1 % | slew 107.7 ps, load 8.69 fF, 38.7 C, 1.683 V |
| sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_rise | 6 | 0.08 % | -0.2 % | slew 168.3 ps, load 1.60 fF, -17 C, 1.749 V |
| sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_rise | 6 | 0.14 % | -0.3 % | slew 920.4 ps, load 2.31 fF, 108.2 C, 1.818 V |
| sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_rise | 6 | 0.18 % | -0.3 % | slew 778.6 ps, load 14.10 fF, 97.1 C, 1.862 V |
| sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_rise | 6 | 0.12 % | +0.2 % | slew 156.5 ps, load 15.08 fF, 24.5 C, 1.539 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_rise | 6 | 0.05 % | +0.3 % | slew 116.2 ps, load 55.27 fF, -37.2 C, 1.858 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_rise | 6 | 0.09 % | -0.1 % | slew 60.5 ps, load 50.12 fF, 26.3 C, 1.708 V |
| sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_fall | 6 | 0.14 % | -0.4 % | slew 101.0 ps, load 1.89 fF, 89.4 C, 1.781 V |
| sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_fall | 6 | 0.09 % | -0.8 % | slew 1181.8 ps, load 2.44 fF, 90.8 C, 1.601 V |
| sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_fall | 6 | 0.06 % | -0.3 % | slew 1071.7 ps, load 48.47 fF, -34.8 C, 1.528 V |
| sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_fall | 6 | 0.57 % | -1.6 % | slew 245.9 ps, load 0.76 fF, -30.4 C, 1.872 V |
| sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_fall | 6 | 0.07 % | -0.5 % | slew 354.1 ps, load 3.27 fF, 86.3 C, 1.812 V |
| sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_fall | 6 | 0.32 % | -0.5 % | slew 587.2 ps, load 78.65 fF, 47.7 C, 1.577 V |
| sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_fall | 6 | 0.29 % | -0.5 % | slew 497.2 ps, load 70.25 fF, 97.2 C, 1.545 V |
| sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_fall | 6 | 0.15 % | -0.9 % | slew 752.5 ps, load 0.56 fF, 41.4 C, 1.869 V |
| sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_fall | 6 | 0.15 % | -0.3 % | slew 319.1 ps, load 6.78 fF, -13.3 C, 1.861 V |
| sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_fall | 6 | 0.34 % | -0.7 % | slew 1365.4 ps, load 6.64 fF, -6.3 C, 1.510 V |
| sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_fall | 6 | 0.07 % | +0.2 % | slew 42.8 ps, load 36.56 fF, -15.3 C, 1.528 V |
| sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_fall | 6 | 0.04 % | -0.2 % | slew 593.3 ps, load 1.22 fF, 53.1 C, 1.821 V |
| sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_fall | 6 | 0.11 % | +0.2 % | slew 13.4 ps, load 0.64 fF, 10.1 C, 1.910 V |
| sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_fall | 6 | 0.14 % | -0.3 % | slew 836.7 ps, load 6.70 fF, 18.6 C, 1.512 V |
| sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_fall | 6 | 0.18 % | -0.6 % | slew 1210.0 ps, load 0.61 fF, -32.7 C, 1.929 V |
| sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_fall | 6 | 0.06 % | -0.4 % | slew 321.2 ps, load 18.79 fF, 84.9 C, 1.822 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_fall | 6 | 0.07 % | -1.2 % | slew 1306.2 ps, load 1.05 fF, -3.1 C, 1.873 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_fall | 6 | 0.04 % | -0.2 % | slew 148.2 ps, load 1.05 fF, 61.8 C, 1.625 V |
| sky130_fd_sc_hd__nand2_1 | A->Y (-) | rise_transition | 6 | 0.28 % | -0.9 % | slew 101.0 ps, load 1.89 fF, 89.4 C, 1.781 V |
| sky130_fd_sc_hd__nand2_1 | B->Y (-) | rise_transition | 6 | 0.26 % | +0.7 % | slew 69.1 ps, load 1.02 fF, 101.9 C, 1.588 V |
| sky130_fd_sc_hd__inv_1 | A->Y (-) | rise_transition | 6 | 0.14 % | +0.6 % | slew 1071.7 ps, load 48.47 fF, -34.8 C, 1.528 V |
| sky130_fd_sc_hd__inv_8 | A->Y (-) | rise_transition | 6 | 0.29 % | -0.6 % | slew 89.9 ps, load 15.74 fF, -2.7 C, 1.940 V |
| sky130_fd_sc_hd__nor3_2 | A->Y (-) | rise_transition | 6 | 0.08 % | +0.2 % | slew 137.5 ps, load 3.48 fF, 79.6 C, 1.669 V |
| sky130_fd_sc_hd__nor3_2 | B->Y (-) | rise_transition | 6 | 0.18 % | +0.3 % | slew 339.4 ps, load 54.74 fF, -22.3 C, 1.914 V |
| sky130_fd_sc_hd__nor3_2 | C->Y (-) | rise_transition | 6 | 0.15 % | +0.8 % | slew 535.5 ps, load 7.44 fF, -15.4 C, 1.635 V |
| sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | rise_transition | 6 | 0.08 % | +0.2 % | slew 1124.0 ps, load 2.35 fF, -16.6 C, 1.667 V |
| sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | rise_transition | 6 | 0.16 % | +0.3 % | slew 319.1 ps, load 6.78 fF, -13.3 C, 1.861 V |
| sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | rise_transition | 6 | 0.11 % | -0.2 % | slew 561.2 ps, load 2.82 fF, 86.4 C, 1.877 V |
| sky130_fd_sc_hd__xor2_1 | A->X (+) | rise_transition | 6 | 0.09 % | +0.3 % | slew 42.8 ps, load 36.56 fF, -15.3 C, 1.528 V |
| sky130_fd_sc_hd__xor2_1 | A->X (-) | rise_transition | 6 | 0.06 % | +0.3 % | slew 454.6 ps, load 2.53 fF, -9.8 C, 1.920 V |
| sky130_fd_sc_hd__xor2_1 | B->X (+) | rise_transition | 6 | 0.11 % | -0.3 % | slew 168.3 ps, load 1.60 fF, -17 C, 1.749 V |
| sky130_fd_sc_hd__xor2_1 | B->X (-) | rise_transition | 6 | 0.12 % | +0.5 % | slew 836.7 ps, load 6.70 fF, 18.6 C, 1.512 V |
| sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | rise_transition | 6 | 0.15 % | +0.3 % | slew 167.1 ps, load 4.36 fF, 88.7 C, 1.905 V |
| sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | rise_transition | 6 | 0.13 % | +0.3 % | slew 223.5 ps, load 8.17 fF, 76.5 C, 1.911 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (-) | rise_transition | 6 | 0.11 % | +0.3 % | slew 116.2 ps, load 55.27 fF, -37.2 C, 1.858 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (+) | rise_transition | 6 | 0.07 % | -0.1 % | slew 60.5 ps, load 50.12 fF, 26.3 C, 1.708 V |
| sky130_fd_sc_hd__nand2_1 | A->Y (-) | fall_transition | 6 | 0.08 % | +0.3 % | slew 56.2 ps, load 0.95 fF, 28.4 C, 1.921 V |
| sky130_fd_sc_hd__nand2_1 | B->Y (-) | fall_transition | 6 | 0.18 % | +0.4 % | slew 174.9 ps, load 7.27 fF, 4.5 C, 1.557 V |
| sky130_fd_sc_hd__inv_1 | A->Y (-) | fall_transition | 6 | 0.08 % | +0.3 % | slew 261.7 ps, load 14.34 fF, 72 C, 1.534 V |
| sky130_fd_sc_hd__inv_8 | A->Y (-) | fall_transition | 6 | 0.17 % | -0.4 % | slew 938.3 ps, load 18.58 fF, 103.3 C, 1.570 V |
| sky130_fd_sc_hd__nor3_2 | A->Y (-) | fall_transition | 6 | 0.17 % | +0.3 % | slew 59.0 ps, load 20.53 fF, -7.5 C, 1.631 V |
| sky130_fd_sc_hd__nor3_2 | B->Y (-) | fall_transition | 6 | 0.23 % | +0.6 % | slew 587.2 ps, load 78.65 fF, 47.7 C, 1.577 V |
| sky130_fd_sc_hd__nor3_2 | C->Y (-) | fall_transition | 6 | 0.17 % | +0.8 % | slew 497.2 ps, load 70.25 fF, 97.2 C, 1.545 V |
| sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | fall_transition | 6 | 0.08 % | -0.2 % | slew 613.8 ps, load 26.64 fF, 6.6 C, 1.662 V |
| sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | fall_transition | 6 | 0.17 % | +0.4 % | slew 362.6 ps, load 43.37 fF, 45.5 C, 1.684 V |
| sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | fall_transition | 6 | 0.28 % | +0.9 % | slew 12.6 ps, load 0.87 fF, 47.8 C, 1.751 V |
| sky130_fd_sc_hd__xor2_1 | A->X (+) | fall_transition | 6 | 0.07 % | -0.1 % | slew 11.0 ps, load 1.28 fF, 30.4 C, 1.761 V |
| sky130_fd_sc_hd__xor2_1 | A->X (-) | fall_transition | 6 | 0.05 % | +0.1 % | slew 62.0 ps, load 2.47 fF, 97.9 C, 1.779 V |
| sky130_fd_sc_hd__xor2_1 | B->X (+) | fall_transition | 6 | 0.08 % | +0.8 % | slew 168.3 ps, load 1.60 fF, -17 C, 1.749 V |
| sky130_fd_sc_hd__xor2_1 | B->X (-) | fall_transition | 6 | 0.13 % | -0.2 % | slew 920.4 ps, load 2.31 fF, 108.2 C, 1.818 V |
| sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | fall_transition | 6 | 0.12 % | +0.3 % | slew 26.5 ps, load 0.56 fF, 41.7 C, 1.912 V |
| sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | fall_transition | 6 | 0.30 % | +0.4 % | slew 156.5 ps, load 15.08 fF, 24.5 C, 1.539 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (-) | fall_transition | 6 | 0.06 % | +0.2 % | slew 158.3 ps, load 15.68 fF, 109.6 C, 1.868 V |
| sky130_fd_sc_hd__mux2i_1 | S->Y (+) | fall_transition | 6 | 0.06 % | +0.1 % | slew 74.9 ps, load 1.84 fF, 89.2 C, 1.936 V |

The one stop on the way: hd mux2i_1's leakage operating point at 15 C, 1.5 V found no solution
with abstol 1e-20 (dynamic and true gmin stepping, source stepping and the transient op all
failed on an internal node). The run stopped with the deck named, as it should. `dc_leak.sp` now
uses abstol 1e-18; with it all eight states of that deck converge, and where 1e-20 had converged
the two agree to 1e-5.

## hd inv_1, 13x13 fine grid (session 4)

The same 12 points per table, libraries on the fine grid (shipped indices + geometric midpoints,
13x13; `obtra tvcheck --lib hd --cells inv_1`), 3 min 7 s on 6 workers, cold:

| arc | table | points | median | worst | worst at |
|---|---|---|---|---|---|
| A->Y (-) | cell_rise | 12 | 0.09 % | -0.8 % | slew 823.3 ps, load 7.32 fF, 121.3 C, 1.603 V |
| A->Y (-) | rise_transition | 12 | 0.15 % | +0.7 % | slew 174.9 ps, load 7.56 fF, 10 C, 1.878 V |
| A->Y (-) | cell_fall | 12 | 0.12 % | -0.7 % | slew 236.5 ps, load 4.86 fF, -19.7 C, 1.857 V |
| A->Y (-) | fall_transition | 12 | 0.29 % | +0.7 % | slew 17.3 ps, load 1.03 fF, 109.5 C, 1.549 V |

## hd inv_1, shipped grid (`--grid shipped`)


From `obtra tvcheck --lib hd --cells inv_1`: libraries at V 1.5/1.65/1.8/1.95 x T -40/15/70/125 C;
between them the delay is interpolated with cubic Lagrange weights in V and T, inside each library
bilinearly (as STA does); 12 random held-out points per table (seed fixed), none within 2 C or
10 mV of a library, none on a table index. 5 min 23 s on 3 workers, cold.

| arc | table | points | median | worst | worst at |
|---|---|---|---|---|---|
| A->Y (-) | cell_rise | 12 | 0.91 % | -2.6 % | slew 488.7 ps, load 5.15 fF, 89.7 C, 1.561 V |
| A->Y (-) | rise_transition | 12 | 1.18 % | -2.2 % | slew 1087.0 ps, load 2.45 fF, -19.3 C, 1.868 V |
| A->Y (-) | cell_fall | 12 | 1.20 % | -6.2 % | slew 1087.0 ps, load 2.45 fF, -19.3 C, 1.868 V |
| A->Y (-) | fall_transition | 12 | 1.80 % | +2.7 % | slew 30.7 ps, load 2.62 fF, 53.1 C, 1.629 V |

## The -6.2 % point: the shipped grid, not the T/V interpolation

Measured at that (slew, load) with direct runs at all 16 (T, V) library points:

- Lagrange interpolation in T and V of the *direct* values: 60.97 ps against 61.04 ps direct at
  (-19.3 C, 1.868 V), -0.12 %. The T/V scheme is not the error.
- Each library's bilinear lookup at (1087 ps, 2.45 fF) against a direct run at the library's own T
  and V: -2.4 % (1.5 V, -40 C) to -8.8 % (1.95 V, -40 C); the error grows with supply.
- Along slew at 2.45 fF, 1.95 V, -40 C, the direct cell_fall falls from 48.7 ps (600 ps) to 23.6 ps
  (1425 ps) and bends down (concave); the shipped slew index steps from 650.7 ps to 1500 ps, and the
  chord between the exact direct values at those two indices lies 7.9 % below the curve at 1125 ps.
  The fitted table cannot lift that chord without moving other entries by as much.

So this table needs a slew index between 650.7 and 1500 ps to meet 5 % at high supply and small
load. The fine grid adds one (1006 ps) and keeps every shipped index, so the comparison with the
kit's tables is unchanged; with it the same point is within 0.8 % (above).
