* iffy tree --set unseen --seed 119 --nodes 19 --sinks 1
* sink n6 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_119 root n6
R1 root n1 362.13
C1 n1 0 7.22821f
R2 n1 n2 9.04189
C2 n2 0 4.50165f
R3 n2 n3 237.404
C3 n3 0 0.326595f
R4 n2 n4 11.8942
C4 n4 0 0.464873f
R5 n3 n5 94.6714
C5 n5 0 1.9493f
R6 n4 n6 72.894
C6 n6 0 1.91066f
R7 n5 n7 24.3626
C7 n7 0 0.23875f
R8 n4 n8 8.72994
C8 n8 0 5.40637f
R9 n2 n9 10.9922
C9 n9 0 6.46091f
R10 n3 n10 14.2062
C10 n10 0 1.42948f
R11 n8 n11 337.617
C11 n11 0 1.87911f
R12 n3 n12 51.0586
C12 n12 0 1.76527f
R13 n1 n13 7.29863
C13 n13 0 0.70601f
R14 n11 n14 87.3505
C14 n14 0 1.76144f
R15 n8 n15 5.61672
C15 n15 0 0.419894f
R16 n3 n16 397.201
C16 n16 0 0.610928f
R17 n1 n17 120.895
C17 n17 0 1.2398f
R18 n11 n18 104.087
C18 n18 0 0.338728f
R19 n11 n19 33.9843
C19 n19 0 3.42243f
.ends
