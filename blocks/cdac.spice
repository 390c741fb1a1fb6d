* Kutani cdac: the MASH-error cancellation DAC beside the pump (DR-12; second review, cases 1 and 4).
* After the charge-domain cancellation of "A 27-mW CMOS Fractional-N Synthesizer Using Digital
* Compensation for 2.5-Mb/s GFSK Modulation", Section IV, as a current pulse of fixed width.
* The model's DAC (model/loop.py, class Dac): 63 thermometer-coded steered units of Icp/128 against a
* 32-unit mid-scale source, for 4 ck2 periods, q > 0 sinking.
*
* Ports     vdd vss tref en q0 q1 q2 q3 q4 q5 div ck2 out
*   tref    the pump's trim-DAC gate line (blocks/cp.spice, diode xn0: 2 x nfet w=8 l=4 at Idac = Icp/4)
*   en      1 runs; 0: no current into out and out tri-stated (the cell stays biased, as the pump)
*   q5..q0  two's-complement code q = -32..31 (q5 the sign) from the logic through kit cells; it may
*           change from div's rising edge on and must be settled 1.2 ns after it (the register takes
*           it about 1.8 ns after div's rise at 2.46 GHz: timing arithmetic from the kit cells'
*           delays, not a run; bench cdac changes q 0.45 ns after div's edge)
*   div     the mmd's divided clock (rises on a falling edge of ck2, low for one ck2 period)
*   ck2     the /2 VCO clock (div2 outn, as the mmd's ck2 pin)
*   out     to the pump's output node cpout
* Charge    into out on each divided cycle: Q = -q x (Icp/128) x N x T_ck2 = -q x Icp T_ck2 / 32, N = 4:
*           a positive q SINKS from out (the model's dac_a < 0 for q > 0: the divided edge was late and
*           the pump gave extra up charge). Full scale |q| = 32 is Icp x T_ck2: the charge of one
*           modulus step of phase error, so the MASH's accumulated error E (in steps) maps to q = 32 E
*           with the pump's own current and the VCO's own period: the cancellation tracks the trim and
*           the band with no further scale.
* Why N = 4 at Icp/128: a longer pulse with a smaller unit would end past 8 ns after the reference edge
*           at the late end of the MASH's swing; a shorter one (N = 2) needs units of Icp/64, twice
*           the current noise for the same charge and twice the switching charge against a half pulse.
* Timing    (F0 = the falling edge of ck2 that launches div's rise, Fk = k periods later)
*           the Johnson chain j0..j3 (kit flip-flops on ckb = ck2 inverted, the edges that time div
*           in the mmd) takes div's one low sample at F0: j0 is high from F0 to F4, jk from Fk to Fk+4.
*           q is sampled into the register at F2 (clock j2, buffered); the thermometer decode settles
*           within the period to F3; the pulse is p = j3 and en, F3 to F7, into the row gates. In lock
*           div lags the reference by about 1.2 ns with the MASH's swing of +-0.85 ns: the PFD's
*           pulses end by about 2.3 ns after the reference edge, the DAC's pulse runs about 3.2 to
*           8.1 ns after it, and ends before the next div edge at the shortest modulus (8 ck2
*           periods, 6.7 ns). The code never changes in a pulse, and the pulse's width is 4 ck2
*           periods whatever the modulus (case 4). Any state of the chain flushes to all-zero within
*           8 periods.
* Currents  offset binary u = q + 32 = 8 m + l (m = {~q5, q4, q3} rows, l = {q2, q1, q0} columns);
*           in the pulse units 1..u sink from out (the thermometer: always the same units for the same
*           code, one more unit a code step) and the 32-unit mid source sources into out, so out
*           receives (32 - u) units = -q. Outside the pulse every unit and the mid source run into the
*           dummy node xd: the units never stop. The mid source's error against the units is a
*           constant charge a cycle (a fixed lag shift that the loop absorbs), not a gain step at
*           q = 0, where a binary array's major carry would sit.
*           Mirror chain: tref -> xref (one xn0 unit, Idac/2) -> PMOS diode xpd (16 P, P = w4 l4, one
*           unit each) -> xpn (16 P) -> local NMOS diode xnd (16 units' devices at 16 units) -> the
*           units. The unit device (nfet_01v8 w=2.5 l=20) is the model's DAC_UNIT_WL_UM2 = 50 um2 at
*           tref's W/L per current (1/8 for Icp/128); the local diode of the same device makes the
*           ratio exact by count (a direct mirror of tref's w=8 l=4 in narrow long units ran 13 to
*           26 % low in DC runs of the earlier cell: narrow-width and length threshold shifts).
* Decode    two 3-to-7 thermometer decoders (t_i = m > i, c_j = l > j, 12 kit cells) after the
*           register; the pulse p gates the rows (g_i = t_i and p, g_-1 = p through the same and2_4);
*           unit (i, j) (i = 0..7 rows, j = 0..7 columns, (7, 7) absent) is on while
*           g_(i-1) and c_j or g_i: one a21oi (its output onb drives the xd switch) and one inv_1 (on,
*           the out switch). Cost of the decode and drives in transistors (kit netlists): decoders
*           2 x (or3_2 10 + or2_2 8 + a21o_2 10 + buf_2 6 + o21a_2 10 + and2_2 8 + and3_2 10) = 124,
*           pulse and row gates 9 x and2_4 12 = 108, unit drives 63 x (a21oi_1 6 + inv_1 2) = 504,
*           mid-source drive 8: 744 transistors (the register, 6 dfxbp_1, 168, as before).
* Matching  Pelgrom slopes of the kit's combined models (libs.tech/combined/continuous/
*           models_global.spice: sw_mm_vth0 of nfet_01v8 3.356 mV um, toxe slope 0.344 % um):
*           unit w=2.5 l=20 (50 um2): sigma(Vt) 0.47 mV; with the model's gm/I of 10 /V the unit's
*           current sigma is 0.48 %, the model's DAC_SIGMA_UNIT exactly (same W L, same formula);
*           the unit's own gm/I (DC operating points, schematic, en = 0) at trims 0 / 16 / 31 is
*           11.5 / 8.4 / 6.9 /V at typical, 9.5 / 6.9 / 5.6 at slow, 13.6 / 10.1 at trims 0 / 16
*           at fast: sigma 0.55 / 0.40 / 0.33 % at typical, 0.65 % at fast trim 0 (the worst,
*           35 % above the model's 0.48 %), 0.48 % at fast trim 16. The model's figure holds at
*           trim 16 and above; at low trims and cold the unit is nearer weak inversion.
*           Mid source: 32 P (w4 l4, 16 um2 each, pfet sigma(Vt) 1.46 mV) against the 16 P of the
*           diode and xref against xn0 (32 um2 each, 0.8 %): about 1 %, the model's DAC_SIGMA_MID.
* Steering  each unit's drain (its own node nij) is switched by an NMOS pair (w=0.42 l=0.15) to out
*           or to xd; the mid source's by a PMOS lvt pair. xd is held at out's voltage so that a
*           unit's drain does not move when it changes over: no charge from its capacitance into out.
* Hold      complementary input pairs (NMOS lvt from out of about 0.6 V up, PMOS lvt up to about 1.1 V,
*           hand estimates:
*           the earlier cell's NMOS pair alone ran out of input range at out = 0.5 V, fast), each
*           pair's two sides summed into two diodes (p2 = i2 + j1 sourced x6 into xd, n2 = j2 + i1
*           sunk x6), so a starved pair gives nothing rather than an offset; the fixed 31-unit source
*           xpf meets xd's demand between pulses (the 63 units sink from it, the mid source's 32 feed
*           it), so the stage gives -q units in
*           a pulse and nothing between; one high-impedance node, xd with 2 pF.
* Drives    full swing from kit cells; the NMOS switches run in triode at low out and saturated toward
*           1.3 V (their source then a Vgs below vdd), where xd at out keeps the drains where they were.
*           At out = 1.3 V a unit turned on through its column (the a21oi's series pair, the slower
*           edge) gives 5 % less charge than one turned on by its row (bench cdac, typical): the out
*           switch then conducts only near the top of its gate's swing, so edge time is lost pulse
*           width (the likely cause, not isolated by a run). An inv_2 per unit, or a common edge for
*           all units (a retimed row and column before the pulse), is the fix to try.
* en = 0    every switch to xd: no current into out.
* Load on the IP's nets: tref one nfet w=8 l=4 gate (0.17 pF, a third of xn0 and xn1), ck2 one
*           clkinv_1 input (about 2.5 fF), div one inv_1 input, q one flip-flop D pin each.
* Figures   bench cdac (benches/char_dac.py), schematic; tref from a copy of xn0 fed through a kit PMOS
*           mirror, out held at 0.5 / 0.9 / 1.3 V, 1.2 GHz ck2 (memory: the share of the previous
*           cycle's code in a cycle's charge; INL and DNL of the codes held cycle after cycle, from the
*           fit of the row and column units' charges). LSB = Icp T_ck2 / 32 (2.60 fC at trim 16).
*           Hold check (DC, en = 0, out 0.5 to 1.3 V in 0.2 V steps; runs cdac_hold_t0, _t16, _t31),
*           worst |xd - out| at trims 0 / 16 / 31, as between pulses and with 32 units of test
*           current into and out of xd (a full-scale pulse's demand on the stage):
*             typical  6.0 / 5.9 / 6.0 mV; 43 / 51 / 57 mV
*             fast     5.1 / 4.8 / 4.8 mV; 38 / 45 / 51 mV
*             slow     7.9 / 8.8 / 10.0 mV; 53 / 64 / 74 mV
*           (the earlier cell's xd sat at 0.17 to 0.22 V with out at 0.5 V, fast). The offset
*           between pulses is the l = 1 mirrors' output conductance; a unit's drain of about 3 fF
*           moved by 10 mV is 0.03 fC, about 1 % of an LSB at trim 16.
*           typical, trim 16 (run cdac_t16), out 0.5 / 0.9 / 1.3 V:
*             gain (against -q x LSB) 0.945 / 0.996 / 0.979; INL 0.07 / 0.01 / 0.19 LSB; DNL 0.12 /
*             0.02 / 0.34 LSB (1.3 V: a unit on by its column gives 0.922 LSB, by its row 0.970, so
*             the worst step is the row carry); q = 0 at +1.2 / -1.9 / -2.0 fC (0.46 / 0.72 /
*             0.76 LSB); memory -0.008 / -0.017 / -0.010; fit residual 0.07 / 0.05 / 0.20 LSB;
*             en = 0 cycles 0.6 to 0.7 fC; xd within 8.4 / 1.3 / 8.5 mV of out before each pulse;
*             supply power 0.56 / 0.58 / 0.56 mW (the 63 unit drives and the decode at 1.2 GHz
*             included).
*           fast, trim 16, out 0.5 V (run cdac_t16): xd within 5.9 mV of out before each pulse (the
*             earlier cell's fault is gone: it gave gain 1.205 and -28.6 fC at q = 0 there), but
*             gain 0.939, q = 0 at +5.2 fC (2.0 LSB), INL 0.47 and DNL 0.86 LSB (a unit on by its
*             row gives 0.918 LSB, by its column 1.032: the row carries are the worst steps), fit
*             residual 0.25 LSB, memory -0.020, en = 0 cycles 0.54 fC, 0.62 mW. Open: the two drive
*             paths' charges differ, by corner and out voltage in opposite senses.
*           typical, trim 31, out 0.5 V (run cdac_t31): xd within 5.3 mV (the earlier cell: gain
*             1.184, -37.4 fC at q = 0); gain 0.961, INL 0.10 and DNL 0.17 LSB (row 0.946, column
*             0.970 LSB), q = 0 at +1.3 fC (0.35 LSB of 3.83 fC), memory -0.014, fit residual
*             0.11 LSB, en = 0 cycles 0.70 fC, 0.66 mW.
*           Short design run (typical, trim 16, out 0.9 V): with column 7's A2 pins on an undriven
*           net the pulse's net current ran 4 to 5 % below the operating point's unit and mid-source
*           currents (gain 0.94, q = 0 at -1.4 LSB): the floating net left column 7's drives half on;
*           A2 = vss fixed it.
*           Not yet run in transient: trim 0 at any corner, trim 31 but at typical 0.5 V, fast at
*           0.9 and 1.3 V, and the slow corner (the decode's settling before the pulse at slow is
*           timing arithmetic only: the register's outputs at F2 + about 0.85 ns at typical, the
*           row gates' pulse at F3 + about 0.5 ns).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um) (single finger, end contact).

.subckt cdac vdd vss tref en q0 q1 q2 q3 q4 q5 div ck2 out

* ---- timing: Johnson chain on ckb (falling edges of ck2) ----
xck  ck2 vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_1                     $ ckb: the falling ck2 edges that time div in the mmd; drives 4 CLK pins
xdvn div vss vss vdd vdd divn sky130_fd_sc_hd__inv_1                       $ divn; its delay adds to the mmd's as hold margin at j0
xj0g divn j0 j3 vss vss vdd vdd d0 sky130_fd_sc_hd__o21ba_1                $ d0 = (divn or j0) and not j3: j0 high four periods from div's low sample
xj0 ckb d0 vss vss vdd vdd j0 sky130_fd_sc_hd__dfxtp_1
xj1 ckb j0 vss vss vdd vdd j1 sky130_fd_sc_hd__dfxtp_1
xj2 ckb j1 vss vss vdd vdd j2 sky130_fd_sc_hd__dfxtp_1                     $ j2 rises at F2: loads the code
xj3 ckb j2 vss vss vdd vdd j3 sky130_fd_sc_hd__dfxtp_1                     $ j3: the pulse, F3 to F7
cw_ckb ckb vss 3f
cw_j3 j3 vss 3f

* ---- code register: q sampled at F2 (clock j2, buffered), one period before the pulse ----
* offset binary u = q + 32 = {~q5, q4 .. q0}: row code m = {~q5, q4, q3}, column code l = {q2, q1, q0}
xlb j2 vss vss vdd vdd ld sky130_fd_sc_hd__clkbuf_2                        $ ld: drives 6 CLK pins
xr0 ld q0 vss vss vdd vdd l0 r0n sky130_fd_sc_hd__dfxbp_1
xr1f ld q1 vss vss vdd vdd l1 r1n sky130_fd_sc_hd__dfxbp_1
xr2 ld q2 vss vss vdd vdd l2 r2n sky130_fd_sc_hd__dfxbp_1
xr3 ld q3 vss vss vdd vdd m0 r3n sky130_fd_sc_hd__dfxbp_1
xr4 ld q4 vss vss vdd vdd m1 r4n sky130_fd_sc_hd__dfxbp_1
xr5 ld q5 vss vss vdd vdd r5 m2 sky130_fd_sc_hd__dfxbp_1                   $ m2 = not q5: u's bit 5
cw_ld ld vss 4f

* ---- thermometer decode (two 3-to-7 decoders): t_i = (m > i), c_j = (l > j) ----
xt0 m0 m1 m2 vss vss vdd vdd t0 sky130_fd_sc_hd__or3_2                     $ m >= 1
xt1 m1 m2 vss vss vdd vdd t1 sky130_fd_sc_hd__or2_2                        $ m >= 2
xt2 m1 m0 m2 vss vss vdd vdd t2 sky130_fd_sc_hd__a21o_2                    $ m >= 3: m2 or (m1 and m0)
xt3 m2 vss vss vdd vdd t3 sky130_fd_sc_hd__buf_2                           $ m >= 4: m2
xt4 m1 m0 m2 vss vss vdd vdd t4 sky130_fd_sc_hd__o21a_2                    $ m >= 5: m2 and (m1 or m0)
xt5 m1 m2 vss vss vdd vdd t5 sky130_fd_sc_hd__and2_2                       $ m >= 6
xt6 m0 m1 m2 vss vss vdd vdd t6 sky130_fd_sc_hd__and3_2                    $ m = 7
xc0 l0 l1 l2 vss vss vdd vdd c0 sky130_fd_sc_hd__or3_2                     $ columns as rows; each c_j drives 8 A2 pins (column 7 has none: A2 = vss)
xc1 l1 l2 vss vss vdd vdd c1 sky130_fd_sc_hd__or2_2
xc2 l1 l0 l2 vss vss vdd vdd c2 sky130_fd_sc_hd__a21o_2
xc3 l2 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_2
xc4 l1 l0 l2 vss vss vdd vdd c4 sky130_fd_sc_hd__o21a_2
xc5 l1 l2 vss vss vdd vdd c5 sky130_fd_sc_hd__and2_2
xc6 l0 l1 l2 vss vss vdd vdd c6 sky130_fd_sc_hd__and3_2
cw_c0 c0 vss 6f
cw_c1 c1 vss 6f
cw_c2 c2 vss 6f
cw_c3 c3 vss 6f
cw_c4 c4 vss 6f
cw_c5 c5 vss 6f
cw_c6 c6 vss 6f

* ---- the pulse into the rows: p = j3 and en; g_i = t_i and p (g_-1 = p), so g_i is high in the pulse
* for the rows below m; every unit's drive is then one a21oi and one inverter after g ----
xpg j3 en vss vss vdd vdd p sky130_fd_sc_hd__and2_4                        $ drives 8 row gates
xgm1 p vdd vss vss vdd vdd gm1 sky130_fd_sc_hd__and2_4                      $ g_-1: the row gates' delay, whatever m
xg0 t0 p vss vss vdd vdd g0 sky130_fd_sc_hd__and2_4                        $ each g_i drives 16 pins (B1 of row i, A1 of row i+1)
xg1 t1 p vss vss vdd vdd g1 sky130_fd_sc_hd__and2_4
xg2 t2 p vss vss vdd vdd g2 sky130_fd_sc_hd__and2_4
xg3 t3 p vss vss vdd vdd g3 sky130_fd_sc_hd__and2_4
xg4 t4 p vss vss vdd vdd g4 sky130_fd_sc_hd__and2_4
xg5 t5 p vss vss vdd vdd g5 sky130_fd_sc_hd__and2_4
xg6 t6 p vss vss vdd vdd g6 sky130_fd_sc_hd__and2_4
cw_p p vss 6f
cw_gm1 gm1 vss 8f
cw_g0 g0 vss 10f
cw_g1 g1 vss 10f
cw_g2 g2 vss 10f
cw_g3 g3 vss 10f
cw_g4 g4 vss 10f
cw_g5 g5 vss 10f
cw_g6 g6 vss 10f

* ---- mirror chain from the pump's tref ----
xref pgd tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ one xn0 unit, same geometry: Idac/2 exactly; drain near tref's 0.76 V
xpd pgd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ P diode, 16 units at Idac/2: one unit (Icp/128) a P device
xpn ngd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 16 P: Idac/2 into the local diode
xnd ngd ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 mult=16 m=16 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ local diode, 16 of the units' own device at 16 units: the ratio is exact by count
cw_pd pgd vss 5f
cw_nd ngd vss 10f

* ---- mid-scale source: 32 P units, steered to out in the pulse (the drive's stages as a unit's) ----
xpo co pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 32 units: q = 0 gives no net charge
xmb gm1 vdd vss vss vss vdd vdd mb sky130_fd_sc_hd__a21oi_1                $ mb = not g_-1: low in the pulse
xmi mb vss vss vdd vdd mo sky130_fd_sc_hd__inv_1
xsop out mb co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ to out in the pulse; own well (body = co): lvt for out down to 0.5 V
xsxp xd mo co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ to xd outside it
cw_out out vss 20f
cw_co co vss 2f

* ---- xd held at out: complementary input pairs (NMOS from about 0.6 V up, PMOS up to about 1.1 V),
* each pair's both sides summed into two diodes, so that a starved pair adds nothing:
*   p2 carries i2 + j1 (sourced x6 into xd), n2 carries j2 + i1 (sunk x6 from xd): into xd 6 (i2 - i1 + j1 - j2)
* (i1, j1 the xd-side currents, i2, j2 the out-side). The one high-impedance node is xd (2 pF).
* Demand on the stage: xd sinks 31 units outside the pulse (63 units less the mid source) against the
* fixed 31-unit source xpf, so the stage gives nothing there; in the pulse it gives -q units (-31..32),
* against its reach of 6 x 8 = 48 units with one pair alone ----
xpf xd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=31 m=31 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ fixed 31 units into xd
xpt tdn pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ 8 units into the NMOS tail's diode
xtd tdn tdn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ wide: the tail's Vdsat about 0.1 V
xta ta tdn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ NMOS tail, 8 units
xm1 p1 xd ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                    $ xd side; lvt, weak inversion
xm2 p2 out ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ out side (a gate: no current from out)
xl1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ i1
xl2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ i2 + j1
xc1m n2 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ i1 into n2
xop xd p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58           $ 6 (i2 + j1) into xd
xptp tp pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ PMOS tail, 8 units
xq1 n1 xd tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                     $ xd side; own well (body = tp)
xq2 n2 out tp tp sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                    $ out side
xk1 n1 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ j1
xk2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ j2 + i1
xc2m p2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                         $ j1 out of p2
xon xd n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 mult=6 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ 6 (j2 + i1) out of xd
xcxd xd vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                        $ ~2 pF: the loop's one pole
cw_xd xd vss 20f

* row 0: units 1..8, on while u > 8 x 0 + j (A1 = gm1, B1 = g0; column 7: A2 = vss, on by its row alone)
xa00 gm1 c0 g0 vss vss vdd vdd ob00 sky130_fd_sc_hd__a21oi_1
xi00 ob00 vss vss vdd vdd on00 sky130_fd_sc_hd__inv_1
xu00 n00 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso00 out on00 n00 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx00 xd ob00 n00 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa01 gm1 c1 g0 vss vss vdd vdd ob01 sky130_fd_sc_hd__a21oi_1
xi01 ob01 vss vss vdd vdd on01 sky130_fd_sc_hd__inv_1
xu01 n01 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso01 out on01 n01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx01 xd ob01 n01 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa02 gm1 c2 g0 vss vss vdd vdd ob02 sky130_fd_sc_hd__a21oi_1
xi02 ob02 vss vss vdd vdd on02 sky130_fd_sc_hd__inv_1
xu02 n02 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso02 out on02 n02 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx02 xd ob02 n02 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa03 gm1 c3 g0 vss vss vdd vdd ob03 sky130_fd_sc_hd__a21oi_1
xi03 ob03 vss vss vdd vdd on03 sky130_fd_sc_hd__inv_1
xu03 n03 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso03 out on03 n03 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx03 xd ob03 n03 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa04 gm1 c4 g0 vss vss vdd vdd ob04 sky130_fd_sc_hd__a21oi_1
xi04 ob04 vss vss vdd vdd on04 sky130_fd_sc_hd__inv_1
xu04 n04 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso04 out on04 n04 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx04 xd ob04 n04 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa05 gm1 c5 g0 vss vss vdd vdd ob05 sky130_fd_sc_hd__a21oi_1
xi05 ob05 vss vss vdd vdd on05 sky130_fd_sc_hd__inv_1
xu05 n05 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso05 out on05 n05 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx05 xd ob05 n05 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa06 gm1 c6 g0 vss vss vdd vdd ob06 sky130_fd_sc_hd__a21oi_1
xi06 ob06 vss vss vdd vdd on06 sky130_fd_sc_hd__inv_1
xu06 n06 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso06 out on06 n06 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx06 xd ob06 n06 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa07 gm1 vss g0 vss vss vdd vdd ob07 sky130_fd_sc_hd__a21oi_1
xi07 ob07 vss vss vdd vdd on07 sky130_fd_sc_hd__inv_1
xu07 n07 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso07 out on07 n07 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx07 xd ob07 n07 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 1: units 9..16, on while u > 8 x 1 + j (A1 = g0, B1 = g1; column 7: A2 = vss, on by its row alone)
xa10 g0 c0 g1 vss vss vdd vdd ob10 sky130_fd_sc_hd__a21oi_1
xi10 ob10 vss vss vdd vdd on10 sky130_fd_sc_hd__inv_1
xu10 n10 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso10 out on10 n10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx10 xd ob10 n10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa11 g0 c1 g1 vss vss vdd vdd ob11 sky130_fd_sc_hd__a21oi_1
xi11 ob11 vss vss vdd vdd on11 sky130_fd_sc_hd__inv_1
xu11 n11 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso11 out on11 n11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx11 xd ob11 n11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa12 g0 c2 g1 vss vss vdd vdd ob12 sky130_fd_sc_hd__a21oi_1
xi12 ob12 vss vss vdd vdd on12 sky130_fd_sc_hd__inv_1
xu12 n12 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso12 out on12 n12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx12 xd ob12 n12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa13 g0 c3 g1 vss vss vdd vdd ob13 sky130_fd_sc_hd__a21oi_1
xi13 ob13 vss vss vdd vdd on13 sky130_fd_sc_hd__inv_1
xu13 n13 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso13 out on13 n13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx13 xd ob13 n13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa14 g0 c4 g1 vss vss vdd vdd ob14 sky130_fd_sc_hd__a21oi_1
xi14 ob14 vss vss vdd vdd on14 sky130_fd_sc_hd__inv_1
xu14 n14 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso14 out on14 n14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx14 xd ob14 n14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa15 g0 c5 g1 vss vss vdd vdd ob15 sky130_fd_sc_hd__a21oi_1
xi15 ob15 vss vss vdd vdd on15 sky130_fd_sc_hd__inv_1
xu15 n15 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso15 out on15 n15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx15 xd ob15 n15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa16 g0 c6 g1 vss vss vdd vdd ob16 sky130_fd_sc_hd__a21oi_1
xi16 ob16 vss vss vdd vdd on16 sky130_fd_sc_hd__inv_1
xu16 n16 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso16 out on16 n16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx16 xd ob16 n16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa17 g0 vss g1 vss vss vdd vdd ob17 sky130_fd_sc_hd__a21oi_1
xi17 ob17 vss vss vdd vdd on17 sky130_fd_sc_hd__inv_1
xu17 n17 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso17 out on17 n17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx17 xd ob17 n17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 2: units 17..24, on while u > 8 x 2 + j (A1 = g1, B1 = g2; column 7: A2 = vss, on by its row alone)
xa20 g1 c0 g2 vss vss vdd vdd ob20 sky130_fd_sc_hd__a21oi_1
xi20 ob20 vss vss vdd vdd on20 sky130_fd_sc_hd__inv_1
xu20 n20 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso20 out on20 n20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx20 xd ob20 n20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa21 g1 c1 g2 vss vss vdd vdd ob21 sky130_fd_sc_hd__a21oi_1
xi21 ob21 vss vss vdd vdd on21 sky130_fd_sc_hd__inv_1
xu21 n21 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso21 out on21 n21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx21 xd ob21 n21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa22 g1 c2 g2 vss vss vdd vdd ob22 sky130_fd_sc_hd__a21oi_1
xi22 ob22 vss vss vdd vdd on22 sky130_fd_sc_hd__inv_1
xu22 n22 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso22 out on22 n22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx22 xd ob22 n22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa23 g1 c3 g2 vss vss vdd vdd ob23 sky130_fd_sc_hd__a21oi_1
xi23 ob23 vss vss vdd vdd on23 sky130_fd_sc_hd__inv_1
xu23 n23 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso23 out on23 n23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx23 xd ob23 n23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa24 g1 c4 g2 vss vss vdd vdd ob24 sky130_fd_sc_hd__a21oi_1
xi24 ob24 vss vss vdd vdd on24 sky130_fd_sc_hd__inv_1
xu24 n24 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso24 out on24 n24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx24 xd ob24 n24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa25 g1 c5 g2 vss vss vdd vdd ob25 sky130_fd_sc_hd__a21oi_1
xi25 ob25 vss vss vdd vdd on25 sky130_fd_sc_hd__inv_1
xu25 n25 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso25 out on25 n25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx25 xd ob25 n25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa26 g1 c6 g2 vss vss vdd vdd ob26 sky130_fd_sc_hd__a21oi_1
xi26 ob26 vss vss vdd vdd on26 sky130_fd_sc_hd__inv_1
xu26 n26 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso26 out on26 n26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx26 xd ob26 n26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa27 g1 vss g2 vss vss vdd vdd ob27 sky130_fd_sc_hd__a21oi_1
xi27 ob27 vss vss vdd vdd on27 sky130_fd_sc_hd__inv_1
xu27 n27 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso27 out on27 n27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx27 xd ob27 n27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 3: units 25..32, on while u > 8 x 3 + j (A1 = g2, B1 = g3; column 7: A2 = vss, on by its row alone)
xa30 g2 c0 g3 vss vss vdd vdd ob30 sky130_fd_sc_hd__a21oi_1
xi30 ob30 vss vss vdd vdd on30 sky130_fd_sc_hd__inv_1
xu30 n30 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso30 out on30 n30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx30 xd ob30 n30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa31 g2 c1 g3 vss vss vdd vdd ob31 sky130_fd_sc_hd__a21oi_1
xi31 ob31 vss vss vdd vdd on31 sky130_fd_sc_hd__inv_1
xu31 n31 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso31 out on31 n31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx31 xd ob31 n31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa32 g2 c2 g3 vss vss vdd vdd ob32 sky130_fd_sc_hd__a21oi_1
xi32 ob32 vss vss vdd vdd on32 sky130_fd_sc_hd__inv_1
xu32 n32 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso32 out on32 n32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx32 xd ob32 n32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa33 g2 c3 g3 vss vss vdd vdd ob33 sky130_fd_sc_hd__a21oi_1
xi33 ob33 vss vss vdd vdd on33 sky130_fd_sc_hd__inv_1
xu33 n33 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso33 out on33 n33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx33 xd ob33 n33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa34 g2 c4 g3 vss vss vdd vdd ob34 sky130_fd_sc_hd__a21oi_1
xi34 ob34 vss vss vdd vdd on34 sky130_fd_sc_hd__inv_1
xu34 n34 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso34 out on34 n34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx34 xd ob34 n34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa35 g2 c5 g3 vss vss vdd vdd ob35 sky130_fd_sc_hd__a21oi_1
xi35 ob35 vss vss vdd vdd on35 sky130_fd_sc_hd__inv_1
xu35 n35 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso35 out on35 n35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx35 xd ob35 n35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa36 g2 c6 g3 vss vss vdd vdd ob36 sky130_fd_sc_hd__a21oi_1
xi36 ob36 vss vss vdd vdd on36 sky130_fd_sc_hd__inv_1
xu36 n36 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso36 out on36 n36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx36 xd ob36 n36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa37 g2 vss g3 vss vss vdd vdd ob37 sky130_fd_sc_hd__a21oi_1
xi37 ob37 vss vss vdd vdd on37 sky130_fd_sc_hd__inv_1
xu37 n37 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso37 out on37 n37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx37 xd ob37 n37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 4: units 33..40, on while u > 8 x 4 + j (A1 = g3, B1 = g4; column 7: A2 = vss, on by its row alone)
xa40 g3 c0 g4 vss vss vdd vdd ob40 sky130_fd_sc_hd__a21oi_1
xi40 ob40 vss vss vdd vdd on40 sky130_fd_sc_hd__inv_1
xu40 n40 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso40 out on40 n40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx40 xd ob40 n40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa41 g3 c1 g4 vss vss vdd vdd ob41 sky130_fd_sc_hd__a21oi_1
xi41 ob41 vss vss vdd vdd on41 sky130_fd_sc_hd__inv_1
xu41 n41 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso41 out on41 n41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx41 xd ob41 n41 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa42 g3 c2 g4 vss vss vdd vdd ob42 sky130_fd_sc_hd__a21oi_1
xi42 ob42 vss vss vdd vdd on42 sky130_fd_sc_hd__inv_1
xu42 n42 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso42 out on42 n42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx42 xd ob42 n42 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa43 g3 c3 g4 vss vss vdd vdd ob43 sky130_fd_sc_hd__a21oi_1
xi43 ob43 vss vss vdd vdd on43 sky130_fd_sc_hd__inv_1
xu43 n43 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso43 out on43 n43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx43 xd ob43 n43 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa44 g3 c4 g4 vss vss vdd vdd ob44 sky130_fd_sc_hd__a21oi_1
xi44 ob44 vss vss vdd vdd on44 sky130_fd_sc_hd__inv_1
xu44 n44 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso44 out on44 n44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx44 xd ob44 n44 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa45 g3 c5 g4 vss vss vdd vdd ob45 sky130_fd_sc_hd__a21oi_1
xi45 ob45 vss vss vdd vdd on45 sky130_fd_sc_hd__inv_1
xu45 n45 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso45 out on45 n45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx45 xd ob45 n45 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa46 g3 c6 g4 vss vss vdd vdd ob46 sky130_fd_sc_hd__a21oi_1
xi46 ob46 vss vss vdd vdd on46 sky130_fd_sc_hd__inv_1
xu46 n46 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso46 out on46 n46 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx46 xd ob46 n46 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa47 g3 vss g4 vss vss vdd vdd ob47 sky130_fd_sc_hd__a21oi_1
xi47 ob47 vss vss vdd vdd on47 sky130_fd_sc_hd__inv_1
xu47 n47 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso47 out on47 n47 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx47 xd ob47 n47 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 5: units 41..48, on while u > 8 x 5 + j (A1 = g4, B1 = g5; column 7: A2 = vss, on by its row alone)
xa50 g4 c0 g5 vss vss vdd vdd ob50 sky130_fd_sc_hd__a21oi_1
xi50 ob50 vss vss vdd vdd on50 sky130_fd_sc_hd__inv_1
xu50 n50 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso50 out on50 n50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx50 xd ob50 n50 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa51 g4 c1 g5 vss vss vdd vdd ob51 sky130_fd_sc_hd__a21oi_1
xi51 ob51 vss vss vdd vdd on51 sky130_fd_sc_hd__inv_1
xu51 n51 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso51 out on51 n51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx51 xd ob51 n51 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa52 g4 c2 g5 vss vss vdd vdd ob52 sky130_fd_sc_hd__a21oi_1
xi52 ob52 vss vss vdd vdd on52 sky130_fd_sc_hd__inv_1
xu52 n52 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso52 out on52 n52 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx52 xd ob52 n52 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa53 g4 c3 g5 vss vss vdd vdd ob53 sky130_fd_sc_hd__a21oi_1
xi53 ob53 vss vss vdd vdd on53 sky130_fd_sc_hd__inv_1
xu53 n53 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso53 out on53 n53 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx53 xd ob53 n53 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa54 g4 c4 g5 vss vss vdd vdd ob54 sky130_fd_sc_hd__a21oi_1
xi54 ob54 vss vss vdd vdd on54 sky130_fd_sc_hd__inv_1
xu54 n54 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso54 out on54 n54 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx54 xd ob54 n54 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa55 g4 c5 g5 vss vss vdd vdd ob55 sky130_fd_sc_hd__a21oi_1
xi55 ob55 vss vss vdd vdd on55 sky130_fd_sc_hd__inv_1
xu55 n55 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso55 out on55 n55 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx55 xd ob55 n55 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa56 g4 c6 g5 vss vss vdd vdd ob56 sky130_fd_sc_hd__a21oi_1
xi56 ob56 vss vss vdd vdd on56 sky130_fd_sc_hd__inv_1
xu56 n56 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso56 out on56 n56 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx56 xd ob56 n56 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa57 g4 vss g5 vss vss vdd vdd ob57 sky130_fd_sc_hd__a21oi_1
xi57 ob57 vss vss vdd vdd on57 sky130_fd_sc_hd__inv_1
xu57 n57 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso57 out on57 n57 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx57 xd ob57 n57 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 6: units 49..56, on while u > 8 x 6 + j (A1 = g5, B1 = g6; column 7: A2 = vss, on by its row alone)
xa60 g5 c0 g6 vss vss vdd vdd ob60 sky130_fd_sc_hd__a21oi_1
xi60 ob60 vss vss vdd vdd on60 sky130_fd_sc_hd__inv_1
xu60 n60 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso60 out on60 n60 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx60 xd ob60 n60 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa61 g5 c1 g6 vss vss vdd vdd ob61 sky130_fd_sc_hd__a21oi_1
xi61 ob61 vss vss vdd vdd on61 sky130_fd_sc_hd__inv_1
xu61 n61 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso61 out on61 n61 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx61 xd ob61 n61 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa62 g5 c2 g6 vss vss vdd vdd ob62 sky130_fd_sc_hd__a21oi_1
xi62 ob62 vss vss vdd vdd on62 sky130_fd_sc_hd__inv_1
xu62 n62 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso62 out on62 n62 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx62 xd ob62 n62 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa63 g5 c3 g6 vss vss vdd vdd ob63 sky130_fd_sc_hd__a21oi_1
xi63 ob63 vss vss vdd vdd on63 sky130_fd_sc_hd__inv_1
xu63 n63 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso63 out on63 n63 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx63 xd ob63 n63 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa64 g5 c4 g6 vss vss vdd vdd ob64 sky130_fd_sc_hd__a21oi_1
xi64 ob64 vss vss vdd vdd on64 sky130_fd_sc_hd__inv_1
xu64 n64 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso64 out on64 n64 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx64 xd ob64 n64 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa65 g5 c5 g6 vss vss vdd vdd ob65 sky130_fd_sc_hd__a21oi_1
xi65 ob65 vss vss vdd vdd on65 sky130_fd_sc_hd__inv_1
xu65 n65 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso65 out on65 n65 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx65 xd ob65 n65 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa66 g5 c6 g6 vss vss vdd vdd ob66 sky130_fd_sc_hd__a21oi_1
xi66 ob66 vss vss vdd vdd on66 sky130_fd_sc_hd__inv_1
xu66 n66 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso66 out on66 n66 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx66 xd ob66 n66 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa67 g5 vss g6 vss vss vdd vdd ob67 sky130_fd_sc_hd__a21oi_1
xi67 ob67 vss vss vdd vdd on67 sky130_fd_sc_hd__inv_1
xu67 n67 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso67 out on67 n67 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx67 xd ob67 n67 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* row 7: units 57..63, on while u > 8 x 7 + j (A1 = g6, B1 = vss; no column 7)
xa70 g6 c0 vss vss vss vdd vdd ob70 sky130_fd_sc_hd__a21oi_1
xi70 ob70 vss vss vdd vdd on70 sky130_fd_sc_hd__inv_1
xu70 n70 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso70 out on70 n70 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx70 xd ob70 n70 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa71 g6 c1 vss vss vss vdd vdd ob71 sky130_fd_sc_hd__a21oi_1
xi71 ob71 vss vss vdd vdd on71 sky130_fd_sc_hd__inv_1
xu71 n71 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso71 out on71 n71 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx71 xd ob71 n71 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa72 g6 c2 vss vss vss vdd vdd ob72 sky130_fd_sc_hd__a21oi_1
xi72 ob72 vss vss vdd vdd on72 sky130_fd_sc_hd__inv_1
xu72 n72 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso72 out on72 n72 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx72 xd ob72 n72 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa73 g6 c3 vss vss vss vdd vdd ob73 sky130_fd_sc_hd__a21oi_1
xi73 ob73 vss vss vdd vdd on73 sky130_fd_sc_hd__inv_1
xu73 n73 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso73 out on73 n73 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx73 xd ob73 n73 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa74 g6 c4 vss vss vss vdd vdd ob74 sky130_fd_sc_hd__a21oi_1
xi74 ob74 vss vss vdd vdd on74 sky130_fd_sc_hd__inv_1
xu74 n74 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso74 out on74 n74 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx74 xd ob74 n74 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa75 g6 c5 vss vss vss vdd vdd ob75 sky130_fd_sc_hd__a21oi_1
xi75 ob75 vss vss vdd vdd on75 sky130_fd_sc_hd__inv_1
xu75 n75 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso75 out on75 n75 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx75 xd ob75 n75 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa76 g6 c6 vss vss vss vdd vdd ob76 sky130_fd_sc_hd__a21oi_1
xi76 ob76 vss vss vdd vdd on76 sky130_fd_sc_hd__inv_1
xu76 n76 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xso76 out on76 n76 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx76 xd ob76 n76 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cdac
