Kutani bias bench: the bias cell's start-up from bias_en and from a supply ramp, and the VCO's swing on that bias
*
* Fixture 1  the bias cell as blocks/top.spice instances it (xbias) with its real loads: on ib_vco the
*            VCO's bias diode (blocks/vco.spice xpb, pfet_01v8 20/1), on ib_cp the pump's reference
*            diode (blocks/cp.spice xp0, pfet_01v8 2/2 m = 32), on vpre 4 pF of MIM (the filter's C2,
*            blocks/lf.spice xc2, which the pump's preset switch ties to vpre). Each diode has its own
*            supply source, so ib_vco and ib_cp are those sources' currents. bias_en, psel0 = 1 and
*            psel1 = 0 (vpre = 9/18 vdd) come through kit inverters on the cell's supply.
* Fixture 2  the same bias cell feeding the VCO, div2, mmd and buf of blocks/top.spice (instance names
*            and ports as there): band 8 through kit inverters, vctl from a 0.9 V source through the
*            filter's output branch (R3 = 10.7 kohm res_high_po and C3 = 0.97 pF MIM of blocks/lf.spice,
*            the wire estimate cw_vctl), 200 fF of clock tree on clk_out, div into a kit inv_2 (the PFD's
*            input) and a kit clkbuf_2 (the logic's clock) as bench div loads it, with top.spice's wire
*            estimates; modulus 12 (p = 100) and div_rst_n through kit inverters. Its supply is held at
*            0 V except in run 4.
*
* Runs (no initial condition lands in the running state):
*  1. mode A: supply settled from t = 0 (the DC point with bias_en = 0 is unique: every current of the
*     cell is cut), bias_en raised at 1 us by a kit inverter; read 7 us after bias_en (8 us).
*  2. mode B, 1 ns ramp: the supply rises from 0 V in 1 ns, bias_en following it (the inverter's
*     input held at 0); all-zero start (uic with the supply at 0 at t = 0, so every node is at 0);
*     read 7 us after the ramp.
*  3. mode B, 20 us ramp: the same with a 20 us ramp; read 7 us after the ramp (27 us).
*  4. the VCO on this bias: fixture 2's supply rises from 0 V in 1 ns with bias_en following it
*     (uic, all-zero start), vco_en rises through a kit inverter 0.3 us after the ramp, div_rst_n
*     50 ns later; twenty 1.6 fC kicks into outp from 0.2 ns after vco_en, one every 2 ns, stand
*     in for noise (a noiseless, symmetric tank never starts; benches/vco.sp does the same); the
*     differential peak swing is read over the 5 ns before 1.5 us after the ramp. The 1 ns ramp:
*     runs 2 and 3 leave the bias cell in the same state after either ramp, and a 20 us ramp would
*     add 20 us of simulated time to this run. With bias_en held low (ib_vco = 0) the kicks leave
*     5.7e-14 V at the read (typical, a development copy of this run): they start no dead VCO.
*     Trap, at most 20 ps a step (21 steps a cycle): the swing reads 1.0122 V at typical against
*     1.0127 V at 7 ps (development copies of this run); the frequency runs 0.56 % slow at 20 ps,
*     so this run serves the swing and div's edge count, never a frequency.
* Written to the run folder: bias_a.raw, bias_b1ns.raw, bias_b20us.raw (time, i(vvl) and i(vcl), the
* diodes' supply currents, negative when they deliver, vpre, st, nb, pb, bias_en, vdd1) and bias_vco.raw
* (time, vd = outp - outn, div, vco_en, vdd2, ib_vco2, st and nb of xbiasv). benches/bias_post.py reads
* them and prints the figures.
* Cost: runs 1 to 3 take seconds; run 4 75,000 to 98,000 time points, 5.3 to 7.7 minutes of ngspice
* time where the VCO oscillates and 2.1 to 2.7 where it does not (signoff sim of this bench at the
* corners and crossings, two runs side by side).

.option method=trap
* run selectors: rmp = 1 ramps fixture 1's supply from 0 V over tr (else settled from t = 0); on2 = 1
* powers fixture 2
.param rmp=0 tr=1n on2=0
.param ten=1u
.param tve={1n+0.3u}

* ---- fixture 1: supply, load supplies, controls ----
v1  vdd1 0 pwl(0 {vdd*(1-rmp)} {tr} {vdd})
vvl vvl  0 pwl(0 {vdd*(1-rmp)} {tr} {vdd})
vcl vcl  0 pwl(0 {vdd*(1-rmp)} {tr} {vdd})
* bias_en: the inverter's input falls at ten in mode A; in mode B it is held at 0 (bias_en follows vdd)
vbe  ben1 0 pwl(0 {vdd*(1-rmp)} {ten} {vdd*(1-rmp)} {ten+50p} 0)
xibe ben1 0 0 vdd1 vdd1 bias_en sky130_fd_sc_hd__inv_1
vps0 ps0n1 0 0
xps0 ps0n1 0 0 vdd1 vdd1 psel0 sky130_fd_sc_hd__inv_1
vps1 ps1n1 0 pwl(0 {vdd*(1-rmp)} {tr} {vdd})
xps1 ps1n1 0 0 vdd1 vdd1 psel1 sky130_fd_sc_hd__inv_1

* ---- fixture 1: the bias cell and its loads ----
xbias vdd1 0 bias_en ib_cp ib_vco psel0 psel1 vpre bias
xld_vco ib_vco ib_vco vvl vvl sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xld_cp ib_cp ib_cp vcl vcl sky130_fd_pr__pfet_01v8 w=2 l=2 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_pre vpre 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=2

* ---- fixture 2: supply and controls (all at 0 V unless on2 = 1) ----
v2   vdd2 0 pwl(0 0 1n {vdd*on2})
vbe2 ben2 0 0
xibe2 ben2 0 0 vdd2 vdd2 bias_en2 sky130_fd_sc_hd__inv_1
vps02 ps0n2 0 0
xps02 ps0n2 0 0 vdd2 vdd2 psel02 sky130_fd_sc_hd__inv_1
vps12 ps1n2 0 pwl(0 0 1n {vdd*on2})
xps12 ps1n2 0 0 vdd2 vdd2 psel12 sky130_fd_sc_hd__inv_1
* vco_en: the inverter's input follows the supply and falls at tve
vve  ven2 0 pwl(0 0 1n {vdd*on2} {tve} {vdd*on2} {tve+50p} 0)
xive ven2 0 0 vdd2 vdd2 vco_en sky130_fd_sc_hd__inv_1
* div_rst_n: released 50 ns after vco_en
vdr  rsn2 0 pwl(0 0 1n {vdd*on2} {tve+50n} {vdd*on2} {tve+50.05n} 0)
xidr rsn2 0 0 vdd2 vdd2 div_rst_n sky130_fd_sc_hd__inv_1
* band 8: b3 = 1, b2 = b1 = b0 = 0
vbh bhn 0 0
vbl bln 0 pwl(0 0 1n {vdd*on2})
xib3 bhn 0 0 vdd2 vdd2 b3 sky130_fd_sc_hd__inv_1
xib2 bln 0 0 vdd2 vdd2 b2 sky130_fd_sc_hd__inv_1
xib1 bln 0 0 vdd2 vdd2 b1 sky130_fd_sc_hd__inv_1
xib0 bln 0 0 vdd2 vdd2 b0 sky130_fd_sc_hd__inv_1
* modulus 12: p2 = 1, p1 = p0 = 0
xip2 bhn 0 0 vdd2 vdd2 p2 sky130_fd_sc_hd__inv_1
xip1 bln 0 0 vdd2 vdd2 p1 sky130_fd_sc_hd__inv_1
xip0 bln 0 0 vdd2 vdd2 p0 sky130_fd_sc_hd__inv_1
* vctl: 0.9 V behind the filter's output branch
vvc vcs 0 pwl(0 0 1n {0.9*on2})
xr3 vcs vctl 0 sky130_fd_pr__res_high_po w=1 l=31.8
xc3 vctl 0 sky130_fd_pr__cap_mim_m3_1 w=21.9 l=21.9
cw_vctl vctl 0 10f

* ---- fixture 2: the bias cell, the VCO and its loads as in blocks/top.spice ----
xbiasv vdd2 0 bias_en2 ib_cp2 ib_vco2 psel02 psel12 vpre2 bias
xld_cp2 ib_cp2 ib_cp2 vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=2 l=2 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58
xld_pre2 vpre2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 m=2
xvco  vdd2 0 vco_en ib_vco2 vctl b0 b1 b2 b3 outp outn vco
xdiv2 vdd2 0 vco_en outp ck ck2 div2
xmmd  vdd2 0 div_rst_n ck2 ck p0 p1 p2 div mmd
xbuf  vdd2 0 vco_en outn clk_out buf
ctree clk_out 0 200f
cw_div div 0 15f
cw_ck2d ck2 0 6f
cw_divd div 0 6f
xlp div 0 0 vdd2 vdd2 pfdl sky130_fd_sc_hd__inv_2
cpl pfdl 0 2f
xlc div 0 0 vdd2 vdd2 clkl sky130_fd_sc_hd__clkbuf_2
ccl clkl 0 5f
* start-up kicks into outp: 20 x 20 uA x 80 ps = 1.6 fC, every 2 ns from 0.2 ns after vco_en
ikick 0 outp pulse(0 {20u*on2} {tve+0.2n} 10p 10p 80p 2n 20)

.control
set num_threads=1
set filetype=binary

* ---- run 1: mode A, supply settled, bias_en at 1 us ----
tran 2n 8.01u 0 10n
write bias_a.raw i(vvl) i(vcl) v(vpre) v(xbias.st) v(xbias.nb) v(xbias.pb) v(bias_en) v(vdd1)
destroy all

* ---- run 2: mode B, 1 ns ramp ----
alterparam rmp=1
alterparam tr=1n
reset
tran 2n 7.01u 0 10n uic
write bias_b1ns.raw i(vvl) i(vcl) v(vpre) v(xbias.st) v(xbias.nb) v(xbias.pb) v(bias_en) v(vdd1)
destroy all

* ---- run 3: mode B, 20 us ramp ----
alterparam tr=20u
reset
tran 5n 27.01u 0 20n uic
write bias_b20us.raw i(vvl) i(vcl) v(vpre) v(xbias.st) v(xbias.nb) v(xbias.pb) v(bias_en) v(vdd1)
destroy all

* ---- run 4: the VCO on this bias, 1 ns ramp ----
alterparam tr=1n
alterparam on2=1
reset
tran 7p 1.505u 0 20p uic
let vd = v(outp) - v(outn)
write bias_vco.raw vd v(div) v(vco_en) v(vdd2) v(ib_vco2) v(xbiasv.st) v(xbiasv.nb)
rusage all
.endc
.end
