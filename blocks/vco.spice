* vco: complementary cross-coupled LC oscillator, 2.19 to 2.65 GHz at typical (Kutani, SKY130, 1.8 V)
*
* en    1 runs; 0 cuts the tail (no core current; the ib diode still carries what the bias sinks).
*       On en the tail reference's filter is bypassed and its cap charged at 6x for 30 ns (timer,
*       typical): the swing is within 5 % of its final value 21.5 ns after en (typical, band 8,
*       0.9 V; development harness of benches/char_vco.py with en from a kit inverter, schematic).
* ib    a diode-connected PMOS to vdd: the bias cell sinks 50 uA here; the tail is 66 x that (3.3 mA)
*       through a 1:2 PMOS mirror and a 1:33 NMOS mirror
* vctl  varactor control: frequency RISES with vctl. Local gain at the lock voltages of the words
*       11.7, 12.0, 12.3 (band nearest at 0.9 V): 59.5, 69.5, 73.8 MHz/V typical; 48.6, 59.8, 72.6
*       slow; 58.6, 60.8, 67.8 fast. Over 0.5..1.3 V and every band: 46.6 to 88.1 MHz/V typical, 30.8 to
*       85.5 slow, 45.5 to 87.6 fast (band 0 at 1.1..1.3 V is the low end at slow); with section 4's
*       tap at 23/30 vdd (below): 45.1 to 91.7 fast, the other figures here from before it. Load on vctl
*       with the VCO oscillating (band 8, charge of a 20 mV step over 20 ns): 1.43 / 1.03 / 0.68 pF at
*       0.5 / 0.9 / 1.3 V typical, 1.25 / 0.87 / 0.58 slow, 1.54 / 1.14 / 0.78 fast. DC current
*       into vctl, oscillating: at most 1.1 nA typical, 1.8 slow, 1.0 fast (runs 17 and 18:
*       bands 15 and 0 at 0.5 and 1.3 V); 1.7 nA fast with tap 4 at 23/30 and the filtered tail
*       reference. All figures: bench vco, schematic, at each corner.
* b3..b0 band code, b3 = MSB; a bit at 1 opens its switch and removes its capacitor: code 15 is
*       the highest band. 21.9 to 32.9 MHz a step at 0.9 V, typical; smallest overlap of adjacent
*       bands over 0.5 to 1.3 V: 20.2 MHz typical, 12.6 slow, 21.9 fast (bench vco, schematic);
*       23.2 MHz fast, 2.278 to 2.713 GHz, with tap 4 at 23/30 (bench vco, fast, schematic).
* outp  tank side to div2's input stage; outn  tank side to buf's input stage (equal loads).
*       Swing at band 8, vctl 0.9 V: 0.51 V peak on each side around 1.17 V typical, 0.29 V around
*       1.09 V slow, 0.71 V around 1.21 V fast; smallest differential peak over all bands and steps
*       0.875 / 0.398 / 1.261 V (typical / slow / fast; band 0).
*
* Tank, single-ended half circuit: L/2 = 1 nH against about 4.4 pF (band 8, 2.41 GHz). Fixed and band
* capacitors are MIM placed differentially (a differential C counts twice per side, at a quarter
* of the area a grounded pair would need).
* Core: NMOS and PMOS cross-coupled pairs on lvt devices, because with standard-vt devices
* Vgs(n) + Vsg(p) at 1.5 mA each leaves no headroom for the tail at 1.8 V (1.88 V measured).
* The PMOS pair sets the tank's common mode at vdd - Vsg(p): 1.09 / 1.17 / 1.21 V at slow / typical /
* fast. The varactors are AC-coupled and no longer depend on it.
* Varactor: eight sections (four a side) of pfet_01v8 accumulation varactors, each AC-coupled to
* the tank through a MIM capacitor and biased from a tap of a resistor ladder on vdd; the wells are
* vctl (see the section below). In the first design one varactor per side had its gate on the tank:
* its C-V step followed the tank's common mode (1.09 / 1.17 / 1.19 V) and the device's own shift,
* which moved the step by 0.35 V between the slow and fast corners, and the gain at the lock voltage
* fell to about 29 MHz/V at slow (85 at 0.6 V), out of the pump trim's reach.
* DC current into vctl: its only DC path in the models is the p+ source/drain to n-well junction,
* reverse biased by vctl; each section's gates share their p+ strips. The n-well to substrate
* junction adds its own leakage and capacitance on vctl; the kit's models have no device for it, so
* it is left out here and comes back with the extracted layout.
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

