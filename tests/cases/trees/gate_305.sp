* iffy tree --set gate --seed 305 --nodes 15 --sinks 3
* sink n10 sky130_fd_sc_hd__inv_1
* sink n12 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_305 root n10 n12 n15
R1 root n1 48.1491
C1 n1 0 0.254021f
R2 n1 n2 7.61861
C2 n2 0 2.95079f
R3 n2 n3 146.227
C3 n3 0 0.517723f
R4 n3 n4 80.0242
C4 n4 0 4.05098f
R5 n3 n5 18.5136
C5 n5 0 1.16319f
R6 n1 n6 16.2345
C6 n6 0 1.0037f
R7 n3 n7 5.22692
C7 n7 0 0.677603f
R8 n5 n8 8.85032
C8 n8 0 6.197f
R9 n5 n9 9.49817
C9 n9 0 0.264102f
R10 n5 n10 29.3709
C10 n10 0 3.67256f
R11 n1 n11 89.3218
C11 n11 0 0.674562f
R12 n8 n12 9.56698
C12 n12 0 0.383417f
R13 n8 n13 99.9651
C13 n13 0 0.268252f
R14 n6 n14 22.5899
C14 n14 0 3.32398f
R15 n14 n15 28.9663
C15 n15 0 3.53262f
.ends
