* iffy tree --set fit --seed 22 --nodes 32 --sinks 7 (capacitance scaled by 0.977656)
* sink n17 sky130_fd_sc_hd__inv_4
* sink n18 sky130_fd_sc_hd__inv_1
* sink n24 sky130_fd_sc_hd__inv_2
* sink n26 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_2
* sink n29 sky130_fd_sc_hd__inv_2
* sink n32 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_22 root n17 n18 n24 n26 n28 n29 n32
R1 root n1 31.6212
C1 n1 0 0.447429f
R2 n1 n2 7.85845
C2 n2 0 2.44916f
R3 n1 n3 25.1968
C3 n3 0 2.58001f
R4 n2 n4 275.424
C4 n4 0 6.56939f
R5 n1 n5 27.5682
C5 n5 0 6.13043f
R6 n5 n6 11.3628
C6 n6 0 1.19765f
R7 n1 n7 6.69846
C7 n7 0 4.53972f
R8 n2 n8 47.1714
C8 n8 0 6.69954f
R9 n6 n9 93.1942
C9 n9 0 0.90959f
R10 n1 n10 30.5199
C10 n10 0 1.83095f
R11 n5 n11 205.778
C11 n11 0 1.74585f
R12 n2 n12 49.7875
C12 n12 0 1.15062f
R13 n12 n13 164.649
C13 n13 0 1.1032f
R14 n5 n14 59.4985
C14 n14 0 0.442762f
R15 n12 n15 66.5754
C15 n15 0 0.390625f
R16 n5 n16 30.4781
C16 n16 0 0.609885f
R17 n14 n17 8.08681
C17 n17 0 1.73669f
R18 n1 n18 109.615
C18 n18 0 2.22724f
R19 n1 n19 215.065
C19 n19 0 4.01685f
R20 n6 n20 119.885
C20 n20 0 0.563503f
R21 n12 n21 31.4371
C21 n21 0 1.31095f
R22 n4 n22 7.32392
C22 n22 0 1.04106f
R23 n14 n23 11.2861
C23 n23 0 0.366754f
R24 n12 n24 55.9856
C24 n24 0 7.31166f
R25 n2 n25 89.7056
C25 n25 0 0.674126f
R26 n9 n26 5.61267
C26 n26 0 2.49924f
R27 n13 n27 311.481
C27 n27 0 2.5059f
R28 n25 n28 114.54
C28 n28 0 3.3587f
R29 n10 n29 118.506
C29 n29 0 4.23007f
R30 n10 n30 379.799
C30 n30 0 6.41946f
R31 n7 n31 75.9371
C31 n31 0 0.63861f
R32 n15 n32 43.2622
C32 n32 0 2.3015f
.ends
