* iffy tree --set fit --seed 14 --nodes 8 --sinks 4
* sink n4 sky130_fd_sc_hd__inv_1
* sink n6 sky130_fd_sc_hd__inv_2
* sink n7 sky130_fd_sc_hd__inv_2
* sink n8 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_14 root n4 n6 n7 n8
R1 root n1 83.072
C1 n1 0 2.17452f
R2 n1 n2 55.2783
C2 n2 0 3.02161f
R3 n2 n3 141.163
C3 n3 0 0.870694f
R4 n2 n4 115.393
C4 n4 0 1.29887f
R5 n2 n5 38.7288
C5 n5 0 0.465001f
R6 n1 n6 61.4343
C6 n6 0 2.2013f
R7 n5 n7 131.61
C7 n7 0 7.19591f
R8 n3 n8 6.60599
C8 n8 0 0.601986f
.ends
