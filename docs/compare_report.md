# Obtra against the shipped Liberty tables

Every table entry of every arc; relative error (ours - shipped) / shipped. Per library, netlist variant and arc type:

| lib | netlist | table | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| hd | lod | cell_fall | 1764 | 8.7 % | -2.8 % | +2369.7 % | tt_025C_1v80, B1->Y (-), slew 1500.0 ps, load 3.18 fF |
| hd | lod | cell_rise | 1764 | 19.6 % | -19.6 % | -59.7 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | fall_transition | 1764 | 8.4 % | -6.8 % | -42.8 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | lod | rise_transition | 1764 | 13.9 % | -13.8 % | -49.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | cell_fall | 1764 | 11.6 % | -11.3 % | +15391.4 % | tt_025C_1v80, C->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | plain | cell_rise | 1764 | 10.7 % | -8.1 % | -54.6 % | tt_025C_1v80, S->Y (+), slew 1500.0 ps, load 0.50 fF |
| hd | plain | fall_transition | 1764 | 10.3 % | -10.1 % | -43.4 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | rise_transition | 1764 | 9.6 % | -7.2 % | -44.4 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | cell_fall | 1078 | 8.7 % | -2.3 % | -380.2 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | lod | cell_rise | 1078 | 18.9 % | -18.9 % | -45.3 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | fall_transition | 1078 | 10.4 % | -8.8 % | -49.2 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | lod | rise_transition | 1078 | 18.0 % | -18.0 % | -54.0 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | cell_fall | 1078 | 8.7 % | -2.3 % | -380.2 % | tt_025C_1v80, B1->Y when (A1&!A2), slew 1500.0 ps, load 1.18 fF |
| hdll | plain | cell_rise | 1078 | 18.9 % | -18.9 % | -45.3 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | fall_transition | 1078 | 10.4 % | -8.8 % | -49.2 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hdll | plain | rise_transition | 1078 | 18.0 % | -18.0 % | -54.0 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |

Per cell (every arc of the cell together):
