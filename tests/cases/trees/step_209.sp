* iffy tree --set step --seed 209 --nodes 29 --sinks 7
* sink n4 sky130_fd_sc_hd__inv_1
* sink n13 sky130_fd_sc_hd__inv_2
* sink n16 sky130_fd_sc_hd__inv_2
* sink n17 sky130_fd_sc_hd__inv_2
* sink n27 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_4
* sink n29 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_step_209 root n4 n13 n16 n17 n27 n28 n29
R1 root n1 289.441
C1 n1 0 3.19767f
R2 n1 n2 35.1161
C2 n2 0 0.222439f
R3 n1 n3 148.022
C3 n3 0 4.86233f
R4 n2 n4 7.78112
C4 n4 0 2.6657f
R5 n3 n5 5.74128
C5 n5 0 1.55005f
R6 n2 n6 49.4049
C6 n6 0 0.490964f
R7 n5 n7 8.67087
C7 n7 0 0.736749f
R8 n7 n8 49.5421
C8 n8 0 2.34992f
R9 n1 n9 13.0116
C9 n9 0 4.64239f
R10 n7 n10 105.985
C10 n10 0 0.272127f
R11 n2 n11 145.431
C11 n11 0 6.04399f
R12 n8 n12 119.693
C12 n12 0 2.97121f
R13 n9 n13 294.076
C13 n13 0 1.07155f
R14 n11 n14 73.6646
C14 n14 0 0.912071f
R15 n11 n15 177.882
C15 n15 0 3.88158f
R16 n5 n16 118.395
C16 n16 0 0.898323f
R17 n12 n17 328.87
C17 n17 0 0.336408f
R18 n15 n18 121.731
C18 n18 0 0.275266f
R19 n2 n19 37.9465
C19 n19 0 1.98164f
R20 n3 n20 81.6288
C20 n20 0 1.17416f
R21 n7 n21 18.7142
C21 n21 0 5.09432f
R22 n18 n22 110.692
C22 n22 0 0.520211f
R23 n19 n23 93.3178
C23 n23 0 4.2309f
R24 n22 n24 27.4131
C24 n24 0 3.33216f
R25 n23 n25 107.72
C25 n25 0 2.08083f
R26 n23 n26 5.43631
C26 n26 0 7.11708f
R27 n2 n27 121.561
C27 n27 0 0.303853f
R28 n26 n28 42.2316
C28 n28 0 0.486733f
R29 n9 n29 346.613
C29 n29 0 1.32035f
.ends
