* iffy tree --set unseen --seed 107 --nodes 7 --sinks 2
* sink n6 sky130_fd_sc_hd__inv_1
* sink n7 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_107 root n6 n7
R1 root n1 125.121
C1 n1 0 0.466087f
R2 n1 n2 43.0246
C2 n2 0 0.451915f
R3 n2 n3 6.99228
C3 n3 0 0.233104f
R4 n3 n4 30.8959
C4 n4 0 0.297079f
R5 n2 n5 382.142
C5 n5 0 2.77872f
R6 n5 n6 10.4035
C6 n6 0 7.35775f
R7 n4 n7 179.057
C7 n7 0 0.561797f
.ends
