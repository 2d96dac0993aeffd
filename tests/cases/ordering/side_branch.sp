* side-branch case of the ordering rule: sink n1 behind 1 kohm, 400 ohm side branch to n2
* sink n1 sky130_fd_sc_hd__inv_1
.subckt side_branch root n1
R1 root n1 1000
C1 n1 0 20f
R2 n1 n2 400
C2 n2 0 20f
.ends
