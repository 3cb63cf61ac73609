# Delay scaling with supply and temperature (tt corner, lod netlist)

Reference point per arc: the middle of its own 7x7 grid. Temperatures outside -40..125 C are EXTRAPOLATED (marked *) and take no part in the inversion slope.

| lib | flavour | cell | arc | edge | delay 1.8 V 25 C (ps) | x at 1.20 V | x at 125 C | inversion supply | how |
|---|---|---|---|---|---|---|---|---|---|
| hd | shipped | sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_rise | 123.6 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.045 ps/K at 1.20 V, -0.101 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_fall | 108.0 | 2.16 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.057 ps/K at 1.20 V, +0.093 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_rise | 130.5 | 2.24 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.103 ps/K at 1.20 V, -0.107 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_fall | 106.8 | 2.29 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.061 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_rise | 124.0 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.053 ps/K at 1.20 V, -0.102 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_fall | 85.3 | 1.81 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.003 ps/K at 1.20 V, +0.046 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_rise | 76.4 | 1.97 | 0.83 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.461 ps/K at 1.20 V, -0.104 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_fall | 49.3 | 2.08 | 1.03 | 1.644 V | d(delay)/dT -0.003 ps/K at 1.60 V, +0.000 ps/K at 1.65 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_rise | 171.4 | 2.96 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.239 ps/K at 1.20 V, -0.144 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_fall | 69.4 | 1.73 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.029 ps/K at 1.20 V, +0.040 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_rise | 164.2 | 2.95 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.227 ps/K at 1.20 V, -0.151 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_fall | 66.2 | 1.80 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.017 ps/K at 1.20 V, +0.036 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_rise | 140.4 | 2.97 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.083 ps/K at 1.20 V, -0.123 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_fall | 58.1 | 1.93 | 1.04 | 1.427 V | d(delay)/dT -0.001 ps/K at 1.40 V, +0.001 ps/K at 1.45 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_rise | 131.0 | 2.68 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.464 ps/K at 1.20 V, -0.130 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_fall | 86.6 | 1.98 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_rise | 146.1 | 2.65 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.634 ps/K at 1.20 V, -0.140 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_fall | 85.4 | 2.13 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.096 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_rise | 104.3 | 2.34 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.988 ps/K at 1.20 V, -0.105 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_fall | 59.4 | 1.93 | 1.03 | 1.452 V | d(delay)/dT -0.000 ps/K at 1.45 V, +0.002 ps/K at 1.50 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_rise | 164.6 | 2.85 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.803 ps/K at 1.20 V, -0.033 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_fall | 154.9 | 2.64 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.178 ps/K at 1.20 V, -0.066 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_rise | 175.7 | 2.78 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.150 ps/K at 1.20 V, -0.158 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_fall | 99.3 | 2.18 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.117 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_rise | 161.0 | 2.98 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.935 ps/K at 1.20 V, -0.051 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_fall | 146.1 | 2.56 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.123 ps/K at 1.20 V, -0.046 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_rise | 160.8 | 2.81 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.982 ps/K at 1.20 V, -0.146 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_fall | 100.7 | 2.05 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.113 ps/K at 1.20 V, +0.091 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_rise | 149.4 | 2.75 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.878 ps/K at 1.20 V, -0.112 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_fall | 100.8 | 2.04 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.117 ps/K at 1.20 V, +0.094 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_rise | 149.3 | 2.75 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.878 ps/K at 1.20 V, -0.112 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_fall | 100.8 | 2.04 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.094 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_rise | 171.9 | 2.78 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.119 ps/K at 1.20 V, -0.158 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_fall | 97.9 | 2.19 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.108 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_rise | 178.9 | 2.93 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.079 ps/K at 1.20 V, -0.050 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_fall | 138.5 | 2.28 | 1.00 | 1.778 V | d(delay)/dT -0.002 ps/K at 1.75 V, +0.001 ps/K at 1.80 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | A->Y (-) | cell_rise | 97.7 | 1.80 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.472 ps/K at 1.20 V, -0.096 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | A->Y (-) | cell_fall | 107.9 | 2.16 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.054 ps/K at 1.20 V, +0.099 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | B->Y (-) | cell_rise | 102.9 | 1.78 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.491 ps/K at 1.20 V, -0.097 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | B->Y (-) | cell_fall | 106.6 | 2.29 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.059 ps/K at 1.20 V, +0.088 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_1_obtra_svt | A->Y (-) | cell_rise | 98.2 | 1.80 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.475 ps/K at 1.20 V, -0.094 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_1_obtra_svt | A->Y (-) | cell_fall | 85.4 | 1.81 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.001 ps/K at 1.20 V, +0.052 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_8_obtra_svt | A->Y (-) | cell_rise | 54.2 | 1.93 | 0.78 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.279 ps/K at 1.20 V, -0.092 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_8_obtra_svt | A->Y (-) | cell_fall | 49.6 | 2.06 | 1.06 | 1.549 V | d(delay)/dT -0.004 ps/K at 1.50 V, +0.000 ps/K at 1.55 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | A->Y (-) | cell_rise | 130.3 | 2.36 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.007 ps/K at 1.20 V, -0.139 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | A->Y (-) | cell_fall | 70.7 | 1.75 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.033 ps/K at 1.20 V, +0.045 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | B->Y (-) | cell_rise | 125.1 | 2.31 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.996 ps/K at 1.20 V, -0.136 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | B->Y (-) | cell_fall | 66.9 | 1.81 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.016 ps/K at 1.20 V, +0.041 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | C->Y (-) | cell_rise | 107.7 | 2.22 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.911 ps/K at 1.20 V, -0.096 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | C->Y (-) | cell_fall | 58.3 | 1.92 | 1.05 | 1.385 V | d(delay)/dT -0.002 ps/K at 1.35 V, +0.001 ps/K at 1.40 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A1->Y (-) | cell_rise | 99.7 | 2.17 | 0.83 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.687 ps/K at 1.20 V, -0.131 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A1->Y (-) | cell_fall | 87.5 | 2.02 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.087 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A2->Y (-) | cell_rise | 111.5 | 2.11 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.745 ps/K at 1.20 V, -0.138 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A2->Y (-) | cell_fall | 86.1 | 2.18 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.064 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | B1->Y (-) | cell_rise | 79.9 | 1.90 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.460 ps/K at 1.20 V, -0.097 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | B1->Y (-) | cell_fall | 59.5 | 1.92 | 1.05 | 1.414 V | d(delay)/dT -0.001 ps/K at 1.40 V, +0.002 ps/K at 1.45 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (+) | cell_rise | 139.5 | 2.23 | 0.98 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.699 ps/K at 1.20 V, -0.006 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (+) | cell_fall | 128.0 | 2.32 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.569 ps/K at 1.20 V, -0.056 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (-) | cell_rise | 134.0 | 2.17 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.946 ps/K at 1.20 V, -0.142 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (-) | cell_fall | 99.9 | 2.22 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.111 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (+) | cell_rise | 134.1 | 2.32 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.769 ps/K at 1.20 V, -0.019 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (+) | cell_fall | 122.2 | 2.21 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.510 ps/K at 1.20 V, -0.034 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (-) | cell_rise | 122.8 | 2.22 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.889 ps/K at 1.20 V, -0.135 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (-) | cell_fall | 101.4 | 2.08 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.107 ps/K at 1.20 V, +0.095 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A0->Y (-) | cell_rise | 116.2 | 2.08 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.787 ps/K at 1.20 V, -0.076 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A0->Y (-) | cell_fall | 101.4 | 2.08 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.110 ps/K at 1.20 V, +0.098 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A1->Y (-) | cell_rise | 116.1 | 2.08 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.787 ps/K at 1.20 V, -0.076 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A1->Y (-) | cell_fall | 101.4 | 2.08 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.110 ps/K at 1.20 V, +0.098 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (-) | cell_rise | 130.8 | 2.17 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.939 ps/K at 1.20 V, -0.145 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (-) | cell_fall | 98.4 | 2.22 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.104 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (+) | cell_rise | 147.4 | 2.27 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.825 ps/K at 1.20 V, -0.021 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (+) | cell_fall | 118.6 | 2.30 | 1.01 | 1.732 V | d(delay)/dT -0.003 ps/K at 1.70 V, +0.002 ps/K at 1.75 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | A->Y (-) | cell_rise | 123.1 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.035 ps/K at 1.20 V, -0.097 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | A->Y (-) | cell_fall | 86.7 | 1.81 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | B->Y (-) | cell_rise | 129.3 | 2.26 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.102 ps/K at 1.20 V, -0.103 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | B->Y (-) | cell_fall | 82.2 | 1.95 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.066 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_1_obtra_lvt | A->Y (-) | cell_rise | 123.6 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.043 ps/K at 1.20 V, -0.097 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_1_obtra_lvt | A->Y (-) | cell_fall | 67.8 | 1.70 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.014 ps/K at 1.20 V, +0.044 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_8_obtra_lvt | A->Y (-) | cell_rise | 76.2 | 1.96 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.452 ps/K at 1.20 V, -0.093 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_8_obtra_lvt | A->Y (-) | cell_fall | 33.0 | 2.38 | 1.07 | 1.580 V | d(delay)/dT -0.002 ps/K at 1.55 V, +0.001 ps/K at 1.60 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | A->Y (-) | cell_rise | 168.1 | 2.94 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.159 ps/K at 1.20 V, -0.141 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | A->Y (-) | cell_fall | 51.5 | 1.79 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.023 ps/K at 1.20 V, +0.037 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | B->Y (-) | cell_rise | 160.8 | 2.94 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.147 ps/K at 1.20 V, -0.144 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | B->Y (-) | cell_fall | 48.7 | 1.88 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.016 ps/K at 1.20 V, +0.035 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | C->Y (-) | cell_rise | 137.4 | 2.93 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.999 ps/K at 1.20 V, -0.109 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | C->Y (-) | cell_fall | 41.0 | 2.10 | 1.06 | 1.399 V | d(delay)/dT -0.002 ps/K at 1.35 V, +0.000 ps/K at 1.40 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A1->Y (-) | cell_rise | 129.2 | 2.67 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.425 ps/K at 1.20 V, -0.125 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A1->Y (-) | cell_fall | 66.3 | 1.79 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.083 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A2->Y (-) | cell_rise | 142.7 | 2.69 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.616 ps/K at 1.20 V, -0.135 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A2->Y (-) | cell_fall | 63.1 | 1.94 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.084 ps/K at 1.20 V, +0.050 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | B1->Y (-) | cell_rise | 103.5 | 2.31 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.961 ps/K at 1.20 V, -0.096 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | B1->Y (-) | cell_fall | 42.4 | 2.08 | 1.06 | 1.430 V | d(delay)/dT -0.001 ps/K at 1.40 V, +0.001 ps/K at 1.45 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (+) | cell_rise | 144.5 | 3.01 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.763 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (+) | cell_fall | 141.0 | 2.48 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.019 ps/K at 1.20 V, -0.068 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (-) | cell_rise | 172.2 | 2.81 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.131 ps/K at 1.20 V, -0.154 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (-) | cell_fall | 75.2 | 1.90 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.112 ps/K at 1.20 V, +0.062 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (+) | cell_rise | 139.0 | 3.21 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.897 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (+) | cell_fall | 132.9 | 2.37 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.960 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (-) | cell_rise | 158.9 | 2.81 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.943 ps/K at 1.20 V, -0.142 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (-) | cell_fall | 79.5 | 1.76 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.112 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A0->Y (-) | cell_rise | 147.7 | 2.73 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.837 ps/K at 1.20 V, -0.104 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A0->Y (-) | cell_fall | 79.7 | 1.75 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.115 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A1->Y (-) | cell_rise | 147.7 | 2.73 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.837 ps/K at 1.20 V, -0.105 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A1->Y (-) | cell_fall | 79.7 | 1.75 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.114 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (-) | cell_rise | 168.5 | 2.82 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.103 ps/K at 1.20 V, -0.153 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (-) | cell_fall | 74.1 | 1.91 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.106 ps/K at 1.20 V, +0.061 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (+) | cell_rise | 158.4 | 3.12 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.051 ps/K at 1.20 V, -0.039 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (+) | cell_fall | 121.9 | 2.00 | 0.99 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.280 ps/K at 1.20 V, -0.001 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | A->Y when (B) | cell_rise | 108.5 | 2.62 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.998 ps/K at 1.20 V, -0.028 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | A->Y when (B) | cell_fall | 88.2 | 2.20 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.062 ps/K at 1.20 V, +0.081 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | B->Y when (A) | cell_rise | 116.0 | 2.62 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.065 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | B->Y when (A) | cell_fall | 88.7 | 2.30 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.068 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_1 | A->Y (-) | cell_rise | 108.7 | 2.62 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.003 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_1 | A->Y (-) | cell_fall | 69.0 | 1.81 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.010 ps/K at 1.20 V, +0.039 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_8 | A->Y (-) | cell_rise | 68.5 | 2.14 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.430 ps/K at 1.20 V, -0.048 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_8 | A->Y (-) | cell_fall | 41.0 | 2.00 | 1.03 | 1.521 V | d(delay)/dT -0.001 ps/K at 1.50 V, +0.001 ps/K at 1.55 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | A->Y when (!B&!C) | cell_rise | 171.4 | 3.23 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.088 ps/K at 1.20 V, -0.006 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | A->Y when (!B&!C) | cell_fall | 58.0 | 1.67 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.033 ps/K at 1.20 V, +0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | B->Y when (!A&!C) | cell_rise | 161.7 | 3.29 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.104 ps/K at 1.20 V, -0.020 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | B->Y when (!A&!C) | cell_fall | 56.0 | 1.73 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.027 ps/K at 1.20 V, +0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | C->Y when (!A&!B) | cell_rise | 131.0 | 3.42 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.982 ps/K at 1.20 V, -0.038 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | C->Y when (!A&!B) | cell_fall | 48.2 | 1.86 | 1.05 | 1.244 V | d(delay)/dT -0.004 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A1->Y when (A2&!B1) | cell_rise | 124.3 | 2.99 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.357 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A1->Y when (A2&!B1) | cell_fall | 73.0 | 1.98 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.101 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A2->Y when (A1&!B1) | cell_rise | 141.4 | 2.96 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.542 ps/K at 1.20 V, -0.028 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A2->Y when (A1&!B1) | cell_fall | 73.2 | 2.11 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.107 ps/K at 1.20 V, +0.062 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&!A2) | cell_rise | 93.0 | 2.71 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.933 ps/K at 1.20 V, -0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&!A2) | cell_fall | 48.8 | 1.87 | 1.04 | 1.276 V | d(delay)/dT -0.001 ps/K at 1.25 V, +0.001 ps/K at 1.30 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&A2) | cell_rise | 108.8 | 3.00 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.307 ps/K at 1.20 V, -0.035 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&A2) | cell_fall | 49.2 | 1.86 | 1.04 | 1.248 V | d(delay)/dT -0.004 ps/K at 1.20 V, +0.000 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (A1&!A2) | cell_rise | 126.9 | 2.98 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.508 ps/K at 1.20 V, -0.033 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (A1&!A2) | cell_fall | 49.5 | 1.85 | 1.05 | 1.234 V | d(delay)/dT -0.003 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (!B) | cell_rise | 156.0 | 3.11 | 1.00 | 1.762 V | d(delay)/dT -0.004 ps/K at 1.75 V, +0.013 ps/K at 1.80 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (!B) | cell_fall | 156.7 | 2.94 | 1.00 | 1.762 V | d(delay)/dT -0.002 ps/K at 1.75 V, +0.008 ps/K at 1.80 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (B) | cell_rise | 167.9 | 3.10 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.987 ps/K at 1.20 V, -0.023 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (B) | cell_fall | 83.6 | 2.18 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.124 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (!A) | cell_rise | 155.6 | 3.25 | 0.99 | 1.810 V | d(delay)/dT -0.003 ps/K at 1.80 V, +0.012 ps/K at 1.85 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (!A) | cell_fall | 143.8 | 2.95 | 1.00 | 1.781 V | d(delay)/dT -0.007 ps/K at 1.75 V, +0.004 ps/K at 1.80 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (A) | cell_rise | 151.1 | 3.13 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.804 ps/K at 1.20 V, -0.024 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (A) | cell_fall | 83.3 | 2.06 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.118 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (!A1&!S) | cell_rise | 137.5 | 3.15 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.759 ps/K at 1.20 V, -0.016 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (!A1&!S) | cell_fall | 84.5 | 2.06 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.126 ps/K at 1.20 V, +0.085 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (A1&!S) | cell_rise | 155.2 | 3.14 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.981 ps/K at 1.20 V, -0.026 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (A1&!S) | cell_fall | 74.7 | 2.09 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.050 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (!A0&S) | cell_rise | 137.5 | 3.15 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.760 ps/K at 1.20 V, -0.016 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (!A0&S) | cell_fall | 84.5 | 2.06 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.125 ps/K at 1.20 V, +0.085 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (A0&S) | cell_rise | 155.2 | 3.14 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.982 ps/K at 1.20 V, -0.026 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (A0&S) | cell_fall | 74.7 | 2.09 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.049 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (!A0&A1) | cell_rise | 165.8 | 3.11 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.986 ps/K at 1.20 V, -0.025 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (!A0&A1) | cell_fall | 83.2 | 2.18 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.118 ps/K at 1.20 V, +0.076 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (A0&!A1) | cell_rise | 177.7 | 3.19 | 0.99 | 1.773 V | d(delay)/dT -0.009 ps/K at 1.75 V, +0.011 ps/K at 1.80 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (A0&!A1) | cell_fall | 131.4 | 2.40 | 1.05 | 1.406 V | d(delay)/dT -0.003 ps/K at 1.40 V, +0.023 ps/K at 1.45 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | A->Y when (B) | cell_rise | 92.9 | 2.06 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.603 ps/K at 1.20 V, -0.063 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | A->Y when (B) | cell_fall | 88.0 | 2.20 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.060 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | B->Y when (A) | cell_rise | 99.1 | 2.05 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.639 ps/K at 1.20 V, -0.067 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | B->Y when (A) | cell_fall | 88.5 | 2.31 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.068 ps/K at 1.20 V, +0.078 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_1_obtra_svt | A->Y (-) | cell_rise | 93.2 | 2.07 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.608 ps/K at 1.20 V, -0.064 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_1_obtra_svt | A->Y (-) | cell_fall | 68.9 | 1.81 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.010 ps/K at 1.20 V, +0.042 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_8_obtra_svt | A->Y (-) | cell_rise | 56.9 | 1.88 | 0.83 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.286 ps/K at 1.20 V, -0.074 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_8_obtra_svt | A->Y (-) | cell_fall | 41.0 | 1.99 | 1.04 | 1.490 V | d(delay)/dT -0.002 ps/K at 1.45 V, +0.001 ps/K at 1.50 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | A->Y when (!B&!C) | cell_rise | 142.8 | 2.54 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.221 ps/K at 1.20 V, -0.080 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | A->Y when (!B&!C) | cell_fall | 58.8 | 1.70 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.044 ps/K at 1.20 V, +0.040 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | B->Y when (!A&!C) | cell_rise | 134.0 | 2.56 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.214 ps/K at 1.20 V, -0.090 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | B->Y when (!A&!C) | cell_fall | 56.6 | 1.75 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.032 ps/K at 1.20 V, +0.038 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | C->Y when (!A&!B) | cell_rise | 107.6 | 2.60 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.140 ps/K at 1.20 V, -0.071 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | C->Y when (!A&!B) | cell_fall | 48.4 | 1.86 | 1.05 | 1.244 V | d(delay)/dT -0.004 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A1->Y when (A2&!B1) | cell_rise | 103.9 | 2.37 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.810 ps/K at 1.20 V, -0.084 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A1->Y when (A2&!B1) | cell_fall | 73.7 | 2.03 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.109 ps/K at 1.20 V, +0.073 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A2->Y when (A1&!B1) | cell_rise | 117.8 | 2.33 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.907 ps/K at 1.20 V, -0.089 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A2->Y when (A1&!B1) | cell_fall | 73.8 | 2.16 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.065 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&!A2) | cell_rise | 79.1 | 2.13 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.565 ps/K at 1.20 V, -0.069 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&!A2) | cell_fall | 48.8 | 1.87 | 1.05 | 1.289 V | d(delay)/dT -0.003 ps/K at 1.25 V, +0.001 ps/K at 1.30 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&A2) | cell_rise | 91.2 | 2.32 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.771 ps/K at 1.20 V, -0.064 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&A2) | cell_fall | 49.3 | 1.86 | 1.05 | 1.260 V | d(delay)/dT -0.001 ps/K at 1.25 V, +0.003 ps/K at 1.30 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (A1&!A2) | cell_rise | 105.9 | 2.29 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.876 ps/K at 1.20 V, -0.071 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (A1&!A2) | cell_fall | 49.6 | 1.85 | 1.05 | 1.244 V | d(delay)/dT -0.004 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (!B) | cell_rise | 138.0 | 2.44 | 0.98 | 1.921 V | d(delay)/dT -0.004 ps/K at 1.90 V, +0.006 ps/K at 1.95 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (!B) | cell_fall | 138.4 | 2.49 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.743 ps/K at 1.20 V, -0.028 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (B) | cell_rise | 139.7 | 2.41 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.154 ps/K at 1.20 V, -0.096 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (B) | cell_fall | 84.2 | 2.22 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.132 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (!A) | cell_rise | 135.8 | 2.52 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.017 ps/K at 1.20 V, -0.008 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (!A) | cell_fall | 128.1 | 2.45 | 0.98 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.717 ps/K at 1.20 V, -0.007 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (A) | cell_rise | 125.9 | 2.46 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.058 ps/K at 1.20 V, -0.089 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (A) | cell_fall | 83.8 | 2.11 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.125 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (!A1&!S) | cell_rise | 115.2 | 2.40 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.000 ps/K at 1.20 V, -0.054 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (!A1&!S) | cell_fall | 85.1 | 2.10 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.134 ps/K at 1.20 V, +0.089 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (A1&!S) | cell_rise | 128.7 | 2.39 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.133 ps/K at 1.20 V, -0.079 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (A1&!S) | cell_fall | 74.6 | 2.10 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.049 ps/K at 1.20 V, +0.071 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (!A0&S) | cell_rise | 115.2 | 2.40 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.001 ps/K at 1.20 V, -0.055 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (!A0&S) | cell_fall | 85.1 | 2.10 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.133 ps/K at 1.20 V, +0.089 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (A0&S) | cell_rise | 128.7 | 2.39 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.134 ps/K at 1.20 V, -0.079 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (A0&S) | cell_fall | 74.6 | 2.10 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.048 ps/K at 1.20 V, +0.071 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (!A0&A1) | cell_rise | 137.6 | 2.42 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.157 ps/K at 1.20 V, -0.098 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (!A0&A1) | cell_fall | 83.7 | 2.22 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.126 ps/K at 1.20 V, +0.079 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (A0&!A1) | cell_rise | 153.9 | 2.47 | 0.97 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.125 ps/K at 1.20 V, -0.006 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (A0&!A1) | cell_fall | 121.2 | 2.25 | 1.03 | 1.396 V | d(delay)/dT -0.019 ps/K at 1.35 V, +0.002 ps/K at 1.40 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | A->Y when (B) | cell_rise | 107.8 | 2.62 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.987 ps/K at 1.20 V, -0.026 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | A->Y when (B) | cell_fall | 71.2 | 1.81 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.088 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | B->Y when (A) | cell_rise | 114.5 | 2.64 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.064 ps/K at 1.20 V, -0.028 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | B->Y when (A) | cell_fall | 68.8 | 1.94 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.091 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_1_obtra_lvt | A->Y (-) | cell_rise | 108.0 | 2.62 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.991 ps/K at 1.20 V, -0.027 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_1_obtra_lvt | A->Y (-) | cell_fall | 55.7 | 1.66 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.018 ps/K at 1.20 V, +0.036 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_8_obtra_lvt | A->Y (-) | cell_rise | 67.9 | 2.13 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.419 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_8_obtra_lvt | A->Y (-) | cell_fall | 28.5 | 2.22 | 1.06 | 1.489 V | d(delay)/dT -0.002 ps/K at 1.45 V, +0.000 ps/K at 1.50 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | A->Y when (!B&!C) | cell_rise | 167.5 | 3.21 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.997 ps/K at 1.20 V, -0.004 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | A->Y when (!B&!C) | cell_fall | 44.2 | 1.66 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.023 ps/K at 1.20 V, +0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | B->Y when (!A&!C) | cell_rise | 157.8 | 3.27 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.013 ps/K at 1.20 V, -0.020 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | B->Y when (!A&!C) | cell_fall | 42.6 | 1.73 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.021 ps/K at 1.20 V, +0.031 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | C->Y when (!A&!B) | cell_rise | 126.8 | 3.39 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.889 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | C->Y when (!A&!B) | cell_fall | 35.1 | 1.97 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.000 ps/K at 1.20 V, +0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A1->Y when (A2&!B1) | cell_rise | 122.3 | 2.97 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.312 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A1->Y when (A2&!B1) | cell_fall | 57.0 | 1.72 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.087 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A2->Y when (A1&!B1) | cell_rise | 137.6 | 3.00 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.522 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A2->Y when (A1&!B1) | cell_fall | 55.0 | 1.86 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.090 ps/K at 1.20 V, +0.047 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&!A2) | cell_rise | 91.7 | 2.68 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.903 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&!A2) | cell_fall | 35.8 | 1.97 | 1.06 | 1.242 V | d(delay)/dT -0.001 ps/K at 1.20 V, +0.000 ps/K at 1.25 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&A2) | cell_rise | 106.9 | 2.97 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.264 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&A2) | cell_fall | 36.3 | 1.95 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.000 ps/K at 1.20 V, +0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (A1&!A2) | cell_rise | 122.9 | 3.03 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.484 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (A1&!A2) | cell_fall | 37.1 | 1.92 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.002 ps/K at 1.20 V, +0.028 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (!B) | cell_rise | 139.6 | 3.25 | 1.00 | 1.766 V | d(delay)/dT -0.005 ps/K at 1.75 V, +0.011 ps/K at 1.80 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (!B) | cell_fall | 142.4 | 2.79 | 0.99 | 1.836 V | d(delay)/dT -0.005 ps/K at 1.80 V, +0.002 ps/K at 1.85 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (B) | cell_rise | 163.8 | 3.13 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.967 ps/K at 1.20 V, -0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (B) | cell_fall | 64.0 | 1.85 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.112 ps/K at 1.20 V, +0.058 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (!A) | cell_rise | 136.8 | 3.46 | 0.99 | 1.812 V | d(delay)/dT -0.004 ps/K at 1.80 V, +0.012 ps/K at 1.85 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (!A) | cell_fall | 129.7 | 2.76 | 1.00 | 1.808 V | d(delay)/dT -0.001 ps/K at 1.80 V, +0.007 ps/K at 1.85 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (A) | cell_rise | 148.8 | 3.12 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.760 ps/K at 1.20 V, -0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (A) | cell_fall | 66.5 | 1.72 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.109 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (!A1&!S) | cell_rise | 135.3 | 3.14 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.714 ps/K at 1.20 V, -0.012 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (!A1&!S) | cell_fall | 67.8 | 1.71 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.074 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (A1&!S) | cell_rise | 150.7 | 3.18 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.956 ps/K at 1.20 V, -0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (A1&!S) | cell_fall | 59.4 | 1.79 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.066 ps/K at 1.20 V, +0.064 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (!A0&S) | cell_rise | 135.2 | 3.14 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.714 ps/K at 1.20 V, -0.013 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (!A0&S) | cell_fall | 67.8 | 1.71 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.074 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (A0&S) | cell_rise | 150.7 | 3.18 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.957 ps/K at 1.20 V, -0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (A0&S) | cell_fall | 59.5 | 1.79 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.066 ps/K at 1.20 V, +0.064 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (!A0&A1) | cell_rise | 161.9 | 3.15 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.969 ps/K at 1.20 V, -0.026 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (!A0&A1) | cell_fall | 63.8 | 1.86 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.109 ps/K at 1.20 V, +0.058 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (A0&!A1) | cell_rise | 160.4 | 3.37 | 1.00 | 1.767 V | d(delay)/dT -0.007 ps/K at 1.75 V, +0.014 ps/K at 1.80 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (A0&!A1) | cell_fall | 115.7 | 2.13 | 1.03 | 1.461 V | d(delay)/dT -0.003 ps/K at 1.45 V, +0.012 ps/K at 1.50 V; root interpolated |
