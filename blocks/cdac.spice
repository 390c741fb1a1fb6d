* Kutani cdac: the MASH-error cancellation DAC beside the pump (DR-12; second review, cases 1 and 4).
* After the charge-domain cancellation of "A 27-mW CMOS Fractional-N Synthesizer Using Digital
* Compensation for 2.5-Mb/s GFSK Modulation", Section IV, as a current pulse of fixed width.
* The model's DAC (model/loop.py, class Dac): 63 units of Icp/128 against a 32-unit mid-scale source,
* for 4 ck2 periods, q > 0 sinking; here segmented: 7 row segments of 8 units and 7 column units.
*
* Ports     vdd vss tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out
*   tref    the pump's trim-DAC gate line (blocks/cp.spice, diode xn0: 2 x nfet w=8 l=4 at Idac = Icp/4)
*   en      1 runs; 0: no current into out (every switch to xd; the cell stays biased, as the pump)
*   r0..r6  row thermometer r_i = (m > i), c0..c6 column thermometer c_j = (l > j), for the code
*   c0..c6  q = -32..31 (the logic's kutani_mash2 q, q > 0 sinks), u = q + 32 = 8 m + l: each bit a
*           flip-flop output of the logic registered on div's rising edge with p (no decode between the
*           register and the cell); settled 1.2 ns after div's rising edge k and held until after edge
*           k + 1: that code's pulse runs F3 to F7 after edge k. No register and no decode in the cell.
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
*           The code's lines come from the logic's register on div's rising edge, settled 1.2 ns after
*           it (about 1.35 ns after F0) and held until after the next div edge; the pulse is p = j3 and
*           en, F3 (2.5 ns after F0) to F7, into the A pin of every drive's nand2: the selects on the B
*           pins are static more than 1 ns before p rises. In lock div lags the reference by about
*           1.2 ns with the MASH's swing of +-0.85 ns: the PFD's pulses end by about 2.3 ns after the
*           reference edge, the DAC's pulse runs about 3.2 to 8.1 ns after it, and ends before the
*           next div edge at the shortest modulus (8 ck2 periods, 6.7 ns): p's fall reaches the
*           switches about 0.5 ns after F7 at typical (timing arithmetic from the kit cells' delays),
*           F0 + 6.3 ns, and the code's next change, the logic's clock-to-output after the next div
*           edge, is later. The code never changes in a pulse, and the pulse's width is 4 ck2 periods whatever
*           the modulus (case 4). Any state of the chain flushes to all-zero within 8 periods.
* Currents  u = q + 32 = 8 m + l: in the pulse the m row segments (r_i = m > i, 8 units each) and the
*           l column units (c_j = l > j) sink from out (the thermometer: always the same units for the
*           same code, one more unit a code step) and the 32-unit mid source sources into out, so out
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
* Segments  a row segment is 8 of the unit device in parallel (one instance, mult = m = 8), each with
*           its own out and xd switch (8 in parallel) so that a unit's switch channel is the same in a
*           row as in a column: the switches' charge per pulse (below) is a fixed charge a switch, so
*           one 1x switch pair for 8 units gave a row unit 0.958 LSB against a column unit's 0.839
*           (typical, trim 0, out 0.5 V, one-cell run of bench cdac's deck, schematic).
* Drives    every drive is a nand2 (A = p, the top NMOS of the stack, B = the static select) and an
*           inverter: the nand's output obX drives the xd switch, the inverter's onX the out switch.
*           A column unit's is nand2_1 + inv_1 into one switch pair; a row segment's is nand2_8 +
*           inv_8 (8 nand2_1 and 8 inv_1 fingers in parallel) into 8 pairs, and its gate wires are 8
*           unit pitches (cw 3.2 fF against 0.4): drive, load and wire scaled by 8, so the edges at
*           the switch gates are a column unit's. The mid source's drive is a row segment's (its two
*           PMOS switch gates are about 8 unit switch gates). p (clkbuf_8 after and2_4) drives the 15
*           A pins: each drive's edge is p's edge through identical stages.
* Steering  each unit's drain (its segment's node nrX or ncX) is switched by an NMOS pair (w=0.42
*           l=0.15, the kit's narrowest) to out or to xd; the mid source's by a PMOS lvt pair. xd is
*           held at out's voltage so that a unit's drain does not move when it changes over.
* Hold      complementary input pairs (NMOS lvt from out of about 0.6 V up, PMOS lvt up to about 1.1 V,
*           hand estimates:
*           the earlier cell's NMOS pair alone ran out of input range at out = 0.5 V, fast), each
*           pair's two sides summed into two diodes (p2 = i2 + j1 sourced x6 into xd, n2 = j2 + i1
*           sunk x6), so a starved pair gives nothing rather than an offset; the fixed 31-unit source
*           xpf meets xd's demand between pulses (the 63 units sink from it, the mid source's 32 feed
*           it), so the stage gives -q units in a pulse and nothing between; one high-impedance node,
*           xd with 2 pF.
* en = 0    every switch to xd: no current into out.
* Load on the IP's nets: tref one nfet w=8 l=4 gate (0.17 pF, a third of xn0 and xn1), ck2 one
*           clkinv_1 input (about 2.5 fF), div one inv_1 input, r0..r6 one nand2_8 B pin each (8
*           nand2_1 B inputs, about 19 fF), c0..c6 one nand2_1 B pin each (about 2.4 fF), en one and2_4
*           input.
* Figures   bench cdac (benches/char_dac.py), schematic, this cell (commit b072517's netlist), decks
*           under trapezoidal integration, run through benches/sim.py's Sim with the headers and
*           netlists that `signoff sim signoff/kutani.toml cdac --corner C` wrote (runs cdac_t0, _t16,
*           _t31 at each corner; the hold check from that signoff run's cdac_hold_t0, _t16, _t31).
*           tref from a copy of xn0 fed through a kit PMOS mirror, out held at 0.5 / 0.9 / 1.3 V,
*           1.2 GHz ck2, 12-period cycles, the code's lines changed 1.2 ns after div. Gain against
*           -q x LSB (LSB = Icp T_ck2 / 32, 2.60 fC at trim 16); INL, DNL of the 64 codes from the fit
*           of the row-segment and column units' charges; row / col = the charge of a unit in a row
*           segment / as a column unit, LSB; q = 0 in fC; memory the previous code's share.
*           gain / INL / DNL (LSB) / row / col / q = 0 fC / memory, out 0.5 | 0.9 | 1.3 V:
*           typical t0  0.862 .34 .62 .869 .793 +3.4 +.005 | 0.960 .07 .12 .961 .944 -0.4 .000 |
*                       0.992 .08 .15 .996 .974 -2.1 +.003
*           typical t16 0.933 .11 .20 .923 .896 +2.3 -.010 | 0.993 .02 .04 .975 .981 -1.9 -.018 |
*                       1.003 .01 .01 .989 .988 -3.8 -.014
*           typical t31 0.955 .04 .07 .941 .932 +1.4 -.014 | 0.996 .02 .03 .980 .985 -3.4 -.015 |
*                       1.003 .00 .01 .987 .988 -5.6 -.016
*           slow t0     0.867 .16 .29 .888 .851 +2.0 +.020 | 0.977 .07 .13 .986 .967 -1.8 +.008 |
*                       0.987 .07 .12 1.001 .985 -2.8 +.014
*           slow t16    0.928 .09 .17 .930 .908 +0.2 +.002 | 0.999 .00 .00 .985 .985 -3.9 -.015 |
*                       0.994 .03 .06 .992 .984 -5.5 -.002
*           slow t31    0.947 .04 .06 .942 .933 -1.2 -.005 | 1.002 .02 .03 .983 .988 -5.8 -.018 |
*                       0.996 .00 .01 .987 .986 -8.9 -.009
*           fast t0     0.742 .01 .02 .782 .780 +4.9 +.040 | 0.920 .15 .28 .919 .883 +1.2 -.001 |
*                       1.007 .02 .03 .994 .999 -1.6 -.013
*           fast t16    0.875 .05 .08 .882 .892 +4.2 +.007 | 0.973 .04 .06 .959 .950 -0.0 -.014 |
*                       1.009 .04 .07 .992 1.001 -3.0 -.018
*           fast t31    0.915 .05 .09 .915 .927 +3.4 +.000 | 0.979 .03 .06 .972 .965 -1.3 -.007 |
*                       1.003 .02 .04 .992 .997 -4.4 -.011
*           Against DNL and INL within 0.25 LSB and gain within 3 %: 17 of the 27 cases meet; all
*           nine at out 0.5 V miss on gain (0.742 to 0.955; typical and slow trim 0 also on DNL 0.62
*           and 0.29, INL 0.34), and trim 0 at 0.9 V misses at typical (gain 0.960) and fast (0.920,
*           DNL 0.28). The row and column units now agree within 2.5 % at 0.9 and 1.3 V (the earlier
*           cell: 5 % at typical 1.3 V, 11 % at fast 0.5 V); the worst disagreement is 8 % at
*           typical trim 0, 0.5 V, where the fit's largest residual is also largest (0.60 LSB; fast
*           trim 0 0.5 V 0.68): at low out and low trim the charge is not a sum of unit charges.
*           Cause of the low gain at low out (one-cell runs, typical, trim 0, out 0.5 V): the charge
*           lost is a fixed charge a switch a pulse, about 0.2 fC, not a share of the unit current:
*           with one 1x switch pair for a row's 8 units a row unit gave 0.958 LSB and a column unit
*           0.839. The likely cause (reasoning, not isolated by a run): the out switch's channel charge (w 0.42 x l 0.15 at about 0.75 V of
*           overdrive, about 0.4 fC): formed from out at the pulse's start, half of it returned to
*           the drain node and so to xd at its end; near zero at 1.3 V, where the switch barely
*           inverts. Not yet fixed: a switch's channel charge against its unit's pulse charge is
*           the cell's gain error at low out.
*           fit residual at worst 0.60 / 0.22 / 0.68 LSB (typical / slow / fast, all at trim 0
*           0.5 V), 0.19 LSB or less at trims 16 and 31 but fast 0.5 V (0.39, 0.26).
*           en = 0 cycles: 0.11 to 1.03 fC. xd within 1.3 to 21.3 mV of out before each pulse.
*           Supply power 355 to 673 uW (trim 0 to 31; the drives, the chain and the mirrors).
*           Hold check (DC, en = 0, out 0.5 to 1.3 V), worst |xd - out| at trims 0 / 16 / 31 between
*           pulses; with 32 units of test current into or out of xd:
*             typical  6.0 / 5.9 / 6.0 mV; 43 / 51 / 57 mV
*             slow     7.9 / 8.8 / 10.0 mV; 53 / 64 / 74 mV
*             fast     5.1 / 4.8 / 4.8 mV; 38 / 45 / 51 mV
* Cost      636 device instances (39 kit cells of 569 transistors, 66 primitive devices, one MIM
*           capacitor) against the earlier cell's 1243 (165 kit cells of 1029 transistors). One cell
*           alone with the loop bench's options (trap, klu, reltol 1e-2, abstol 1e-10, vntol 1e-5,
*           tran 8p ... 0 16p; bench cdac's deck at trim 16, out 0.9 V, 12 cycles, 150 ns, typical):
*           6.6 ms a time point (70.6 s wall, ngspice's start included, 10701 points), the earlier
*           cell on the same deck in the same hour 13.5 ms (144.3 s). The row drives (nand2_8 and
*           inv_8, 336 of the 569 kit transistors) are most of it; one 1x drive a row segment ran in
*           0.56 of the time on bench cdac's deck but gave unequal units (above).
*           code_table (one cell, every code once, 12-period cycles as in the loop, the code changed
*           2.2 ns after div, trtol 1; docs/design-notes.md): the model's table at each corner's trim and
*           lock voltage. Held three cycles a code (scratch runs, schematic): INL 0.06 / 0.02 LSB at
*           typical / slow and 0.11 at fast under tight integration; gain 0.95 to 0.99; at 8-period
*           cycles the dummy node's recovery adds up to 0.46 LSB of scatter. Not run: mismatch (the
*           units are equal devices in the schematic).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um) (single finger, end contact).

