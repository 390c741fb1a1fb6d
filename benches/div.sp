* div: div2 and mmd driven like the VCO drives them (Kutani)
*
* Source   one VCO side as the divider sees it: a sine at the VCO's smallest measured single-ended
*          swing at this corner (half the smallest differential peak over all bands and vctl steps,
*          vco bench's vdiff_min_v) through the VCO's single-ended output resistance at this corner,
*          with 20 fF at the node, into div2's AC-coupled input (so its mean, vdd/2 here, does not
*          matter); en and rst_n through kit inverters. Per-corner values below, picked by vdd and,
*          at 1.89 V, by the temperature.
* DUT      div2 (outp -> mmd in, outn -> mmd ck2) and mmd, each on its own supply for power.
* Loads    div drives a kit inv_2 (the PFD input's stand-in) and a kit clkbuf_2 (the logic's clock).
* Logic    two XSPICE state machines clocked by the clkbuf_2 output, as the MASH is, read
*          benches/div_seq.txt: machine A changes its bits about 0.2 ns after each div edge, machine
*          B about 4.7 ns after it, which at 2.4 GHz is 2.0 ns before the end of a modulus-8 period
*          (the latest change the p contract allows); p = a or b reaches mmd through kit inverters.
*          The period that starts at div edge j has the modulus of state j: 12 11 13 14 10 12 with
*          early changes, then 8 15 9 14 10 with late ones (15 is set 2.0 ns before the edge that
*          starts it), so p changes every period and every modulus appears; then each modulus 8 to
*          15 three periods in a row with early changes (a count that alternates between two
*          lengths at a held modulus miscounts at least one of the three), then 12.
* Runs     1. 2.4 GHz, 346 ns (35 periods): every period's VCO count, the delay from the VCO
*             edge to div for each modulus, the reset latency, the p capture instant, power (over
*             20 to 110 ns, the changing moduli).
*          2. 1.2 x the top band's frequency at this corner and temperature (band 15, vctl at
*             vdd, vco bench), 71 input cycles: div2 must halve the input and mmd count 12 and
*             11. The deck writes the frequency to div_fin.txt for div_post.py.
*          3. 4.0 GHz, 18 ns: the same, for the margin only (fmax_ghz).
*          4. 2.4 GHz, 71 ns: two periods, reset, div2 disabled for 17 ns (the clocks stop with
*             in = 1, ck2 = 0), restart, release, two periods: every node of mmd that drives a
*             gate must sit at a rail while the clocks are stopped, div must stay low in reset,
*             and the periods after the wake must count right; mmd's standby current.
*          Time steps are at most 1/50 of the input period (trap).
* div_post.py reads div_f24.txt, div_ftop.txt, div_fin.txt, div_f40.txt, div_sb.txt and div_sb_nodes.txt and
* prints count_errors, delay_spread_ps, the standby figures and the others; this deck prints the
* power and mmd's standby current. rusage after runs 1 and 4 prints ngspice's cost (run 1:
* 41,760 time points for 346 ns, 54 to 64 s of ngspice time at the three corners).

