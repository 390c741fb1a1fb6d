* Test input for tests/test_char_pump.py (hand-written): a cut-down pump in the extraction's form, devices
* renamed X0, X1, ..., parallel fingers merged (mult=N m=N), some drain/source pairs swapped, Cw wire
* capacitors, a continuation line. Its reference chain (channel on ib, tref or db0..db4): X3 (the diode on
* ib, drain and source swapped, merged), X7 (fixed DAC part into tref), X9/X12 (a DAC unit on db1 and its
* switch), X15 (the diode on tref, swapped). The mirrors of ib and tref (X1, X4, X20) and the dummy X30
* touch the chain's nets through gates or not at all. The cell before cp has devices on nets named ib and
* tref, which are not the pump's.
.subckt other vdd vss ib tref
X3 tref ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X7 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends other

.subckt cp vdd vss up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref
X1 nbo ib vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2 mult=4 m=4
X3 vdd ib ib vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2 mult=32 m=32
X4 pgate tref vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4 mult=2 m=2
X7 tref ib vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=2 mult=16 m=16
X9 vdd ib db1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29
+ w=2 l=2 mult=2 m=2
X12 tref tb1 db1 vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X15 vss tref tref vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=4 mult=2 m=2
X20 bld tref vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=4
X30 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.464 pd=3.664 as=0 ps=0 w=2 l=2 mult=5 m=5
X41 vnh vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
Cw0 ib tref 1.2e-16
Cw1 db1 vss 3.4e-16
.ends cp
