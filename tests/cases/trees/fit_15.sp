* iffy tree --set fit --seed 15 --nodes 38 --sinks 5 (capacitance scaled by 0.908271)
* sink n22 sky130_fd_sc_hd__inv_1
* sink n25 sky130_fd_sc_hd__inv_1
* sink n32 sky130_fd_sc_hd__inv_4
* sink n34 sky130_fd_sc_hd__inv_4
* sink n36 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_15 root n22 n25 n32 n34 n36
R1 root n1 313.907
C1 n1 0 5.27562f
R2 n1 n2 21.325
C2 n2 0 0.670789f
R3 n2 n3 268.014
C3 n3 0 2.63684f
R4 n3 n4 38.7565
C4 n4 0 3.65474f
R5 n4 n5 346.582
C5 n5 0 7.20941f
R6 n2 n6 142.352
C6 n6 0 0.982072f
R7 n3 n7 154.797
C7 n7 0 0.380889f
R8 n2 n8 24.3775
C8 n8 0 0.470919f
R9 n1 n9 65.7027
C9 n9 0 0.742532f
R10 n4 n10 14.8587
C10 n10 0 0.236396f
R11 n6 n11 166.612
C11 n11 0 2.34206f
R12 n11 n12 15.5228
C12 n12 0 0.224043f
R13 n2 n13 95.2811
C13 n13 0 1.00956f
R14 n13 n14 6.95599
C14 n14 0 7.21255f
R15 n11 n15 14.7498
C15 n15 0 0.804118f
R16 n7 n16 24.0163
C16 n16 0 0.394946f
R17 n6 n17 10.6269
C17 n17 0 0.820178f
R18 n12 n18 15.6436
C18 n18 0 0.476248f
R19 n9 n19 12.1065
C19 n19 0 0.382793f
R20 n6 n20 5.95174
C20 n20 0 0.475531f
R21 n20 n21 22.4637
C21 n21 0 0.562399f
R22 n5 n22 38.9127
C22 n22 0 0.981371f
R23 n18 n23 31.1332
C23 n23 0 0.516042f
R24 n3 n24 257.54
C24 n24 0 1.91778f
R25 n21 n25 7.38084
C25 n25 0 4.29289f
R26 n4 n26 76.9898
C26 n26 0 0.198605f
R27 n15 n27 23.0488
C27 n27 0 1.01077f
R28 n15 n28 5.60259
C28 n28 0 1.76625f
R29 n27 n29 147.93
C29 n29 0 1.04762f
R30 n26 n30 31.7761
C30 n30 0 2.08026f
R31 n1 n31 360.389
C31 n31 0 0.387291f
R32 n29 n32 148.918
C32 n32 0 5.71779f
R33 n29 n33 225.103
C33 n33 0 7.1574f
R34 n11 n34 59.7181
C34 n34 0 3.86554f
R35 n14 n35 22.1359
C35 n35 0 1.56943f
R36 n16 n36 211.323
C36 n36 0 3.92538f
R37 n9 n37 30.567
C37 n37 0 2.17409f
R38 n9 n38 227.597
C38 n38 0 4.42599f
.ends