* Per-corner figures of the VCO (blocks/vco.spice, schematic), picked by the corner's vdd (slow
* 1.71 V, typical 1.8 V, fast 1.89 V) and, at 1.89 V, by the temperature: the control block reads
* the simulation's temperature ($temp, set by the .temp line of signoff's header) and sets tsel to
* the nearest one measured there, -40 C (tsel 0: the fast corner), 85 C (1) or 125 C (2). At 1.71
* and 1.8 V one temperature each is measured (the slow and typical corners), used at any temperature.
*   ain   smallest single-ended peak swing, V: vco bench vdiff_min_v / 2 at the corner
*   rout  single-ended output resistance, Ohm: half the tank's parallel resistance from the coil's
*         own loss, (w L)^2 / (2 Rs) at 2.4 GHz with the corner's series R (rm5, temperature); the
*         core, varactors and bank only lower it, so this is the highest source resistance the VCO has
*   ftop  top band's frequency, Hz: vco bench fmax_vdd_ghz at the corner
* Values from bench vco (signoff sim ... vco --corner CORNER [--at temp=T]), blocks/vco.spice,
* schematic (the VCO with AC-coupled varactor sections); rout from the kit's rm5 (0.02339 at res
* low) and the coil's tc1 of 3.5e-3 / K:
*                     vdiff_min_v  ain V   rout Ohm  fmax_vdd_ghz  ftop run GHz
*   slow                0.3976     0.199     99        2.5688        3.083
*   typical             0.8754     0.438    157        2.6736        3.208
*   fast (-40 C)        1.2608     0.630    250        2.7494        3.299
*   ff 1.89 V 85 C      1.1317     0.566    159        2.7056        3.247
*   ff 1.89 V 125 C     1.0651     0.533    142        2.6978        3.237
* Hot at 1.89 V the VCO gives a smaller swing and a lower top band than at -40 C, and a lower source
* resistance (the coil's series R rises with temperature).
.param tsel=0
.param crn={vdd < 1.755 ? 0 : (vdd > 1.845 ? 2 : 1)}
.param ain={crn == 0 ? 0.199 : (crn == 1 ? 0.438 : (tsel == 2 ? 0.533 : (tsel == 1 ? 0.566 : 0.630)))}
.param rout={crn == 0 ? 99 : (crn == 1 ? 157 : (tsel == 2 ? 142 : (tsel == 1 ? 159 : 250)))}
.csparam ftop={crn == 0 ? 2.569e9 : (crn == 1 ? 2.674e9 : (tsel == 2 ? 2.698e9 : (tsel == 1 ? 2.706e9 : 2.749e9)))}
.csparam ainc={ain}
.csparam routc={rout}
.param fin=2.4e9

vdv2  vd2 0 {vdd}
vmmd  vdm 0 {vdd}
vbch  vb 0 {vdd}

* VCO-like source
vs    src 0 sin({vdd/2} {ain} {fin} 0 0 0)
rs    src vin {rout}
cs    vin 0 20f

* en and rst_n, each through a kit inverter. rst_n is released at 4.77 ns: mmd takes it on a falling
* ck2 edge (F0), and at 2.4 GHz the falling edges sit about 0.35 to 0.5 ns on either side of that
* instant at every corner (the rising edges, 0.35 to 0.5 ns either side of 4.35 ns, no longer take it). Run 4 (standby) sets tas, tsb, tsw and trw: rst_n falls at tas, en falls at tsb and
* rises at tsw (a whole number of VCO periods, so div2 restarts in the same phase) and rst_n rises
* again at trw; runs 1 to 3 leave them past the end of the run.
.param tas=1u tsb=1.1u tsw=1.2u trw=1.3u
ven   enb 0 pwl(0 0 {tsb} 0 {tsb+50e-12} {vdd} {tsw} {vdd} {tsw+50e-12} 0)
xien  enb 0 0 vb vb en sky130_fd_sc_hd__inv_1
vrs   rsts 0 pwl(0 {vdd} 4.72n {vdd} 4.77n 0 {tas} 0 {tas+50e-12} {vdd} {trw} {vdd} {trw+50e-12} 0)
xirs  rsts 0 0 vb vb rst_n sky130_fd_sc_hd__inv_1

* the dividers
xd2   vd2 0 en vin outp outn div2
xmmd  vdm 0 rst_n outn outp p0 p1 p2 div mmd

* div's loads
xlp   div 0 0 vb vb pfdl sky130_fd_sc_hd__inv_2
cpl   pfdl 0 2f
xlc   div 0 0 vb vb clkl sky130_fd_sc_hd__clkbuf_2
ccl   clkl 0 5f

* the logic's stand-in
aclk  [clkl] [dclk] adcb
.model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aseqa NULL dclk NULL [a2 a1 a0 xa2 xa1 xa0] seqa
.model seqa d_state(clk_delay=0.1n reset_delay=0.1n state_file="$ROOT/benches/div_seq.txt" reset_state=0)
aseqb NULL dclk NULL [xb2 xb1 xb0 b2 b1 b0] seqb
.model seqb d_state(clk_delay=4.47n reset_delay=0.1n state_file="$ROOT/benches/div_seq.txt" reset_state=0)
anr2  [a2 b2] pn2 dnor
anr1  [a1 b1] pn1 dnor
anr0  [a0 b0] pn0 dnor
.model dnor d_nor(rise_delay=1p fall_delay=1p)
adac  [pn2 pn1 pn0] [pb2 pb1 pb0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
xip2  pb2 0 0 vb vb p2 sky130_fd_sc_hd__inv_1
xip1  pb1 0 0 vb vb p1 sky130_fd_sc_hd__inv_1
xip0  pb0 0 0 vb vb p0 sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* the drive at 1.89 V: the nearest measured temperature (-40, 85 or 125 C)
let tc = $temp
if tc > 105
  alterparam tsel=2
else
  if tc > 22.5
    alterparam tsel=1
  end
end
reset
let drive_swing_v = ainc
let drive_rout_ohm = routc
let drive_ftop_ghz = ftop/1e9
print drive_swing_v drive_rout_ohm drive_ftop_ghz

* run 1: 2.4 GHz, 35 periods (41,687 steps of 8.3 ps)
tran 8.3p 346.0021n 0 8.3p
meas tran i_div2 avg i(vdv2) from=20n to=110n
meas tran i_mmd avg i(vmmd) from=20n to=110n
meas tran v_sup avg v(vd2) from=20n to=110n
let power_div2_mw = -i_div2*v_sup*1e3
let power_mmd_mw = -i_mmd*v_sup*1e3
let power_mw = power_div2_mw + power_mmd_mw
print power_mw power_div2_mw power_mmd_mw
wrdata div_f24.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)
rusage all

* run 2: 1.2 x the top band at this corner, 71 input cycles at 50 steps a cycle
let f2 = 1.2*ftop
let ts2 = 1/(50*f2)
let te2 = 3550*ts2
let f2g = f2/1e9
echo "fin_top_ghz = $&f2g" > div_fin.txt
alterparam fin=$&f2
reset
tran $&ts2 $&te2 0 $&ts2
wrdata div_ftop.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)

