* iffy tree --set unseen --seed 114 --nodes 9 --sinks 2
* sink n5 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_unseen_114 root n5 n8
R1 root n1 71.8834
C1 n1 0 0.369763f
R2 n1 n2 84.5331
C2 n2 0 0.644308f
R3 n2 n3 33.6257
C3 n3 0 7.90091f
R4 n3 n4 47.4274
C4 n4 0 4.22983f
R5 n1 n5 249.801
C5 n5 0 0.270404f
R6 n1 n6 8.07097
C6 n6 0 6.54091f
R7 n3 n7 10.0842
C7 n7 0 0.867811f
R8 n3 n8 5.22645
C8 n8 0 1.2601f
R9 n6 n9 57.5738
C9 n9 0 4.49061f
.ends
