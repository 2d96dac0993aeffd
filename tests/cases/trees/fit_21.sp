* iffy tree --set fit --seed 21 --nodes 14 --sinks 3
* sink n9 sky130_fd_sc_hd__inv_1
* sink n13 sky130_fd_sc_hd__inv_2
* sink n14 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_21 root n9 n13 n14
R1 root n1 8.18245
C1 n1 0 2.24968f
R2 n1 n2 333.148
C2 n2 0 1.01489f
R3 n2 n3 96.6997
C3 n3 0 0.200195f
R4 n2 n4 11.8644
C4 n4 0 0.522367f
R5 n3 n5 95.0516
C5 n5 0 1.14177f
R6 n3 n6 387.478
C6 n6 0 3.3161f
R7 n5 n7 12.521
C7 n7 0 1.87283f
R8 n3 n8 210.835
C8 n8 0 0.977751f
R9 n1 n9 106.92
C9 n9 0 0.40464f
R10 n3 n10 13.208
C10 n10 0 3.61489f
R11 n7 n11 11.2359
C11 n11 0 0.398853f
R12 n7 n12 327.203
C12 n12 0 2.8878f
R13 n12 n13 22.2256
C13 n13 0 1.25288f
R14 n4 n14 34.5926
C14 n14 0 1.53356f
.ends
