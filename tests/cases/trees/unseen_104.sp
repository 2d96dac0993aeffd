* iffy tree --set unseen --seed 104 --nodes 29 --sinks 4
* sink n16 sky130_fd_sc_hd__inv_4
* sink n23 sky130_fd_sc_hd__inv_2
* sink n25 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_104 root n16 n23 n25 n28
R1 root n1 13.0606
C1 n1 0 5.41314f
R2 n1 n2 41.6806
C2 n2 0 1.07497f
R3 n2 n3 24.8728
C3 n3 0 0.733562f
R4 n2 n4 15.9939
C4 n4 0 0.800246f
R5 n3 n5 165.297
C5 n5 0 1.89824f
R6 n2 n6 58.2103
C6 n6 0 1.15096f
R7 n2 n7 58.7283
C7 n7 0 0.312754f
R8 n2 n8 16.0323
C8 n8 0 1.25144f
R9 n2 n9 106.473
C9 n9 0 3.11457f
R10 n6 n10 6.51672
C10 n10 0 3.32821f
R11 n4 n11 353.239
C11 n11 0 7.48661f
R12 n2 n12 44.843
C12 n12 0 0.887327f
R13 n10 n13 11.5096
C13 n13 0 4.45633f
R14 n4 n14 37.8661
C14 n14 0 2.19059f
R15 n11 n15 114.239
C15 n15 0 0.26237f
R16 n6 n16 185.505
C16 n16 0 2.56121f
R17 n7 n17 225.8
C17 n17 0 7.60924f
R18 n17 n18 142.893
C18 n18 0 0.561261f
R19 n12 n19 26.2523
C19 n19 0 0.875581f
R20 n4 n20 18.3654
C20 n20 0 0.591455f
R21 n17 n21 106.402
C21 n21 0 2.90825f
R22 n8 n22 37.4145
C22 n22 0 5.59437f
R23 n2 n23 52.8614
C23 n23 0 0.524059f
R24 n9 n24 219.672
C24 n24 0 0.85269f
R25 n13 n25 8.14478
C25 n25 0 3.72209f
R26 n20 n26 6.13039
C26 n26 0 5.28368f
R27 n20 n27 15.0924
C27 n27 0 7.30144f
R28 n24 n28 28.7048
C28 n28 0 3.57115f
R29 n24 n29 18.3112
C29 n29 0 2.85361f
.ends
