* iffy tree --set step --seed 206 --nodes 23 --sinks 1
* sink n23 sky130_fd_sc_hd__inv_1
.subckt iffy_tree_step_206 root n23
R1 root n1 324.812
C1 n1 0 1.20593f
R2 n1 n2 249.245
C2 n2 0 0.425877f
R3 n2 n3 7.21288
C3 n3 0 0.561715f
R4 n3 n4 189.279
C4 n4 0 2.59309f
R5 n2 n5 77.0878
C5 n5 0 4.92827f
R6 n1 n6 178.766
C6 n6 0 0.500975f
R7 n6 n7 58.5929
C7 n7 0 0.393375f
R8 n1 n8 31.0234
C8 n8 0 2.74109f
R9 n3 n9 10.3119
C9 n9 0 1.34539f
R10 n8 n10 64.6067
C10 n10 0 0.570183f
R11 n9 n11 70.9913
C11 n11 0 5.74272f
R12 n8 n12 15.7
C12 n12 0 1.33235f
R13 n2 n13 17.2883
C13 n13 0 3.26984f
R14 n3 n14 32.7927
C14 n14 0 1.56081f
R15 n12 n15 126.946
C15 n15 0 3.46102f
R16 n2 n16 271.389
C16 n16 0 4.07416f
R17 n14 n17 34.7281
C17 n17 0 0.238498f
R18 n17 n18 101.767
C18 n18 0 1.54947f
R19 n12 n19 44.2357
C19 n19 0 1.28301f
R20 n16 n20 100.57
C20 n20 0 3.23932f
R21 n18 n21 228.168
C21 n21 0 1.38955f
R22 n7 n22 21.5981
C22 n22 0 1.60117f
R23 n18 n23 7.82392
C23 n23 0 2.09568f
.ends
