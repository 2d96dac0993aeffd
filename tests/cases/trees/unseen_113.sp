* iffy tree --set unseen --seed 113 --nodes 13 --sinks 1
* sink n11 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_unseen_113 root n11
R1 root n1 44.085
C1 n1 0 5.71836f
R2 n1 n2 10.5528
C2 n2 0 4.70734f
R3 n1 n3 6.09593
C3 n3 0 0.393695f
R4 n3 n4 111.908
C4 n4 0 7.49076f
R5 n1 n5 42.4786
C5 n5 0 3.28887f
R6 n4 n6 73.6942
C6 n6 0 0.426943f
R7 n1 n7 17.6042
C7 n7 0 0.280989f
R8 n3 n8 9.58438
C8 n8 0 1.22145f
R9 n5 n9 16.9899
C9 n9 0 2.16376f
R10 n8 n10 120.001
C10 n10 0 1.27571f
R11 n5 n11 183.602
C11 n11 0 7.48142f
R12 n1 n12 165.611
C12 n12 0 2.8909f
R13 n12 n13 12.48
C13 n13 0 0.361123f
.ends
