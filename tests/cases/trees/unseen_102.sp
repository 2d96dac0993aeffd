* iffy tree --set unseen --seed 102 --nodes 40 --sinks 6
* sink n17 sky130_fd_sc_hd__inv_1
* sink n24 sky130_fd_sc_hd__inv_1
* sink n25 sky130_fd_sc_hd__inv_1
* sink n26 sky130_fd_sc_hd__inv_1
* sink n31 sky130_fd_sc_hd__inv_2
* sink n40 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_102 root n17 n24 n25 n26 n31 n40
R1 root n1 280.444
C1 n1 0 3.53881f
R2 n1 n2 9.49734
C2 n2 0 0.26688f
R3 n1 n3 73.2541
C3 n3 0 0.418538f
R4 n2 n4 6.33778
C4 n4 0 2.03193f
R5 n3 n5 129.772
C5 n5 0 0.446645f
R6 n2 n6 61.5692
C6 n6 0 0.601441f
R7 n5 n7 8.70834
C7 n7 0 2.4179f
R8 n3 n8 8.22828
C8 n8 0 0.594036f
R9 n3 n9 49.7832
C9 n9 0 0.648076f
R10 n1 n10 43.5629
C10 n10 0 4.11969f
R11 n7 n11 52.9049
C11 n11 0 0.308775f
R12 n8 n12 361.784
C12 n12 0 0.230956f
R13 n6 n13 364.255
C13 n13 0 4.28031f
R14 n5 n14 18.2651
C14 n14 0 5.5611f
R15 n13 n15 6.94042
C15 n15 0 2.42825f
R16 n13 n16 17.9674
C16 n16 0 2.01919f
R17 n10 n17 176.662
C17 n17 0 5.3548f
R18 n11 n18 15.8885
C18 n18 0 1.41677f
R19 n18 n19 9.32657
C19 n19 0 0.305329f
R20 n2 n20 70.5104
C20 n20 0 0.799473f
R21 n5 n21 103.194
C21 n21 0 1.01645f
R22 n4 n22 10.7115
C22 n22 0 4.61103f
R23 n3 n23 6.44863
C23 n23 0 1.90492f
R24 n10 n24 10.249
C24 n24 0 0.254301f
R25 n9 n25 14.0848
C25 n25 0 2.27375f
R26 n21 n26 24.3549
C26 n26 0 4.45548f
R27 n21 n27 58.8023
C27 n27 0 0.271789f
R28 n27 n28 273.531
C28 n28 0 5.90971f
R29 n16 n29 23.1004
C29 n29 0 0.253237f
R30 n14 n30 80.5128
C30 n30 0 2.57281f
R31 n28 n31 91.3097
C31 n31 0 0.773715f
R32 n22 n32 17.2579
C32 n32 0 1.28096f
R33 n32 n33 56.6899
C33 n33 0 0.382103f
R34 n19 n34 370.878
C34 n34 0 0.37862f
R35 n32 n35 394.423
C35 n35 0 0.569856f
R36 n5 n36 32.146
C36 n36 0 3.79615f
R37 n6 n37 185.181
C37 n37 0 4.37282f
R38 n21 n38 21.6205
C38 n38 0 3.70445f
R39 n23 n39 168.874
C39 n39 0 0.692472f
R40 n38 n40 26.181
C40 n40 0 0.702505f
.ends
