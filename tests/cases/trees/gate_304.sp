* iffy tree --set gate --seed 304 --nodes 32 --sinks 4
* sink n8 sky130_fd_sc_hd__inv_1
* sink n20 sky130_fd_sc_hd__inv_4
* sink n23 sky130_fd_sc_hd__inv_2
* sink n32 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_304 root n8 n20 n23 n32
R1 root n1 13.5182
C1 n1 0 1.09799f
R2 n1 n2 96.1921
C2 n2 0 2.94414f
R3 n2 n3 14.3267
C3 n3 0 0.863827f
R4 n3 n4 96.9304
C4 n4 0 4.27758f
R5 n4 n5 8.60554
C5 n5 0 0.421335f
R6 n4 n6 5.25435
C6 n6 0 1.50044f
R7 n3 n7 206.013
C7 n7 0 5.99854f
R8 n1 n8 96.0534
C8 n8 0 1.45039f
R9 n6 n9 37.071
C9 n9 0 0.265915f
R10 n1 n10 47.4678
C10 n10 0 1.98598f
R11 n3 n11 11.1121
C11 n11 0 0.683547f
R12 n7 n12 22.3177
C12 n12 0 0.293663f
R13 n10 n13 38.8963
C13 n13 0 2.23055f
R14 n5 n14 13.3432
C14 n14 0 0.716761f
R15 n3 n15 310.526
C15 n15 0 0.340052f
R16 n11 n16 229.893
C16 n16 0 0.26529f
R17 n1 n17 94.0997
C17 n17 0 0.520121f
R18 n6 n18 9.30129
C18 n18 0 1.50821f
R19 n7 n19 5.93316
C19 n19 0 2.88005f
R20 n15 n20 9.02092
C20 n20 0 0.210143f
R21 n1 n21 22.556
C21 n21 0 1.10652f
R22 n9 n22 119.668
C22 n22 0 0.474325f
R23 n6 n23 22.2283
C23 n23 0 6.73623f
R24 n10 n24 27.3757
C24 n24 0 0.332097f
R25 n1 n25 14.8858
C25 n25 0 2.66157f
R26 n17 n26 9.03926
C26 n26 0 0.224316f
R27 n9 n27 27.4597
C27 n27 0 0.400938f
R28 n18 n28 5.78907
C28 n28 0 1.89264f
R29 n2 n29 75.2307
C29 n29 0 0.281779f
R30 n21 n30 397.837
C30 n30 0 2.92664f
R31 n15 n31 11.1158
C31 n31 0 0.474455f
R32 n24 n32 5.55476
C32 n32 0 0.228335f
.ends
