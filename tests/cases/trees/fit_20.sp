* iffy tree --set fit --seed 20 --nodes 36 --sinks 1
* sink n27 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_20 root n27
R1 root n1 21.2371
C1 n1 0 0.668199f
R2 n1 n2 7.38772
C2 n2 0 1.66912f
R3 n1 n3 38.8611
C3 n3 0 0.25851f
R4 n1 n4 74.9012
C4 n4 0 6.1975f
R5 n2 n5 55.9325
C5 n5 0 0.416444f
R6 n5 n6 8.99708
C6 n6 0 1.40984f
R7 n1 n7 108.588
C7 n7 0 0.74432f
R8 n2 n8 73.3679
C8 n8 0 0.752982f
R9 n5 n9 38.7724
C9 n9 0 5.76415f
R10 n3 n10 18.3836
C10 n10 0 5.31666f
R11 n5 n11 279.741
C11 n11 0 1.90078f
R12 n4 n12 7.20714
C12 n12 0 0.561317f
R13 n1 n13 9.42904
C13 n13 0 0.354018f
R14 n1 n14 26.2678
C14 n14 0 1.11312f
R15 n2 n15 15.5703
C15 n15 0 0.374037f
R16 n10 n16 74.417
C16 n16 0 1.2512f
R17 n16 n17 104.899
C17 n17 0 0.25952f
R18 n16 n18 109.281
C18 n18 0 0.212774f
R19 n13 n19 148.506
C19 n19 0 1.42082f
R20 n18 n20 10.7761
C20 n20 0 0.850649f
R21 n9 n21 131.605
C21 n21 0 7.89392f
R22 n12 n22 14.6968
C22 n22 0 0.79624f
R23 n15 n23 52.3638
C23 n23 0 1.4266f
R24 n10 n24 13.1785
C24 n24 0 0.841954f
R25 n7 n25 175.635
C25 n25 0 3.47141f
R26 n18 n26 8.02237
C26 n26 0 0.805148f
R27 n8 n27 33.0288
C27 n27 0 0.516296f
R28 n15 n28 80.3514
C28 n28 0 1.0796f
R29 n3 n29 106.226
C29 n29 0 3.87324f
R30 n7 n30 7.59392
C30 n30 0 1.37199f
R31 n2 n31 373.111
C31 n31 0 2.44607f
R32 n20 n32 17.8122
C32 n32 0 1.84385f
R33 n26 n33 35.358
C33 n33 0 0.476481f
R34 n30 n34 18.938
C34 n34 0 1.18222f
R35 n28 n35 5.95527
C35 n35 0 0.839927f
R36 n33 n36 14.5995
C36 n36 0 3.78249f
.ends
