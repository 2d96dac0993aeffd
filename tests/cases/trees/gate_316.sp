* iffy tree --set gate --seed 316 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_316 root n3
R1 root n1 6.3396
C1 n1 0 0.299752f
R2 n1 n2 339.671
C2 n2 0 3.83065f
R3 n2 n3 48.2022
C3 n3 0 0.829854f
.ends
