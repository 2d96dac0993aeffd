* iffy tree --set fit --seed 4 --nodes 30 --sinks 8
* sink n10 sky130_fd_sc_hd__inv_2
* sink n13 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_2
* sink n17 sky130_fd_sc_hd__inv_4
* sink n21 sky130_fd_sc_hd__inv_2
* sink n24 sky130_fd_sc_hd__inv_2
* sink n26 sky130_fd_sc_hd__inv_2
* sink n29 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_4 root n10 n13 n15 n17 n21 n24 n26 n29
R1 root n1 25.2692
C1 n1 0 0.375448f
R2 n1 n2 349.089
C2 n2 0 0.452531f
R3 n2 n3 293.083
C3 n3 0 6.96666f
R4 n3 n4 10.8927
C4 n4 0 5.21925f
R5 n3 n5 72.0559
C5 n5 0 0.819378f
R6 n5 n6 109.747
C6 n6 0 3.05992f
R7 n6 n7 311.322
C7 n7 0 0.233488f
R8 n7 n8 92.4221
C8 n8 0 5.84799f
R9 n1 n9 8.97086
C9 n9 0 1.45081f
R10 n5 n10 44.3054
C10 n10 0 4.12238f
R11 n7 n11 43.4884
C11 n11 0 0.553477f
R12 n4 n12 44.7657
C12 n12 0 0.800945f
R13 n5 n13 333.609
C13 n13 0 0.722133f
R14 n9 n14 23.1703
C14 n14 0 7.22664f
R15 n12 n15 13.3299
C15 n15 0 0.975103f
R16 n9 n16 49.2661
C16 n16 0 1.26348f
R17 n3 n17 83.0187
C17 n17 0 6.80089f
R18 n12 n18 306.32
C18 n18 0 5.59762f
R19 n16 n19 64.0617
C19 n19 0 0.858738f
R20 n5 n20 16.1689
C20 n20 0 0.621492f
R21 n11 n21 294.046
C21 n21 0 3.92617f
R22 n8 n22 43.1288
C22 n22 0 0.297308f
R23 n20 n23 96.6229
C23 n23 0 0.849846f
R24 n2 n24 40.2638
C24 n24 0 5.07142f
R25 n12 n25 12.9391
C25 n25 0 5.90403f
R26 n23 n26 103.982
C26 n26 0 0.473231f
R27 n12 n27 146.403
C27 n27 0 0.26739f
R28 n4 n28 11.5361
C28 n28 0 3.65609f
R29 n23 n29 37.5173
C29 n29 0 1.98224f
R30 n28 n30 24.4082
C30 n30 0 0.480316f
.ends
