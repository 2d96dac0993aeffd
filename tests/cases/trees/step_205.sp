* iffy tree --set step --seed 205 --nodes 23 --sinks 6
* sink n10 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_1
* sink n16 sky130_fd_sc_hd__inv_1
* sink n19 sky130_fd_sc_hd__inv_4
* sink n22 sky130_fd_sc_hd__inv_1
* sink n23 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_step_205 root n10 n15 n16 n19 n22 n23
R1 root n1 71.692
C1 n1 0 2.73473f
R2 n1 n2 35.9792
C2 n2 0 2.53207f
R3 n2 n3 213.243
C3 n3 0 1.02762f
R4 n2 n4 257.854
C4 n4 0 2.15978f
R5 n1 n5 307.895
C5 n5 0 0.278144f
R6 n3 n6 34.3399
C6 n6 0 1.16262f
R7 n5 n7 14.8564
C7 n7 0 7.38546f
R8 n7 n8 83.9424
C8 n8 0 0.255199f
R9 n2 n9 213.758
C9 n9 0 0.253126f
R10 n1 n10 10.97
C10 n10 0 5.49171f
R11 n5 n11 26.5796
C11 n11 0 0.69596f
R12 n4 n12 40.8441
C12 n12 0 0.211657f
R13 n2 n13 18.6457
C13 n13 0 1.9829f
R14 n4 n14 134.697
C14 n14 0 7.3112f
R15 n7 n15 393.655
C15 n15 0 0.618562f
R16 n9 n16 38.5865
C16 n16 0 1.3175f
R17 n2 n17 314.821
C17 n17 0 7.21476f
R18 n4 n18 26.2242
C18 n18 0 1.358f
R19 n7 n19 5.42011
C19 n19 0 0.343101f
R20 n14 n20 21.0356
C20 n20 0 0.745469f
R21 n20 n21 5.85885
C21 n21 0 0.707058f
R22 n3 n22 130.143
C22 n22 0 1.8548f
R23 n20 n23 285.026
C23 n23 0 3.58587f
.ends
