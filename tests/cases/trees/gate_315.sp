* iffy tree --set gate --seed 315 --nodes 27 --sinks 8
* sink n11 sky130_fd_sc_hd__inv_2
* sink n16 sky130_fd_sc_hd__inv_4
* sink n17 sky130_fd_sc_hd__inv_4
* sink n20 sky130_fd_sc_hd__inv_4
* sink n21 sky130_fd_sc_hd__inv_4
* sink n25 sky130_fd_sc_hd__inv_1
* sink n26 sky130_fd_sc_hd__inv_4
* sink n27 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_315 root n11 n16 n17 n20 n21 n25 n26 n27
R1 root n1 14.512
C1 n1 0 5.45197f
R2 n1 n2 398.523
C2 n2 0 3.41621f
R3 n2 n3 181.903
C3 n3 0 4.92475f
R4 n1 n4 191.665
C4 n4 0 1.81499f
R5 n4 n5 211.048
C5 n5 0 0.360703f
R6 n3 n6 17.3304
C6 n6 0 0.437216f
R7 n2 n7 135.008
C7 n7 0 1.61088f
R8 n3 n8 361.739
C8 n8 0 0.451886f
R9 n6 n9 390.458
C9 n9 0 2.2354f
R10 n1 n10 190.83
C10 n10 0 0.321407f
R11 n10 n11 57.4399
C11 n11 0 4.89918f
R12 n7 n12 219.55
C12 n12 0 6.5161f
R13 n9 n13 74.9709
C13 n13 0 7.21151f
R14 n12 n14 207.903
C14 n14 0 7.08654f
R15 n2 n15 324.585
C15 n15 0 0.969448f
R16 n2 n16 289.416
C16 n16 0 1.40503f
R17 n12 n17 28.0624
C17 n17 0 4.93187f
R18 n14 n18 12.9732
C18 n18 0 0.239098f
R19 n8 n19 8.93152
C19 n19 0 1.05369f
R20 n18 n20 87.2482
C20 n20 0 0.825741f
R21 n5 n21 274.5
C21 n21 0 3.30091f
R22 n12 n22 324.322
C22 n22 0 1.10005f
R23 n5 n23 358.442
C23 n23 0 0.252789f
R24 n15 n24 6.69884
C24 n24 0 0.222862f
R25 n19 n25 386.895
C25 n25 0 1.62236f
R26 n24 n26 6.57954
C26 n26 0 5.94193f
R27 n23 n27 225.203
C27 n27 0 2.86872f
.ends
