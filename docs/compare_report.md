# Obtra against the shipped Liberty tables (combined models)

Every table entry of every arc at the shipped tt corners (hd tt_025C_1v80 and tt_100C_1v80, hdll tt_025C_1v80), each on that corner's own grid; relative error (ours - shipped) / shipped. `internal energy/cycle` is rise_power + fall_power of each internal_power group (`docs/power_report.md`). Per library, netlist variant and arc type:

| lib | netlist | table | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| hd | extracted | cell_fall | 1764 | 6.0 % | +5.2 % | +1128.3 % | tt_025C_1v80, B1->Y (-), slew 1500.0 ps, load 3.18 fF |
| hd | extracted | cell_rise | 1764 | 5.5 % | +3.9 % | +20.8 % | tt_025C_1v80, A->X (+), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | fall_transition | 1764 | 4.5 % | +3.6 % | +45.6 % | tt_025C_1v80, A0->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | internal energy/cycle | 1470 | 11.0 % | +9.9 % | +210.2 % | tt_025C_1v80, A->Y, slew 1500.0 ps, load 181.28 fF |
| hd | extracted | rise_transition | 1764 | 6.2 % | +5.5 % | +48.2 % | tt_100C_1v80, A1->Y (-), slew 122.5 ps, load 0.50 fF |
| hd | junction | cell_fall | 1764 | 6.0 % | -1.5 % | +6009.2 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | junction | cell_rise | 1764 | 5.1 % | -3.0 % | -28.5 % | tt_100C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | junction | fall_transition | 1764 | 5.0 % | -2.7 % | +34.7 % | tt_025C_1v80, A0->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | junction | internal energy/cycle | 1470 | 11.0 % | -6.9 % | +177.8 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | junction | rise_transition | 1764 | 5.2 % | -1.1 % | +29.9 % | tt_100C_1v80, A1->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | cell_fall | 1764 | 8.8 % | -7.5 % | +9848.9 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | cell_rise | 1764 | 9.3 % | -8.9 % | -42.1 % | tt_025C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | lod | fall_transition | 1764 | 8.7 % | -7.4 % | -42.3 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | lod | internal energy/cycle | 1470 | 26.1 % | -24.3 % | +153.5 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | lod | rise_transition | 1764 | 8.5 % | -6.9 % | -45.2 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | cell_fall | 1764 | 10.2 % | -9.8 % | +14893.5 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | plain | cell_rise | 1764 | 10.3 % | -6.8 % | -54.4 % | tt_025C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | plain | fall_transition | 1764 | 9.4 % | -8.8 % | -44.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | internal energy/cycle | 1470 | 26.5 % | -24.7 % | +151.3 % | tt_100C_1v80, S->Y, slew 1500.0 ps, load 0.50 fF |
| hd | plain | rise_transition | 1764 | 8.9 % | -6.2 % | -45.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | extracted | cell_fall | 1078 | 6.7 % | +6.2 % | -245.7 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | extracted | cell_rise | 1078 | 6.0 % | +5.6 % | +17.8 % | tt_025C_1v80, B->X when (!A), slew 1500.0 ps, load 0.50 fF |
| hdll | extracted | fall_transition | 1078 | 3.1 % | +1.9 % | +17.2 % | tt_025C_1v80, A->Y when (B), slew 10.0 ps, load 0.50 fF |
| hdll | extracted | internal energy/cycle | 1078 | 18.3 % | +18.3 % | +233.8 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | extracted | rise_transition | 1078 | 6.1 % | +4.7 % | +14.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | junction | cell_fall | 1078 | 4.9 % | -0.8 % | -82.2 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | junction | cell_rise | 1078 | 4.5 % | -1.8 % | -28.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | junction | fall_transition | 1078 | 5.4 % | -4.4 % | -35.6 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | junction | internal energy/cycle | 1078 | 15.0 % | -4.1 % | +155.9 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | junction | rise_transition | 1078 | 5.1 % | -3.4 % | -33.0 % | tt_025C_1v80, A->Y (-), slew 23.1 ps, load 0.50 fF |
| hdll | lod | cell_fall | 1078 | 8.5 % | -7.3 % | -147.2 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hdll | lod | cell_rise | 1078 | 8.6 % | -8.4 % | -39.6 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | fall_transition | 1078 | 10.7 % | -10.4 % | -51.9 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | internal energy/cycle | 1078 | 28.8 % | -24.3 % | +101.8 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | lod | rise_transition | 1078 | 10.7 % | -10.5 % | -49.2 % | tt_025C_1v80, A->Y (-), slew 23.1 ps, load 0.50 fF |
| hdll | plain | cell_fall | 1078 | 8.8 % | -1.7 % | -385.3 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | plain | cell_rise | 1078 | 18.6 % | -18.6 % | -45.3 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | fall_transition | 1078 | 10.3 % | -8.6 % | -49.8 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | internal energy/cycle | 1078 | 26.3 % | -21.3 % | +102.9 % | tt_025C_1v80, A->Y when (B), slew 122.5 ps, load 114.68 fF |
| hdll | plain | rise_transition | 1078 | 18.0 % | -18.0 % | -53.9 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |


From `obtra compare --process tt --netlists plain,lod,junction,extracted` (session 6: 34 min on 6
workers beside other runs, cold; histograms of every entry in `docs/compare_histograms.png`). The
plain, lod and extracted timing rows are the same to the digit as session 5's, before the power
measures joined the decks.

- **junction** (lod plus each finger's drain/source area and perimeter from the layout, no wiring
  capacitance) is the closest to the kit's tables: timing medians 5.0-6.0 % in hd and 4.5-5.4 % in
  hdll, against 8.5-9.3 / 8.5-10.7 % for lod; the signed medians (-1 to -4 %) show that most of
  lod's -7 to -10 % bias was the missing junction capacitance. Extracted cells add Magic's wiring
  capacitance on top and come out 2-6 % slow (+1.9 to +6.2 % signed).
- **Energy per cycle**: plain and lod miss the drains' own switched capacitance (-21 to -25 %
  signed, medians 26-29 %); junction brings the medians to 11.0 % (hd) and 15.0 % (hdll), extracted
  to 11.0 / 18.3 % with the sign turned (+10 / +18 %). Worst entries sit at 1.5 ns and the largest
  loads, where the cycle energy (a few fJ) is the difference of two edges of +-C*V^2/2 (0.3 pJ).
- Largest per-cell medians (every arc of a cell, per arc type): timing: plain hdll inv_8 cell_rise
  24.1 % (within 25 %), lod hdll inv_8 rise_transition 15.7 %, junction hd inv_8 cell_rise 12.0 %
  (tt_100C), extracted hd inv_1 rise_transition 12.5 %; energy per cycle: plain hd inv_1 44.5 %,
  lod hdll inv_1 44.1 %, junction hdll inv_8 24.4 %, extracted hd xor2_1 38.3 %.
- Each corner is compared with our library written on that corner's own grid: hd tt_100C_1v80's
  loads differ from tt_025C_1v80's by about 1 %, and before session 4 the entries were paired by
  position (hd plain cell_fall read 10.9 % then, 10.2 % now).
