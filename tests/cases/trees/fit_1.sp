* iffy tree --set fit --seed 1 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_1 root n3
R1 root n1 321.95
C1 n1 0 0.631834f
R2 n1 n2 9.40413
C2 n2 0 0.953289f
R3 n2 n3 319.4
C3 n3 0 4.23701f
.ends
