# hd inv_1 and inv_8: netlist variants and model sets against the shipped tt corners

From `obtra compare --libs hd --cells inv_1,inv_8 --netlists plain,lod,extracted --models combined|ngspice`: every entry of both tt corners (tt_025C_1v80, tt_100C_1v80). Issue bound for the Magic-extracted inverters: median 10 %.

## combined models, per netlist and table

| lib | netlist | table | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| hd | extracted | cell_fall | 196 | 4.2 % | +2.7 % | -1313.4 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | cell_rise | 196 | 13.1 % | -2.5 % | -45.8 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | fall_transition | 196 | 2.6 % | -0.2 % | -9.9 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | rise_transition | 196 | 9.6 % | +1.8 % | -23.4 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | lod | cell_fall | 196 | 6.3 % | -3.5 % | +581.4 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | lod | cell_rise | 196 | 16.2 % | -16.2 % | -59.6 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | fall_transition | 196 | 8.0 % | -8.0 % | -42.8 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | lod | rise_transition | 196 | 13.1 % | -12.5 % | -50.1 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | cell_fall | 196 | 11.8 % | -10.6 % | +484.8 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | plain | cell_rise | 196 | 16.1 % | -4.9 % | +47.7 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | plain | fall_transition | 196 | 10.7 % | -10.7 % | -44.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | rise_transition | 196 | 14.4 % | -8.8 % | -45.0 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |

Per cell (extracted):

| lib | netlist | corner | cell | table | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|---|
| hd | extracted | fall_transition | 196 | 2.6 % | -0.2 % | -9.9 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | rise_transition | 196 | 9.6 % | +1.8 % | -23.4 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | cell_fall | 3.1 % | +3.1 % | +34.0 % | tt_025C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | cell_rise | 9.9 % | +9.9 % | +13.4 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | fall_transition | 1.9 % | +1.9 % | +9.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | rise_transition | 12.5 % | +12.5 % | +22.3 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | cell_fall | 6.1 % | +2.4 % | -1313.4 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | cell_rise | 18.1 % | -18.1 % | -34.0 % | tt_025C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | fall_transition | 3.1 % | -3.1 % | -6.9 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | rise_transition | 12.4 % | -12.4 % | -21.2 % | tt_025C_1v80, A->Y (-), slew 282.3 ps, load 290.03 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | cell_fall | 1.8 % | +1.6 % | +8.4 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | cell_rise | 8.9 % | +8.9 % | +15.6 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | fall_transition | 2.4 % | +0.2 % | +7.9 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | rise_transition | 8.8 % | +8.8 % | +21.6 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | cell_fall | 6.1 % | +1.7 % | +1162.3 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | cell_rise | 19.6 % | -19.6 % | -45.8 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | fall_transition | 3.1 % | -2.8 % | -9.9 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | rise_transition | 9.7 % | -9.7 % | -23.4 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |

## ngspice models, per netlist and table

| lib | netlist | table | entries | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|
| hd | extracted | cell_fall | 196 | 9.2 % | -8.1 % | -873.0 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | cell_rise | 196 | 15.1 % | -8.4 % | -39.9 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | fall_transition | 196 | 8.0 % | -8.0 % | -21.1 % | tt_100C_1v80, A->Y (-), slew 282.3 ps, load 1035.47 fF |
| hd | extracted | rise_transition | 196 | 4.8 % | -4.1 % | -32.7 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | lod | cell_fall | 196 | 15.1 % | -14.6 % | +230.1 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | lod | cell_rise | 196 | 18.8 % | -18.8 % | -52.7 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | lod | fall_transition | 196 | 16.7 % | -16.7 % | -48.4 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | lod | rise_transition | 196 | 16.1 % | -16.1 % | -55.4 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | cell_fall | 196 | 20.9 % | -20.1 % | +849.2 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | plain | cell_rise | 196 | 14.4 % | -7.2 % | +56.8 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | plain | fall_transition | 196 | 19.6 % | -19.6 % | -50.6 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | plain | rise_transition | 196 | 15.1 % | -15.1 % | -51.3 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |

Per cell (extracted):

| lib | netlist | corner | cell | table | median abs | median signed | worst | worst at |
|---|---|---|---|---|---|---|---|---|
| hd | extracted | fall_transition | 196 | 8.0 % | -8.0 % | -21.1 % | tt_100C_1v80, A->Y (-), slew 282.3 ps, load 1035.47 fF |
| hd | extracted | rise_transition | 196 | 4.8 % | -4.1 % | -32.7 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | cell_fall | 6.8 % | -6.8 % | -45.1 % | tt_025C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | cell_rise | 2.0 % | +2.0 % | +13.4 % | tt_025C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | fall_transition | 6.5 % | -6.5 % | -13.2 % | tt_025C_1v80, A->Y (-), slew 282.3 ps, load 67.89 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_1 | rise_transition | 1.2 % | +0.6 % | +8.9 % | tt_025C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | cell_fall | 12.3 % | -6.2 % | -873.0 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | cell_rise | 22.7 % | -22.7 % | -32.5 % | tt_025C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | fall_transition | 8.1 % | -8.1 % | -18.9 % | tt_025C_1v80, A->Y (-), slew 282.3 ps, load 1035.47 fF |
| hd | extracted | tt_025C_1v80 | sky130_fd_sc_hd__inv_8 | rise_transition | 20.4 % | -20.4 % | -30.3 % | tt_025C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | cell_fall | 8.9 % | -8.9 % | -36.3 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | cell_rise | 2.4 % | +0.5 % | +23.2 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | fall_transition | 8.5 % | -8.5 % | -16.9 % | tt_100C_1v80, A->Y (-), slew 282.3 ps, load 181.28 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_1 | rise_transition | 2.6 % | -1.1 % | +7.8 % | tt_100C_1v80, A->Y (-), slew 10.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | cell_fall | 13.0 % | -6.3 % | +768.4 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | cell_rise | 24.8 % | -24.8 % | -39.9 % | tt_100C_1v80, A->Y (-), slew 1500.0 ps, load 0.50 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | fall_transition | 9.1 % | -9.1 % | -21.1 % | tt_100C_1v80, A->Y (-), slew 282.3 ps, load 1035.47 fF |
| hd | extracted | tt_100C_1v80 | sky130_fd_sc_hd__inv_8 | rise_transition | 17.0 % | -17.0 % | -32.7 % | tt_100C_1v80, A->Y (-), slew 650.7 ps, load 1035.47 fF |

## Reading it

- With the per-size models (libs.tech/ngspice) the extracted inv_1 is within 10 % on every table at
  both corners (worst median 8.9 %, cell_fall at 100 C). With the combined models its rising edge
  misses: cell_rise +9.9 %, rise_transition +12.5 % at 25 C. The combined cards default nrd/nrs
  to 0.14/W, but setting nrd = nrs = 0 on them changed no digit (the cards have rdsmod = 0), so the
  difference lies in the cards' parameters themselves.
- inv_8 extracted misses on the rising edge with both model sets (cell_rise -18 to -25 %,
  rise_transition -10 to -20 %): too fast. Its eight pfet fingers share diffusion, so the inner
  fingers sit far from a diffusion edge, where the stress terms are weaker; Obtra gives every
  finger the same sa = sb = 0.26 um (the value measured on inv_1's layout), which makes the pull-up
  of a multi-finger cell too strong. Per-finger sa/sb from the layout geometry is the missing piece.
- The per-size models (libs.tech/ngspice) change each edge by 5-10 % against the combined ones and
  take about 35 s to load instead of 5 s.
