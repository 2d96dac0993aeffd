* iffy tree --set step --seed 212 --nodes 3 --sinks 1
* sink n3 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_step_212 root n3
R1 root n1 18.2122
C1 n1 0 0.379098f
R2 n1 n2 41.3826
C2 n2 0 0.335071f
R3 n2 n3 156.891
C3 n3 0 7.85361f
.ends
