* iffy tree --set fit --seed 18 --nodes 36 --sinks 6
* sink n13 sky130_fd_sc_hd__inv_4
* sink n23 sky130_fd_sc_hd__inv_4
* sink n28 sky130_fd_sc_hd__inv_1
* sink n33 sky130_fd_sc_hd__inv_1
* sink n34 sky130_fd_sc_hd__inv_1
* sink n36 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_18 root n13 n23 n28 n33 n34 n36
R1 root n1 77.4031
C1 n1 0 0.715033f
R2 n1 n2 81.7384
C2 n2 0 0.485918f
R3 n1 n3 8.69511
C3 n3 0 6.44563f
R4 n1 n4 77.7357
C4 n4 0 6.437f
R5 n3 n5 157.354
C5 n5 0 6.23562f
R6 n5 n6 5.16482
C6 n6 0 2.84844f
R7 n2 n7 283.008
C7 n7 0 2.2124f
R8 n3 n8 8.86284
C8 n8 0 1.66361f
R9 n1 n9 25.9401
C9 n9 0 0.905488f
R10 n9 n10 55.8469
C10 n10 0 2.61613f
R11 n10 n11 71.8679
C11 n11 0 1.42521f
R12 n8 n12 55.537
C12 n12 0 3.21205f
R13 n7 n13 27.3423
C13 n13 0 2.99868f
R14 n8 n14 236.751
C14 n14 0 1.95642f
R15 n10 n15 28.4301
C15 n15 0 1.20652f
R16 n12 n16 229.799
C16 n16 0 2.91102f
R17 n10 n17 21.2211
C17 n17 0 3.2235f
R18 n14 n18 77.5837
C18 n18 0 2.74817f
R19 n9 n19 207.133
C19 n19 0 0.354899f
R20 n7 n20 8.45304
C20 n20 0 0.507349f
R21 n3 n21 10.5731
C21 n21 0 2.38491f
R22 n17 n22 121.596
C22 n22 0 2.50604f
R23 n7 n23 8.67267
C23 n23 0 1.77522f
R24 n16 n24 5.38742
C24 n24 0 2.30983f
R25 n18 n25 11.5295
C25 n25 0 6.02338f
R26 n18 n26 28.1972
C26 n26 0 0.26061f
R27 n24 n27 108.688
C27 n27 0 1.31471f
R28 n19 n28 107.541
C28 n28 0 0.680826f
R29 n25 n29 12.7847
C29 n29 0 0.215148f
R30 n22 n30 13.3728
C30 n30 0 2.45645f
R31 n29 n31 6.27635
C31 n31 0 0.238921f
R32 n15 n32 5.51815
C32 n32 0 0.231175f
R33 n1 n33 9.02599
C33 n33 0 0.522757f
R34 n21 n34 134.86
C34 n34 0 0.271398f
R35 n26 n35 22.2134
C35 n35 0 2.96291f
R36 n6 n36 22.9848
C36 n36 0 0.203914f
.ends
