* iffy tree --set step --seed 207 --nodes 7 --sinks 2
* sink n5 sky130_fd_sc_hd__inv_2
* sink n7 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_step_207 root n5 n7
R1 root n1 62.2415
C1 n1 0 1.21942f
R2 n1 n2 174.883
C2 n2 0 1.73831f
R3 n1 n3 40.882
C3 n3 0 1.84238f
R4 n1 n4 200.005
C4 n4 0 1.45171f
R5 n2 n5 17.5094
C5 n5 0 0.2525f
R6 n4 n6 91.2068
C6 n6 0 0.698438f
R7 n6 n7 397.874
C7 n7 0 0.200584f
.ends
