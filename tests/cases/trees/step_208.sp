* iffy tree --set step --seed 208 --nodes 36 --sinks 2 (capacitance scaled by 0.98223)
* sink n17 sky130_fd_sc_hd__inv_2
* sink n19 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_step_208 root n17 n19
R1 root n1 7.50879
C1 n1 0 0.208747f
R2 n1 n2 75.5823
C2 n2 0 1.46827f
R3 n2 n3 5.96893
C3 n3 0 3.38439f
R4 n3 n4 317.197
C4 n4 0 1.51159f
R5 n3 n5 82.2255
C5 n5 0 0.451991f
R6 n5 n6 331.812
C6 n6 0 5.12391f
R7 n2 n7 226.773
C7 n7 0 0.540552f
R8 n1 n8 208.035
C8 n8 0 0.206516f
R9 n5 n9 132.885
C9 n9 0 0.266709f
R10 n8 n10 7.2909
C10 n10 0 0.555027f
R11 n10 n11 80.6176
C11 n11 0 6.79691f
R12 n10 n12 82.0726
C12 n12 0 0.288574f
R13 n10 n13 350.15
C13 n13 0 0.265734f
R14 n9 n14 104.149
C14 n14 0 0.251773f
R15 n12 n15 209.642
C15 n15 0 7.29892f
R16 n9 n16 361.791
C16 n16 0 4.56766f
R17 n16 n17 105.512
C17 n17 0 0.635445f
R18 n16 n18 84.7718
C18 n18 0 0.763988f
R19 n5 n19 9.78188
C19 n19 0 3.79334f
R20 n16 n20 73.0748
C20 n20 0 0.706927f
R21 n3 n21 11.7251
C21 n21 0 1.04946f
R22 n4 n22 13.5001
C22 n22 0 0.726628f
R23 n14 n23 131.605
C23 n23 0 7.48605f
R24 n22 n24 277.206
C24 n24 0 0.534143f
R25 n22 n25 119.077
C25 n25 0 0.824393f
R26 n14 n26 113.378
C26 n26 0 6.60405f
R27 n2 n27 63.9573
C27 n27 0 0.457822f
R28 n26 n28 9.28134
C28 n28 0 0.943148f
R29 n7 n29 287.827
C29 n29 0 0.240948f
R30 n22 n30 17.3857
C30 n30 0 4.10787f
R31 n29 n31 82.1065
C31 n31 0 1.48287f
R32 n20 n32 216.4
C32 n32 0 1.53017f
R33 n24 n33 59.6638
C33 n33 0 6.51714f
R34 n33 n34 297.579
C34 n34 0 0.231969f
R35 n27 n35 360.142
C35 n35 0 0.481232f
R36 n9 n36 193.357
C36 n36 0 7.69432f
.ends
