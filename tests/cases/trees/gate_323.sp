* iffy tree --set gate --seed 323 --nodes 34 --sinks 1
* sink n33 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_323 root n33
R1 root n1 304.008
C1 n1 0 6.1041f
R2 n1 n2 43.4207
C2 n2 0 2.30532f
R3 n1 n3 30.8416
C3 n3 0 0.441361f
R4 n3 n4 353.024
C4 n4 0 1.99994f
R5 n4 n5 334.66
C5 n5 0 0.644371f
R6 n1 n6 8.36218
C6 n6 0 6.5735f
R7 n6 n7 7.87978
C7 n7 0 0.726943f
R8 n7 n8 44.0375
C8 n8 0 2.55026f
R9 n6 n9 321.977
C9 n9 0 1.25743f
R10 n5 n10 69.5534
C10 n10 0 1.03911f
R11 n2 n11 84.8081
C11 n11 0 6.30519f
R12 n9 n12 156.354
C12 n12 0 0.489253f
R13 n9 n13 8.59503
C13 n13 0 0.374924f
R14 n2 n14 7.62817
C14 n14 0 0.878607f
R15 n9 n15 120.341
C15 n15 0 0.390071f
R16 n15 n16 7.90699
C16 n16 0 3.28587f
R17 n16 n17 225.885
C17 n17 0 6.85666f
R18 n14 n18 263.62
C18 n18 0 3.99391f
R19 n2 n19 61.1056
C19 n19 0 0.246675f
R20 n13 n20 66.5745
C20 n20 0 0.724294f
R21 n9 n21 8.95872
C21 n21 0 0.24731f
R22 n6 n22 32.8056
C22 n22 0 0.454839f
R23 n6 n23 15.6432
C23 n23 0 2.23823f
R24 n19 n24 230.093
C24 n24 0 0.97877f
R25 n3 n25 5.02886
C25 n25 0 4.83373f
R26 n19 n26 5.802
C26 n26 0 6.07391f
R27 n12 n27 176.873
C27 n27 0 5.39395f
R28 n21 n28 8.22929
C28 n28 0 2.14701f
R29 n15 n29 15.9771
C29 n29 0 0.813748f
R30 n19 n30 9.52512
C30 n30 0 1.17595f
R31 n7 n31 134.753
C31 n31 0 1.25972f
R32 n8 n32 64.525
C32 n32 0 0.656463f
R33 n2 n33 25.8337
C33 n33 0 0.722576f
R34 n17 n34 20.2035
C34 n34 0 1.01658f
.ends
