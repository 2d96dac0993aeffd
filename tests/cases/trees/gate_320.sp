* iffy tree --set gate --seed 320 --nodes 14 --sinks 5
* sink n7 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_1
* sink n11 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_320 root n7 n8 n10 n11 n14
R1 root n1 174.793
C1 n1 0 0.604233f
R2 n1 n2 38.8615
C2 n2 0 6.32484f
R3 n2 n3 148.34
C3 n3 0 2.96865f
R4 n1 n4 27.2197
C4 n4 0 0.203032f
R5 n3 n5 309.184
C5 n5 0 0.263029f
R6 n2 n6 198.007
C6 n6 0 1.1185f
R7 n2 n7 11.35
C7 n7 0 4.56961f
R8 n5 n8 335.222
C8 n8 0 1.15476f
R9 n6 n9 145.701
C9 n9 0 1.61563f
R10 n5 n10 11.0914
C10 n10 0 2.1867f
R11 n4 n11 6.60399
C11 n11 0 1.12001f
R12 n9 n12 142.176
C12 n12 0 7.39346f
R13 n3 n13 228.991
C13 n13 0 0.587069f
R14 n4 n14 19.1157
C14 n14 0 1.47486f
.ends
