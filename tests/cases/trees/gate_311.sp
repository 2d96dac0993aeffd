* iffy tree --set gate --seed 311 --nodes 16 --sinks 1
* sink n9 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_311 root n9
R1 root n1 11.2091
C1 n1 0 1.81618f
R2 n1 n2 7.18146
C2 n2 0 0.342875f
R3 n1 n3 77.0142
C3 n3 0 0.325483f
R4 n1 n4 342.699
C4 n4 0 2.71997f
R5 n3 n5 18.5479
C5 n5 0 0.910609f
R6 n1 n6 8.12507
C6 n6 0 5.13348f
R7 n4 n7 19.7169
C7 n7 0 1.59597f
R8 n1 n8 98.7358
C8 n8 0 4.55735f
R9 n6 n9 6.35773
C9 n9 0 0.754592f
R10 n5 n10 274.619
C10 n10 0 3.81036f
R11 n2 n11 79.8747
C11 n11 0 6.24623f
R12 n1 n12 14.2578
C12 n12 0 0.35071f
R13 n10 n13 50.2167
C13 n13 0 2.3684f
R14 n8 n14 6.54721
C14 n14 0 5.13108f
R15 n14 n15 308.21
C15 n15 0 4.68338f
R16 n7 n16 163.369
C16 n16 0 0.537026f
.ends
