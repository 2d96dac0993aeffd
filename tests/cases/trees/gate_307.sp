* iffy tree --set gate --seed 307 --nodes 39 --sinks 8 (capacitance scaled by 0.945252)
* sink n16 sky130_fd_sc_hd__inv_4
* sink n17 sky130_fd_sc_hd__inv_1
* sink n21 sky130_fd_sc_hd__inv_4
* sink n24 sky130_fd_sc_hd__inv_1
* sink n27 sky130_fd_sc_hd__inv_2
* sink n29 sky130_fd_sc_hd__inv_2
* sink n36 sky130_fd_sc_hd__inv_4
* sink n39 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_307 root n16 n17 n21 n24 n27 n29 n36 n39
R1 root n1 9.61477
C1 n1 0 0.424327f
R2 n1 n2 111.26
C2 n2 0 0.778533f
R3 n2 n3 6.8872
C3 n3 0 0.368727f
R4 n2 n4 109.885
C4 n4 0 0.800911f
R5 n3 n5 85.1775
C5 n5 0 2.50927f
R6 n1 n6 8.79919
C6 n6 0 2.43235f
R7 n4 n7 25.8131
C7 n7 0 1.0845f
R8 n6 n8 322.018
C8 n8 0 0.255478f
R9 n8 n9 40.0602
C9 n9 0 0.518667f
R10 n3 n10 13.5789
C10 n10 0 1.58233f
R11 n3 n11 74.9649
C11 n11 0 1.42459f
R12 n8 n12 7.6103
C12 n12 0 0.328321f
R13 n2 n13 93.9134
C13 n13 0 0.230395f
R14 n9 n14 8.49126
C14 n14 0 5.1797f
R15 n9 n15 338.143
C15 n15 0 1.47757f
R16 n13 n16 300.111
C16 n16 0 0.457841f
R17 n14 n17 9.68496
C17 n17 0 2.13874f
R18 n15 n18 91.814
C18 n18 0 0.697199f
R19 n5 n19 15.7238
C19 n19 0 0.63031f
R20 n13 n20 51.6613
C20 n20 0 2.92174f
R21 n1 n21 76.6411
C21 n21 0 1.64239f
R22 n3 n22 114.7
C22 n22 0 0.25496f
R23 n14 n23 107.295
C23 n23 0 0.619143f
R24 n23 n24 34.2176
C24 n24 0 1.68562f
R25 n22 n25 154.255
C25 n25 0 0.351496f
R26 n19 n26 255.001
C26 n26 0 5.48838f
R27 n12 n27 90.5185
C27 n27 0 7.1943f
R28 n11 n28 6.83869
C28 n28 0 3.69052f
R29 n3 n29 12.801
C29 n29 0 3.30134f
R30 n19 n30 18.011
C30 n30 0 5.70279f
R31 n26 n31 90.9171
C31 n31 0 1.08837f
R32 n22 n32 48.4842
C32 n32 0 6.77264f
R33 n31 n33 10.5561
C33 n33 0 2.95826f
R34 n19 n34 166.927
C34 n34 0 0.483421f
R35 n20 n35 334.597
C35 n35 0 0.268974f
R36 n28 n36 6.21563
C36 n36 0 4.53923f
R37 n25 n37 47.7018
C37 n37 0 6.42048f
R38 n19 n38 73.623
C38 n38 0 1.00848f
R39 n33 n39 120.494
C39 n39 0 0.286813f
.ends
