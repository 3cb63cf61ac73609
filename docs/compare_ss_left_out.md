<!-- Written by `obtra -j 3 compare --libs hd --process ss --netlists lod` with the binary built at 952ae75 (compare's code as at 48058fe); this machine, ngspice-45. The section 'Left out of the Liberty files' of its compare.md, and its per-corner summary. -->

# hd lod twins at the kit's ss corners: what is left out

## Left out of the Liberty files

A cell with a table kind past its gate (shipped_median, or extracted_median for extracted cells, per cell and table kind at the corner) is left out of that corner's Liberty file, which names it in its header; the entries above still count it.

- hd lod at ss_100C_1v40: sky130_fd_sc_hd__nand2_1: shipped_median/hd/lod/ss_100C_1v40/nand2_1/cell_fall median 25.04 %, worst -61.8 % at A->Y (-), slew 10000.0 ps, load 0.50 fF, n 98 (bound: median within +/-25 %)
- hd lod at ss_100C_1v40: sky130_fd_sc_hd__inv_8: shipped_median/hd/lod/ss_100C_1v40/inv_8/cell_fall median 25.44 %, worst -120.0 % at A->Y (-), slew 10000.0 ps, load 0.50 fF, n 49 (bound: median within +/-25 %)
- hd lod at ss_100C_1v40: sky130_fd_sc_hd__nor3_2: shipped_median/hd/lod/ss_100C_1v40/nor3_2/cell_fall median 26.39 %, worst -83.3 % at C->Y (-), slew 10000.0 ps, load 0.50 fF, n 147 (bound: median within +/-25 %)
- hd lod at ss_100C_1v40: sky130_fd_sc_hd__xor2_1: shipped_median/hd/lod/ss_100C_1v40/xor2_1/cell_fall median 27.24 %, worst -64.8 % at B->X (-), slew 10000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_100C_1v40: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_100C_1v40/mux2i_1/cell_fall median 30.38 %, worst -58.0 % at S->Y (-), slew 10000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_100C_1v40/mux2i_1/fall_transition median 30.09 %, worst -50.7 % at S->Y (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_100C_1v60: sky130_fd_sc_hd__inv_8: shipped_median/hd/lod/ss_100C_1v60/inv_8/cell_fall median 27.10 %, worst -236.5 % at A->Y (-), slew 5000.0 ps, load 0.50 fF, n 49 (bound: median within +/-25 %)
- hd lod at ss_100C_1v60: sky130_fd_sc_hd__nor3_2: shipped_median/hd/lod/ss_100C_1v60/nor3_2/cell_fall median 26.35 %, worst -112.5 % at C->Y (-), slew 5000.0 ps, load 0.50 fF, n 147 (bound: median within +/-25 %)
- hd lod at ss_100C_1v60: sky130_fd_sc_hd__xor2_1: shipped_median/hd/lod/ss_100C_1v60/xor2_1/cell_fall median 25.19 %, worst -75.2 % at B->X (-), slew 5000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_100C_1v60: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_100C_1v60/mux2i_1/cell_fall median 27.75 %, worst -69.1 % at S->Y (-), slew 5000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_100C_1v60/mux2i_1/fall_transition median 26.51 %, worst -48.6 % at S->Y (-), slew 28.2 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v28: sky130_fd_sc_hd__nand2_1: shipped_median/hd/lod/ss_n40C_1v28/nand2_1/fall_transition median 26.90 %, worst -51.9 % at A->Y (-), slew 28.2 ps, load 0.50 fF, n 98 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v28: sky130_fd_sc_hd__inv_1: shipped_median/hd/lod/ss_n40C_1v28/inv_1/fall_transition median 26.25 %, worst -57.6 % at A->Y (-), slew 28.2 ps, load 0.50 fF, n 49 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v28: sky130_fd_sc_hd__xor2_1: shipped_median/hd/lod/ss_n40C_1v28/xor2_1/cell_fall median 30.25 %, worst -52.3 % at B->X (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_n40C_1v28/xor2_1/fall_transition median 34.31 %, worst -60.1 % at B->X (-), slew 79.4 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v28: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_n40C_1v28/mux2i_1/cell_fall median 26.40 %, worst -46.8 % at A1->Y (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_n40C_1v28/mux2i_1/fall_transition median 34.29 %, worst -54.3 % at A1->Y (-), slew 79.4 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v35: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_n40C_1v35/mux2i_1/cell_fall median 25.87 %, worst -44.1 % at A1->Y (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_n40C_1v35/mux2i_1/fall_transition median 30.18 %, worst +54.5 % at A1->Y (-), slew 10000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v40: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_n40C_1v40/mux2i_1/cell_fall median 25.65 %, worst -42.6 % at A1->Y (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_n40C_1v40/mux2i_1/fall_transition median 28.42 %, worst +55.1 % at A1->Y (-), slew 10000.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v44: sky130_fd_sc_hd__xor2_1: shipped_median/hd/lod/ss_n40C_1v44/xor2_1/fall_transition median 25.73 %, worst -54.9 % at B->X (-), slew 28.2 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v44: sky130_fd_sc_hd__mux2i_1: shipped_median/hd/lod/ss_n40C_1v44/mux2i_1/cell_fall median 25.22 %, worst -41.4 % at A1->Y (-), slew 10.0 ps, load 0.50 fF, n 196 (bound: median within +/-25 %); shipped_median/hd/lod/ss_n40C_1v44/mux2i_1/fall_transition median 27.73 %, worst -49.2 % at A1->Y (-), slew 28.2 ps, load 0.50 fF, n 196 (bound: median within +/-25 %)
- hd lod at ss_n40C_1v76: sky130_fd_sc_hd__inv_8: shipped_median/hd/lod/ss_n40C_1v76/inv_8/cell_fall median 26.23 %, worst -112.0 % at A->Y (-), slew 1500.0 ps, load 0.50 fF, n 49 (bound: median within +/-25 %)
