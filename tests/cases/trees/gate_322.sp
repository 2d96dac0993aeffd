* iffy tree --set gate --seed 322 --nodes 6 --sinks 2
* sink n3 sky130_fd_sc_hd__inv_2
* sink n5 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_322 root n3 n5
R1 root n1 15.6648
C1 n1 0 3.67024f
R2 n1 n2 62.9918
C2 n2 0 2.30635f
R3 n1 n3 11.429
C3 n3 0 7.00826f
R4 n1 n4 13.0295
C4 n4 0 4.01377f
R5 n2 n5 42.2122
C5 n5 0 2.32649f
R6 n1 n6 88.3689
C6 n6 0 1.12451f
.ends