* run 3: 4.0 GHz
alterparam fin=4.0e9
reset
tran 5p 18n 0 5p
wrdata div_f40.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)

* run 4: standby and wake at 2.4 GHz: two periods, rst_n = 0 at 17 ns, div2 off from 18 to 35 ns
* (84 VCO periods), rst_n released at 45.77 ns (as at 4.77 ns), two periods after it
alterparam fin=2.4e9
alterparam tas=17n
alterparam tsb=18n
alterparam tsw=35n
alterparam trw=45.72n
reset
tran 8.3p 71n 0 8.3p
meas tran i_sb avg i(vmmd) from=22n to=34n
let standby_mmd_na = -i_sb*1e9
print standby_mmd_na
wrdata div_sb.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)
wrdata div_sb_nodes.txt v(xmmd.ci) v(xmmd.inb) v(xmmd.ck2b) v(xmmd.ck2i) v(xmmd.frx) v(xmmd.xfrs.y) v(xmmd.runb) v(xmmd.run) v(xmmd.x1) v(xmmd.xq1s.y) v(xmmd.q1b) v(xmmd.c2) v(xmmd.x2) v(xmmd.xq2s.y) v(xmmd.q2) v(xmmd.pc) v(xmmd.f) v(xmmd.m0b) v(xmmd.x12) v(xmmd.xa2s.y) v(xmmd.q12) v(xmmd.x22) v(xmmd.xb2s.y) v(xmmd.q22b) v(xmmd.mo2) v(xmmd.q12n) v(xmmd.c3) v(xmmd.x13) v(xmmd.xa3s.y) v(xmmd.q13) v(xmmd.x23) v(xmmd.xb3s.y) v(xmmd.mo3b) v(xmmd.mo3) v(xmmd.p1s) v(xmmd.p2s) v(xmmd.r1x) v(xmmd.xr1s.y) v(xmmd.l1) v(div)
rusage all
.endc

.end
