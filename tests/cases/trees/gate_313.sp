* iffy tree --set gate --seed 313 --nodes 14 --sinks 1
* sink n11 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_313 root n11
R1 root n1 101.356
C1 n1 0 7.06385f
R2 n1 n2 5.40713
C2 n2 0 0.493903f
R3 n2 n3 71.8312
C3 n3 0 1.02746f
R4 n1 n4 148.08
C4 n4 0 1.09121f
R5 n2 n5 13.856
C5 n5 0 4.80476f
R6 n1 n6 59.878
C6 n6 0 1.07614f
R7 n5 n7 348.029
C7 n7 0 5.56046f
R8 n6 n8 294.677
C8 n8 0 1.32815f
R9 n4 n9 115.126
C9 n9 0 6.28116f
R10 n8 n10 18.1005
C10 n10 0 0.209516f
R11 n7 n11 51.9954
C11 n11 0 1.74652f
R12 n7 n12 178.104
C12 n12 0 1.31611f
R13 n4 n13 31.8679
C13 n13 0 1.59692f
R14 n3 n14 348.545
C14 n14 0 0.289985f
.ends
