* iffy tree --set unseen --seed 112 --nodes 10 --sinks 1
* sink n8 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_112 root n8
R1 root n1 44.0323
C1 n1 0 1.30951f
R2 n1 n2 187.505
C2 n2 0 0.400575f
R3 n1 n3 15.7539
C3 n3 0 3.98649f
R4 n3 n4 19.6985
C4 n4 0 7.51498f
R5 n4 n5 118.515
C5 n5 0 3.35983f
R6 n4 n6 6.20918
C6 n6 0 0.301246f
R7 n5 n7 183.34
C7 n7 0 0.664142f
R8 n6 n8 345.383
C8 n8 0 0.45989f
R9 n1 n9 162.263
C9 n9 0 3.32125f
R10 n5 n10 373.722
C10 n10 0 0.404844f
.ends
