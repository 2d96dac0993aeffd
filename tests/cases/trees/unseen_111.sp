* iffy tree --set unseen --seed 111 --nodes 21 --sinks 5
* sink n9 sky130_fd_sc_hd__inv_4
* sink n11 sky130_fd_sc_hd__inv_4
* sink n13 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_111 root n9 n11 n13 n14 n15
R1 root n1 22.016
C1 n1 0 0.388107f
R2 n1 n2 114.941
C2 n2 0 3.35869f
R3 n1 n3 7.06874
C3 n3 0 0.424232f
R4 n3 n4 30.951
C4 n4 0 0.271194f
R5 n1 n5 28.5702
C5 n5 0 0.38381f
R6 n4 n6 305.977
C6 n6 0 0.308683f
R7 n4 n7 19.0643
C7 n7 0 0.804043f
R8 n3 n8 72.0915
C8 n8 0 1.17566f
R9 n6 n9 128.276
C9 n9 0 3.65235f
R10 n8 n10 7.03282
C10 n10 0 0.40367f
R11 n8 n11 211.904
C11 n11 0 3.72279f
R12 n8 n12 48.5966
C12 n12 0 0.784317f
R13 n2 n13 223.599
C13 n13 0 4.45032f
R14 n2 n14 37.1588
C14 n14 0 0.280775f
R15 n12 n15 277.642
C15 n15 0 1.56969f
R16 n7 n16 278.725
C16 n16 0 1.51909f
R17 n16 n17 15.0873
C17 n17 0 0.468993f
R18 n3 n18 8.13136
C18 n18 0 0.451472f
R19 n5 n19 13.2906
C19 n19 0 3.34024f
R20 n10 n20 36.3185
C20 n20 0 4.35043f
R21 n4 n21 242.567
C21 n21 0 0.831259f
.ends
