* iffy tree --set unseen --seed 122 --nodes 35 --sinks 3
* sink n31 sky130_fd_sc_hd__inv_1
* sink n33 sky130_fd_sc_hd__inv_1
* sink n34 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_unseen_122 root n31 n33 n34
R1 root n1 63.0926
C1 n1 0 3.55783f
R2 n1 n2 7.80195
C2 n2 0 0.393084f
R3 n2 n3 7.1857
C3 n3 0 1.78556f
R4 n1 n4 74.0296
C4 n4 0 5.40771f
R5 n1 n5 63.3492
C5 n5 0 4.14051f
R6 n3 n6 22.7151
C6 n6 0 1.14469f
R7 n3 n7 258.471
C7 n7 0 0.899277f
R8 n1 n8 17.8956
C8 n8 0 1.28073f
R9 n2 n9 193.927
C9 n9 0 2.01468f
R10 n2 n10 17.3542
C10 n10 0 1.5168f
R11 n9 n11 189.491
C11 n11 0 4.00381f
R12 n2 n12 5.81618
C12 n12 0 0.926369f
R13 n7 n13 158.947
C13 n13 0 2.9371f
R14 n2 n14 211.774
C14 n14 0 2.84172f
R15 n11 n15 49.4356
C15 n15 0 0.216662f
R16 n6 n16 23.7646
C16 n16 0 1.36404f
R17 n2 n17 24.6679
C17 n17 0 6.05267f
R18 n10 n18 27.2188
C18 n18 0 5.00338f
R19 n17 n19 21.2161
C19 n19 0 1.06012f
R20 n5 n20 21.0163
C20 n20 0 0.532936f
R21 n19 n21 75.2715
C21 n21 0 0.293445f
R22 n7 n22 26.0263
C22 n22 0 2.51004f
R23 n1 n23 5.65867
C23 n23 0 5.68867f
R24 n14 n24 149.442
C24 n24 0 2.17655f
R25 n16 n25 367.903
C25 n25 0 1.43401f
R26 n10 n26 21.9207
C26 n26 0 0.915938f
R27 n17 n27 13.7353
C27 n27 0 2.88298f
R28 n6 n28 34.5068
C28 n28 0 0.267786f
R29 n4 n29 9.98854
C29 n29 0 1.95565f
R30 n27 n30 177.246
C30 n30 0 0.993448f
R31 n26 n31 8.01705
C31 n31 0 0.724244f
R32 n1 n32 178.121
C32 n32 0 2.90064f
R33 n17 n33 17.1015
C33 n33 0 0.568984f
R34 n5 n34 7.10763
C34 n34 0 1.35723f
R35 n9 n35 122.558
C35 n35 0 1.67217f
.ends
