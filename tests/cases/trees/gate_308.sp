* iffy tree --set gate --seed 308 --nodes 26 --sinks 8
* sink n7 sky130_fd_sc_hd__inv_4
* sink n8 sky130_fd_sc_hd__inv_1
* sink n12 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_2
* sink n20 sky130_fd_sc_hd__inv_2
* sink n21 sky130_fd_sc_hd__inv_2
* sink n25 sky130_fd_sc_hd__inv_4
* sink n26 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_308 root n7 n8 n12 n15 n20 n21 n25 n26
R1 root n1 36.5289
C1 n1 0 0.324867f
R2 n1 n2 44.6206
C2 n2 0 0.266229f
R3 n2 n3 183.539
C3 n3 0 0.346128f
R4 n3 n4 8.82429
C4 n4 0 7.77861f
R5 n3 n5 148.261
C5 n5 0 0.6621f
R6 n1 n6 176.568
C6 n6 0 0.293188f
R7 n6 n7 113.75
C7 n7 0 4.93491f
R8 n2 n8 34.8274
C8 n8 0 0.210899f
R9 n5 n9 15.3658
C9 n9 0 0.944356f
R10 n5 n10 11.0745
C10 n10 0 1.89354f
R11 n3 n11 286.554
C11 n11 0 0.924879f
R12 n2 n12 71.4629
C12 n12 0 1.35369f
R13 n1 n13 38.0291
C13 n13 0 0.340388f
R14 n9 n14 61.6385
C14 n14 0 0.203022f
R15 n13 n15 262.112
C15 n15 0 0.534038f
R16 n6 n16 21.6472
C16 n16 0 1.05801f
R17 n13 n17 96.7135
C17 n17 0 3.34595f
R18 n1 n18 13.1054
C18 n18 0 1.42397f
R19 n14 n19 13.3721
C19 n19 0 1.66503f
R20 n3 n20 325.473
C20 n20 0 0.497232f
R21 n9 n21 91.6203
C21 n21 0 0.332636f
R22 n2 n22 19.5225
C22 n22 0 1.99577f
R23 n18 n23 31.6315
C23 n23 0 3.45702f
R24 n22 n24 6.05725
C24 n24 0 0.420482f
R25 n10 n25 124.278
C25 n25 0 5.58579f
R26 n4 n26 62.3251
C26 n26 0 6.47262f
.ends
