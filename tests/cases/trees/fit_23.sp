* iffy tree --set fit --seed 23 --nodes 4 --sinks 2
* sink n3 sky130_fd_sc_hd__inv_4
* sink n4 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_23 root n3 n4
R1 root n1 8.78601
C1 n1 0 0.42101f
R2 n1 n2 8.22937
C2 n2 0 0.447001f
R3 n2 n3 87.568
C3 n3 0 2.81217f
R4 n2 n4 210.463
C4 n4 0 1.13532f
.ends
