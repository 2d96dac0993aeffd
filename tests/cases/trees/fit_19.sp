* iffy tree --set fit --seed 19 --nodes 25 --sinks 1
* sink n25 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_19 root n25
R1 root n1 30.1059
C1 n1 0 4.59681f
R2 n1 n2 73.4566
C2 n2 0 4.63459f
R3 n1 n3 114.035
C3 n3 0 0.978924f
R4 n2 n4 75.7025
C4 n4 0 0.32207f
R5 n4 n5 33.3377
C5 n5 0 4.28733f
R6 n2 n6 34.669
C6 n6 0 1.2604f
R7 n2 n7 84.7924
C7 n7 0 1.55892f
R8 n7 n8 279.092
C8 n8 0 1.3041f
R9 n1 n9 6.1693
C9 n9 0 0.229137f
R10 n4 n10 7.40577
C10 n10 0 1.32615f
R11 n4 n11 140.687
C11 n11 0 0.284881f
R12 n1 n12 37.4814
C12 n12 0 0.252093f
R13 n9 n13 150.648
C13 n13 0 4.2331f
R14 n13 n14 53.1476
C14 n14 0 0.338214f
R15 n11 n15 37.8386
C15 n15 0 2.86377f
R16 n5 n16 327.228
C16 n16 0 1.01124f
R17 n9 n17 25.1203
C17 n17 0 1.27764f
R18 n15 n18 85.172
C18 n18 0 1.30371f
R19 n6 n19 54.107
C19 n19 0 0.370609f
R20 n9 n20 8.13268
C20 n20 0 0.253078f
R21 n19 n21 10.4215
C21 n21 0 2.10371f
R22 n5 n22 179.537
C22 n22 0 0.292192f
R23 n21 n23 49.3989
C23 n23 0 0.254227f
R24 n16 n24 97.9418
C24 n24 0 0.23645f
R25 n11 n25 36.547
C25 n25 0 1.85267f
.ends
