* iffy tree --set fit --seed 5 --nodes 28 --sinks 8
* sink n7 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_2
* sink n13 sky130_fd_sc_hd__inv_4
* sink n16 sky130_fd_sc_hd__inv_1
* sink n22 sky130_fd_sc_hd__inv_1
* sink n23 sky130_fd_sc_hd__inv_2
* sink n24 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_5 root n7 n10 n13 n16 n22 n23 n24 n28
R1 root n1 255.465
C1 n1 0 0.476806f
R2 n1 n2 202.124
C2 n2 0 0.650645f
R3 n2 n3 27.9095
C3 n3 0 3.82371f
R4 n1 n4 43.3748
C4 n4 0 1.29833f
R5 n4 n5 96.9998
C5 n5 0 1.29506f
R6 n3 n6 6.52654
C6 n6 0 0.477999f
R7 n4 n7 57.0584
C7 n7 0 0.211017f
R8 n5 n8 16.4273
C8 n8 0 6.25332f
R9 n3 n9 236.062
C9 n9 0 0.274491f
R10 n9 n10 6.62485
C10 n10 0 4.51495f
R11 n1 n11 98.0649
C11 n11 0 0.776957f
R12 n4 n12 226.374
C12 n12 0 6.67768f
R13 n5 n13 13.5387
C13 n13 0 0.872837f
R14 n8 n14 252.981
C14 n14 0 6.328f
R15 n6 n15 228.474
C15 n15 0 1.55608f
R16 n2 n16 5.42263
C16 n16 0 0.484999f
R17 n1 n17 111.019
C17 n17 0 3.082f
R18 n1 n18 5.02635
C18 n18 0 2.40682f
R19 n1 n19 45.3855
C19 n19 0 2.49556f
R20 n3 n20 33.8834
C20 n20 0 1.10689f
R21 n20 n21 12.1837
C21 n21 0 0.453428f
R22 n5 n22 20.7666
C22 n22 0 2.12743f
R23 n15 n23 171.108
C23 n23 0 0.296889f
R24 n18 n24 20.0081
C24 n24 0 2.57046f
R25 n6 n25 9.60736
C25 n25 0 2.08429f
R26 n8 n26 106.734
C26 n26 0 0.802095f
R27 n12 n27 35.6936
C27 n27 0 3.80463f
R28 n8 n28 165.739
C28 n28 0 0.409139f
.ends
