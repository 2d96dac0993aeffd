* iffy tree --set unseen --seed 110 --nodes 25 --sinks 5 (capacitance scaled by 0.959723)
* sink n15 sky130_fd_sc_hd__inv_1
* sink n17 sky130_fd_sc_hd__inv_4
* sink n21 sky130_fd_sc_hd__inv_2
* sink n24 sky130_fd_sc_hd__inv_2
* sink n25 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_110 root n15 n17 n21 n24 n25
R1 root n1 6.62803
C1 n1 0 1.4853f
R2 n1 n2 81.3522
C2 n2 0 4.80007f
R3 n2 n3 42.8071
C3 n3 0 0.551756f
R4 n2 n4 82.6345
C4 n4 0 2.72818f
R5 n3 n5 34.0727
C5 n5 0 6.36224f
R6 n2 n6 113.631
C6 n6 0 5.61151f
R7 n5 n7 108.46
C7 n7 0 0.376768f
R8 n5 n8 26.9368
C8 n8 0 0.578578f
R9 n5 n9 191.558
C9 n9 0 5.43157f
R10 n1 n10 201.256
C10 n10 0 1.96831f
R11 n3 n11 38.9603
C11 n11 0 0.335453f
R12 n3 n12 181.729
C12 n12 0 1.24638f
R13 n11 n13 26.5754
C13 n13 0 6.33471f
R14 n12 n14 77.3361
C14 n14 0 2.4692f
R15 n1 n15 60.0007
C15 n15 0 3.90455f
R16 n8 n16 152.856
C16 n16 0 5.28274f
R17 n12 n17 116.032
C17 n17 0 3.41122f
R18 n16 n18 326.324
C18 n18 0 6.30891f
R19 n2 n19 20.8096
C19 n19 0 2.24325f
R20 n19 n20 13.0516
C20 n20 0 6.65553f
R21 n9 n21 6.24567
C21 n21 0 0.769126f
R22 n8 n22 189.584
C22 n22 0 2.751f
R23 n12 n23 21.0764
C23 n23 0 0.330637f
R24 n20 n24 31.437
C24 n24 0 6.43135f
R25 n7 n25 22.4456
C25 n25 0 1.63084f
.ends
