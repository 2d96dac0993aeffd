* iffy tree --set fit --seed 7 --nodes 38 --sinks 5 (capacitance scaled by 0.947468)
* sink n9 sky130_fd_sc_hd__inv_1
* sink n24 sky130_fd_sc_hd__inv_2
* sink n31 sky130_fd_sc_hd__inv_4
* sink n33 sky130_fd_sc_hd__inv_1
* sink n37 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_fit_7 root n9 n24 n31 n33 n37
R1 root n1 381.11
C1 n1 0 0.768228f
R2 n1 n2 12.8446
C2 n2 0 7.00821f
R3 n2 n3 10.0895
C3 n3 0 1.67031f
R4 n3 n4 73.2298
C4 n4 0 1.76576f
R5 n4 n5 6.06172
C5 n5 0 1.9939f
R6 n3 n6 5.84619
C6 n6 0 2.29778f
R7 n5 n7 47.7364
C7 n7 0 0.330496f
R8 n6 n8 38.5658
C8 n8 0 0.961619f
R9 n2 n9 278.242
C9 n9 0 0.458554f
R10 n1 n10 78.7851
C10 n10 0 0.836413f
R11 n4 n11 47.5754
C11 n11 0 0.27072f
R12 n4 n12 44.1128
C12 n12 0 6.73152f
R13 n11 n13 14.7915
C13 n13 0 0.418836f
R14 n12 n14 5.2652
C14 n14 0 2.25841f
R15 n1 n15 11.6179
C15 n15 0 0.573965f
R16 n8 n16 103.746
C16 n16 0 4.76341f
R17 n14 n17 12.0432
C17 n17 0 2.18023f
R18 n3 n18 25.2482
C18 n18 0 0.307929f
R19 n15 n19 5.08249
C19 n19 0 4.2801f
R20 n3 n20 189.944
C20 n20 0 6.18669f
R21 n10 n21 9.83837
C21 n21 0 5.3177f
R22 n18 n22 16.1523
C22 n22 0 1.54995f
R23 n7 n23 236.767
C23 n23 0 0.324064f
R24 n8 n24 46.6818
C24 n24 0 0.385419f
R25 n7 n25 204.726
C25 n25 0 5.80972f
R26 n18 n26 82.4915
C26 n26 0 1.45363f
R27 n7 n27 129.011
C27 n27 0 0.368851f
R28 n27 n28 7.46611
C28 n28 0 4.94205f
R29 n13 n29 53.5569
C29 n29 0 2.02037f
R30 n14 n30 46.2707
C30 n30 0 1.54981f
R31 n16 n31 227.618
C31 n31 0 0.759329f
R32 n19 n32 24.3494
C32 n32 0 0.862918f
R33 n18 n33 68.7651
C33 n33 0 0.458427f
R34 n17 n34 6.48233
C34 n34 0 0.218054f
R35 n34 n35 27.3318
C35 n35 0 4.8012f
R36 n29 n36 20.5938
C36 n36 0 1.06396f
R37 n29 n37 9.65636
C37 n37 0 1.42869f
R38 n26 n38 178.869
C38 n38 0 0.621898f
.ends
