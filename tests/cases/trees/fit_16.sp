* iffy tree --set fit --seed 16 --nodes 23 --sinks 7
* sink n9 sky130_fd_sc_hd__inv_2
* sink n10 sky130_fd_sc_hd__inv_4
* sink n12 sky130_fd_sc_hd__inv_4
* sink n20 sky130_fd_sc_hd__inv_4
* sink n21 sky130_fd_sc_hd__inv_4
* sink n22 sky130_fd_sc_hd__inv_1
* sink n23 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_16 root n9 n10 n12 n20 n21 n22 n23
R1 root n1 105.391
C1 n1 0 0.346439f
R2 n1 n2 9.86165
C2 n2 0 7.28175f
R3 n2 n3 103.558
C3 n3 0 4.90979f
R4 n3 n4 333.685
C4 n4 0 5.59503f
R5 n2 n5 374.529
C5 n5 0 6.95222f
R6 n4 n6 91.4704
C6 n6 0 1.97779f
R7 n1 n7 10.2398
C7 n7 0 0.786471f
R8 n4 n8 28.2176
C8 n8 0 0.247682f
R9 n3 n9 16.9052
C9 n9 0 2.63159f
R10 n1 n10 329.379
C10 n10 0 2.05531f
R11 n7 n11 18.5631
C11 n11 0 2.19193f
R12 n6 n12 58.4454
C12 n12 0 0.204942f
R13 n1 n13 29.8004
C13 n13 0 6.54743f
R14 n4 n14 9.18292
C14 n14 0 0.833891f
R15 n13 n15 26.9878
C15 n15 0 0.259166f
R16 n2 n16 145.625
C16 n16 0 7.68763f
R17 n14 n17 30.6258
C17 n17 0 3.01829f
R18 n16 n18 98.1221
C18 n18 0 1.37794f
R19 n1 n19 64.0163
C19 n19 0 3.3577f
R20 n3 n20 6.99195
C20 n20 0 3.86215f
R21 n17 n21 122.463
C21 n21 0 2.33901f
R22 n1 n22 95.8533
C22 n22 0 0.730816f
R23 n5 n23 167.927
C23 n23 0 0.648947f
.ends
