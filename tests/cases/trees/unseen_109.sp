* iffy tree --set unseen --seed 109 --nodes 24 --sinks 5
* sink n7 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_2
* sink n19 sky130_fd_sc_hd__inv_4
* sink n24 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_109 root n7 n14 n15 n19 n24
R1 root n1 92.4433
C1 n1 0 0.268298f
R2 n1 n2 12.4089
C2 n2 0 7.05162f
R3 n2 n3 139.889
C3 n3 0 0.608663f
R4 n1 n4 165.237
C4 n4 0 0.21594f
R5 n4 n5 334.726
C5 n5 0 3.97981f
R6 n3 n6 9.00073
C6 n6 0 0.44573f
R7 n5 n7 35.3953
C7 n7 0 0.423224f
R8 n2 n8 83.5166
C8 n8 0 1.83175f
R9 n3 n9 54.7436
C9 n9 0 0.738903f
R10 n1 n10 8.07273
C10 n10 0 0.99671f
R11 n6 n11 88.4303
C11 n11 0 4.82878f
R12 n1 n12 141.98
C12 n12 0 0.655044f
R13 n3 n13 242.89
C13 n13 0 5.88016f
R14 n12 n14 6.80928
C14 n14 0 0.336357f
R15 n3 n15 17.0253
C15 n15 0 0.555651f
R16 n6 n16 255.713
C16 n16 0 3.4617f
R17 n9 n17 102.364
C17 n17 0 4.38522f
R18 n10 n18 163.434
C18 n18 0 3.10953f
R19 n10 n19 20.4457
C19 n19 0 0.204495f
R20 n16 n20 11.3697
C20 n20 0 2.40276f
R21 n20 n21 45.3622
C21 n21 0 3.5676f
R22 n10 n22 28.659
C22 n22 0 0.35694f
R23 n22 n23 15.9664
C23 n23 0 2.70292f
R24 n6 n24 45.8821
C24 n24 0 7.89895f
.ends
