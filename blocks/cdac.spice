* Kutani cdac: the MASH-error cancellation DAC beside the pump (DR-12; second review, cases 1 and 4).
* After the charge-domain cancellation of "A 27-mW CMOS Fractional-N Synthesizer Using Digital
* Compensation for 2.5-Mb/s GFSK Modulation", Section IV, as a current pulse of fixed width.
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
* Charge    into out on each divided cycle: Q = q x I_lsb x N x T_ck2, I_lsb = Idac / 32, N = 4: a
*           positive q sources into out (the sign of the pump's up current). Full scale |q| = 32 gives
*           Idac x 4 T_ck2 = Icp x T_ck2: the charge of one modulus step of phase error, so the MASH's
*           accumulated error E (in steps) maps to q = 32 E with the pump's own current and the
*           VCO's own period: the cancellation tracks the trim and the band with no further scale.
* Why N = 4 at Idac / 32: a longer pulse with a smaller LSB (N = 8 at Idac / 64) would end past 8 ns
*           after the reference edge at the late end of the MASH's swing and need LSB units under
*           0.2 uA at trim 0 (weak inversion, twice the mismatch); a shorter one (N = 2) needs an LSB
*           of Idac / 16, twice the current noise for the same charge and twice the switching charge
*           against a half-size pulse.
* Timing    (F0 = the falling edge of ck2 that launches div's rise, Fk = k periods later)
*           the Johnson chain j0..j3 (kit flip-flops on ckb = ck2 inverted, the edges that time div
*           in the mmd) takes div's one low sample at F0: j0 is high from F0 to F4, jk from Fk to Fk+4.
*           q is sampled into the register r at F2 (clock j2, 1.45 ns after div's rise at 2.4 GHz);
*           the pulse is j3, F3 to F7: current flows into out from 2.8 to 6.0 ns after div's rise at
*           the cell (bench cdac, typical, schematic). In lock div lags the reference by about 1.2 ns
*           with the MASH's swing of +-0.85 ns: the PFD's pulses end by about 2.3 ns after the
*           reference edge, the DAC's pulse runs 3.2 to 8.1 ns after it (about 2 ns before the next
*           edge), and ends before the next div edge at the shortest modulus (8 ck2 periods, 6.7 ns).
*           q is launched into the switches by r's update 0.8 ns before the pulse, so it never
*           changes during a pulse, and the pulse's width is 4 ck2 periods whatever the modulus
*           (case 4); the drives' rise and fall delays take about 0.1 ns off it (the gain below).
*           Any state of the chain flushes to all-zero within 8 periods.
* Currents  sink-only binary array with a fixed opposite offset: sink code s = 31 - q = {q5, ~q4..~q0}
*           (s5 weighs 32 LSB), offset source 31 LSB during the pulse, so out receives (31 - s) I_lsb
*           = q I_lsb. Every step of q is made by the one NMOS array: the offset's mismatch to it is
*           a constant charge a cycle (a fixed lag shift that the loop absorbs, as the bleed's), not a
*           gain step between positive and negative codes, which would fold the MASH's shaped noise
*           into the loop's band. The cost: 31 LSB of source and sink flow during every pulse (noise
*           of about Idac at a third of the reference cycle).
*           Mirror chain: tref -> xref (one xn0 unit, Idac/2) -> PMOS diode xpd (16 P units) ->
*           xpn (32 P) -> local NMOS diode xnd (32 G units at Idac) -> sink units G (1 LSB each);
*           xpo (31 P) the offset. The DAC's units G (w=1, l=6) differ from xn0 (w=8, l=4): with the
*           local diode of the same G units the ratio is exact by unit count (a direct mirror of
*           tref in w=0.5 to 2 units, l=4, ran 13 to 26 % low in DC runs at the three corners,
*           schematic, not kept as a bench: the narrow-width threshold shift, corner-dependent).
* Matching  Pelgrom slopes of the kit's combined models (libs.tech/combined/continuous/
*           models_global.spice: sw_mm_vth0 of nfet_01v8 3.356 mV um, pfet_01v8 5.856 mV um):
*           G (6 um2): sigma(Vt) 1.37 mV, 1.2 % of a unit's current at Vov 0.22 V (trim 31) to 3 % in
*           weak inversion (trim 0): mid-scale DNL sigma about sqrt(63) x 1.2 % = 0.1 LSB (0.24 at
*           trim 0). P (w=4 l=4, 16 um2): sigma(Vt) 1.46 mV; the gain's share (16 P against 32 P)
*           about 0.5 %; xref against xn0 (32 um2 each) 0.8 %: the gain's sigma about 1 %.
* Steering  each bit's units feed a common node c_k that an NMOS pair switches to out or to the dummy
*           node xd; the offset's PMOS pair switches to out or xd. The units never stop. xd is held at
*           out by a one-stage transconductor: lvt pair (xd against out), its out-side current i2
*           mirrored x16 into xd against a fixed 32 LSB sink; the only high-impedance node is xd
*           (2 pF), a single pole: unity gain near 45 MHz at trim 16 (hand estimate). Outside the pulse the currents
*           into xd balance at i2 = half the tail, so xd sits at out (within the pair's offset) when
*           the next pulse starts and the common nodes see no step as they change over.
* Drives    full swing from kit cells: on_k = (j3 and en and s_k), its complement one inverter
*           earlier; the NMOS switches run in triode at low out and saturated toward 1.3 V (their
*           source then a Vgs below vdd), where xd at out keeps the common nodes where they were.
* en = 0    every switch to xd: no current into out; the NMOS out-switches' gates at vss and the
*           PMOS one's at vdd, Vgs about -out and -(vdd - out): off.
* Load on the IP's nets: tref one nfet w=8 l=4 gate (0.17 pF, a third of xn0 and xn1), ck2 one
*           clkinv_1 input (about 2.5 fF), div one inv_1 input, q one flip-flop D pin each.
* Figures   bench cdac (benches/char_dac.py), schematic, tref from a copy of xn0 fed through a kit
*           PMOS mirror, out held at 0.5 / 0.9 / 1.3 V, 1.2 GHz ck2 (memory: the share of the previous
*           cycle's code in a cycle's charge; INL and DNL of the codes held cycle after cycle).
*           typical (runs cdac_t0, _t16, _t31):
*             trim  gain (against Icp T_ck2 / 32)  INL / DNL (LSB)     q = 0 (fC)          memory
*             0     0.954 / 0.966 / 0.969        0.24 / 0.48 at most  -0.5 / -1.1 / -1.5  -0.018 to -0.021
*             16    0.985 / 0.987 / 0.988        0.17 / 0.35 at most  -4.4 / -2.5 / -3.3  -0.015 to +0.006
*             31    1.184 / 0.987 / 0.988        0.93 / 1.01 at 0.5 V -37.4 / -4.0 / -5.3 -0.063 at 0.5 V
*             supply power 0.29 / 0.40 / 0.50 mW at trims 0 / 16 / 31, about 0.18 mW of it the logic
*             at 1.2 GHz (estimate: the trim-0 power less its 159 LSB of analog current).
*           slow (ss, 1.71 V, 125 C; run cdac_t16), trim 16: gain 0.967 / 0.977 / 0.968, INL 0.15 and
*             DNL 0.30 LSB at most, q = 0 at -4.0 / -3.5 / -5.3 fC, memory -0.018 to -0.005, 0.37 mW.
*           fast (ff, 1.89 V, -40 C; run cdac_t16), trim 16: gain 1.205 / 0.994 / 1.002, INL 1.28 /
*             0.06 / 0.10 LSB, DNL 1.44 / 0.10 / 0.19, q = 0 at -28.6 / -2.4 / -3.2 fC, memory -0.066
*             at 0.5 V, 0.013 to 0.015 above, 0.44 mW; xd within 14 mV of out before each pulse at
*             0.9 and 1.3 V, but 0.17 to 0.22 V at out = 0.5 V.
*           en = 0 cycles 0.005 to 1.4 fC, the memory of the code before them.
*           Open fault: out at 0.5 V fails at fast (trim 16) and at typical trim 31: xd is not held
*           at out (0.17 to 0.22 V at fast, from the operating point on), so each pulse starts with
*           the common nodes meeting out from below (about -30 fC). Cause: the transconductor's input
*           range: with out at 0.5 V the lvt pair's Vgs (cold, or at the larger tail of trim 31) and
*           the tail's Vdsat do not fit. Fix to make: less tail current or a wider pair and tail, or
*           a PMOS pair beside it for out below about 0.6 V; then rerun bench cdac.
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

* ---- code register: q sampled at F2 (clock j2, buffered), one pulse before the pulse ----
xlb j2 vss vss vdd vdd ld sky130_fd_sc_hd__clkbuf_2                        $ ld: drives 6 CLK pins
xr0 ld q0 vss vss vdd vdd r0 s0 sky130_fd_sc_hd__dfxbp_1                   $ s_k = not q_k for k < 5
xr1f ld q1 vss vss vdd vdd r1 s1 sky130_fd_sc_hd__dfxbp_1
xr2 ld q2 vss vss vdd vdd r2 s2 sky130_fd_sc_hd__dfxbp_1
xr3 ld q3 vss vss vdd vdd r3 s3 sky130_fd_sc_hd__dfxbp_1
xr4 ld q4 vss vss vdd vdd r4 s4 sky130_fd_sc_hd__dfxbp_1
xr5 ld q5 vss vss vdd vdd s5 r5n sky130_fd_sc_hd__dfxbp_1                  $ s5 = q5: 32 LSB sink for a negative code
cw_ld ld vss 4f

* ---- switch drives: on_k = j3 and en and s_k (nand3, then an inverter) ----
xnb0 j3 en s0 vss vss vdd vdd ob0 sky130_fd_sc_hd__nand3_1
xib0 ob0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1
xnb1 j3 en s1 vss vss vdd vdd ob1 sky130_fd_sc_hd__nand3_1
xib1 ob1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1
xnb2 j3 en s2 vss vss vdd vdd ob2 sky130_fd_sc_hd__nand3_1
xib2 ob2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_1
xnb3 j3 en s3 vss vss vdd vdd ob3 sky130_fd_sc_hd__nand3_1
xib3 ob3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_1
xnb4 j3 en s4 vss vss vdd vdd ob4 sky130_fd_sc_hd__nand3_1
xib4 ob4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_1
xnb5 j3 en s5 vss vss vdd vdd ob5 sky130_fd_sc_hd__nand3_1
xib5 ob5 vss vss vdd vdd on5 sky130_fd_sc_hd__inv_1
xnbp j3 en vss vss vdd vdd wn sky130_fd_sc_hd__nand2_1                     $ offset: wn = 0 in the pulse (PMOS to out)
xibp wn vss vss vdd vdd w sky130_fd_sc_hd__inv_1

* ---- mirror chain from the pump's tref ----
xref pgd tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ one xn0 unit, same geometry: Idac/2 exactly; drain near tref's 0.76 V
xpd pgd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ P diode, 16 units at Idac/2: 1 LSB a unit (Vov about 0.18 V: the offset stays saturated at out = 1.3 V)
xpn ngd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 32 P: Idac into the local diode
xnd ngd ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ local diode, 32 G units at Idac: sets the unit's Vgs for I_lsb
xpo co pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=31 m=31 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ offset source, 31 P = 31 LSB
cw_pd pgd vss 5f
cw_nd ngd vss 5f

* ---- sink array: bit k is 2^k units G (w=1 l=6, 6 um2) on its common node c_k ----
xu0 c0 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ 1 LSB
xu1 c1 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 2 LSB
xu2 c2 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 4 LSB
xu3 c3 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58                $ 8 LSB
xu4 c4 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 16 LSB
xu5 c5 ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ 32 LSB (the sign bit)

* ---- steering switches: to out while on_k, else to xd ----
xso0 out on0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ minimum: 1 LSB is at most 1.15 uA
xsx0 xd ob0 c0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso1 out on1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx1 xd ob1 c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso2 out on2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsx2 xd ob2 c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso3 out on3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42              $ 8 LSB, 9 uA at most: ~15 mV in triode
xsx3 xd ob3 c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xso4 out on4 c4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ 16 LSB: twice the minimum
xsx4 xd ob4 c4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xso5 out on5 c5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94              $ 32 LSB, 37 uA at most: four times the minimum
xsx5 xd ob5 c5 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsop out wn co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ offset to out; own well (body = co): lvt for out down to 0.5 V
xsxp xd w co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ offset to xd
cw_out out vss 5f
cw_c5 c5 vss 2f

* ---- dummy node xd held at out: one-stage transconductor, single pole at xd ----
* Sources into xd: 16 i2 (+ the offset's 31 LSB outside the pulse); sinks: the off bits (63 LSB
* outside, 63 - s inside) and xs0's 32 LSB. Outside the pulse 16 i2 = 64 LSB: i2 = 4 LSB, half the tail;
* inside 16 i2 = 64 + q: i2 = 2 to 5.9 LSB, inside the tail's 8.
xpt tdn pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ 8 P: 8 LSB into the tail's diode
xtd tdn tdn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ wide diode: the tail's Vdsat about 0.1 V (the G line's is 0.2 V), so the pair works from out = 0.5 V
xta ta tdn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ tail 8 LSB (6.25 uA at trim 16)
xm1 p1 xd ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                    $ + input xd; lvt, weak inversion: Vgs about 0.33 V; 16 um2, offset sigma ~1 mV
xm2 p2 out ta vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ - input out (a gate: no current from out)
xl1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ load, as xl2: equal drain voltages on the pair
xl2 p2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ diode of i2, lvt: the pair's drains near 1.35 V leave it saturated at out = 1.3 V
xmx xd p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 mult=16 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ i2 x 16 into xd: xd up -> i2 down -> less source; small gates keep p2's pole near 100 MHz
xs0 xd ngd vss vss sky130_fd_pr__nfet_01v8 w=1 l=6 mult=32 m=32 ad=0.29 as=0.29 pd=2.58 ps=2.58             $ fixed 32 LSB sink
xcxd xd vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                                        $ ~2 pF: the loop's one pole; a pulse's step (|q| LSB for 3.3 ns) moves xd < 40 mV (hand estimate)
cw_xd xd vss 5f

.ends cdac
