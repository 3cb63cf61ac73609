# Held-out (slew, load, T, V) for hd inv_1 (lod netlist)

## Fine grid (the default since session 4)

The same 12 points per table, libraries on the fine grid (shipped indices + geometric midpoints,
13x13; `obtra tvcheck --lib hd --cell inv_1`), 3 min 7 s on 6 workers, cold:

| arc | table | points | median | worst | worst at |
|---|---|---|---|---|---|
| A->Y (-) | cell_rise | 12 | 0.09 % | -0.8 % | slew 823.3 ps, load 7.32 fF, 121.3 C, 1.603 V |
| A->Y (-) | rise_transition | 12 | 0.15 % | +0.7 % | slew 174.9 ps, load 7.56 fF, 10 C, 1.878 V |
| A->Y (-) | cell_fall | 12 | 0.12 % | -0.7 % | slew 236.5 ps, load 4.86 fF, -19.7 C, 1.857 V |
| A->Y (-) | fall_transition | 12 | 0.29 % | +0.7 % | slew 17.3 ps, load 1.03 fF, 109.5 C, 1.549 V |

## Shipped grid (`--grid shipped`)


From `obtra tvcheck --lib hd --cell inv_1`: libraries at V 1.5/1.65/1.8/1.95 x T -40/15/70/125 C;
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