* ---- tail bias: ib (PMOS diode) -> 1:2 PMOS mirror -> NMOS diode -> 2 MOhm / 8.6 pF -> 33x NMOS tail --------
* The tail copies the diode's gate voltage 33 times over, so every noise of the bias chain (the bias cell's
* beta multiplier, ib's mirrors, the diode) reaches the tail 33x and moves the tank's common mode, which
* the varactors and the cross-coupled pairs turn into phase. The first filter (1 kOhm into the 1.3 pF of
* tail gates, a 120 MHz pole) passed all of it: -85.2 dBc/Hz at 1 MHz (typical, band 8, vctl 0.9 V), the
* bias cell's devices 10 dB above everything else. Now 2 MOhm into 7.3 pF of MIM plus the tail gates:
* a 9 kHz pole, 41 dB down at 1 MHz; the resistor's own noise, sqrt(4kT/R) / (2 pi f C) = 1.7 nV/rtHz at
* 1 MHz, is under the core's devices: -111.6 dBc/Hz at 1 MHz at the same point, set by the tail's own
* flicker; -111.7 at the lock point (band 8, 0.834 V; bench model, typical). Estimates from .noise and
* kick sensitivities (benches/char_vco.py vco_phase_noise), schematic.
* Start-up: RC = 17 us would take some 60 us to bring the tail up. For its first 30 ns after en (the
* timer below) a bypass switch shorts the filter and 10 more units of mirror and diode run beside the
* first two: 6x the current at the same current density, so nb settles where it runs afterwards and the
* cap (6 pC) charges in 15 to 20 ns (ng within 6 mV of its final value at 20 ns, typical). The
* switches in the mirror's and the diode's paths are sized in the same ratio as the currents they
* carry (xps : xpsb, xnsd : xnsb = 1 : 5), so every unit sees the same drop and nb comes back to the
* same level after the boost (a 90 mV transient for some 10 ns as the switches open); ng, held on the
* cap, moves by about 1 mV (start-up harness, typical, band 8, schematic).
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ diode the bias cell sinks 50 uA from; W/L = 20: Vsg 1.28 V, so ib sits at 0.52 V and the bias cell's sink stays saturated (W/L = 4 gave Vsg 1.59 V, ib at 0.23 V)
xpm pm ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ 1:2 copy of the diode: 100 uA into the NMOS diode
xps nb enb pm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ en switch in the mirror's output: wide, so the mirror keeps most of its Vsd (2 um dropped 0.5 V)
xnd nd nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 $ NMOS diode (through xnsd): two units of the tail, same W and L
xnsd nb en nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series switch, on while en: the twin of xnsb at a fifth of its width and current, so both diodes' drains sit alike (about 20 mV below nb)
xno nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: pulls the diode's gate to vss
* start-up boost: while st (the timer's pulse) is high, 10 units of mirror and diode in parallel with the 2
xpmb pmb ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 $ 5x xpm: 500 uA more while st; 3.4 pF more on ib, which the bias cell settles long before vco_en (T_BIAS)
xpsb nb stb pmb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=5 $ 5x xps, gate at 0 like xps's: the same drop at five times the current
xndb ndb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 5x xnd: the diode's density holds with the boost, so nb does not move when the boost leaves
xnsb nb st ndb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 $ 5x xnsd, gate at vdd like xnsd's
* tail-reference filter
xrf1 nb nf1 vss sky130_fd_pr__res_high_po w=0.35 l=512.6 $ 0.5 MOhm (973.6 Ohm a um at w = 0.35, one 717 Ohm head): four in series, 2.0 MOhm, a serpentine under the filter's MIM
xrf2 nf1 nf2 vss sky130_fd_pr__res_high_po w=0.35 l=512.6 $ 0.5 MOhm
xrf3 nf2 nf3 vss sky130_fd_pr__res_high_po w=0.35 l=512.6 $ 0.5 MOhm
xrf4 nf3 ng vss sky130_fd_pr__res_high_po w=0.35 l=512.6 $ 0.5 MOhm: R is large so that the resistor's noise, falling as 1/(R C^2 f^2), stays small with a cap that fits
xcf ng vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7.3 pF (four 30 x 30 um MIM, above the tail devices): with the 1.3 pF of tail gates, 9 kHz with R; its 6 pC is what the boost charges
xbp nb st ng vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ bypass while st: about 100 Ohm, 0.9 ns with the cap; its channel charge at turn-off (about 5 fC) moves ng by under 1 mV
xnog ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: tail gates and the filter's cap to vss (the tail stops; 8.6 pF in some 50 ns, estimated)
xnt tail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=66 $ tail, 66 units = 33 x 100 uA = 3.3 mA; L = 0.5 for output resistance, 264 um for 0.25 V of headroom
cw_ng ng vss 2f $ wire from the filter to the tail gates
cw_nb nb vss 5f $ wire joining the diodes, the boost and the filter's input
cw_tail tail vss 10f $ wide wire joining the tail to both NMOS sources
* timer: st = en and not dl; dl rises through Rt Ct after en and ends st some 30 ns later (typical); a
* standby of any length resets it (xtn). The tank does not see st end (ng is held), so its length only
* has to exceed the cap's charge (about 12 ns at 6x): 30 ns typical leaves the corners' spread of R, C
* and the NOR's threshold (about +-30 %) room on both sides, and ends well inside T_VCO (200 ns).
xtp tr enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges the timer while en
xtr tr dl vss sky130_fd_pr__res_high_po w=0.35 l=209.6 $ Rt 205 kOhm
xtc dl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ Ct about 0.21 pF: Rt Ct = 43 ns, the NOR trips near half of vdd, 0.69 Rt Ct = 30 ns
xtn dl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ en = 0: empties the timer in a few ns
xq1 q1 dl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR(enb, dl), series PMOS doubled
xq2 st enb q1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series PMOS
xq3 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down
xq4 st dl vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ NOR pull-down: dl's slow ramp draws tens of uA for a few ns as it crosses
xq5 stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stb for the boost's PMOS switch
xq6 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stb
cw_st st vss 5f $ st to the bypass and the boost switches
cw_dl dl vss 1f $ timer node

* ---- core: cross-coupled pairs --------------------------------------------------------------
xn1 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 $ 80 um: with the PMOS pair's 180 um, 0.20 V per side at the slow corner's band 0 (40 and 120 um gave 0.03 V with the first varactor)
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
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=24.1 l=24.1 $ 1.18 pF differential (2.36 pF per side): with the varactor sections' mean, places band 15 at 2.65 GHz (typical, 1.3 V)

* ---- varactors: four sections a side, AC-coupled to the tank, each biased from its own ladder tap ----
* Section k, each side: tank - Cc - gate node g - pfet_01v8 gate; its n-well (body) on vctl, its p+
* source/drain at vss; g biased from tap tk through Rb. Vgb = v(tk) - vctl plus the gate's share of
* the swing, so a section's C-V step sits near vctl = v(tk) - 0.16..0.41 V (fast..slow: the device's
* own shift, from small-signal C-V runs of the varactor at the three corners) whatever the tank's
* common mode (1.09 / 1.17 / 1.21 V at slow / typical / fast), which moved the single varactor of the
* first design (gate on the tank) by 0.1 V more. Taps 1/3, 1/2, 2/3, 23/30 of vdd (0.60, 0.90, 1.20,
* 1.38 V at 1.8 V) set the steps 0.3, 0.3 and 0.18 V apart: their sum tunes nearly linearly from 0.5
* to 1.2 V, and a corner's shift of all four moves the curve's ends, not its middle. The lower sections
* are larger (13, 11, 9, 7 gates): each step's C-V has a long depletion tail on its high-vctl side,
* which adds to the sections above it, so equal sections gave a gain rising 1.9x over 0.5..1.3 V.
* The source/drain at vss keep the channel from inverting: the lowest gate, tap 1 less its share of
* the swing, dips to -0.03 V at most (fast corner, band 15), far above vss - |Vt|.
* Gate stress: the gate's peak against the source/drain at vss is its tap plus its share of the
* swing. With tap 4 at 5/6 vdd (1.575 V at the fast corner's 1.89 V) section 4's gate peaked at 2.00
* to 2.05 V (fast corner, band 15, vctl 0.5 to 1.4 V, each held 20 ns), above the 1.98 V of 1.8 V +
* 10 %; section 3's at 1.79 V. Tap 4 at 23/30 vdd (1.449 V there) takes 0.126 V off that peak; the
* step it sets moves 0.12 V down (typical), which leaves range_low (band 0 at 0.5 V, where section 4
* is in accumulation either way) and lifts band 15's top at 1.3 V. In accumulation the oxide over
* the channel sees gate - vctl, at most 1.5 V. (Development harness of benches/char_vco.py, band 15,
* fast corner, schematic.)
* Cc = 1.5 x the section's largest C: the gate sees 0.6..0.8 of the tank's swing, and the series
* pair passes about half of the varactor's change. Rb x (Cc + Cv/2) = 1.5 ns; with the tap's own
* resistance (1.1 to 2.0 kOhm, shared by both sides) the gate returns to its tap with a time
* constant of 3 to 5 ns (estimated from those R and C) after a vctl step or a start; the loop, at
* 500 kHz, sees the settled gain.
* Rb's loss, seen at the tank through Cc, is small against the coil's: the slow corner's swing at
* band 8 is 0.289 V peak, 0.312 V with the first design's varactors (bench vco, schematic).
* The outp and outn sections of one tap draw opposite RF currents, which cancel in the tap.
* Ladder: 8 kOhm (0.22 mA, 0.4 mW at 1.8 V). A 20 kOhm ladder left the gates a 10 to 15 ns time
* constant, and the charge of that slow return flowed through vctl: 150 nA 34 ns after a 0.8 V
* step (slow corner); a 1 pF MIM at each tap made it slower still (the taps drifted 40 mV over
* 100 ns after a start, typical, development harness).
* Thermal noise of the ladder and of Rb moves the gates as vctl noise would: about 9 nV/rtHz a
* section into about 20 MHz/V each, near -135 dBc/Hz at 1 MHz from all of them (an estimate from
* the resistances and gains, not a simulation).
* Junctions: each section's gates share p+ strips (0.29 x 5 um) as in the first design; areas per
* finger.
xrl0 t1 vss vss sky130_fd_pr__res_high_po w=2 l=15.17 $ 10 units, 2.67 kOhm: t1 = 10/30 vdd. w = 2 keeps the contact heads (160 Ohm) small against the units, so the ratios hold
xrl1 t2 t1 vss sky130_fd_pr__res_high_po w=2 l=6.97 $ 5 units, 1.33 kOhm: t2 = 15/30 vdd
xrl2 t3 t2 vss sky130_fd_pr__res_high_po w=2 l=6.97 $ 5 units: t3 = 20/30 vdd
xrl3 t4 t3 vss sky130_fd_pr__res_high_po w=2 l=3.68 $ 3 units (784 Ohm; a unit is 261 Ohm with its share of the heads): t4 = 23/30 vdd, below 5/6 for the gate stress above
xrl4 vdd t4 vss sky130_fd_pr__res_high_po w=2 l=10.25 $ 7 units (1.83 kOhm): the ladder stays 7.8 kOhm
* outp side
xccp1 outp gp1 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0 $ Cc 0.41 pF = 1.5 x section 1's largest C
xrbp1 gp1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=1.79 $ Rb 2.7 kOhm: Rb (Cc + Cv/2) = 1.5 ns
xvp1 vss gp1 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=13 $ section 1 (tap 1/3 vdd): 13 gates, 0.27 pF largest; L = 0.5 keeps its Q high
xccp2 outp gp2 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 $ Cc 0.35 pF
xrbp2 gp2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=2.29 $ Rb 3.2 kOhm
xvp2 vss gp2 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=11 $ section 2 (tap 1/2 vdd): 11 gates
xccp3 outp gp3 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 $ Cc 0.28 pF
xrbp3 gp3 t3 vss sky130_fd_pr__res_high_po w=0.35 l=3.02 $ Rb 4.0 kOhm
xvp3 vss gp3 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=9 $ section 3 (tap 2/3 vdd): 9 gates
xccp4 outp gp4 sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ Cc 0.22 pF
xrbp4 gp4 t4 vss sky130_fd_pr__res_high_po w=0.35 l=4.15 $ Rb 5.1 kOhm
xvp4 vss gp4 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=7 $ section 4 (tap 23/30 vdd): 7 gates
* outn side: mirror of the outp side
xccn1 outn gn1 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0 $ mirror of xccp1
xrbn1 gn1 t1 vss sky130_fd_pr__res_high_po w=0.35 l=1.79 $ mirror of xrbp1
xvn1 vss gn1 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=13 $ mirror of xvp1
xccn2 outn gn2 sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8 $ mirror of xccp2
xrbn2 gn2 t2 vss sky130_fd_pr__res_high_po w=0.35 l=2.29 $ mirror of xrbp2
xvn2 vss gn2 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=11 $ mirror of xvp2
xccn3 outn gn3 sky130_fd_pr__cap_mim_m3_1 w=11.6 l=11.6 $ mirror of xccp3
xrbn3 gn3 t3 vss sky130_fd_pr__res_high_po w=0.35 l=3.02 $ mirror of xrbp3
xvn3 vss gn3 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=9 $ mirror of xvp3
xccn4 outn gn4 sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ mirror of xccp4
xrbn4 gn4 t4 vss sky130_fd_pr__res_high_po w=0.35 l=4.15 $ mirror of xrbp4
xvn4 vss gn4 vss vctl sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=0.765 as=0.765 pd=5.585 ps=5.585 m=7 $ mirror of xvp4
cw_vctl vctl vss 10f $ wire joining the eight sections' wells
cw_gp1 gp1 vss 1f $ gate wire, coupling capacitor to varactor
cw_gp2 gp2 vss 1f $ same
cw_gp3 gp3 vss 1f $ same
cw_gp4 gp4 vss 1f $ same
cw_gn1 gn1 vss 1f $ same
cw_gn2 gn2 vss 1f $ same
cw_gn3 gn3 vss 1f $ same
cw_gn4 gn4 vss 1f $ same
cw_t1 t1 vss 5f $ tap wire from the ladder to both sides' bias resistors
cw_t2 t2 vss 5f $ same
cw_t3 t3 vss 5f $ same
cw_t4 t4 vss 5f $ same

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
