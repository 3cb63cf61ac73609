# Delay scaling with supply and temperature (tt corner, lod netlist)

Reference point per arc: the middle of its own 7x7 grid. Temperatures outside -40..125 C are EXTRAPOLATED (marked *) and take no part in the inversion slope.

| lib | flavour | cell | arc | edge | delay 1.8 V 25 C (ps) | x at 1.20 V | x at 125 C | inversion supply | how |
|---|---|---|---|---|---|---|---|---|---|
| hd | shipped | sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_rise | 128.6 | 2.38 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.299 ps/K at 1.20 V, -0.111 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | A->Y (-) | cell_fall | 105.9 | 2.11 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.063 ps/K at 1.20 V, +0.091 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_rise | 136.0 | 2.37 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.378 ps/K at 1.20 V, -0.119 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nand2_1 | B->Y (-) | cell_fall | 104.5 | 2.24 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.066 ps/K at 1.20 V, +0.081 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_rise | 124.0 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.053 ps/K at 1.20 V, -0.102 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_1 | A->Y (-) | cell_fall | 85.3 | 1.81 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.003 ps/K at 1.20 V, +0.046 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_rise | 85.3 | 2.15 | 0.83 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.765 ps/K at 1.20 V, -0.117 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__inv_8 | A->Y (-) | cell_fall | 45.3 | 2.14 | 1.02 | 1.679 V | d(delay)/dT -0.002 ps/K at 1.65 V, +0.001 ps/K at 1.70 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_rise | 192.4 | 3.49 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.176 ps/K at 1.20 V, -0.194 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | A->Y (-) | cell_fall | 65.0 | 1.72 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.028 ps/K at 1.20 V, +0.040 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_rise | 186.0 | 3.49 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.172 ps/K at 1.20 V, -0.199 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | B->Y (-) | cell_fall | 61.0 | 1.79 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.017 ps/K at 1.20 V, +0.035 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_rise | 157.1 | 3.59 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.873 ps/K at 1.20 V, -0.164 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__nor3_2 | C->Y (-) | cell_fall | 54.6 | 1.95 | 1.04 | 1.443 V | d(delay)/dT -0.002 ps/K at 1.40 V, +0.000 ps/K at 1.45 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_rise | 147.8 | 3.13 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.721 ps/K at 1.20 V, -0.165 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A1->Y (-) | cell_fall | 81.1 | 1.88 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.093 ps/K at 1.20 V, +0.075 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_rise | 163.5 | 3.09 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.916 ps/K at 1.20 V, -0.179 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | A2->Y (-) | cell_fall | 79.9 | 2.03 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.094 ps/K at 1.20 V, +0.056 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_rise | 114.3 | 2.73 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.722 ps/K at 1.20 V, -0.119 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__a21oi_2 | B1->Y (-) | cell_fall | 55.5 | 1.94 | 1.03 | 1.472 V | d(delay)/dT -0.001 ps/K at 1.45 V, +0.001 ps/K at 1.50 V; root interpolated |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_rise | 173.0 | 3.33 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.201 ps/K at 1.20 V, -0.068 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (+) | cell_fall | 164.8 | 2.85 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.924 ps/K at 1.20 V, -0.090 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_rise | 197.0 | 3.20 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.777 ps/K at 1.20 V, -0.205 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | A->X (-) | cell_fall | 92.6 | 2.07 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.117 ps/K at 1.20 V, +0.074 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_rise | 172.4 | 3.48 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.434 ps/K at 1.20 V, -0.089 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (+) | cell_fall | 151.9 | 2.81 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.817 ps/K at 1.20 V, -0.061 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_rise | 179.9 | 3.22 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.445 ps/K at 1.20 V, -0.187 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__xor2_1 | B->X (-) | cell_fall | 94.9 | 1.92 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.088 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_rise | 164.1 | 3.25 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.370 ps/K at 1.20 V, -0.152 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A0->Y (-) | cell_fall | 98.0 | 1.97 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.123 ps/K at 1.20 V, +0.093 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_rise | 169.8 | 3.40 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.854 ps/K at 1.20 V, -0.163 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | A1->Y (-) | cell_fall | 97.8 | 1.96 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.121 ps/K at 1.20 V, +0.091 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_rise | 194.0 | 3.24 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.841 ps/K at 1.20 V, -0.207 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (-) | cell_fall | 92.9 | 2.12 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.111 ps/K at 1.20 V, +0.074 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_rise | 199.2 | 3.59 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.405 ps/K at 1.20 V, -0.109 ps/K at 1.95 V) |
| hd | shipped | sky130_fd_sc_hd__mux2i_1 | S->Y (+) | cell_fall | 140.8 | 2.27 | 1.00 | 1.911 V | d(delay)/dT -0.001 ps/K at 1.90 V, +0.003 ps/K at 1.95 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | A->Y (-) | cell_rise | 101.9 | 1.86 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.557 ps/K at 1.20 V, -0.101 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | A->Y (-) | cell_fall | 105.8 | 2.11 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.060 ps/K at 1.20 V, +0.097 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | B->Y (-) | cell_rise | 107.3 | 1.85 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.583 ps/K at 1.20 V, -0.102 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nand2_1_obtra_svt | B->Y (-) | cell_fall | 104.2 | 2.25 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.064 ps/K at 1.20 V, +0.085 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_1_obtra_svt | A->Y (-) | cell_rise | 98.2 | 1.80 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.475 ps/K at 1.20 V, -0.094 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_1_obtra_svt | A->Y (-) | cell_fall | 85.4 | 1.81 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.001 ps/K at 1.20 V, +0.052 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_8_obtra_svt | A->Y (-) | cell_rise | 63.8 | 1.92 | 0.79 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.353 ps/K at 1.20 V, -0.104 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__inv_8_obtra_svt | A->Y (-) | cell_fall | 45.3 | 2.13 | 1.05 | 1.600 V | d(delay)/dT -0.000 ps/K at 1.60 V, +0.004 ps/K at 1.65 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | A->Y (-) | cell_rise | 149.0 | 2.65 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.745 ps/K at 1.20 V, -0.178 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | A->Y (-) | cell_fall | 66.2 | 1.73 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.033 ps/K at 1.20 V, +0.044 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | B->Y (-) | cell_rise | 145.2 | 2.59 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.720 ps/K at 1.20 V, -0.176 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | B->Y (-) | cell_fall | 61.6 | 1.80 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.019 ps/K at 1.20 V, +0.039 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | C->Y (-) | cell_rise | 121.1 | 2.59 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.584 ps/K at 1.20 V, -0.117 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__nor3_2_obtra_svt | C->Y (-) | cell_fall | 54.8 | 1.95 | 1.05 | 1.412 V | d(delay)/dT -0.001 ps/K at 1.40 V, +0.002 ps/K at 1.45 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A1->Y (-) | cell_rise | 115.7 | 2.38 | 0.83 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.124 ps/K at 1.20 V, -0.161 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A1->Y (-) | cell_fall | 81.8 | 1.91 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.096 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A2->Y (-) | cell_rise | 127.1 | 2.34 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.191 ps/K at 1.20 V, -0.165 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | A2->Y (-) | cell_fall | 80.6 | 2.07 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.099 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | B1->Y (-) | cell_rise | 90.4 | 2.07 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.714 ps/K at 1.20 V, -0.111 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__a21oi_2_obtra_svt | B1->Y (-) | cell_fall | 55.5 | 1.94 | 1.05 | 1.446 V | d(delay)/dT -0.003 ps/K at 1.40 V, +0.000 ps/K at 1.45 V; root interpolated |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (+) | cell_rise | 145.0 | 2.46 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.190 ps/K at 1.20 V, -0.033 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (+) | cell_fall | 138.4 | 2.39 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.847 ps/K at 1.20 V, -0.083 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (-) | cell_rise | 153.2 | 2.39 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.514 ps/K at 1.20 V, -0.181 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | A->X (-) | cell_fall | 93.2 | 2.10 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.119 ps/K at 1.20 V, +0.076 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (+) | cell_rise | 142.4 | 2.57 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.299 ps/K at 1.20 V, -0.047 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (+) | cell_fall | 128.1 | 2.30 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.773 ps/K at 1.20 V, -0.048 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (-) | cell_rise | 140.3 | 2.42 | 0.85 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.400 ps/K at 1.20 V, -0.167 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__xor2_1_obtra_svt | B->X (-) | cell_fall | 95.5 | 1.96 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.117 ps/K at 1.20 V, +0.091 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A0->Y (-) | cell_rise | 127.5 | 2.36 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.319 ps/K at 1.20 V, -0.105 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A0->Y (-) | cell_fall | 98.6 | 2.00 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.125 ps/K at 1.20 V, +0.097 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A1->Y (-) | cell_rise | 132.6 | 2.44 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.479 ps/K at 1.20 V, -0.112 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | A1->Y (-) | cell_fall | 98.3 | 1.99 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.122 ps/K at 1.20 V, +0.094 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (-) | cell_rise | 150.8 | 2.40 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.537 ps/K at 1.20 V, -0.184 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (-) | cell_fall | 93.3 | 2.15 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.113 ps/K at 1.20 V, +0.076 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (+) | cell_rise | 163.0 | 2.60 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.633 ps/K at 1.20 V, -0.064 ps/K at 1.95 V) |
| hd | svt | sky130_fd_sc_hd__mux2i_1_obtra_svt | S->Y (+) | cell_fall | 121.3 | 2.21 | 1.00 | 1.817 V | d(delay)/dT -0.002 ps/K at 1.80 V, +0.004 ps/K at 1.85 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | A->Y (-) | cell_rise | 128.0 | 2.37 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.286 ps/K at 1.20 V, -0.107 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | A->Y (-) | cell_fall | 85.3 | 1.80 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.082 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | B->Y (-) | cell_rise | 134.6 | 2.39 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.375 ps/K at 1.20 V, -0.115 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nand2_1_obtra_lvt | B->Y (-) | cell_fall | 80.7 | 1.94 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.092 ps/K at 1.20 V, +0.065 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_1_obtra_lvt | A->Y (-) | cell_rise | 123.6 | 2.25 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.043 ps/K at 1.20 V, -0.097 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_1_obtra_lvt | A->Y (-) | cell_fall | 67.8 | 1.70 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.014 ps/K at 1.20 V, +0.044 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_8_obtra_lvt | A->Y (-) | cell_rise | 84.9 | 2.13 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.748 ps/K at 1.20 V, -0.107 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__inv_8_obtra_lvt | A->Y (-) | cell_fall | 30.1 | 2.48 | 1.06 | 1.605 V | d(delay)/dT -0.000 ps/K at 1.60 V, +0.003 ps/K at 1.65 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | A->Y (-) | cell_rise | 188.6 | 3.47 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.029 ps/K at 1.20 V, -0.188 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | A->Y (-) | cell_fall | 48.2 | 1.81 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.025 ps/K at 1.20 V, +0.037 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | B->Y (-) | cell_rise | 182.1 | 3.47 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.026 ps/K at 1.20 V, -0.193 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | B->Y (-) | cell_fall | 44.9 | 1.91 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.018 ps/K at 1.20 V, +0.034 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | C->Y (-) | cell_rise | 153.5 | 3.55 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.718 ps/K at 1.20 V, -0.149 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__nor3_2_obtra_lvt | C->Y (-) | cell_fall | 38.5 | 2.15 | 1.06 | 1.394 V | d(delay)/dT -0.002 ps/K at 1.35 V, +0.000 ps/K at 1.40 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A1->Y (-) | cell_rise | 145.8 | 3.12 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.650 ps/K at 1.20 V, -0.160 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A1->Y (-) | cell_fall | 62.2 | 1.79 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.080 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A2->Y (-) | cell_rise | 159.4 | 3.13 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.869 ps/K at 1.20 V, -0.173 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | A2->Y (-) | cell_fall | 59.4 | 1.92 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.080 ps/K at 1.20 V, +0.049 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | B1->Y (-) | cell_rise | 113.2 | 2.70 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.675 ps/K at 1.20 V, -0.111 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__a21oi_2_obtra_lvt | B1->Y (-) | cell_fall | 39.6 | 2.13 | 1.06 | 1.426 V | d(delay)/dT -0.001 ps/K at 1.40 V, +0.001 ps/K at 1.45 V; root interpolated |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (+) | cell_rise | 153.9 | 3.53 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.135 ps/K at 1.20 V, -0.063 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (+) | cell_fall | 151.2 | 2.70 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.675 ps/K at 1.20 V, -0.092 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (-) | cell_rise | 192.8 | 3.23 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.730 ps/K at 1.20 V, -0.200 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | A->X (-) | cell_fall | 71.0 | 1.87 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.108 ps/K at 1.20 V, +0.061 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (+) | cell_rise | 150.4 | 3.75 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.356 ps/K at 1.20 V, -0.079 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (+) | cell_fall | 138.8 | 2.62 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.561 ps/K at 1.20 V, -0.056 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (-) | cell_rise | 177.8 | 3.21 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.379 ps/K at 1.20 V, -0.184 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__xor2_1_obtra_lvt | B->X (-) | cell_fall | 75.4 | 1.73 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.108 ps/K at 1.20 V, +0.079 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A0->Y (-) | cell_rise | 162.1 | 3.24 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.298 ps/K at 1.20 V, -0.144 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A0->Y (-) | cell_fall | 77.6 | 1.73 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.114 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A1->Y (-) | cell_rise | 167.7 | 3.38 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.772 ps/K at 1.20 V, -0.155 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | A1->Y (-) | cell_fall | 77.5 | 1.73 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.112 ps/K at 1.20 V, +0.082 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (-) | cell_rise | 190.0 | 3.27 | 0.86 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.801 ps/K at 1.20 V, -0.201 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (-) | cell_fall | 70.7 | 1.90 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.105 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (+) | cell_rise | 178.5 | 3.84 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.350 ps/K at 1.20 V, -0.095 ps/K at 1.95 V) |
| hd | lvt | sky130_fd_sc_hd__mux2i_1_obtra_lvt | S->Y (+) | cell_fall | 125.0 | 2.03 | 0.98 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.429 ps/K at 1.20 V, -0.010 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | A->Y when (B) | cell_rise | 113.3 | 2.83 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.291 ps/K at 1.20 V, -0.032 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | A->Y when (B) | cell_fall | 86.1 | 2.14 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.067 ps/K at 1.20 V, +0.079 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | B->Y when (A) | cell_rise | 121.4 | 2.83 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.387 ps/K at 1.20 V, -0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nand2_1 | B->Y when (A) | cell_fall | 86.3 | 2.24 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.073 ps/K at 1.20 V, +0.075 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_1 | A->Y (-) | cell_rise | 108.9 | 2.63 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.015 ps/K at 1.20 V, -0.030 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_1 | A->Y (-) | cell_fall | 68.7 | 1.81 | 1.05 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.011 ps/K at 1.20 V, +0.039 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_8 | A->Y (-) | cell_rise | 75.3 | 2.48 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.782 ps/K at 1.20 V, -0.052 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__inv_8 | A->Y (-) | cell_fall | 37.9 | 2.04 | 1.03 | 1.548 V | d(delay)/dT -0.002 ps/K at 1.50 V, +0.000 ps/K at 1.55 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | A->Y when (!B&!C) | cell_rise | 192.2 | 3.92 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.063 ps/K at 1.20 V, -0.026 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | A->Y when (!B&!C) | cell_fall | 54.7 | 1.64 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.030 ps/K at 1.20 V, +0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | B->Y when (!A&!C) | cell_rise | 182.8 | 4.01 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.100 ps/K at 1.20 V, -0.040 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | B->Y when (!A&!C) | cell_fall | 53.0 | 1.70 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.026 ps/K at 1.20 V, +0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | C->Y when (!A&!B) | cell_rise | 147.5 | 4.24 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.810 ps/K at 1.20 V, -0.059 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__nor3_2 | C->Y when (!A&!B) | cell_fall | 46.8 | 1.86 | 1.05 | 1.234 V | d(delay)/dT -0.002 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A1->Y when (A2&!B1) | cell_rise | 140.1 | 3.62 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.666 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A1->Y when (A2&!B1) | cell_fall | 68.5 | 1.86 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.098 ps/K at 1.20 V, +0.067 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A2->Y when (A1&!B1) | cell_rise | 158.5 | 3.57 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.916 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | A2->Y when (A1&!B1) | cell_fall | 68.4 | 2.00 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.102 ps/K at 1.20 V, +0.058 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&!A2) | cell_rise | 102.5 | 3.27 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.720 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&!A2) | cell_fall | 45.8 | 1.87 | 1.04 | 1.261 V | d(delay)/dT -0.000 ps/K at 1.25 V, +0.001 ps/K at 1.30 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&A2) | cell_rise | 121.5 | 3.69 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.526 ps/K at 1.20 V, -0.048 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (!A1&A2) | cell_fall | 46.2 | 1.86 | 1.04 | 1.231 V | d(delay)/dT -0.002 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (A1&!A2) | cell_rise | 142.2 | 3.65 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.834 ps/K at 1.20 V, -0.049 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__a21oi_2 | B1->Y when (A1&!A2) | cell_fall | 46.5 | 1.85 | 1.05 | 1.209 V | d(delay)/dT -0.001 ps/K at 1.20 V, +0.002 ps/K at 1.25 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (!B) | cell_rise | 164.9 | 3.71 | 0.98 | 1.834 V | d(delay)/dT -0.012 ps/K at 1.80 V, +0.006 ps/K at 1.85 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (!B) | cell_fall | 165.9 | 3.29 | 0.98 | 1.853 V | d(delay)/dT -0.001 ps/K at 1.85 V, +0.008 ps/K at 1.90 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (B) | cell_rise | 187.7 | 3.67 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.628 ps/K at 1.20 V, -0.041 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | A->X when (B) | cell_fall | 78.0 | 2.04 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.121 ps/K at 1.20 V, +0.072 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (!A) | cell_rise | 167.1 | 3.89 | 0.97 | 1.882 V | d(delay)/dT -0.011 ps/K at 1.85 V, +0.006 ps/K at 1.90 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (!A) | cell_fall | 149.7 | 3.33 | 0.99 | 1.858 V | d(delay)/dT -0.002 ps/K at 1.85 V, +0.008 ps/K at 1.90 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (A) | cell_rise | 168.3 | 3.69 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.247 ps/K at 1.20 V, -0.038 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__xor2_1 | B->X when (A) | cell_fall | 78.4 | 1.92 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.117 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (!A1&!S) | cell_rise | 151.5 | 3.81 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.226 ps/K at 1.20 V, -0.034 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (!A1&!S) | cell_fall | 81.8 | 1.97 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.128 ps/K at 1.20 V, +0.084 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (A1&!S) | cell_rise | 172.3 | 3.80 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.663 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A0->Y when (A1&!S) | cell_fall | 72.9 | 2.03 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.055 ps/K at 1.20 V, +0.067 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (!A0&S) | cell_rise | 156.9 | 4.02 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.753 ps/K at 1.20 V, -0.038 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (!A0&S) | cell_fall | 82.3 | 1.98 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.127 ps/K at 1.20 V, +0.083 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (A0&S) | cell_rise | 178.4 | 4.01 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.277 ps/K at 1.20 V, -0.051 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | A1->Y when (A0&S) | cell_fall | 73.1 | 2.04 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.054 ps/K at 1.20 V, +0.067 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (!A0&A1) | cell_rise | 186.4 | 3.72 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.716 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (!A0&A1) | cell_fall | 80.7 | 2.12 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.119 ps/K at 1.20 V, +0.075 ps/K at 1.95 V) |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (A0&!A1) | cell_rise | 200.2 | 4.03 | 0.97 | 1.866 V | d(delay)/dT -0.006 ps/K at 1.85 V, +0.013 ps/K at 1.90 V; root interpolated |
| hdll | shipped | sky130_fd_sc_hdll__mux2i_1 | S->Y when (A0&!A1) | cell_fall | 132.9 | 2.48 | 1.04 | 1.468 V | d(delay)/dT -0.009 ps/K at 1.45 V, +0.016 ps/K at 1.50 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | A->Y when (B) | cell_rise | 97.5 | 2.19 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.757 ps/K at 1.20 V, -0.069 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | A->Y when (B) | cell_fall | 85.9 | 2.14 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.066 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | B->Y when (A) | cell_rise | 104.2 | 2.18 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.807 ps/K at 1.20 V, -0.075 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nand2_1_obtra_svt | B->Y when (A) | cell_fall | 86.1 | 2.25 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.073 ps/K at 1.20 V, +0.076 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_1_obtra_svt | A->Y (-) | cell_rise | 93.4 | 2.07 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.614 ps/K at 1.20 V, -0.064 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_1_obtra_svt | A->Y (-) | cell_fall | 68.7 | 1.81 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.010 ps/K at 1.20 V, +0.042 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_8_obtra_svt | A->Y (-) | cell_rise | 65.0 | 2.03 | 0.84 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.467 ps/K at 1.20 V, -0.081 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__inv_8_obtra_svt | A->Y (-) | cell_fall | 37.8 | 2.04 | 1.04 | 1.530 V | d(delay)/dT -0.001 ps/K at 1.50 V, +0.001 ps/K at 1.55 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | A->Y when (!B&!C) | cell_rise | 163.1 | 2.98 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.306 ps/K at 1.20 V, -0.112 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | A->Y when (!B&!C) | cell_fall | 55.4 | 1.66 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.041 ps/K at 1.20 V, +0.039 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | B->Y when (!A&!C) | cell_rise | 154.9 | 3.00 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.303 ps/K at 1.20 V, -0.120 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | B->Y when (!A&!C) | cell_fall | 53.5 | 1.72 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.033 ps/K at 1.20 V, +0.037 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | C->Y when (!A&!B) | cell_rise | 123.1 | 3.13 | 0.87 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.130 ps/K at 1.20 V, -0.102 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__nor3_2_obtra_svt | C->Y when (!A&!B) | cell_fall | 46.9 | 1.86 | 1.05 | 1.234 V | d(delay)/dT -0.002 ps/K at 1.20 V, +0.001 ps/K at 1.25 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A1->Y when (A2&!B1) | cell_rise | 119.8 | 2.75 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.502 ps/K at 1.20 V, -0.106 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A1->Y when (A2&!B1) | cell_fall | 69.0 | 1.89 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.111 ps/K at 1.20 V, +0.071 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A2->Y when (A1&!B1) | cell_rise | 134.7 | 2.69 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.630 ps/K at 1.20 V, -0.115 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | A2->Y when (A1&!B1) | cell_fall | 68.9 | 2.03 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.116 ps/K at 1.20 V, +0.061 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&!A2) | cell_rise | 88.3 | 2.47 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.975 ps/K at 1.20 V, -0.075 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&!A2) | cell_fall | 45.7 | 1.88 | 1.05 | 1.283 V | d(delay)/dT -0.001 ps/K at 1.25 V, +0.001 ps/K at 1.30 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&A2) | cell_rise | 103.4 | 2.75 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.416 ps/K at 1.20 V, -0.084 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (!A1&A2) | cell_fall | 46.2 | 1.86 | 1.05 | 1.243 V | d(delay)/dT -0.003 ps/K at 1.20 V, +0.000 ps/K at 1.25 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (A1&!A2) | cell_rise | 120.4 | 2.71 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.575 ps/K at 1.20 V, -0.095 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__a21oi_2_obtra_svt | B1->Y when (A1&!A2) | cell_fall | 46.5 | 1.85 | 1.05 | 1.223 V | d(delay)/dT -0.001 ps/K at 1.20 V, +0.002 ps/K at 1.25 V; root interpolated |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (!B) | cell_rise | 145.8 | 2.78 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.644 ps/K at 1.20 V, -0.016 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (!B) | cell_fall | 148.4 | 2.66 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.229 ps/K at 1.20 V, -0.045 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (B) | cell_rise | 159.5 | 2.75 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.023 ps/K at 1.20 V, -0.124 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | A->X when (B) | cell_fall | 78.5 | 2.08 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.133 ps/K at 1.20 V, +0.075 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (!A) | cell_rise | 146.3 | 2.90 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.813 ps/K at 1.20 V, -0.031 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (!A) | cell_fall | 133.9 | 2.66 | 0.96 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.172 ps/K at 1.20 V, -0.019 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (A) | cell_rise | 143.3 | 2.78 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.823 ps/K at 1.20 V, -0.113 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__xor2_1_obtra_svt | B->X when (A) | cell_fall | 78.8 | 1.96 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.128 ps/K at 1.20 V, +0.080 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (!A1&!S) | cell_rise | 128.1 | 2.82 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.784 ps/K at 1.20 V, -0.081 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (!A1&!S) | cell_fall | 82.3 | 2.01 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.141 ps/K at 1.20 V, +0.088 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (A1&!S) | cell_rise | 144.8 | 2.81 | 0.89 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.024 ps/K at 1.20 V, -0.106 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A0->Y when (A1&!S) | cell_fall | 72.7 | 2.04 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.054 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (!A0&S) | cell_rise | 133.4 | 2.94 | 0.90 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.055 ps/K at 1.20 V, -0.088 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (!A0&S) | cell_fall | 82.7 | 2.02 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.140 ps/K at 1.20 V, +0.086 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (A0&S) | cell_rise | 150.7 | 2.94 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.344 ps/K at 1.20 V, -0.117 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | A1->Y when (A0&S) | cell_fall | 72.9 | 2.05 | 1.09 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.054 ps/K at 1.20 V, +0.069 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (!A0&A1) | cell_rise | 158.1 | 2.77 | 0.88 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.067 ps/K at 1.20 V, -0.127 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (!A0&A1) | cell_fall | 81.1 | 2.15 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.131 ps/K at 1.20 V, +0.077 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (A0&!A1) | cell_rise | 174.8 | 2.97 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.402 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | svt | sky130_fd_sc_hdll__mux2i_1_obtra_svt | S->Y when (A0&!A1) | cell_fall | 123.2 | 2.23 | 1.02 | 1.478 V | d(delay)/dT -0.008 ps/K at 1.45 V, +0.006 ps/K at 1.50 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | A->Y when (B) | cell_rise | 112.5 | 2.83 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.276 ps/K at 1.20 V, -0.031 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | A->Y when (B) | cell_fall | 69.9 | 1.79 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.088 ps/K at 1.20 V, +0.068 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | B->Y when (A) | cell_rise | 119.7 | 2.85 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.383 ps/K at 1.20 V, -0.032 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nand2_1_obtra_lvt | B->Y when (A) | cell_fall | 67.3 | 1.92 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.090 ps/K at 1.20 V, +0.059 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_1_obtra_lvt | A->Y (-) | cell_rise | 108.2 | 2.63 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.003 ps/K at 1.20 V, -0.028 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_1_obtra_lvt | A->Y (-) | cell_fall | 55.5 | 1.66 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.018 ps/K at 1.20 V, +0.036 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_8_obtra_lvt | A->Y (-) | cell_rise | 74.7 | 2.46 | 0.91 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -0.761 ps/K at 1.20 V, -0.048 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__inv_8_obtra_lvt | A->Y (-) | cell_fall | 26.3 | 2.29 | 1.06 | 1.495 V | d(delay)/dT -0.002 ps/K at 1.45 V, +0.000 ps/K at 1.50 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | A->Y when (!B&!C) | cell_rise | 187.7 | 3.90 | 0.95 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.893 ps/K at 1.20 V, -0.023 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | A->Y when (!B&!C) | cell_fall | 41.6 | 1.68 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.024 ps/K at 1.20 V, +0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | B->Y when (!A&!C) | cell_rise | 178.3 | 3.98 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.931 ps/K at 1.20 V, -0.038 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | B->Y when (!A&!C) | cell_fall | 40.3 | 1.74 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.022 ps/K at 1.20 V, +0.031 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | C->Y when (!A&!B) | cell_rise | 142.6 | 4.21 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.631 ps/K at 1.20 V, -0.050 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__nor3_2_obtra_lvt | C->Y when (!A&!B) | cell_fall | 34.0 | 1.99 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.001 ps/K at 1.20 V, +0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A1->Y when (A2&!B1) | cell_rise | 137.8 | 3.60 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.582 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A1->Y when (A2&!B1) | cell_fall | 53.7 | 1.69 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.082 ps/K at 1.20 V, +0.060 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A2->Y when (A1&!B1) | cell_rise | 153.9 | 3.61 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.862 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | A2->Y when (A1&!B1) | cell_fall | 51.8 | 1.83 | 1.10 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.084 ps/K at 1.20 V, +0.046 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&!A2) | cell_rise | 100.8 | 3.24 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -1.664 ps/K at 1.20 V, -0.039 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&!A2) | cell_fall | 33.7 | 2.00 | 1.06 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.000 ps/K at 1.20 V, +0.023 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&A2) | cell_rise | 119.3 | 3.67 | 0.92 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.442 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (!A1&A2) | cell_fall | 34.1 | 1.98 | 1.07 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.002 ps/K at 1.20 V, +0.024 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (A1&!A2) | cell_rise | 137.2 | 3.69 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -2.771 ps/K at 1.20 V, -0.044 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__a21oi_2_obtra_lvt | B1->Y when (A1&!A2) | cell_fall | 35.0 | 1.94 | 1.08 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.004 ps/K at 1.20 V, +0.028 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (!B) | cell_rise | 149.2 | 3.90 | 0.98 | 1.835 V | d(delay)/dT -0.012 ps/K at 1.80 V, +0.005 ps/K at 1.85 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (!B) | cell_fall | 152.0 | 3.15 | 0.98 | 1.923 V | d(delay)/dT -0.003 ps/K at 1.90 V, +0.003 ps/K at 1.95 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (B) | cell_rise | 182.9 | 3.71 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.575 ps/K at 1.20 V, -0.041 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | A->X when (B) | cell_fall | 60.4 | 1.81 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.107 ps/K at 1.20 V, +0.057 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (!A) | cell_rise | 148.2 | 4.14 | 0.97 | 1.878 V | d(delay)/dT -0.009 ps/K at 1.85 V, +0.007 ps/K at 1.90 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (!A) | cell_fall | 135.7 | 3.16 | 0.99 | 1.876 V | d(delay)/dT -0.005 ps/K at 1.85 V, +0.004 ps/K at 1.90 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (A) | cell_rise | 165.9 | 3.68 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.171 ps/K at 1.20 V, -0.038 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__xor2_1_obtra_lvt | B->X when (A) | cell_fall | 63.2 | 1.68 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.105 ps/K at 1.20 V, +0.068 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (!A1&!S) | cell_rise | 148.9 | 3.80 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.144 ps/K at 1.20 V, -0.029 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (!A1&!S) | cell_fall | 65.8 | 1.68 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.113 ps/K at 1.20 V, +0.074 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (A1&!S) | cell_rise | 167.0 | 3.86 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.605 ps/K at 1.20 V, -0.041 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A0->Y when (A1&!S) | cell_fall | 58.2 | 1.78 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.066 ps/K at 1.20 V, +0.063 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (!A0&S) | cell_rise | 154.2 | 4.01 | 0.94 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.658 ps/K at 1.20 V, -0.034 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (!A0&S) | cell_fall | 66.1 | 1.68 | 1.12 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.113 ps/K at 1.20 V, +0.073 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (A0&S) | cell_rise | 172.9 | 4.07 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -4.207 ps/K at 1.20 V, -0.048 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | A1->Y when (A0&S) | cell_fall | 58.3 | 1.78 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.067 ps/K at 1.20 V, +0.063 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (!A0&A1) | cell_rise | 181.9 | 3.76 | 0.93 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT -3.674 ps/K at 1.20 V, -0.043 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (!A0&A1) | cell_fall | 62.1 | 1.84 | 1.11 | none in range | no inversion in 1.20..1.95 V (d(delay)/dT +0.107 ps/K at 1.20 V, +0.057 ps/K at 1.95 V) |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (A0&!A1) | cell_rise | 182.0 | 4.26 | 0.98 | 1.856 V | d(delay)/dT -0.002 ps/K at 1.85 V, +0.017 ps/K at 1.90 V; root interpolated |
| hdll | lvt | sky130_fd_sc_hdll__mux2i_1_obtra_lvt | S->Y when (A0&!A1) | cell_fall | 118.0 | 2.25 | 1.03 | 1.524 V | d(delay)/dT -0.007 ps/K at 1.50 V, +0.008 ps/K at 1.55 V; root interpolated |
