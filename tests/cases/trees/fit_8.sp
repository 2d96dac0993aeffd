* iffy tree --set fit --seed 8 --nodes 30 --sinks 7
* sink n13 sky130_fd_sc_hd__inv_1
* sink n15 sky130_fd_sc_hd__inv_4
* sink n17 sky130_fd_sc_hd__inv_1
* sink n18 sky130_fd_sc_hd__inv_1
* sink n22 sky130_fd_sc_hd__inv_4
* sink n29 sky130_fd_sc_hd__inv_1
* sink n30 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_8 root n13 n15 n17 n18 n22 n29 n30
R1 root n1 31.9115
C1 n1 0 1.27547f
R2 n1 n2 15.3465
C2 n2 0 3.14867f
R3 n1 n3 66.6057
C3 n3 0 0.629971f
R4 n1 n4 70.6244
C4 n4 0 1.05149f
R5 n4 n5 85.1136
C5 n5 0 0.553929f
R6 n1 n6 271.246
C6 n6 0 1.04862f
R7 n2 n7 9.65663
C7 n7 0 1.31232f
R8 n5 n8 25.4538
C8 n8 0 1.60782f
R9 n7 n9 17.4032
C9 n9 0 2.68649f
R10 n6 n10 5.38155
C10 n10 0 0.488023f
R11 n9 n11 11.0786
C11 n11 0 2.04698f
R12 n1 n12 28.1877
C12 n12 0 0.278901f
R13 n5 n13 28.0205
C13 n13 0 1.90527f
R14 n8 n14 74.5863
C14 n14 0 1.08752f
R15 n7 n15 36.2806
C15 n15 0 0.328908f
R16 n6 n16 71.5772
C16 n16 0 0.51555f
R17 n6 n17 13.2884
C17 n17 0 0.254074f
R18 n1 n18 8.99414
C18 n18 0 0.789791f
R19 n2 n19 21.1659
C19 n19 0 0.886971f
R20 n11 n20 7.61856
C20 n20 0 1.21364f
R21 n10 n21 24.8426
C21 n21 0 0.258789f
R22 n21 n22 37.5606
C22 n22 0 2.80283f
R23 n6 n23 116.754
C23 n23 0 0.648606f
R24 n20 n24 223.355
C24 n24 0 0.565583f
R25 n7 n25 6.27506
C25 n25 0 5.35859f
R26 n4 n26 329.994
C26 n26 0 1.83674f
R27 n5 n27 117.324
C27 n27 0 2.27125f
R28 n11 n28 380.798
C28 n28 0 1.42037f
R29 n6 n29 8.41421
C29 n29 0 0.444008f
R30 n26 n30 25.8625
C30 n30 0 0.348918f
.ends
