* iffy tree --set fit --seed 10 --nodes 32 --sinks 8
* sink n3 sky130_fd_sc_hd__inv_2
* sink n11 sky130_fd_sc_hd__inv_2
* sink n13 sky130_fd_sc_hd__inv_2
* sink n16 sky130_fd_sc_hd__inv_1
* sink n23 sky130_fd_sc_hd__inv_1
* sink n24 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_4
* sink n29 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_10 root n3 n11 n13 n16 n23 n24 n28 n29
R1 root n1 9.43861
C1 n1 0 2.07231f
R2 n1 n2 131.183
C2 n2 0 0.305279f
R3 n2 n3 9.20806
C3 n3 0 0.472558f
R4 n1 n4 265.568
C4 n4 0 3.38997f
R5 n1 n5 13.4675
C5 n5 0 7.62891f
R6 n4 n6 210.263
C6 n6 0 3.94f
R7 n5 n7 19.1391
C7 n7 0 4.48241f
R8 n4 n8 350.465
C8 n8 0 3.76497f
R9 n2 n9 48.3565
C9 n9 0 1.07874f
R10 n8 n10 20.5432
C10 n10 0 3.05088f
R11 n6 n11 17.2372
C11 n11 0 1.68947f
R12 n2 n12 71.119
C12 n12 0 1.05472f
R13 n2 n13 21.5851
C13 n13 0 0.543535f
R14 n6 n14 97.8362
C14 n14 0 4.85485f
R15 n10 n15 9.83682
C15 n15 0 0.257644f
R16 n7 n16 14.9388
C16 n16 0 4.069f
R17 n14 n17 226.181
C17 n17 0 5.17348f
R18 n1 n18 69.4263
C18 n18 0 0.953957f
R19 n8 n19 15.7597
C19 n19 0 4.32428f
R20 n10 n20 9.62321
C20 n20 0 0.703654f
R21 n20 n21 9.10525
C21 n21 0 1.36072f
R22 n5 n22 14.8829
C22 n22 0 1.51667f
R23 n19 n23 26.7621
C23 n23 0 0.407409f
R24 n2 n24 85.946
C24 n24 0 0.683697f
R25 n9 n25 196.304
C25 n25 0 0.556725f
R26 n19 n26 149.909
C26 n26 0 1.0816f
R27 n15 n27 22.136
C27 n27 0 2.41087f
R28 n26 n28 9.5876
C28 n28 0 2.49212f
R29 n22 n29 37.0441
C29 n29 0 1.38003f
R30 n27 n30 34.0616
C30 n30 0 1.10913f
R31 n25 n31 61.9096
C31 n31 0 1.30582f
R32 n5 n32 25.6646
C32 n32 0 0.662316f
.ends
