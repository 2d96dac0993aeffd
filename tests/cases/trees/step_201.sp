* iffy tree --set step --seed 201 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_step_201 root n3
R1 root n1 52.5087
C1 n1 0 2.49435f
R2 n1 n2 42.494
C2 n2 0 1.36028f
R3 n2 n3 66.9192
C3 n3 0 0.349593f
.ends
