* iffy tree --set step --seed 203 --nodes 15 --sinks 5
* sink n7 sky130_fd_sc_hd__inv_4
* sink n8 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_step_203 root n7 n8 n10 n14 n15
R1 root n1 34.2837
C1 n1 0 2.82298f
R2 n1 n2 114.487
C2 n2 0 3.12111f
R3 n2 n3 240.82
C3 n3 0 0.551694f
R4 n3 n4 11.3691
C4 n4 0 0.900557f
R5 n2 n5 8.45584
C5 n5 0 0.483358f
R6 n5 n6 126.62
C6 n6 0 7.49925f
R7 n1 n7 205.188
C7 n7 0 0.207249f
R8 n4 n8 12.272
C8 n8 0 1.24094f
R9 n2 n9 335.459
C9 n9 0 3.85485f
R10 n6 n10 42.4091
C10 n10 0 6.07555f
R11 n4 n11 5.61026
C11 n11 0 1.30147f
R12 n1 n12 117.592
C12 n12 0 1.62895f
R13 n11 n13 100.845
C13 n13 0 2.5193f
R14 n11 n14 130.183
C14 n14 0 0.85278f
R15 n9 n15 11.6172
C15 n15 0 0.449652f
.ends
