* iffy tree --set fit --seed 6 --nodes 19 --sinks 6
* sink n7 sky130_fd_sc_hd__inv_4
* sink n11 sky130_fd_sc_hd__inv_4
* sink n14 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_1
* sink n18 sky130_fd_sc_hd__inv_2
* sink n19 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_fit_6 root n7 n11 n14 n15 n18 n19
R1 root n1 8.57033
C1 n1 0 0.33479f
R2 n1 n2 6.27213
C2 n2 0 1.01248f
R3 n2 n3 207.473
C3 n3 0 1.7426f
R4 n2 n4 5.19876
C4 n4 0 0.649122f
R5 n2 n5 364.462
C5 n5 0 0.934927f
R6 n5 n6 187.427
C6 n6 0 5.2723f
R7 n3 n7 156.062
C7 n7 0 1.06803f
R8 n5 n8 6.17273
C8 n8 0 1.46196f
R9 n3 n9 12.4093
C9 n9 0 7.17483f
R10 n5 n10 207.177
C10 n10 0 0.553569f
R11 n10 n11 33.2695
C11 n11 0 5.42672f
R12 n3 n12 78.1804
C12 n12 0 0.759879f
R13 n8 n13 8.54446
C13 n13 0 0.632322f
R14 n6 n14 11.3132
C14 n14 0 5.16307f
R15 n10 n15 44.1891
C15 n15 0 0.254659f
R16 n12 n16 139.413
C16 n16 0 4.89174f
R17 n6 n17 53.2558
C17 n17 0 4.23802f
R18 n12 n18 7.98679
C18 n18 0 5.42521f
R19 n13 n19 222.536
C19 n19 0 0.249324f
.ends
