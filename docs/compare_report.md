# Obtra against the shipped Liberty tables (combined models)

Every table entry of every arc; relative error (ours - shipped) / shipped. Per library, netlist variant and arc type:

| lib | netlist | table | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| hd | extracted | cell_fall | 1764 | 6.0 % | +5.2 % | +1128.3 % | tt_025C_1v80, B1->Y (-), slew 1500.0 ps, load 3.18 fF |
| hd | extracted | cell_rise | 1764 | 5.5 % | +3.9 % | +20.8 % | tt_025C_1v80, A->X (+), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | fall_transition | 1764 | 4.5 % | +3.6 % | +45.6 % | tt_025C_1v80, A0->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | rise_transition | 1764 | 6.2 % | +5.5 % | +48.2 % | tt_100C_1v80, A1->Y (-), slew 122.5 ps, load 0.50 fF |
| hd | lod | cell_fall | 1764 | 8.8 % | -7.5 % | +9848.9 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | cell_rise | 1764 | 9.3 % | -8.9 % | -42.1 % | tt_025C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | lod | fall_transition | 1764 | 8.7 % | -7.4 % | -42.3 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | lod | rise_transition | 1764 | 8.5 % | -6.9 % | -45.2 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | cell_fall | 1764 | 10.2 % | -9.8 % | +14893.5 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | plain | cell_rise | 1764 | 10.3 % | -6.8 % | -54.4 % | tt_025C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | plain | fall_transition | 1764 | 9.4 % | -8.8 % | -44.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | rise_transition | 1764 | 8.9 % | -6.2 % | -45.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | extracted | cell_fall | 1078 | 6.7 % | +6.2 % | -245.7 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | extracted | cell_rise | 1078 | 6.0 % | +5.6 % | +17.8 % | tt_025C_1v80, B->X when (!A), slew 1500.0 ps, load 0.50 fF |
| hdll | extracted | fall_transition | 1078 | 3.1 % | +1.9 % | +17.2 % | tt_025C_1v80, A->Y when (B), slew 10.0 ps, load 0.50 fF |
| hdll | extracted | rise_transition | 1078 | 6.1 % | +4.7 % | +14.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | cell_fall | 1078 | 8.5 % | -7.3 % | -147.2 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hdll | lod | cell_rise | 1078 | 8.6 % | -8.4 % | -39.6 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | fall_transition | 1078 | 10.7 % | -10.4 % | -51.9 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | rise_transition | 1078 | 10.7 % | -10.5 % | -49.2 % | tt_025C_1v80, A->Y (-), slew 23.1 ps, load 0.50 fF |
| hdll | plain | cell_fall | 1078 | 8.8 % | -1.7 % | -385.3 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | plain | cell_rise | 1078 | 18.6 % | -18.6 % | -45.3 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | fall_transition | 1078 | 10.3 % | -8.6 % | -49.8 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | rise_transition | 1078 | 18.0 % | -18.0 % | -53.9 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |


Largest per-cell medians (every arc of a cell, per arc type): plain: hdll inv_8 cell_rise 24.1 %
(within 25 %); lod: hdll inv_8 rise_transition 15.7 %; extracted: hd inv_1 rise_transition 12.4 %.
Every row is in `out/compare/compare.md` after `obtra compare --netlists plain,lod,extracted`
(cold for the new hdll layouts and grids: 6 min 22 s on 8 cores). Each corner is compared with our
library written on that corner's own grid: hd tt_100C_1v80's loads differ from tt_025C_1v80's by
about 1 %, and before session 4 the entries were paired by position (hd plain cell_fall read
10.9 % then, 10.2 % now).

- hdll `lod` now takes every finger's stress terms from the layout (GDS), as hd does from its
  `.mag`: cell_rise 18.6 -> 8.6 %, rise_transition 18.0 -> 10.7 % against the CDL's uniform terms
  (`plain`).
- `extracted` (layout with parasitic C) is the closest variant in both libraries: hd 4.5-6.2 %,
  hdll 3.1-6.7 %.
