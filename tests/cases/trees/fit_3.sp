* iffy tree --set fit --seed 3 --nodes 33 --sinks 4
* sink n16 sky130_fd_sc_hd__inv_1
* sink n20 sky130_fd_sc_hd__inv_1
* sink n26 sky130_fd_sc_hd__inv_4
* sink n29 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_3 root n16 n20 n26 n29
R1 root n1 17.3712
C1 n1 0 0.855313f
R2 n1 n2 85.746
C2 n2 0 1.17358f
R3 n1 n3 105.665
C3 n3 0 0.343136f
R4 n1 n4 18.032
C4 n4 0 2.62997f
R5 n1 n5 5.03275
C5 n5 0 0.587215f
R6 n1 n6 356.084
C6 n6 0 4.97333f
R7 n5 n7 18.4865
C7 n7 0 0.552327f
R8 n7 n8 19.7931
C8 n8 0 1.58885f
R9 n5 n9 248.872
C9 n9 0 0.873581f
R10 n1 n10 64.9513
C10 n10 0 1.91844f
R11 n1 n11 39.438
C11 n11 0 0.413103f
R12 n4 n12 148.11
C12 n12 0 0.388921f
R13 n6 n13 5.71112
C13 n13 0 3.14445f
R14 n9 n14 110.761
C14 n14 0 3.20728f
R15 n7 n15 25.7745
C15 n15 0 1.61943f
R16 n4 n16 7.44511
C16 n16 0 5.97936f
R17 n3 n17 90.3568
C17 n17 0 0.427262f
R18 n12 n18 296.23
C18 n18 0 4.61556f
R19 n14 n19 12.3958
C19 n19 0 0.373042f
R20 n1 n20 79.084
C20 n20 0 7.01437f
R21 n3 n21 18.4672
C21 n21 0 1.99629f
R22 n10 n22 129.003
C22 n22 0 1.87627f
R23 n9 n23 118.39
C23 n23 0 7.17668f
R24 n21 n24 13.0378
C24 n24 0 3.64673f
R25 n13 n25 189.81
C25 n25 0 3.68574f
R26 n11 n26 89.2363
C26 n26 0 0.24417f
R27 n12 n27 99.6318
C27 n27 0 0.780996f
R28 n18 n28 181.823
C28 n28 0 0.27355f
R29 n17 n29 32.7026
C29 n29 0 0.408388f
R30 n6 n30 138.949
C30 n30 0 0.440208f
R31 n23 n31 234.853
C31 n31 0 4.74926f
R32 n24 n32 7.82878
C32 n32 0 0.319227f
R33 n31 n33 207.088
C33 n33 0 0.597659f
.ends
