* iffy tree --set unseen --seed 121 --nodes 13 --sinks 2
* sink n9 sky130_fd_sc_hd__inv_2
* sink n11 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_unseen_121 root n9 n11
R1 root n1 35.0686
C1 n1 0 0.220941f
R2 n1 n2 27.2362
C2 n2 0 2.49532f
R3 n2 n3 12.7836
C3 n3 0 0.659916f
R4 n2 n4 5.70229
C4 n4 0 4.0733f
R5 n2 n5 152.034
C5 n5 0 1.56794f
R6 n1 n6 94.9718
C6 n6 0 1.27271f
R7 n5 n7 312.082
C7 n7 0 2.22855f
R8 n7 n8 31.4257
C8 n8 0 2.20531f
R9 n5 n9 184.56
C9 n9 0 2.13282f
R10 n4 n10 68.7108
C10 n10 0 0.262554f
R11 n6 n11 116.466
C11 n11 0 0.58771f
R12 n10 n12 15.1793
C12 n12 0 2.05309f
R13 n10 n13 72.9244
C13 n13 0 0.669112f
.ends
