* iffy tree --set unseen --seed 123 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_123 root n3
R1 root n1 6.32989
C1 n1 0 0.382685f
R2 n1 n2 13.1321
C2 n2 0 3.99995f
R3 n2 n3 11.2162
C3 n3 0 6.02954f
.ends
