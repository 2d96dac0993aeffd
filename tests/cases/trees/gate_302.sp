* iffy tree --set gate --seed 302 --nodes 40 --sinks 6 (capacitance scaled by 0.917014)
* sink n15 sky130_fd_sc_hd__inv_4
* sink n21 sky130_fd_sc_hd__inv_2
* sink n31 sky130_fd_sc_hd__inv_1
* sink n34 sky130_fd_sc_hd__inv_2
* sink n37 sky130_fd_sc_hd__inv_4
* sink n39 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_302 root n15 n21 n31 n34 n37 n39
R1 root n1 36.8718
C1 n1 0 4.54596f
R2 n1 n2 86.4167
C2 n2 0 3.01368f
R3 n2 n3 25.2678
C3 n3 0 0.2438f
R4 n3 n4 13.4163
C4 n4 0 3.95574f
R5 n3 n5 66.9126
C5 n5 0 0.473975f
R6 n2 n6 91.4503
C6 n6 0 7.23715f
R7 n6 n7 128.312
C7 n7 0 0.411557f
R8 n5 n8 6.06507
C8 n8 0 0.326313f
R9 n5 n9 28.5369
C9 n9 0 5.94934f
R10 n8 n10 307.21
C10 n10 0 3.01085f
R11 n2 n11 15.2152
C11 n11 0 3.83661f
R12 n5 n12 5.67174
C12 n12 0 1.05238f
R13 n3 n13 249.586
C13 n13 0 3.85707f
R14 n7 n14 106.495
C14 n14 0 2.48505f
R15 n10 n15 87.9789
C15 n15 0 3.21738f
R16 n5 n16 93.0815
C16 n16 0 6.65458f
R17 n12 n17 141.515
C17 n17 0 0.851411f
R18 n4 n18 7.55088
C18 n18 0 1.54676f
R19 n16 n19 230.486
C19 n19 0 0.91999f
R20 n10 n20 236.126
C20 n20 0 3.29567f
R21 n20 n21 5.12297
C21 n21 0 7.2257f
R22 n12 n22 247.619
C22 n22 0 0.366088f
R23 n3 n23 246.545
C23 n23 0 0.431052f
R24 n11 n24 11.9886
C24 n24 0 0.439196f
R25 n24 n25 7.41202
C25 n25 0 1.36635f
R26 n9 n26 51.2907
C26 n26 0 1.16573f
R27 n9 n27 16.539
C27 n27 0 0.329273f
R28 n18 n28 84.2628
C28 n28 0 0.411648f
R29 n4 n29 23.6373
C29 n29 0 0.609393f
R30 n3 n30 24.354
C30 n30 0 0.863946f
R31 n14 n31 174.489
C31 n31 0 0.297075f
R32 n26 n32 338.073
C32 n32 0 3.17618f
R33 n11 n33 5.47763
C33 n33 0 0.437585f
R34 n6 n34 111.673
C34 n34 0 0.917295f
R35 n10 n35 179.755
C35 n35 0 0.893215f
R36 n7 n36 63.0695
C36 n36 0 0.802493f
R37 n24 n37 24.5562
C37 n37 0 0.203682f
R38 n17 n38 92.9608
C38 n38 0 0.315999f
R39 n35 n39 8.98964
C39 n39 0 0.875383f
R40 n7 n40 11.949
C40 n40 0 1.98665f
.ends
