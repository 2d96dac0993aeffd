* iffy tree --set gate --seed 303 --nodes 18 --sinks 2
* sink n13 sky130_fd_sc_hd__inv_1
* sink n15 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_303 root n13 n15
R1 root n1 18.8345
C1 n1 0 2.04728f
R2 n1 n2 22.4918
C2 n2 0 0.205206f
R3 n1 n3 12.6524
C3 n3 0 1.73046f
R4 n3 n4 282.767
C4 n4 0 1.70024f
R5 n2 n5 57.4388
C5 n5 0 1.77313f
R6 n3 n6 203.432
C6 n6 0 2.45471f
R7 n5 n7 52.0228
C7 n7 0 0.791887f
R8 n2 n8 14.8528
C8 n8 0 2.79183f
R9 n3 n9 15.9165
C9 n9 0 3.83436f
R10 n8 n10 316.457
C10 n10 0 5.42346f
R11 n9 n11 12.5194
C11 n11 0 1.62738f
R12 n11 n12 5.21846
C12 n12 0 6.60328f
R13 n2 n13 77.6569
C13 n13 0 4.22204f
R14 n9 n14 22.1083
C14 n14 0 1.64578f
R15 n7 n15 38.0187
C15 n15 0 0.218778f
R16 n14 n16 8.90529
C16 n16 0 3.15314f
R17 n14 n17 42.3404
C17 n17 0 0.689098f
R18 n8 n18 9.69455
C18 n18 0 3.42277f
.ends
