* iffy tree --set unseen --seed 116 --nodes 11 --sinks 5
* sink n5 sky130_fd_sc_hd__inv_4
* sink n7 sky130_fd_sc_hd__inv_2
* sink n9 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_1
* sink n11 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_116 root n5 n7 n9 n10 n11
R1 root n1 68.809
C1 n1 0 6.59808f
R2 n1 n2 18.6298
C2 n2 0 2.10763f
R3 n1 n3 54.9664
C3 n3 0 1.89273f
R4 n2 n4 19.7038
C4 n4 0 0.319922f
R5 n4 n5 45.0794
C5 n5 0 3.41361f
R6 n2 n6 20.0497
C6 n6 0 2.30315f
R7 n6 n7 10.9194
C7 n7 0 0.416283f
R8 n6 n8 324.855
C8 n8 0 4.23212f
R9 n8 n9 307.688
C9 n9 0 0.284891f
R10 n3 n10 5.53038
C10 n10 0 0.204536f
R11 n6 n11 16.7974
C11 n11 0 0.688433f
.ends
