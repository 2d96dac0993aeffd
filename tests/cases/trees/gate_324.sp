* iffy tree --set gate --seed 324 --nodes 21 --sinks 7
* sink n9 sky130_fd_sc_hd__inv_4
* sink n10 sky130_fd_sc_hd__inv_1
* sink n12 sky130_fd_sc_hd__inv_1
* sink n14 sky130_fd_sc_hd__inv_1
* sink n15 sky130_fd_sc_hd__inv_1
* sink n16 sky130_fd_sc_hd__inv_1
* sink n19 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_gate_324 root n9 n10 n12 n14 n15 n16 n19
R1 root n1 142.069
C1 n1 0 0.994602f
R2 n1 n2 20.0849
C2 n2 0 0.990572f
R3 n1 n3 70.0456
C3 n3 0 0.202453f
R4 n1 n4 54.6071
C4 n4 0 1.94032f
R5 n3 n5 58.8333
C5 n5 0 2.21586f
R6 n5 n6 47.997
C6 n6 0 0.242722f
R7 n4 n7 203.256
C7 n7 0 0.552975f
R8 n4 n8 127.058
C8 n8 0 1.56211f
R9 n3 n9 25.207
C9 n9 0 1.52456f
R10 n2 n10 53.8107
C10 n10 0 0.258682f
R11 n6 n11 24.3984
C11 n11 0 0.592139f
R12 n8 n12 306.568
C12 n12 0 0.466582f
R13 n11 n13 13.0387
C13 n13 0 0.28924f
R14 n3 n14 7.86532
C14 n14 0 0.334616f
R15 n1 n15 43.5744
C15 n15 0 1.77363f
R16 n3 n16 11.275
C16 n16 0 0.649006f
R17 n13 n17 20.3834
C17 n17 0 0.536214f
R18 n17 n18 20.2538
C18 n18 0 6.26761f
R19 n18 n19 363.929
C19 n19 0 0.357298f
R20 n5 n20 99.5795
C20 n20 0 0.516406f
R21 n20 n21 108.07
C21 n21 0 2.32372f
.ends
