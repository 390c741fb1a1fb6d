* a tiny extraction: known line loads for each pair
.subckt cp vdd vss upo upx dnbo dnx guo gux gdo gdx
X0 guo upo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
C0 upo vss 10f
C1 upx vss 12f
C2 upo upx 1f
C3 dnbo vss 5e-15
C4 dnx vss 4.5e-15
C5 guo gux 0.5f
C6 guo vss 2f
C7 gux vss
+ 2.5f
C8 gdo vss 3f
C9 gdx vdd 1f
C10 gdx vss 2f
.ends cp
