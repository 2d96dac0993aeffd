* iffy tree --set fit --seed 24 --nodes 17 --sinks 4
* sink n10 sky130_fd_sc_hd__inv_4
* sink n14 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_4
* sink n16 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_24 root n10 n14 n15 n16
R1 root n1 129.41
C1 n1 0 2.80301f
R2 n1 n2 182.055
C2 n2 0 2.98822f
R3 n1 n3 113.312
C3 n3 0 0.270789f
R4 n3 n4 30.1367
C4 n4 0 1.1136f
R5 n2 n5 311.527
C5 n5 0 1.07225f
R6 n4 n6 5.72623
C6 n6 0 5.84408f
R7 n4 n7 168.67
C7 n7 0 1.81404f
R8 n1 n8 69.9395
C8 n8 0 0.621686f
R9 n5 n9 5.98738
C9 n9 0 5.15058f
R10 n4 n10 21.4564
C10 n10 0 0.66f
R11 n6 n11 26.2335
C11 n11 0 2.91555f
R12 n7 n12 10.8143
C12 n12 0 0.401068f
R13 n7 n13 83.5405
C13 n13 0 0.442245f
R14 n8 n14 34.2677
C14 n14 0 0.342377f
R15 n13 n15 115.136
C15 n15 0 4.13092f
R16 n6 n16 25.4594
C16 n16 0 0.405656f
R17 n2 n17 6.33987
C17 n17 0 0.531367f
.ends
