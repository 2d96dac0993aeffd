* iffy tree --set gate --seed 309 --nodes 25 --sinks 2
* sink n17 sky130_fd_sc_hd__inv_4
* sink n24 sky130_fd_sc_hd__inv_4
.subckt iffy_tree_gate_309 root n17 n24
R1 root n1 304.793
C1 n1 0 4.47107f
R2 n1 n2 75.2503
C2 n2 0 0.411513f
R3 n1 n3 7.81912
C3 n3 0 0.340547f
R4 n1 n4 48.1871
C4 n4 0 0.376859f
R5 n1 n5 59.2638
C5 n5 0 1.14473f
R6 n5 n6 12.2496
C6 n6 0 3.70396f
R7 n6 n7 20.487
C7 n7 0 1.15954f
R8 n6 n8 112.711
C8 n8 0 5.40076f
R9 n5 n9 148.934
C9 n9 0 1.22739f
R10 n2 n10 19.6299
C10 n10 0 3.5691f
R11 n3 n11 335.238
C11 n11 0 1.66709f
R12 n11 n12 34.3501
C12 n12 0 0.330314f
R13 n8 n13 357.785
C13 n13 0 2.9922f
R14 n4 n14 239.413
C14 n14 0 0.463675f
R15 n8 n15 184.175
C15 n15 0 0.788841f
R16 n10 n16 7.45579
C16 n16 0 0.537953f
R17 n5 n17 72.2219
C17 n17 0 2.11878f
R18 n3 n18 114.806
C18 n18 0 2.10089f
R19 n18 n19 7.67926
C19 n19 0 1.70926f
R20 n16 n20 12.3251
C20 n20 0 2.02197f
R21 n5 n21 6.63067
C21 n21 0 1.77551f
R22 n20 n22 191.182
C22 n22 0 1.19261f
R23 n7 n23 70.5929
C23 n23 0 0.281313f
R24 n18 n24 261.432
C24 n24 0 0.42705f
R25 n18 n25 229.95
C25 n25 0 0.244305f
.ends
