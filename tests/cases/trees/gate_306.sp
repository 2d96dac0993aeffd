* iffy tree --set gate --seed 306 --nodes 33 --sinks 4
* sink n19 sky130_fd_sc_hd__inv_2
* sink n24 sky130_fd_sc_hd__inv_2
* sink n31 sky130_fd_sc_hd__inv_2
* sink n32 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_306 root n19 n24 n31 n32
R1 root n1 23.0607
C1 n1 0 5.40919f
R2 n1 n2 23.8998
C2 n2 0 0.387145f
R3 n1 n3 8.87384
C3 n3 0 6.5635f
R4 n1 n4 11.7419
C4 n4 0 2.8253f
R5 n2 n5 11.6502
C5 n5 0 3.84609f
R6 n3 n6 8.24153
C6 n6 0 3.86072f
R7 n1 n7 370.519
C7 n7 0 1.63962f
R8 n6 n8 93.6363
C8 n8 0 3.17925f
R9 n7 n9 9.92758
C9 n9 0 0.459176f
R10 n1 n10 8.28821
C10 n10 0 0.842477f
R11 n10 n11 140.062
C11 n11 0 5.07732f
R12 n7 n12 11.3597
C12 n12 0 1.24447f
R13 n11 n13 53.4225
C13 n13 0 0.911555f
R14 n1 n14 22.4496
C14 n14 0 0.511272f
R15 n14 n15 340.944
C15 n15 0 5.00998f
R16 n5 n16 216.122
C16 n16 0 2.81868f
R17 n1 n17 305.235
C17 n17 0 0.323586f
R18 n17 n18 18.1516
C18 n18 0 3.77417f
R19 n1 n19 6.07744
C19 n19 0 1.17367f
R20 n13 n20 121.928
C20 n20 0 0.912567f
R21 n12 n21 238.378
C21 n21 0 0.902387f
R22 n8 n22 78.4013
C22 n22 0 3.49503f
R23 n6 n23 28.5285
C23 n23 0 0.414419f
R24 n9 n24 14.1819
C24 n24 0 4.54001f
R25 n23 n25 32.0791
C25 n25 0 0.219534f
R26 n9 n26 9.74097
C26 n26 0 0.279661f
R27 n11 n27 19.4266
C27 n27 0 0.29916f
R28 n27 n28 80.3113
C28 n28 0 1.39288f
R29 n4 n29 11.8309
C29 n29 0 0.212199f
R30 n13 n30 164.205
C30 n30 0 0.531897f
R31 n16 n31 287.117
C31 n31 0 1.02762f
R32 n6 n32 8.5366
C32 n32 0 0.933508f
R33 n6 n33 57.701
C33 n33 0 0.459065f
.ends
