* iffy tree --set unseen --seed 101 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_101 root n3
R1 root n1 24.1535
C1 n1 0 0.592328f
R2 n1 n2 155.785
C2 n2 0 6.01578f
R3 n2 n3 66.7153
C3 n3 0 4.94028f
.ends
