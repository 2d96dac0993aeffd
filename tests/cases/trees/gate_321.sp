* iffy tree --set gate --seed 321 --nodes 17 --sinks 8
* sink n7 sky130_fd_sc_hd__inv_1
* sink n8 sky130_fd_sc_hd__inv_1
* sink n9 sky130_fd_sc_hd__inv_4
* sink n13 sky130_fd_sc_hd__inv_4
* sink n14 sky130_fd_sc_hd__inv_2
* sink n15 sky130_fd_sc_hd__inv_4
* sink n16 sky130_fd_sc_hd__inv_2
* sink n17 sky130_fd_sc_hd__inv_2
.subckt iffy_tree_gate_321 root n7 n8 n9 n13 n14 n15 n16 n17
R1 root n1 25.012
C1 n1 0 0.504654f
R2 n1 n2 338.577
C2 n2 0 0.814679f
R3 n2 n3 333.22
C3 n3 0 2.17639f
R4 n1 n4 26.9754
C4 n4 0 0.257786f
R5 n4 n5 149.159
C5 n5 0 3.4096f
R6 n4 n6 29.773
C6 n6 0 1.76589f
R7 n3 n7 249.242
C7 n7 0 0.874996f
R8 n3 n8 259.37
C8 n8 0 0.461689f
R9 n6 n9 10.1565
C9 n9 0 0.428346f
R10 n5 n10 285.587
C10 n10 0 0.325856f
R11 n6 n11 141.811
C11 n11 0 5.00272f
R12 n6 n12 29.9996
C12 n12 0 6.19354f
R13 n11 n13 22.1941
C13 n13 0 0.357708f
R14 n3 n14 12.9974
C14 n14 0 0.631338f
R15 n10 n15 209.602
C15 n15 0 0.647653f
R16 n12 n16 152.986
C16 n16 0 0.331259f
R17 n4 n17 382.256
C17 n17 0 1.04072f
.ends
