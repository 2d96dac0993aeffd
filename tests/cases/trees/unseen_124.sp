* iffy tree --set unseen --seed 124 --nodes 36 --sinks 6 (capacitance scaled by 0.939728)
* sink n9 sky130_fd_sc_hd__inv_2
* sink n19 sky130_fd_sc_hd__inv_4
* sink n20 sky130_fd_sc_hd__inv_1
* sink n24 sky130_fd_sc_hd__inv_4
* sink n30 sky130_fd_sc_hd__inv_1
* sink n36 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_124 root n9 n19 n20 n24 n30 n36
R1 root n1 6.28179
C1 n1 0 0.191493f
R2 n1 n2 6.50637
C2 n2 0 2.88682f
R3 n2 n3 314.819
C3 n3 0 2.48008f
R4 n3 n4 14.9765
C4 n4 0 1.84389f
R5 n4 n5 29.596
C5 n5 0 1.58889f
R6 n4 n6 16.7553
C6 n6 0 4.54414f
R7 n6 n7 18.6698
C7 n7 0 5.11352f
R8 n1 n8 24.9333
C8 n8 0 0.872281f
R9 n6 n9 9.59689
C9 n9 0 0.249578f
R10 n7 n10 23.0088
C10 n10 0 6.40877f
R11 n7 n11 68.4483
C11 n11 0 0.494559f
R12 n11 n12 389.9
C12 n12 0 0.338759f
R13 n12 n13 11.2595
C13 n13 0 0.237856f
R14 n2 n14 388.145
C14 n14 0 1.12605f
R15 n3 n15 156.341
C15 n15 0 6.73889f
R16 n15 n16 35.6309
C16 n16 0 3.05536f
R17 n10 n17 207.703
C17 n17 0 1.03084f
R18 n6 n18 217.423
C18 n18 0 3.39051f
R19 n8 n19 346.403
C19 n19 0 1.9538f
R20 n17 n20 10.5762
C20 n20 0 5.65666f
R21 n7 n21 107.229
C21 n21 0 4.49569f
R22 n12 n22 188.95
C22 n22 0 0.997968f
R23 n8 n23 82.2984
C23 n23 0 4.22204f
R24 n21 n24 230.077
C24 n24 0 2.82296f
R25 n4 n25 150.761
C25 n25 0 5.31643f
R26 n18 n26 11.0709
C26 n26 0 0.516841f
R27 n26 n27 85.5341
C27 n27 0 0.58433f
R28 n16 n28 12.8204
C28 n28 0 1.1906f
R29 n8 n29 10.7688
C29 n29 0 0.426036f
R30 n1 n30 45.5334
C30 n30 0 0.297923f
R31 n22 n31 26.0509
C31 n31 0 1.07203f
R32 n18 n32 298.44
C32 n32 0 0.675147f
R33 n17 n33 5.37191
C33 n33 0 0.867518f
R34 n27 n34 11.9576
C34 n34 0 0.740505f
R35 n23 n35 148.619
C35 n35 0 0.452652f
R36 n29 n36 217.293
C36 n36 0 5.11771f
.ends
