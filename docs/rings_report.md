<!-- Written by `obtra -j 6 rings --kind cells,leak` at commit 5eec43f (this machine, 8 cores, ngspice-45): out/rings/rings.md. -->

# Enable-NAND rings (20 stages after the enable gate, lod netlist, tt corner)

Model: f = 1/(2 N d), d = K V (1/In + 1/Ip)/2 + d0, N = stages + 1, In and Ip the alpha-power fits of the cell's nfet and pfet at |Vgs| = |Vds| = V; K (= k1 C) and d0 from two points: 25 C 1.8 V and 110 C 1.4 V. Held-out: 20 (V, T) points drawn in 1.4..1.95 V x -40..125 C.

| lib | cell | K (fF) | d0 (ps) | f 1.8 V 25 C (MHz) | leakage 1.8 V 25 C (nA) | energy/cycle (fJ) | held-out median | worst | worst at | model |
|---|---|---|---|---|---|---|---|---|---|---|
| hd | nand2_1 | 5.334 | -18.212 | 685.7 | 0.031 | 227.7 | 6.39 % | -19.8 % | -38.6 C, 1.508 V | **left out** |
| hdll | nand2_1 | 4.685 | -10.937 | 606.8 | 0.008 | 242.3 | 4.33 % | -14.9 % | -38.6 C, 1.508 V | **left out** |
| hd | inv_1 | 3.577 | -9.704 | 923.2 | 0.016 | 210.7 | 4.83 % | -16.3 % | -38.6 C, 1.508 V | **left out** |
| hdll | inv_1 | 3.268 | -5.620 | 810.4 | 0.004 | 225.5 | 3.30 % | -12.6 % | -38.6 C, 1.508 V | **left out** |
| hd | inv_8 | 4.428 | -12.029 | 746.2 | 0.130 | 1571.5 | 3.52 % | -11.8 % | -38.6 C, 1.508 V | **left out** |
| hdll | inv_8 | 4.183 | -8.267 | 651.6 | 0.037 | 1679.5 | 2.25 % | -8.9 % | -38.6 C, 1.508 V | **left out** |
| hd | nor3_2 | 13.286 | -45.434 | 275.6 | 0.009 | 713.7 | 2.33 % | -6.6 % | -38.6 C, 1.508 V | **left out** |
| hdll | nor3_2 | 12.945 | -35.952 | 231.9 | 0.007 | 764.4 | 1.42 % | -5.5 % | -38.6 C, 1.508 V | **left out** |
| hd | a21oi_2 | 9.876 | -33.938 | 371.6 | 0.008 | 586.0 | 4.72 % | -13.4 % | -38.6 C, 1.508 V | **left out** |
| hdll | a21oi_2 | 9.169 | -23.755 | 319.8 | 0.006 | 624.8 | 3.40 % | -10.4 % | -38.6 C, 1.508 V | **left out** |
| hd | xor2_1 | 14.608 | -45.787 | 240.1 | 0.034 | 460.9 | 3.26 % | -10.4 % | -38.6 C, 1.508 V | **left out** |
| hdll | xor2_1 | 13.816 | -32.438 | 206.1 | 0.010 | 491.3 | 1.85 % | -8.1 % | -38.6 C, 1.508 V | **left out** |
| hd | mux2i_1 | 10.986 | -42.869 | 359.9 | 0.019 | 310.8 | 6.62 % | -17.7 % | -38.6 C, 1.508 V | **left out** |
| hdll | mux2i_1 | 9.849 | -29.627 | 313.9 | 0.006 | 332.2 | 4.69 % | -13.5 % | -38.6 C, 1.508 V | **left out** |

Left out (worst past 5 % on the held-out set; not written, `predict ring` refuses them):

- hd nand2_1: worst -19.8 % at -38.6 C, 1.508 V, median 6.39 % (ring_model/tt/hd/lod/nand2_1/x20/frequency; out/rings/rejected/hd_nand2_1_lod_tt_x20.md)
- hdll nand2_1: worst -14.9 % at -38.6 C, 1.508 V, median 4.33 % (ring_model/tt/hdll/lod/nand2_1/x20/frequency; out/rings/rejected/hdll_nand2_1_lod_tt_x20.md)
- hd inv_1: worst -16.3 % at -38.6 C, 1.508 V, median 4.83 % (ring_model/tt/hd/lod/inv_1/x20/frequency; out/rings/rejected/hd_inv_1_lod_tt_x20.md)
- hdll inv_1: worst -12.6 % at -38.6 C, 1.508 V, median 3.30 % (ring_model/tt/hdll/lod/inv_1/x20/frequency; out/rings/rejected/hdll_inv_1_lod_tt_x20.md)
- hd inv_8: worst -11.8 % at -38.6 C, 1.508 V, median 3.52 % (ring_model/tt/hd/lod/inv_8/x20/frequency; out/rings/rejected/hd_inv_8_lod_tt_x20.md)
- hdll inv_8: worst -8.9 % at -38.6 C, 1.508 V, median 2.25 % (ring_model/tt/hdll/lod/inv_8/x20/frequency; out/rings/rejected/hdll_inv_8_lod_tt_x20.md)
- hd nor3_2: worst -6.6 % at -38.6 C, 1.508 V, median 2.33 % (ring_model/tt/hd/lod/nor3_2/x20/frequency; out/rings/rejected/hd_nor3_2_lod_tt_x20.md)
- hdll nor3_2: worst -5.5 % at -38.6 C, 1.508 V, median 1.42 % (ring_model/tt/hdll/lod/nor3_2/x20/frequency; out/rings/rejected/hdll_nor3_2_lod_tt_x20.md)
- hd a21oi_2: worst -13.4 % at -38.6 C, 1.508 V, median 4.72 % (ring_model/tt/hd/lod/a21oi_2/x20/frequency; out/rings/rejected/hd_a21oi_2_lod_tt_x20.md)
- hdll a21oi_2: worst -10.4 % at -38.6 C, 1.508 V, median 3.40 % (ring_model/tt/hdll/lod/a21oi_2/x20/frequency; out/rings/rejected/hdll_a21oi_2_lod_tt_x20.md)
- hd xor2_1: worst -10.4 % at -38.6 C, 1.508 V, median 3.26 % (ring_model/tt/hd/lod/xor2_1/x20/frequency; out/rings/rejected/hd_xor2_1_lod_tt_x20.md)
- hdll xor2_1: worst -8.1 % at -38.6 C, 1.508 V, median 1.85 % (ring_model/tt/hdll/lod/xor2_1/x20/frequency; out/rings/rejected/hdll_xor2_1_lod_tt_x20.md)
- hd mux2i_1: worst -17.7 % at -38.6 C, 1.508 V, median 6.62 % (ring_model/tt/hd/lod/mux2i_1/x20/frequency; out/rings/rejected/hd_mux2i_1_lod_tt_x20.md)
- hdll mux2i_1: worst -13.5 % at -38.6 C, 1.508 V, median 4.69 % (ring_model/tt/hdll/lod/mux2i_1/x20/frequency; out/rings/rejected/hdll_mux2i_1_lod_tt_x20.md)

Time: 50 s for 308 ring points (0.16 s per point on 6 workers, including device fits).
