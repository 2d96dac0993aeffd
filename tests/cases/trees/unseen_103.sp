* iffy tree --set unseen --seed 103 --nodes 23 --sinks 8
* sink n3 sky130_fd_sc_hd__inv_4
* sink n6 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_2
* sink n10 sky130_fd_sc_hd__inv_1
* sink n15 sky130_fd_sc_hd__inv_1
* sink n21 sky130_fd_sc_hd__inv_4
* sink n22 sky130_fd_sc_hd__inv_2
* sink n23 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_103 root n3 n6 n8 n10 n15 n21 n22 n23
R1 root n1 128.004
C1 n1 0 2.04681f
R2 n1 n2 34.2262
C2 n2 0 0.487787f
R3 n1 n3 335.501
C3 n3 0 0.3212f
R4 n1 n4 19.4043
C4 n4 0 2.37314f
R5 n1 n5 8.16112
C5 n5 0 0.561994f
R6 n4 n6 15.1673
C6 n6 0 4.54264f
R7 n2 n7 6.38701
C7 n7 0 1.31824f
R8 n4 n8 284.341
C8 n8 0 7.50522f
R9 n7 n9 85.8559
C9 n9 0 0.390374f
R10 n5 n10 11.8187
C10 n10 0 0.318302f
R11 n9 n11 5.87377
C11 n11 0 0.358885f
R12 n4 n12 204.446
C12 n12 0 7.34034f
R13 n2 n13 25.418
C13 n13 0 2.47478f
R14 n2 n14 12.5115
C14 n14 0 1.81393f
R15 n5 n15 29.6978
C15 n15 0 0.7064f
R16 n9 n16 10.2079
C16 n16 0 0.349124f
R17 n11 n17 6.84033
C17 n17 0 0.214941f
R18 n11 n18 5.50119
C18 n18 0 3.84901f
R19 n13 n19 5.1908
C19 n19 0 1.11874f
R20 n16 n20 75.0465
C20 n20 0 7.68464f
R21 n9 n21 21.2224
C21 n21 0 0.211612f
R22 n4 n22 15.3968
C22 n22 0 4.67149f
R23 n11 n23 37.4225
C23 n23 0 0.366808f
.ends
