# hd inv_1 and inv_8: netlist variants and model sets against the shipped tt corners

From `obtra compare --libs hd --cells inv_1,inv_8 --netlists plain,lod,extracted --models combined|ngspice`:
every entry of both tt corners (tt_025C_1v80, tt_100C_1v80). `lod` and `extracted` give each finger its
own sa/sb from the layout (README, netlist variants). Issue bound for the Magic-extracted inverters: median 10 %.

## combined models: median |error| per cell, netlist and table (both corners)

| cell | netlist | all tables | cell_rise | rise_transition | cell_fall | fall_transition | worst (table, where) |
|---|---|---|---|---|---|---|---|
| inv_1 | extracted | 6.5 % | 9.2 % | 9.5 % | 2.7 % | 2.2 % | +34.0 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_1 | lod | 6.3 % | 7.2 % | 8.5 % | 3.9 % | 4.9 % | -87.1 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_1 | plain | 13.0 % | 18.7 % | 15.5 % | 10.8 % | 9.1 % | -275.5 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_8 | extracted | 6.2 % | 6.5 % | 5.3 % | 7.2 % | 4.2 % | -353.8 % (cell_fall, tt_025C_1v80 slew 650.7 ps, load 0.50 fF) |
| inv_8 | lod | 13.2 % | 13.4 % | 13.9 % | 10.7 % | 12.5 % | +380.2 % (cell_fall, tt_025C_1v80 slew 650.7 ps, load 0.50 fF) |
| inv_8 | plain | 13.3 % | 12.9 % | 13.6 % | 12.5 % | 13.2 % | +484.8 % (cell_fall, tt_025C_1v80 slew 650.7 ps, load 0.50 fF) |

Extracted, per corner (combined models):

| cell | corner | all tables | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|
| inv_1 | tt_025C_1v80 | 6.9 % | 9.9 % | 12.5 % | 3.1 % | 1.9 % |
| inv_1 | tt_100C_1v80 | 6.0 % | 8.9 % | 8.8 % | 1.8 % | 2.4 % |
| inv_8 | tt_025C_1v80 | 5.5 % | 4.9 % | 4.6 % | 6.6 % | 3.7 % |
| inv_8 | tt_100C_1v80 | 6.7 % | 7.8 % | 5.8 % | 8.1 % | 4.6 % |

## ngspice models: median |error| per cell, netlist and table (both corners)

| cell | netlist | all tables | cell_rise | rise_transition | cell_fall | fall_transition | worst (table, where) |
|---|---|---|---|---|---|---|---|
| inv_1 | extracted | 4.4 % | 2.1 % | 1.9 % | 8.2 % | 7.7 % | -45.1 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_1 | lod | 11.3 % | 3.7 % | 5.9 % | 14.2 % | 15.5 % | -154.8 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_1 | plain | 14.6 % | 11.8 % | 7.4 % | 19.5 % | 17.9 % | -344.0 % (cell_fall, tt_025C_1v80 slew 1500.0 ps, load 0.50 fF) |
| inv_8 | extracted | 12.0 % | 9.3 % | 13.9 % | 13.3 % | 9.1 % | -135.7 % (cell_fall, tt_100C_1v80 slew 650.7 ps, load 0.50 fF) |
| inv_8 | lod | 20.7 % | 18.1 % | 21.7 % | 21.6 % | 22.0 % | +836.0 % (cell_fall, tt_025C_1v80 slew 650.7 ps, load 0.50 fF) |
| inv_8 | plain | 20.7 % | 17.9 % | 21.6 % | 21.6 % | 22.0 % | +849.2 % (cell_fall, tt_025C_1v80 slew 650.7 ps, load 0.50 fF) |

## Reading it

- With the combined models (the default) both extracted inverters are within the issue's 10 %
  median: inv_1 6.5 %, inv_8 6.2 % over both corners (6.9 % / 5.5 % at 25 C, the `obtra check`
  rows). Per table, one misses: inv_1 rise_transition at 25 C, 12.5 % (ours slow); with the per-size
  models (libs.tech/ngspice) that table is 1.9 %, so it is the combined cards' pfet, not the netlist.
- inv_8 was the miss before this change (cell_rise -18 to -25 % with every finger at sa = sb =
  0.26 um). Its eight fingers share one diffusion strip per device type, so the inner fingers sit
  up to 3.2 um from an edge and see little of the STI stress that makes the hvt pfet strong. Each
  finger's own sa/sb, read from Magic's .ext, took inv_8 extracted cell_rise from 18.1 % to 4.9 % and
  rise_transition from 12.4 % to 4.6 % at 25 C; no tolerance was touched.
- `lod` (the kit's spice netlist with the same per-finger terms) and `plain` are close for inv_8:
  most of its fingers are far from an edge either way. The extracted netlist adds what the spice
  netlist lacks, the drain/source junction areas (ad/as/pd/ps) and the wiring capacitance.
- The worst entries are at 0.5 fF with a slow input (650 ps, 1.5 ns), where cell_fall is a few ps
  or changes sign; relative error there means little (docs/inv_1_report.md).
- The per-size models take about 35 s to load instead of 5 s.

## hdll inv_1 and inv_8, extracted from the library GDS (session 4)

hdll ships no `.mag`; Magic reads each cell from `sky130_fd_sc_hdll.gds` (read-only). `lod` is the
CDL netlist with its `m=N` devices split into fingers and each finger's sa/sb from that layout;
`plain` keeps the CDL's uniform sa=sb=0.265. tt_025C_1v80 (hdll's only tt file), combined models,
median |error| over every entry (`obtra compare --libs hdll --netlists plain,lod,extracted`):

| cell | netlist | all tables | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|---|
| inv_1 | extracted | 5.7 % | 9.6 % | 11.1 % | 3.1 % | 1.1 % |
| inv_1 | lod | 7.2 % | 7.4 % | 9.8 % | 4.3 % | 6.1 % |
| inv_1 | plain | 7.1 % | 7.5 % | 9.5 % | 4.4 % | 6.0 % |
| inv_8 | extracted | 7.4 % | 4.9 % | 9.3 % | 7.7 % | 6.5 % |
| inv_8 | lod | 14.3 % | 12.3 % | 15.7 % | 13.4 % | 15.0 % |
| inv_8 | plain | 21.2 % | 24.1 % | 23.0 % | 13.3 % | 12.5 % |

Both hdll inverters meet the hd bound (10 % median) when extracted; per table one misses, inv_1
rise_transition 11.1 % (ours slow, the same sign and size as hd inv_1's 12.5 %, which the per-size
pfet models took to 1.9 %). For inv_8 the per-finger terms halve the CDL's miss and the
parasitic capacitance does the rest.
