* iffy tree --set unseen --seed 108 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_108 root n3
R1 root n1 79.8448
C1 n1 0 0.484952f
R2 n1 n2 8.38214
C2 n2 0 0.264559f
R3 n2 n3 23.241
C3 n3 0 1.15976f
.ends
