* iffy tree --set fit --seed 17 --nodes 31 --sinks 3
* sink n8 sky130_fd_sc_hd__inv_1
* sink n18 sky130_fd_sc_hd__inv_1
* sink n22 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_17 root n8 n18 n22
R1 root n1 5.87436
C1 n1 0 0.376326f
R2 n1 n2 60.1242
C2 n2 0 0.708952f
R3 n2 n3 72.2103
C3 n3 0 1.95131f
R4 n1 n4 5.15409
C4 n4 0 1.52582f
R5 n1 n5 10.9593
C5 n5 0 2.8071f
R6 n3 n6 10.2999
C6 n6 0 1.21665f
R7 n4 n7 37.8545
C7 n7 0 4.45821f
R8 n6 n8 59.9831
C8 n8 0 0.721885f
R9 n3 n9 36.2238
C9 n9 0 1.51019f
R10 n1 n10 281.44
C10 n10 0 1.2858f
R11 n3 n11 177.764
C11 n11 0 0.216952f
R12 n6 n12 29.0018
C12 n12 0 0.463731f
R13 n5 n13 12.1788
C13 n13 0 0.272304f
R14 n12 n14 24.0379
C14 n14 0 0.500788f
R15 n6 n15 218.525
C15 n15 0 0.20492f
R16 n10 n16 23.0567
C16 n16 0 0.589885f
R17 n10 n17 384.642
C17 n17 0 0.794364f
R18 n2 n18 59.6594
C18 n18 0 2.1741f
R19 n14 n19 14.1159
C19 n19 0 4.49491f
R20 n1 n20 89.6459
C20 n20 0 0.926126f
R21 n1 n21 90.2486
C21 n21 0 2.05589f
R22 n13 n22 47.6776
C22 n22 0 1.36058f
R23 n6 n23 16.9867
C23 n23 0 0.468456f
R24 n9 n24 79.0244
C24 n24 0 0.416601f
R25 n15 n25 40.8238
C25 n25 0 1.06077f
R26 n4 n26 87.5462
C26 n26 0 3.74669f
R27 n3 n27 53.8148
C27 n27 0 1.78442f
R28 n19 n28 8.50444
C28 n28 0 2.63867f
R29 n28 n29 268.152
C29 n29 0 2.95728f
R30 n20 n30 5.39173
C30 n30 0 1.97849f
R31 n25 n31 19.5153
C31 n31 0 0.492488f
.ends
