* iffy tree --set unseen --seed 115 --nodes 26 --sinks 4
* sink n8 sky130_fd_sc_hd__inv_4
* sink n14 sky130_fd_sc_hd__inv_1
* sink n16 sky130_fd_sc_hd__inv_1
* sink n23 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_115 root n8 n14 n16 n23
R1 root n1 8.84017
C1 n1 0 2.50807f
R2 n1 n2 32.9502
C2 n2 0 0.389766f
R3 n2 n3 95.3242
C3 n3 0 1.52939f
R4 n1 n4 77.999
C4 n4 0 0.319099f
R5 n3 n5 209.986
C5 n5 0 0.628332f
R6 n2 n6 238.733
C6 n6 0 2.64257f
R7 n4 n7 88.3536
C7 n7 0 0.891213f
R8 n4 n8 13.3633
C8 n8 0 0.532192f
R9 n7 n9 29.7217
C9 n9 0 2.11146f
R10 n1 n10 254.673
C10 n10 0 4.14698f
R11 n1 n11 16.4968
C11 n11 0 3.2674f
R12 n1 n12 233.893
C12 n12 0 2.29681f
R13 n2 n13 5.17967
C13 n13 0 4.69086f
R14 n9 n14 5.08183
C14 n14 0 4.70661f
R15 n9 n15 66.2356
C15 n15 0 7.25946f
R16 n15 n16 5.63795
C16 n16 0 0.259846f
R17 n7 n17 256.755
C17 n17 0 0.287726f
R18 n7 n18 14.9545
C18 n18 0 0.996385f
R19 n4 n19 48.9312
C19 n19 0 6.76797f
R20 n15 n20 10.0192
C20 n20 0 7.13f
R21 n9 n21 104.935
C21 n21 0 1.53128f
R22 n5 n22 22.7265
C22 n22 0 2.74271f
R23 n4 n23 6.09881
C23 n23 0 3.40278f
R24 n11 n24 16.7888
C24 n24 0 0.690393f
R25 n5 n25 24.4796
C25 n25 0 0.224427f
R26 n25 n26 28.1823
C26 n26 0 0.425127f
.ends
