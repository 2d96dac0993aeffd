* iffy tree --set step --seed 204 --nodes 31 --sinks 6
* sink n17 sky130_fd_sc_hd__inv_2
* sink n21 sky130_fd_sc_hd__inv_2
* sink n22 sky130_fd_sc_hd__inv_4
* sink n26 sky130_fd_sc_hd__inv_4
* sink n27 sky130_fd_sc_hd__inv_1
* sink n31 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_step_204 root n17 n21 n22 n26 n27 n31
R1 root n1 12.5247
C1 n1 0 2.6993f
R2 n1 n2 52.1344
C2 n2 0 3.16476f
R3 n2 n3 10.8151
C3 n3 0 1.00063f
R4 n3 n4 54.5636
C4 n4 0 1.77926f
R5 n4 n5 10.3551
C5 n5 0 0.505182f
R6 n2 n6 42.3501
C6 n6 0 4.09231f
R7 n4 n7 63.4892
C7 n7 0 0.473736f
R8 n5 n8 96.1611
C8 n8 0 0.402457f
R9 n2 n9 123.602
C9 n9 0 0.747937f
R10 n5 n10 31.7522
C10 n10 0 1.69707f
R11 n1 n11 188.73
C11 n11 0 1.86863f
R12 n6 n12 32.5455
C12 n12 0 0.981371f
R13 n3 n13 98.4854
C13 n13 0 0.3883f
R14 n5 n14 40.6051
C14 n14 0 0.73133f
R15 n1 n15 129.229
C15 n15 0 4.45986f
R16 n7 n16 18.5788
C16 n16 0 0.208682f
R17 n5 n17 361.49
C17 n17 0 5.44791f
R18 n14 n18 49.3399
C18 n18 0 5.53878f
R19 n18 n19 31.8752
C19 n19 0 0.842927f
R20 n13 n20 390.17
C20 n20 0 0.821248f
R21 n16 n21 79.8695
C21 n21 0 0.228829f
R22 n19 n22 72.7535
C22 n22 0 0.438555f
R23 n10 n23 61.9113
C23 n23 0 2.08818f
R24 n11 n24 280.422
C24 n24 0 0.264387f
R25 n2 n25 8.59117
C25 n25 0 6.88077f
R26 n20 n26 10.253
C26 n26 0 4.47789f
R27 n3 n27 72.6108
C27 n27 0 2.52378f
R28 n2 n28 138.727
C28 n28 0 0.926567f
R29 n6 n29 82.6346
C29 n29 0 6.54187f
R30 n29 n30 19.1009
C30 n30 0 2.15652f
R31 n7 n31 308.458
C31 n31 0 6.82323f
.ends
