* iffy tree --set gate --seed 301 --nodes 3 --sinks 2
* sink n2 sky130_fd_sc_hd__inv_1
* sink n3 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_301 root n2 n3
R1 root n1 12.0263
C1 n1 0 5.22238f
R2 n1 n2 22.937
C2 n2 0 2.98924f
R3 n1 n3 290.331
C3 n3 0 0.287582f
.ends
