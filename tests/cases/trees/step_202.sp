* iffy tree --set step --seed 202 --nodes 40 --sinks 6
* sink n11 sky130_fd_sc_hd__inv_1
* sink n22 sky130_fd_sc_hd__inv_1
* sink n27 sky130_fd_sc_hd__inv_1
* sink n30 sky130_fd_sc_hd__inv_1
* sink n35 sky130_fd_sc_hd__inv_1
* sink n39 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_step_202 root n11 n22 n27 n30 n35 n39
R1 root n1 8.45766
C1 n1 0 0.378992f
R2 n1 n2 108.122
C2 n2 0 1.2096f
R3 n1 n3 107.144
C3 n3 0 0.451343f
R4 n2 n4 43.7406
C4 n4 0 3.55142f
R5 n2 n5 5.68751
C5 n5 0 0.859805f
R6 n2 n6 56.74
C6 n6 0 0.353565f
R7 n5 n7 17.2304
C7 n7 0 2.39084f
R8 n2 n8 53.9254
C8 n8 0 1.46436f
R9 n6 n9 26.4673
C9 n9 0 2.31758f
R10 n2 n10 29.1812
C10 n10 0 0.44709f
R11 n4 n11 304.187
C11 n11 0 0.531311f
R12 n4 n12 313.047
C12 n12 0 0.655101f
R13 n6 n13 10.646
C13 n13 0 4.49755f
R14 n4 n14 14.7499
C14 n14 0 0.583371f
R15 n8 n15 373.701
C15 n15 0 2.53898f
R16 n7 n16 57.1563
C16 n16 0 2.03267f
R17 n14 n17 101.874
C17 n17 0 2.37689f
R18 n16 n18 65.824
C18 n18 0 1.02371f
R19 n4 n19 8.54262
C19 n19 0 3.24275f
R20 n18 n20 56.358
C20 n20 0 1.18131f
R21 n19 n21 6.04105
C21 n21 0 0.520453f
R22 n18 n22 5.02261
C22 n22 0 1.2604f
R23 n7 n23 5.45148
C23 n23 0 2.51611f
R24 n7 n24 45.3847
C24 n24 0 0.310437f
R25 n19 n25 7.39177
C25 n25 0 2.95736f
R26 n17 n26 5.83173
C26 n26 0 1.31002f
R27 n14 n27 7.63725
C27 n27 0 5.61602f
R28 n25 n28 49.7157
C28 n28 0 1.38233f
R29 n10 n29 79.925
C29 n29 0 5.17256f
R30 n13 n30 12.8554
C30 n30 0 0.386052f
R31 n17 n31 275.711
C31 n31 0 0.327922f
R32 n14 n32 11.0962
C32 n32 0 1.23397f
R33 n16 n33 33.3618
C33 n33 0 0.202688f
R34 n23 n34 82.5667
C34 n34 0 1.24501f
R35 n6 n35 77.0358
C35 n35 0 0.295094f
R36 n5 n36 12.2774
C36 n36 0 4.31584f
R37 n17 n37 11.8462
C37 n37 0 3.3202f
R38 n19 n38 15.3877
C38 n38 0 1.06164f
R39 n36 n39 59.8594
C39 n39 0 0.32121f
R40 n2 n40 197.206
C40 n40 0 4.00024f
.ends
