* iffy tree --set gate --seed 319 --nodes 37 --sinks 6
* sink n20 sky130_fd_sc_hd__inv_1
* sink n27 sky130_fd_sc_hd__inv_1
* sink n28 sky130_fd_sc_hd__inv_1
* sink n29 sky130_fd_sc_hd__inv_4
* sink n34 sky130_fd_sc_hd__inv_2
* sink n35 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_319 root n20 n27 n28 n29 n34 n35
R1 root n1 27.1236
C1 n1 0 0.745994f
R2 n1 n2 6.10196
C2 n2 0 4.89042f
R3 n1 n3 20.732
C3 n3 0 0.785251f
R4 n3 n4 179.18
C4 n4 0 5.55075f
R5 n4 n5 41.6082
C5 n5 0 3.59076f
R6 n1 n6 7.28354
C6 n6 0 2.47361f
R7 n2 n7 25.814
C7 n7 0 0.227705f
R8 n3 n8 19.9993
C8 n8 0 2.70232f
R9 n3 n9 43.833
C9 n9 0 0.673103f
R10 n9 n10 72.2118
C10 n10 0 0.566989f
R11 n4 n11 5.77045
C11 n11 0 0.220859f
R12 n10 n12 82.5021
C12 n12 0 1.86336f
R13 n5 n13 300.589
C13 n13 0 0.556636f
R14 n8 n14 237.116
C14 n14 0 7.28693f
R15 n10 n15 64.0547
C15 n15 0 2.15055f
R16 n15 n16 258.508
C16 n16 0 0.782723f
R17 n11 n17 18.418
C17 n17 0 5.18202f
R18 n7 n18 6.23807
C18 n18 0 0.33618f
R19 n14 n19 5.54308
C19 n19 0 3.60501f
R20 n17 n20 211.615
C20 n20 0 0.823102f
R21 n7 n21 199.847
C21 n21 0 0.393013f
R22 n18 n22 108.613
C22 n22 0 1.00451f
R23 n17 n23 9.8925
C23 n23 0 1.53519f
R24 n9 n24 15.9516
C24 n24 0 0.290873f
R25 n22 n25 209.188
C25 n25 0 0.243931f
R26 n6 n26 46.4839
C26 n26 0 0.30382f
R27 n26 n27 116.658
C27 n27 0 0.788794f
R28 n9 n28 6.10307
C28 n28 0 7.64274f
R29 n6 n29 25.7509
C29 n29 0 1.0737f
R30 n9 n30 12.3748
C30 n30 0 2.27007f
R31 n2 n31 8.81905
C31 n31 0 1.61677f
R32 n1 n32 76.5426
C32 n32 0 0.232445f
R33 n21 n33 15.7284
C33 n33 0 1.33904f
R34 n25 n34 75.0126
C34 n34 0 6.38449f
R35 n6 n35 176.347
C35 n35 0 2.90169f
R36 n32 n36 205.678
C36 n36 0 0.202464f
R37 n6 n37 238.372
C37 n37 0 2.4402f
.ends