.subckt cdac vdd vss tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out

* ---- timing: Johnson chain on ckb (falling edges of ck2) ----
xck  ck2 vss vss vdd vdd ckb sky130_fd_sc_hd__clkinv_1                     $ ckb: the falling ck2 edges that time div in the mmd; drives 4 CLK pins
xdvn div vss vss vdd vdd divn sky130_fd_sc_hd__inv_1                       $ divn; its delay adds to the mmd's as hold margin at j0
xj0g divn j0 j3 vss vss vdd vdd d0 sky130_fd_sc_hd__o21ba_1                $ d0 = (divn or j0) and not j3: j0 high four periods from div's low sample
xj0 ckb d0 vss vss vdd vdd j0 sky130_fd_sc_hd__dfxtp_1
xj1 ckb j0 vss vss vdd vdd j1 sky130_fd_sc_hd__dfxtp_1
xj2 ckb j1 vss vss vdd vdd j2 sky130_fd_sc_hd__dfxtp_1
xj3 ckb j2 vss vss vdd vdd j3 sky130_fd_sc_hd__dfxtp_1                     $ j3: the pulse, F3 to F7
cw_ckb ckb vss 3f
cw_j3 j3 vss 3f

* ---- the pulse net p = j3 and en, one net into the A pin of every drive's nand2 ----
xpg j3 en vss vss vdd vdd p0 sky130_fd_sc_hd__and2_4                       $ p0 drives the buffer alone
xpb p0 vss vss vdd vdd p sky130_fd_sc_hd__clkbuf_8                          $ p: 8 nand2_8 + 7 nand2_1 A pins, about 170 fF with its wire
cw_p0 p0 vss 2f
cw_p p vss 20f

