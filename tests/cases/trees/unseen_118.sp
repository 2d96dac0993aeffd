* iffy tree --set unseen --seed 118 --nodes 17 --sinks 1
* sink n17 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_118 root n17
R1 root n1 34.0408
C1 n1 0 0.526441f
R2 n1 n2 232.97
C2 n2 0 1.44674f
R3 n2 n3 6.88722
C3 n3 0 2.38638f
R4 n2 n4 168.42
C4 n4 0 0.353988f
R5 n4 n5 98.0687
C5 n5 0 2.07954f
R6 n3 n6 32.4284
C6 n6 0 0.63171f
R7 n2 n7 40.4432
C7 n7 0 2.81875f
R8 n6 n8 72.2295
C8 n8 0 0.901788f
R9 n2 n9 45.4115
C9 n9 0 4.54234f
R10 n7 n10 70.2235
C10 n10 0 4.59049f
R11 n6 n11 186.38
C11 n11 0 1.15964f
R12 n1 n12 87.55
C12 n12 0 6.24306f
R13 n1 n13 388.446
C13 n13 0 0.446026f
R14 n7 n14 221.768
C14 n14 0 3.38005f
R15 n10 n15 54.8151
C15 n15 0 1.85049f
R16 n1 n16 8.85082
C16 n16 0 1.12617f
R17 n15 n17 74.4516
C17 n17 0 0.262098f
.ends
