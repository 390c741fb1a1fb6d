* vco: complementary cross-coupled LC oscillator, 2.19 to 2.63 GHz at typical (Kutani, SKY130, 1.8 V)
*
* en    1 runs; 0 cuts the tail (no core current; the ib diode still carries what the bias sinks)
* ib    a diode-connected PMOS to vdd: the bias cell sinks 50 uA here; the tail is 66 x that (3.3 mA)
*       through a 1:2 PMOS mirror and a 1:33 NMOS mirror
* vctl  varactor control: frequency RISES with vctl (40 to 79 MHz/V over 0.5 to 1.3 V at typical;
*       20 to 95 at the slow corner, 27 to 70 at the fast one). Band 9 at typical: 2.4206 GHz at
*       0.9 V, 2.42 GHz at 0.891 V. Load on vctl with the VCO oscillating (band 8, charge of a
*       20 mV step): 0.77 / 0.59 / 0.31 pF at 0.5 / 0.9 / 1.3 V typical, 0.71 / 0.39 / 0.27 slow,
*       0.79 / 0.68 / 0.36 fast. DC current into vctl, oscillating: at most 1.8 nA typical, 0.9 slow,
*       4.9 fast (bench vco, runs 17 and 18: bands 0 and 15 at 0.5 and 1.3 V); see below.
* b3..b0 band code, b3 = MSB; a bit at 1 opens its switch and removes its capacitor: code 15 is
*       the highest band. 21 to 32 MHz a step at typical; smallest overlap of adjacent bands over
*       0.5 to 1.3 V: 21.5 MHz typical, 19.7 slow, 13.9 fast (bench vco, schematic).
* outp  tank side to div2's input stage; outn  tank side to buf's input stage (equal loads).
*       Swing at typical, band 8, vctl 0.9 V: 0.55 V peak on each side around 1.17 V.
*
* Tank, single-ended half circuit: L/2 = 1 nH against about 4.4 pF (band 8, 2.39 GHz). Fixed and band
* capacitors are MIM placed differentially (a differential C counts twice per side, at a quarter
* of the area a grounded pair would need).
* Core: NMOS and PMOS cross-coupled pairs on lvt devices, because with standard-vt devices
* Vgs(n) + Vsg(p) at 1.5 mA each leaves no headroom for the tail at 1.8 V (1.88 V measured).
* The PMOS pair sets the tank's common mode at vdd - Vsg(p), 1.13 to 1.18 V at typical, which
* centres the varactor's accumulation-to-depletion step on vctl 0.9 V.
* Varactor: pfet_01v8 with its gate on the tank, n-well (body) on vctl and its p+ source/drain at
* vss: Vgb = v(tank) - vctl, so raising vctl moves it from accumulation (large C) into depletion
* (small C) and the frequency rises. The source/drain at vss keep the channel from ever inverting
* (the gate never falls below vss - |Vt|), so C falls monotonically all the way to vctl = vdd at
* every corner. Tied to vctl instead (which takes the junction's leakage away), the inversion
* layer returns: with pfet_01v8 the frequency flattens above 1.1 V and falls before vdd at the
* slow corner, and even with pfet_01v8_hvt bands 0 and 15 peak at vctl 1.4 V at the slow corner
* and fall above it (bench vco's band runs on a copy with the source/drain on vctl), which would
* latch a loop whose vctl overshoots there. The varactor's flavour moves its C-V step, not the
* corners' spread: pfet_01v8_hvt sits about 0.1 V higher, pfet_01v8_lvt 0.4 V lower (out of the
* range; band 8 on copies, source/drain at vss).
* DC current into vctl: its only DC path in the models is the p+ source/drain to n-well junction,
* reverse biased by vctl. 18 gates per side share 19 p+ strips, which halves the junction area and
* cuts its non-gate edge to a tenth of separate strips; static, both sides: 0.05 nA at typical (the
* simulator's gmin), 0.4 nA at the slow corner's 125 C (3.0 nA with separate strips). Oscillating,
* the bench reads no more than that beyond its floor (the tank's, the tail's and the loads' slow
* settling, 2 to 5 nA in an 8 ns window). The n-well to substrate junction adds its own leakage
* and capacitance on vctl; the kit's models have no device for it, so it is left out here and
* comes back with the extracted layout.
* Simulation note: run this cell with ngspice's device bypass off (the default, option bypass=0).
* With bypass=1 BSIM4 keeps a device's old charges when its voltages move less than the
* tolerances, charge is no longer conserved, and the varactors "pump" 26 to 44 uA from vctl into
* the tank (band 9, typical, vctl 0.5 to 1.3 V from an ideal source), which drags a loop filter's
* vctl to the bottom of its range; with bypass off, bench vco's holds read under 5 nA.
* Bank switches: off nodes biased at about 0.9 V (hb = b - Vt through a weak follower), which keeps
* their junctions reverse biased and their drain-gate stress under 1.8 V with a 0.85 V tank swing.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um), per finger (m = fingers),
* except the varactors (shared strips, above).
* Wire loads cw_* are estimates for a compact floor plan, removed once the block is drawn.

.subckt vco vdd vss en ib vctl b0 b1 b2 b3 outp outn

* ---- enable inverter ---------------------------------------------------------------------
xie1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic inverter, minimum length
xie2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic inverter, half the pfet

* ---- tail bias: ib (PMOS diode) -> 1:2 PMOS mirror -> NMOS diode -> R -> 33x NMOS tail --------
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode the bias cell sinks 50 uA from; W/L = 20: Vsg 1.28 V, so ib sits at 0.52 V and the bias cell's sink stays saturated (W/L = 4 gave Vsg 1.59 V, ib at 0.23 V)
xpm pm ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ 1:2 copy of the diode: 100 uA into the NMOS diode, which charges the tail gates in about 10 ns at start-up
xps nb enb pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ en switch in the mirror's output: wide, so the mirror keeps most of its Vsd (2 um dropped 0.5 V)
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ NMOS diode: two units of the tail, same W and L
xno nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: pulls the tail gate to vss
xrf nb ng vss sky130_fd_pr__res_high_po w=1 l=2 $ about 1.0 kOhm: 120 MHz with the 1.3 pF of tail gates, 40x down at 2 f0; with the diode's 1 kOhm a 2.6 ns pole. 4.6 kOhm (w=0.35 l=4) gave 7 ns: tail current and swing crept for 40 ns after each start or step, and start-up took 21 ns (12 now)
xnt tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=66 $ tail, 66 units = 33 x 100 uA = 3.3 mA; L = 0.5 for output resistance, 264 um for 0.25 V of headroom
cw_ng ng vss 2f $ wire from the filter to the tail gates
cw_tail tail vss 10f $ wide wire joining the tail to both NMOS sources

* ---- core: cross-coupled pairs --------------------------------------------------------------
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ 80 um: with the PMOS pair's 180 um, 0.21 V per side at the slow corner's band 0 (40 and 120 um gave 0.03 V)
xn2 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ mirror of xn1
xp1 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45 $ 180 um, lvt minimum L: Vsg about 0.63 V at 1.5 mA sets the tank common mode
xp2 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=45 $ mirror of xp1

* ---- coil: pi model, 2 nH differential, Q = 10 at 2.4 GHz (typical, 27 C) -------------------
* Series R follows the top metal (rm5 of the kit's corner, tc1 of res_generic_m5): Q about 6.4 at
* the slow corner (rm5 high, 125 C) and 15.7 at the fast one (rm5 low, -40 C).
lcoil c1 c2 2n $ 2 nH differential: with 4.3 pF per side the band centre near 2.4 GHz
rcoilp outp c1 r={1.45*rm5/0.0285} tc1=3.5e-3 $ half the 2.9 Ohm series loss (wL/R = 10.4 at 2.4 GHz)
rcoiln c2 outn r={1.45*rm5/0.0285} tc1=3.5e-3 $ other half, symmetric
ccoilp outp sp 50f $ coil-to-substrate oxide capacitance, outp side
rsubp sp vss 300 $ substrate loss under the coil, outp side (brings Q from 10.4 to 10.0)
ccoiln outn sn 50f $ coil-to-substrate oxide capacitance, outn side
rsubn sn vss 300 $ substrate loss under the coil, outn side

* ---- fixed capacitance ----------------------------------------------------------------------
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.23 pF differential (2.46 pF per side): places band 15 at 2.63 GHz (typical, 1.3 V)

* ---- varactors: gate on the tank, n-well on vctl, p+ source/drain at vss ---------------------
xvp vss outp vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=18 $ 45 um2: about 0.16 pF change per side over vctl 0.5..1.3 V, about 2 band steps; L = 0.5 keeps its Q high. 18 gates on 19 shared p+ strips (0.29 x 5 um), areas per finger: half the junction of separate strips, a tenth of its non-gate edge
xvn vss outn vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=18 $ mirror of xvp
cw_vctl vctl vss 5f $ wire joining the varactor wells

* ---- 4-bit binary MIM bank: outp - C - switch - C - outn, bit k has 2^k units ---------------
* Unit: two 7.4 x 7.4 um MIM (about 115 fF each) and a 16 um nfet switch (about 53 Ohm on, Q near 22
* at 2.4 GHz); when off, the switch's junction leaves about 20 fF in series. bbk = not bk drives the
* switch; hbk (0 when on, about 0.9 V when off) biases its two nodes through 40 um of high-po.
* bit 0 (LSB)
xbi0a bb0 b0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter, minimum length
xbi0b bb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xbh0a vdd b0 hb0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower: hb0 = b0 - Vt (about 0.9 V) when the bit is 1
xbh0b hb0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hb0 = 0 when the bit is 0 (switch on)
xbh0c hb0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ about 2 uA bleed: holds hb0 below vdd - Vt
xbc0p outp x0 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=1 $ unit capacitor, outp side: about 21 MHz a step at band 0
xbc0n outn y0 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=1 $ unit capacitor, outn side
xbs0 x0 bb0 y0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 16 um switch per unit
xbr0x x0 hb0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ about 37 kOhm DC bias, far above the unit's 580 Ohm reactance
xbr0y y0 hb0 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ same, other node
* bit 1
xbi1a bb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xbi1b bb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xbh1a vdd b1 hb1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower for the off bias
xbh1b hb1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on: bias at vss
xbh1c hb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed
xbc1p outp x1 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=2 $ 2 units
xbc1n outn y1 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=2 $ 2 units
xbs1 x1 bb1 y1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 2 units of switch, 32 um
xbr1x x1 hb1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias
xbr1y y1 hb1 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias
* bit 2
xbi2a bb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xbi2b bb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xbh2a vdd b2 hb2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower for the off bias
xbh2b hb2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on: bias at vss
xbh2c hb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed
xbc2p outp x2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=4 $ 4 units
xbc2n outn y2 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=4 $ 4 units
xbs2 x2 bb2 y2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 4 units of switch, 64 um
xbr2x x2 hb2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias
xbr2y y2 hb2 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias
* bit 3 (MSB)
xbi3a bb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit inverter
xbi3b bb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bit inverter
xbh3a vdd b3 hb3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower for the off bias
xbh3b hb3 bb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on: bias at vss
xbh3c hb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ bleed
xbc3p outp x3 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=8 $ 8 units
xbc3n outn y3 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4 m=8 $ 8 units
xbs3 x3 bb3 y3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 $ 8 units of switch, 128 um
xbr3x x3 hb3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias
xbr3y y3 hb3 vss sky130_fd_pr__res_high_po w=0.35 l=40 $ DC bias

* ---- tank wiring ----------------------------------------------------------------------------
cw_outp outp vss 10f $ about 100 um of wide metal from the core to the coil and the bank, outp
cw_outn outn vss 10f $ same, outn

.ends vco
