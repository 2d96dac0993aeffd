* iffy tree --set step --seed 211 --nodes 9 --sinks 4
* sink n3 sky130_fd_sc_hd__inv_1
* sink n7 sky130_fd_sc_hd__inv_4
* sink n8 sky130_fd_sc_hd__inv_4
* sink n9 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_step_211 root n3 n7 n8 n9
R1 root n1 20.7269
C1 n1 0 2.36693f
R2 n1 n2 391.686
C2 n2 0 1.00235f
R3 n1 n3 293.787
C3 n3 0 0.326297f
R4 n1 n4 59.2852
C4 n4 0 3.37258f
R5 n2 n5 7.94898
C5 n5 0 6.80822f
R6 n4 n6 80.3178
C6 n6 0 7.78366f
R7 n2 n7 97.6151
C7 n7 0 7.18653f
R8 n5 n8 9.94186
C8 n8 0 0.26791f
R9 n6 n9 50.0759
C9 n9 0 0.465211f
.ends
