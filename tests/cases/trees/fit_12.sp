* iffy tree --set fit --seed 12 --nodes 26 --sinks 1
* sink n15 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_12 root n15
R1 root n1 15.4839
C1 n1 0 1.82996f
R2 n1 n2 31.0714
C2 n2 0 0.938219f
R3 n1 n3 36.4958
C3 n3 0 0.660586f
R4 n3 n4 38.8951
C4 n4 0 0.374779f
R5 n4 n5 291.151
C5 n5 0 3.55836f
R6 n1 n6 15.5394
C6 n6 0 5.83651f
R7 n2 n7 11.3905
C7 n7 0 2.94256f
R8 n2 n8 94.4086
C8 n8 0 1.83114f
R9 n2 n9 316.571
C9 n9 0 2.75945f
R10 n6 n10 285.208
C10 n10 0 1.44503f
R11 n4 n11 236.682
C11 n11 0 1.56821f
R12 n6 n12 6.62895
C12 n12 0 5.65758f
R13 n3 n13 303.101
C13 n13 0 0.567331f
R14 n13 n14 86.0068
C14 n14 0 0.453973f
R15 n10 n15 227.834
C15 n15 0 6.57855f
R16 n10 n16 29.8963
C16 n16 0 6.48574f
R17 n2 n17 13.0764
C17 n17 0 1.15773f
R18 n3 n18 161.459
C18 n18 0 3.8364f
R19 n17 n19 90.8071
C19 n19 0 3.10285f
R20 n7 n20 151.765
C20 n20 0 6.63455f
R21 n18 n21 12.0822
C21 n21 0 0.270348f
R22 n17 n22 9.00852
C22 n22 0 5.49454f
R23 n1 n23 141.977
C23 n23 0 1.26549f
R24 n11 n24 5.46345
C24 n24 0 1.04784f
R25 n13 n25 315.162
C25 n25 0 2.51919f
R26 n12 n26 9.03763
C26 n26 0 1.94385f
.ends
