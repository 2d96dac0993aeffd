* iffy tree --set gate --seed 314 --nodes 20 --sinks 5
* sink n6 sky130_fd_sc_hd__inv_4
* sink n11 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_4
* sink n16 sky130_fd_sc_hd__inv_4
* sink n20 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_314 root n6 n11 n14 n16 n20
R1 root n1 23.6081
C1 n1 0 1.02484f
R2 n1 n2 103.499
C2 n2 0 2.75179f
R3 n2 n3 129.564
C3 n3 0 0.26172f
R4 n3 n4 169.159
C4 n4 0 0.395857f
R5 n3 n5 71.5171
C5 n5 0 0.20898f
R6 n3 n6 247.671
C6 n6 0 0.884991f
R7 n5 n7 52.7795
C7 n7 0 3.66044f
R8 n5 n8 198.838
C8 n8 0 2.03091f
R9 n5 n9 135.765
C9 n9 0 0.338765f
R10 n8 n10 31.4828
C10 n10 0 0.2117f
R11 n2 n11 7.82172
C11 n11 0 2.08267f
R12 n3 n12 41.7041
C12 n12 0 2.85913f
R13 n4 n13 176.327
C13 n13 0 1.09887f
R14 n12 n14 57.9774
C14 n14 0 0.290091f
R15 n4 n15 60.1943
C15 n15 0 0.625924f
R16 n7 n16 7.32227
C16 n16 0 3.18992f
R17 n5 n17 65.7087
C17 n17 0 0.75496f
R18 n7 n18 20.0621
C18 n18 0 0.224235f
R19 n17 n19 75.0851
C19 n19 0 6.45562f
R20 n10 n20 19.3345
C20 n20 0 0.69564f
.ends
