* written here for tests/test_merge_fingers.py: a drawn cell's extraction in the form signoff writes
* cp, extracted by Magic
.subckt cell vdd vss a y n1
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=5.4 as=0 ps=0 w=1 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=1k ps=2 w=1 l=0.3
X4 n1 a vss vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.4 ps=3.6 w=1 l=0.15
X5 y vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 y vdd sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 y vss 1.5f
C1 a y 0.2f
.ends
