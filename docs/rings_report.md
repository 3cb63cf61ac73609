# Enable-NAND rings (20 stages after the enable gate, lod netlist, tt corner)

Model: f = 1/(2 N d), d = K V (1/In + 1/Ip)/2 + d0, N = stages + 1, In and Ip the alpha-power fits of the cell's nfet and pfet at |Vgs| = |Vds| = V; K (= k1 C) and d0 from two points: 25 C 1.8 V and 110 C 1.4 V. Held-out: 20 (V, T) points drawn in 1.4..1.95 V x -40..125 C.

| lib | cell | K (fF) | d0 (ps) | f 1.8 V 25 C (MHz) | leakage 1.8 V 25 C (nA) | energy/cycle (fJ) | held-out median | worst | worst at |
|---|---|---|---|---|---|---|---|---|---|
| hd | nand2_1 | 4.083 | 0.387 | 685.7 | 0.031 | 227.7 | 6.14 % | -14.4 % | -38.6 C, 1.508 V |
| hdll | nand2_1 | 3.873 | 2.877 | 606.8 | 0.008 | 242.3 | 5.01 % | -12.7 % | -38.6 C, 1.508 V |
| hd | inv_1 | 2.738 | 2.767 | 923.2 | 0.016 | 210.7 | 4.65 % | -11.1 % | -38.6 C, 1.508 V |
| hdll | inv_1 | 2.701 | 4.016 | 810.4 | 0.004 | 225.5 | 3.99 % | -10.4 % | -38.6 C, 1.508 V |
| hd | inv_8 | 3.389 | 3.408 | 746.2 | 0.130 | 1571.5 | 3.41 % | +7.2 % | 118 C, 1.938 V |
| hdll | inv_8 | 3.458 | 4.069 | 651.6 | 0.037 | 1679.5 | 3.16 % | +6.9 % | 118 C, 1.938 V |
| hd | nor3_2 | 10.168 | 0.886 | 275.6 | 0.009 | 713.7 | 1.60 % | +4.8 % | 118 C, 1.938 V |
| hdll | nor3_2 | 10.701 | 2.219 | 231.9 | 0.007 | 764.4 | 2.23 % | +5.6 % | 118 C, 1.938 V |
| hd | a21oi_2 | 7.559 | 0.495 | 371.6 | 0.008 | 586.0 | 4.52 % | +9.7 % | 118 C, 1.938 V |
| hdll | a21oi_2 | 7.579 | 3.280 | 319.8 | 0.006 | 624.8 | 4.10 % | +9.2 % | 118 C, 1.938 V |
| hd | xor2_1 | 11.180 | 5.143 | 240.1 | 0.034 | 460.9 | 2.91 % | +6.1 % | 118 C, 1.938 V |
| hdll | xor2_1 | 11.421 | 8.302 | 206.1 | 0.010 | 491.3 | 2.92 % | +6.1 % | 118 C, 1.938 V |
| hd | mux2i_1 | 8.408 | -4.566 | 359.9 | 0.019 | 310.8 | 6.51 % | +14.2 % | 118 C, 1.938 V |
| hdll | mux2i_1 | 8.142 | -0.584 | 313.9 | 0.006 | 332.2 | 5.50 % | +12.3 % | 118 C, 1.938 V |

Time: 3887 s for 308 ring points (12.62 s per point on 2 workers while a tvcheck ran on the other cores, including device fits; 612 s on 8 free workers in session 3).

Re-run in session 5: both libraries now use lod netlists from the layout (hdll: per-finger sa/sb from the GDS), so hdll rows moved most; hd moved through the lod matcher rewrite of session 4.