* ---- mirror chain from the pump's tref ----
xref pgd tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ one xn0 unit, same geometry: Idac/2 exactly; drain near tref's 0.76 V
xpd pgd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ P diode, 16 units at Idac/2: one unit (Icp/128) a P device
xpn ngd pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=16 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 16 P: Idac/2 into the local diode
xnd ngd ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 mult=16 m=16 ad=0.725 as=0.725 pd=5.58 ps=5.58      $ local diode, 16 of the units' own device at 16 units: the ratio is exact by count
cw_pd pgd vss 5f
cw_nd ngd vss 10f

* ---- mid-scale source: 32 P units, steered to out in the pulse; its drive is a row segment's (nand2_8,
* inv_8 after p): the two PMOS switch gates (w=2 l=0.35, about 7 fF each) are some 8 unit switch gates ----
xpo co pgd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 mult=32 m=32 ad=1.16 as=1.16 pd=8.58 ps=8.58           $ 32 units: q = 0 gives no net charge
xmb p vdd vss vss vdd vdd mb sky130_fd_sc_hd__nand2_8                      $ mb = not p: low in the pulse (B = vdd: always selected)
xmi mb vss vss vdd vdd mo sky130_fd_sc_hd__inv_8
xsop out mb co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ to out in the pulse; own well (body = co): lvt for out down to 0.5 V
xsxp xd mo co co sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ to xd outside it
cw_mb mb vss 3.2f
cw_mo mo vss 3.2f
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

