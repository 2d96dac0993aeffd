* iffy tree --set gate --seed 310 --nodes 8 --sinks 3
* sink n6 sky130_fd_sc_hd__inv_2
* sink n7 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_310 root n6 n7 n8
R1 root n1 15.21
C1 n1 0 1.67449f
R2 n1 n2 14.699
C2 n2 0 0.629472f
R3 n2 n3 34.3649
C3 n3 0 1.49047f
R4 n1 n4 100.514
C4 n4 0 0.786632f
R5 n4 n5 32.2493
C5 n5 0 6.44574f
R6 n5 n6 5.3635
C6 n6 0 0.265311f
R7 n5 n7 15.8013
C7 n7 0 0.917447f
R8 n3 n8 42.915
C8 n8 0 0.218624f
.ends
