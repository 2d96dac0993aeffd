* iffy tree --set fit --seed 13 --nodes 37 --sinks 2 (capacitance scaled by 0.980521)
* sink n27 sky130_fd_sc_hd__inv_2
* sink n37 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_fit_13 root n27 n37
R1 root n1 177.051
C1 n1 0 2.19145f
R2 n1 n2 44.3054
C2 n2 0 0.354623f
R3 n2 n3 14.8412
C3 n3 0 1.54448f
R4 n3 n4 150.34
C4 n4 0 0.990167f
R5 n4 n5 365.199
C5 n5 0 0.197312f
R6 n1 n6 52.9036
C6 n6 0 0.919342f
R7 n5 n7 126.425
C7 n7 0 0.857332f
R8 n7 n8 387.51
C8 n8 0 6.85321f
R9 n3 n9 5.70565
C9 n9 0 0.239785f
R10 n2 n10 69.0047
C10 n10 0 6.02661f
R11 n1 n11 346.593
C11 n11 0 5.59331f
R12 n9 n12 8.36127
C12 n12 0 1.79227f
R13 n12 n13 13.2908
C13 n13 0 0.391236f
R14 n8 n14 55.7319
C14 n14 0 3.63249f
R15 n9 n15 118.474
C15 n15 0 0.35584f
R16 n12 n16 56.3518
C16 n16 0 0.639988f
R17 n1 n17 55.1183
C17 n17 0 2.29159f
R18 n15 n18 6.2669
C18 n18 0 0.941324f
R19 n17 n19 127.582
C19 n19 0 1.07378f
R20 n3 n20 20.3842
C20 n20 0 0.600016f
R21 n20 n21 6.91395
C21 n21 0 0.22498f
R22 n18 n22 333.443
C22 n22 0 0.742094f
R23 n7 n23 90.0293
C23 n23 0 4.13795f
R24 n12 n24 36.8439
C24 n24 0 4.19233f
R25 n20 n25 123.957
C25 n25 0 0.264456f
R26 n23 n26 40.5917
C26 n26 0 1.50798f
R27 n3 n27 8.63626
C27 n27 0 0.723244f
R28 n18 n28 70.7196
C28 n28 0 0.854364f
R29 n13 n29 131.965
C29 n29 0 7.50159f
R30 n10 n30 130.361
C30 n30 0 3.88088f
R31 n25 n31 56.0599
C31 n31 0 1.27262f
R32 n22 n32 292.397
C32 n32 0 1.27498f
R33 n14 n33 315.316
C33 n33 0 5.77494f
R34 n30 n34 231.167
C34 n34 0 0.782508f
R35 n18 n35 25.4825
C35 n35 0 3.50865f
R36 n30 n36 16.1644
C36 n36 0 2.89265f
R37 n5 n37 50.9624
C37 n37 0 2.97683f
.ends