* ---- row segments: segment i (i = 0..6) is 8 units on while r_i = (m > i), in the pulse; its drive is the
* column unit's scaled by 8 in every part (nand2_8 = 8 nand2_1 fingers, inv_8 = 8 inv_1, switches and units
* 8 in parallel, the gate wires 8 unit pitches), so its gate edges at the switches are a column unit's ----
xar0 p r0 vss vss vdd vdd obr0 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir0 obr0 vss vss vdd vdd onr0 sky130_fd_sc_hd__inv_8                      $ onr0: 8 out-switch gates
xur0 nr0 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor0 out onr0 nr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr0 xd obr0 nr0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr0 obr0 vss 3.2f
cw_onr0 onr0 vss 3.2f
xar1 p r1 vss vss vdd vdd obr1 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir1 obr1 vss vss vdd vdd onr1 sky130_fd_sc_hd__inv_8                      $ onr1: 8 out-switch gates
xur1 nr1 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor1 out onr1 nr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr1 xd obr1 nr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr1 obr1 vss 3.2f
cw_onr1 onr1 vss 3.2f
xar2 p r2 vss vss vdd vdd obr2 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir2 obr2 vss vss vdd vdd onr2 sky130_fd_sc_hd__inv_8                      $ onr2: 8 out-switch gates
xur2 nr2 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor2 out onr2 nr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr2 xd obr2 nr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr2 obr2 vss 3.2f
cw_onr2 onr2 vss 3.2f
xar3 p r3 vss vss vdd vdd obr3 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir3 obr3 vss vss vdd vdd onr3 sky130_fd_sc_hd__inv_8                      $ onr3: 8 out-switch gates
xur3 nr3 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor3 out onr3 nr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr3 xd obr3 nr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr3 obr3 vss 3.2f
cw_onr3 onr3 vss 3.2f
xar4 p r4 vss vss vdd vdd obr4 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir4 obr4 vss vss vdd vdd onr4 sky130_fd_sc_hd__inv_8                      $ onr4: 8 out-switch gates
xur4 nr4 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor4 out onr4 nr4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr4 xd obr4 nr4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr4 obr4 vss 3.2f
cw_onr4 onr4 vss 3.2f
xar5 p r5 vss vss vdd vdd obr5 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir5 obr5 vss vss vdd vdd onr5 sky130_fd_sc_hd__inv_8                      $ onr5: 8 out-switch gates
xur5 nr5 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor5 out onr5 nr5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr5 xd obr5 nr5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr5 obr5 vss 3.2f
cw_onr5 onr5 vss 3.2f
xar6 p r6 vss vss vdd vdd obr6 sky130_fd_sc_hd__nand2_8                   $ A = p (the top NMOS: p's edge), B = the static select
xir6 obr6 vss vss vdd vdd onr6 sky130_fd_sc_hd__inv_8                      $ onr6: 8 out-switch gates
xur6 nr6 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 mult=8 m=8   $ 8 units
xsor6 out onr6 nr6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 unit switches to out
xsxr6 xd obr6 nr6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=8 m=8   $ 8 to xd
cw_obr6 obr6 vss 3.2f
cw_onr6 onr6 vss 3.2f
* ---- column units: unit j (j = 0..6) on while c_j = (l > j), in the pulse: the same stages at 1x ----
xac0 p c0 vss vss vdd vdd obc0 sky130_fd_sc_hd__nand2_1
xic0 obc0 vss vss vdd vdd onc0 sky130_fd_sc_hd__inv_1
xuc0 nc0 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc0 out onc0 nc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc0 xd obc0 nc0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc0 obc0 vss 0.4f
cw_onc0 onc0 vss 0.4f
xac1 p c1 vss vss vdd vdd obc1 sky130_fd_sc_hd__nand2_1
xic1 obc1 vss vss vdd vdd onc1 sky130_fd_sc_hd__inv_1
xuc1 nc1 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc1 out onc1 nc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc1 xd obc1 nc1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc1 obc1 vss 0.4f
cw_onc1 onc1 vss 0.4f
xac2 p c2 vss vss vdd vdd obc2 sky130_fd_sc_hd__nand2_1
xic2 obc2 vss vss vdd vdd onc2 sky130_fd_sc_hd__inv_1
xuc2 nc2 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc2 out onc2 nc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc2 xd obc2 nc2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc2 obc2 vss 0.4f
cw_onc2 onc2 vss 0.4f
xac3 p c3 vss vss vdd vdd obc3 sky130_fd_sc_hd__nand2_1
xic3 obc3 vss vss vdd vdd onc3 sky130_fd_sc_hd__inv_1
xuc3 nc3 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc3 out onc3 nc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc3 xd obc3 nc3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc3 obc3 vss 0.4f
cw_onc3 onc3 vss 0.4f
xac4 p c4 vss vss vdd vdd obc4 sky130_fd_sc_hd__nand2_1
xic4 obc4 vss vss vdd vdd onc4 sky130_fd_sc_hd__inv_1
xuc4 nc4 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc4 out onc4 nc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc4 xd obc4 nc4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc4 obc4 vss 0.4f
cw_onc4 onc4 vss 0.4f
xac5 p c5 vss vss vdd vdd obc5 sky130_fd_sc_hd__nand2_1
xic5 obc5 vss vss vdd vdd onc5 sky130_fd_sc_hd__inv_1
xuc5 nc5 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc5 out onc5 nc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc5 xd obc5 nc5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc5 obc5 vss 0.4f
cw_onc5 onc5 vss 0.4f
xac6 p c6 vss vss vdd vdd obc6 sky130_fd_sc_hd__nand2_1
xic6 obc6 vss vss vdd vdd onc6 sky130_fd_sc_hd__inv_1
xuc6 nc6 ngd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsoc6 out onc6 nc6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsxc6 xd obc6 nc6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_obc6 obc6 vss 0.4f
cw_onc6 onc6 vss 0.4f
.ends cdac
