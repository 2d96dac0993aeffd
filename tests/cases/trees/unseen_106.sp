* iffy tree --set unseen --seed 106 --nodes 23 --sinks 6
* sink n7 sky130_fd_sc_hd__inv_4
* sink n9 sky130_fd_sc_hd__inv_2
* sink n13 sky130_fd_sc_hd__inv_4
* sink n15 sky130_fd_sc_hd__inv_2
* sink n17 sky130_fd_sc_hd__inv_4
* sink n23 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_unseen_106 root n7 n9 n13 n15 n17 n23
R1 root n1 6.75282
C1 n1 0 7.81506f
R2 n1 n2 358.652
C2 n2 0 5.30898f
R3 n2 n3 9.70096
C3 n3 0 5.22752f
R4 n2 n4 18.2283
C4 n4 0 0.50079f
R5 n1 n5 6.27386
C5 n5 0 5.60162f
R6 n2 n6 113.76
C6 n6 0 0.541169f
R7 n1 n7 28.7636
C7 n7 0 1.46181f
R8 n6 n8 48.5253
C8 n8 0 2.48718f
R9 n4 n9 103.235
C9 n9 0 3.31678f
R10 n2 n10 6.05646
C10 n10 0 0.354683f
R11 n10 n11 15.6533
C11 n11 0 4.88701f
R12 n3 n12 31.3499
C12 n12 0 0.293729f
R13 n2 n13 7.5136
C13 n13 0 2.67958f
R14 n2 n14 7.17476
C14 n14 0 3.94992f
R15 n5 n15 5.09966
C15 n15 0 0.215884f
R16 n4 n16 106.231
C16 n16 0 0.783124f
R17 n4 n17 32.3034
C17 n17 0 1.14504f
R18 n12 n18 242.382
C18 n18 0 2.27085f
R19 n6 n19 9.27062
C19 n19 0 0.50654f
R20 n14 n20 27.7352
C20 n20 0 4.93375f
R21 n2 n21 366.765
C21 n21 0 7.73059f
R22 n21 n22 11.787
C22 n22 0 0.307826f
R23 n14 n23 20.6533
C23 n23 0 7.08268f
.ends
