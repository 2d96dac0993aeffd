* iffy tree --set fit --seed 9 --nodes 19 --sinks 5
* sink n9 sky130_fd_sc_hd__inv_1
* sink n10 sky130_fd_sc_hd__inv_4
* sink n14 sky130_fd_sc_hd__inv_2
* sink n16 sky130_fd_sc_hd__inv_4
* sink n19 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_9 root n9 n10 n14 n16 n19
R1 root n1 33.9697
C1 n1 0 6.02716f
R2 n1 n2 41.8661
C2 n2 0 0.278474f
R3 n2 n3 6.65218
C3 n3 0 0.783435f
R4 n3 n4 5.1248
C4 n4 0 1.86974f
R5 n2 n5 190.422
C5 n5 0 1.16515f
R6 n1 n6 371.777
C6 n6 0 3.72594f
R7 n4 n7 155.651
C7 n7 0 0.410743f
R8 n5 n8 19.9339
C8 n8 0 0.251631f
R9 n7 n9 109.972
C9 n9 0 0.318948f
R10 n6 n10 18.5498
C10 n10 0 6.97371f
R11 n8 n11 128.434
C11 n11 0 0.326394f
R12 n11 n12 17.0355
C12 n12 0 0.460525f
R13 n11 n13 154.28
C13 n13 0 0.803705f
R14 n13 n14 379.079
C14 n14 0 1.99429f
R15 n13 n15 376.592
C15 n15 0 3.58092f
R16 n11 n16 239.407
C16 n16 0 0.267319f
R17 n15 n17 272.979
C17 n17 0 6.20766f
R18 n1 n18 111.366
C18 n18 0 3.33479f
R19 n1 n19 56.7842
C19 n19 0 0.653482f
.ends
