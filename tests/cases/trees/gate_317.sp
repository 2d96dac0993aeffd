* iffy tree --set gate --seed 317 --nodes 10 --sinks 1
* sink n8 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_317 root n8
R1 root n1 20.3081
C1 n1 0 1.06255f
R2 n1 n2 8.03213
C2 n2 0 1.47429f
R3 n2 n3 19.0656
C3 n3 0 0.432589f
R4 n3 n4 244.731
C4 n4 0 0.347304f
R5 n1 n5 137.538
C5 n5 0 1.0126f
R6 n1 n6 63.0513
C6 n6 0 1.20511f
R7 n6 n7 6.88588
C7 n7 0 0.931254f
R8 n6 n8 12.6315
C8 n8 0 2.38445f
R9 n7 n9 73.3991
C9 n9 0 1.42769f
R10 n5 n10 21.0881
C10 n10 0 2.48231f
.ends
