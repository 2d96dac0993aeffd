* iffy tree --set step --seed 210 --nodes 13 --sinks 7
* sink n4 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_4
* sink n9 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_1
* sink n11 sky130_fd_sc_hd__inv_1
* sink n12 sky130_fd_sc_hd__inv_4
* sink n13 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_step_210 root n4 n8 n9 n10 n11 n12 n13
R1 root n1 30.3507
C1 n1 0 0.280271f
R2 n1 n2 37.7511
C2 n2 0 6.75593f
R3 n2 n3 173.758
C3 n3 0 1.17105f
R4 n2 n4 77.0037
C4 n4 0 0.373909f
R5 n3 n5 18.9081
C5 n5 0 4.42108f
R6 n3 n6 304.8
C6 n6 0 0.446912f
R7 n3 n7 283.92
C7 n7 0 5.16675f
R8 n6 n8 227.263
C8 n8 0 4.92789f
R9 n5 n9 110.119
C9 n9 0 6.71909f
R10 n1 n10 6.1512
C10 n10 0 5.49341f
R11 n1 n11 125.454
C11 n11 0 0.254929f
R12 n3 n12 27.0727
C12 n12 0 0.351115f
R13 n7 n13 369.728
C13 n13 0 0.652416f
.ends
