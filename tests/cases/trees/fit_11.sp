* iffy tree --set fit --seed 11 --nodes 8 --sinks 1
* sink n8 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_11 root n8
R1 root n1 9.56063
C1 n1 0 2.30645f
R2 n1 n2 292.038
C2 n2 0 0.552193f
R3 n1 n3 6.80749
C3 n3 0 0.332708f
R4 n3 n4 8.82961
C4 n4 0 3.6603f
R5 n2 n5 318.951
C5 n5 0 2.37131f
R6 n3 n6 76.2905
C6 n6 0 1.32403f
R7 n4 n7 25.1882
C7 n7 0 4.06903f
R8 n5 n8 47.0101
C8 n8 0 1.51594f
.ends
