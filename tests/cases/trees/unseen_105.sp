* iffy tree --set unseen --seed 105 --nodes 13 --sinks 4
* sink n9 sky130_fd_sc_hd__inv_1
* sink n10 sky130_fd_sc_hd__inv_2
* sink n12 sky130_fd_sc_hd__inv_1
* sink n13 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_105 root n9 n10 n12 n13
R1 root n1 239.939
C1 n1 0 3.64104f
R2 n1 n2 53.402
C2 n2 0 3.01094f
R3 n2 n3 73.1224
C3 n3 0 1.86836f
R4 n3 n4 17.4598
C4 n4 0 3.85397f
R5 n4 n5 57.1742
C5 n5 0 0.812786f
R6 n4 n6 124.515
C6 n6 0 0.731772f
R7 n1 n7 11.9522
C7 n7 0 0.449389f
R8 n5 n8 15.9529
C8 n8 0 2.88909f
R9 n5 n9 20.8138
C9 n9 0 0.803522f
R10 n5 n10 47.6191
C10 n10 0 0.803274f
R11 n4 n11 36.8583
C11 n11 0 2.11178f
R12 n3 n12 43.6421
C12 n12 0 0.723116f
R13 n3 n13 69.7719
C13 n13 0 2.43657f
.ends
