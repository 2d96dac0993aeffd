* iffy tree --set fit --seed 2 --nodes 40 --sinks 2
* sink n26 sky130_fd_sc_hd__inv_1
* sink n35 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_2 root n26 n35
R1 root n1 22.7701
C1 n1 0 0.376901f
R2 n1 n2 46.9434
C2 n2 0 0.390241f
R3 n1 n3 248.326
C3 n3 0 1.85508f
R4 n1 n4 149.602
C4 n4 0 0.303022f
R5 n2 n5 20.1573
C5 n5 0 0.215243f
R6 n3 n6 286.971
C6 n6 0 4.32057f
R7 n5 n7 39.369
C7 n7 0 0.288598f
R8 n4 n8 104.534
C8 n8 0 1.05413f
R9 n1 n9 7.99825
C9 n9 0 1.21237f
R10 n4 n10 7.90544
C10 n10 0 1.97126f
R11 n7 n11 12.1121
C11 n11 0 1.28378f
R12 n9 n12 241.078
C12 n12 0 6.34907f
R13 n9 n13 98.336
C13 n13 0 3.18574f
R14 n13 n14 206.606
C14 n14 0 1.66479f
R15 n3 n15 84.2151
C15 n15 0 1.94956f
R16 n14 n16 29.6932
C16 n16 0 1.29585f
R17 n1 n17 48.0911
C17 n17 0 7.02484f
R18 n10 n18 67.3514
C18 n18 0 0.461422f
R19 n5 n19 218.604
C19 n19 0 2.54035f
R20 n4 n20 34.1097
C20 n20 0 1.54999f
R21 n14 n21 249.45
C21 n21 0 0.233526f
R22 n7 n22 73.6086
C22 n22 0 0.596321f
R23 n13 n23 189.369
C23 n23 0 6.11515f
R24 n6 n24 44.342
C24 n24 0 3.61368f
R25 n4 n25 103.967
C25 n25 0 0.209694f
R26 n19 n26 22.0885
C26 n26 0 0.59737f
R27 n12 n27 49.4265
C27 n27 0 0.207367f
R28 n19 n28 12.8962
C28 n28 0 4.23333f
R29 n19 n29 7.77353
C29 n29 0 0.300501f
R30 n28 n30 5.92157
C30 n30 0 0.247216f
R31 n13 n31 108.354
C31 n31 0 7.48283f
R32 n7 n32 36.9486
C32 n32 0 1.03595f
R33 n21 n33 255.528
C33 n33 0 0.647314f
R34 n31 n34 194.267
C34 n34 0 0.239636f
R35 n33 n35 27.0297
C35 n35 0 0.841754f
R36 n31 n36 356.425
C36 n36 0 0.771696f
R37 n25 n37 66.9449
C37 n37 0 1.37936f
R38 n15 n38 143.389
C38 n38 0 0.205069f
R39 n15 n39 29.7781
C39 n39 0 0.345204f
R40 n2 n40 11.8113
C40 n40 0 0.433791f
.ends
