* iffy tree --set gate --seed 312 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_312 root n3
R1 root n1 24.4063
C1 n1 0 1.5325f
R2 n1 n2 58.7472
C2 n2 0 0.505522f
R3 n2 n3 5.4735
C3 n3 0 0.207656f
.ends
