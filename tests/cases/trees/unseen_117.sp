* iffy tree --set unseen --seed 117 --nodes 8 --sinks 2
* sink n3 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_117 root n3 n8
R1 root n1 47.4163
C1 n1 0 0.201668f
R2 n1 n2 18.8171
C2 n2 0 5.14984f
R3 n2 n3 106.422
C3 n3 0 5.53216f
R4 n1 n4 27.8075
C4 n4 0 4.51868f
R5 n1 n5 11.0664
C5 n5 0 2.32211f
R6 n1 n6 57.5557
C6 n6 0 0.658603f
R7 n4 n7 218.406
C7 n7 0 1.15051f
R8 n6 n8 19.9049
C8 n8 0 0.288849f
.ends
