* iffy tree --set unseen --seed 120 --nodes 15 --sinks 5
* sink n9 sky130_fd_sc_hd__inv_1
* sink n10 sky130_fd_sc_hd__inv_2
* sink n12 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_120 root n9 n10 n12 n14 n15
R1 root n1 25.6533
C1 n1 0 0.918482f
R2 n1 n2 365.527
C2 n2 0 0.446969f
R3 n2 n3 84.3075
C3 n3 0 5.40738f
R4 n1 n4 5.76989
C4 n4 0 1.87664f
R5 n1 n5 39.5339
C5 n5 0 2.01617f
R6 n3 n6 22.7565
C6 n6 0 0.86795f
R7 n2 n7 11.7557
C7 n7 0 3.48412f
R8 n1 n8 58.1576
C8 n8 0 0.785168f
R9 n6 n9 24.2663
C9 n9 0 0.306043f
R10 n4 n10 48.3907
C10 n10 0 5.86907f
R11 n6 n11 7.18395
C11 n11 0 2.39691f
R12 n4 n12 8.48084
C12 n12 0 0.609797f
R13 n7 n13 230.595
C13 n13 0 0.218753f
R14 n5 n14 9.17815
C14 n14 0 0.334507f
R15 n8 n15 10.5282
C15 n15 0 0.84849f
.ends
