* iffy tree --set gate --seed 318 --nodes 7 --sinks 1
* sink n5 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_318 root n5
R1 root n1 7.86999
C1 n1 0 1.55459f
R2 n1 n2 36.4901
C2 n2 0 2.54319f
R3 n2 n3 59.8231
C3 n3 0 0.564898f
R4 n3 n4 347.211
C4 n4 0 3.53471f
R5 n4 n5 42.8683
C5 n5 0 1.81199f
R6 n2 n6 113.176
C6 n6 0 0.546917f
R7 n6 n7 98.5132
C7 n7 0 3.63874f
.ends
