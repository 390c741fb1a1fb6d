* Kutani charge pump: replica-servoed current-steering pump with low-swing level-shifted switch drives
* (after "A 27-mW CMOS Fractional-N Synthesizer Using Digital Compensation for 2.5-Mb/s GFSK
* Modulation", Section IV-B2).
*
* Currents  Icp = 3.125 uA x (16 + code), code = trim4..trim0, from ib (25 uA = 8 units, sunk by the
*           bias cell from the diode xp0). A 1/4-scale PMOS DAC of 0.78 uA units (xdf, xd0..xd4) feeds
*           the NMOS diode xn0 with Idac = Icp/4; xn1 copies Idac into xp1, one unit of the up source
*           xpup (4 units). The trim moves only this reference, so the matched core is the same at
*           every code.
* Steering  xpup and the down sink xndn are always on. Each switch pair steers its current either to
*           out or to the dummy node x, which the x buffer (folded-cascode OTA, sink xmxn, source xmxp)
*           holds at out's voltage; x also takes the steps of the switching.
* Inputs    each of up, upb, dn, dnb enters through one full-swing inverter at its pin (xiu*, xid*):
*           upb's gives upo for the out switch's driver and up's gives upx for the x switch's; dn's
*           gives dnbo for the out switch's and dnb's gives dnx for the x switch's. The drivers'
*           thresholds sit off mid-rail (near vpl + Vt, about 1.15 V, for xduo2); driven straight from
*           the drawn input lines they turned short up pulses into less charge (docs/design-notes.md).
* Drives    the switch gates swing between rails set by level shifters: PMOS pair between
*           vph = vdd - Vsg(xpd1) and vpl = vph - Vsg(xpd2), NMOS pair between vnl = Vgs(xnd1) and
*           vnh = vnl + Vgs(xnd2), about 0.6 V each. xpd1/xnd1 are switch-type devices at a third of
*           the switch density, so an on switch puts its source (sp, sn) about one swing less a little
*           from the rail: the headroom of xpup and xndn. The drivers are inverters between the rails,
*           skewed so that the switch that turns on leads the one that turns off. A pair's out and x
*           drivers are alike, en's series device included (xdux3, xddx3 always on), so a pulse lasts
*           from one fast edge to the other: the gates crossed 1.003 to 1.010 ns apart for a 1 ns input
*           (bench cp's deck with probes on the switches, typical, trim 0, schematic, before the input
*           inverters and the 2x drivers). The late devices (xduo1/xduo3, xdux1/xdux3, xddo2/xddo3,
*           xddx2/xddx3) and the early lvt pull-ups of the NMOS pair (xddo1, xddx1) are twice their first
*           widths, for the drawn gate lines (12 to 20 fF each, as much as an NMOS switch's gate).
*           vpl (7.2 pF) and x (6 pF) are decoupled so that a pulse's own charge moves them by millivolts:
*           pulse charges matched within 1.02 / 1.90 / 0.78 % at typical / slow / fast (worst of trim 0, 16,
*           31 and out 0.5 to 1.3 V; bench cp of signoff/kutani_cp.toml on the schematic less its estimates,
*           before the input inverters).
* Replica   xprp/xpsr and xnrp/xnsr copy the up and down paths in their on state into vrep (the off
*           copies xpsrd/xnsrd leak into x, as in the core). The servo OTA drives the gates of xnrp and
*           xndn until vrep equals out, so the down current equals the up current at out's voltage
*           over 0.5 to 1.3 V. Miller capacitor xccs splits the vrep and ngate poles.
* Offset    xbl sinks Idac/2 = Icp/8 from out (DR-11) once a latch (bq) has seen the PFD's first up
*           pulse after en = 1 and pre = 0: the offset is released with the PFD, never before the up path
*           (R-1). While the PFD is held clear no current leaves out.
* en        tri-states out and nothing else (R-2): the references, the DAC, both gate lines, the drive
*           rails, the replica servo and the x buffer stay biased whenever ib flows (the bias cell on),
*           with both pairs steering into x. en = 0 pulls the out switches' gates past the rails (guo to
*           vdd, gdo to vss): with sp and sn a diode drop from the rails, they see Vgs about -0.5 V. So the
*           pump is ready within the out switches' gate swing of en, at every corner, and wakes without the
*           15 to 20 pF gate line slewing from a rail. The cost is standby current: the pump's operating
*           current less the bleed. The PFD is held clear (up = dn = 0) whenever en = 0; the sequencer
*           releases it after en. Bench cpen (the drawn pump, merged extraction; trim 16, out at 0.9 V),
*           typical / slow / fast: Iup and Idn within 2 % 3.47 / 4.73 / 2.89 ns after en (5.29 / 7.37 /
*           3.46 ns after a preset release); out leaks 0.0019 / 0.24 / 0.0017 nA in standby; standby
*           pump power 0.86 / 0.65 / 1.13 mW; the filter's R1 voltage (out - n1, reference-cycle means)
*           moves 11.2 / 19.1 / 17.6 mV at the enable and 11.6 / 18.6 / 18.0 mV at a preset release,
*           against 168 mV before (R-1) (signoff sim of bench cpen at each corner on this tree). On the
*           schematic the pump was ready within 2.2 ns at slow; the drawn enable and inverter lines add
*           the rest (docs/design-notes.md: the drawn pump's enable).
* pre = 1   ties out to vpre through a transmission gate and clears the bleed latch.
* Drawn     layout/cp.tcl draws this netlist (signoff/kutani_cp.toml): netgen compares the layout with it less
*           its cw_* wire estimates (build/layout/cp_lvs.spice, made by `make layout`), since the
*           extraction carries the drawn wires. Each switch pair is drawn as a mirror-symmetric unit
*           about its core, the MIM capacitors over the rows: 52,582 um2; extracted pair lines (make
*           pair-loads) upo/upx 11.2/11.0, dnbo/dnx 10.1/9.8, guo/gux 10.8/10.7, gdo/gdx 9.1/9.1 fF; out
*           111 fF, sp 90, sn 39, input lines 3 to 7 fF (signoff's extraction of commit 1e237cb). Every
*           bench of the loop's configuration simulates the drawn pump (its merged extraction, `make
*           extracted`), not this schematic's cw_* estimates.
* tref      the trim DAC's NMOS gate line (diode xn0 at Idac = Icp/4), brought out as a port so that the
*           MASH-error cancellation DAC (cdac, its own cell beside the pump) mirrors the trimmed current.
* Typical, code 16 (Icp = 100 uA): 0.81 mW (bench cp, typical, schematic); in standby the same less the
* bleed.
* The reference's settling after ib appears (bias cell enabled) takes about 1 us: the sequencer enables
* the bias cell well before en.

.subckt cp vdd vss up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref

* ---- control inverters ----
xie1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                           $ enb drives xduo3's 8 um gate, the tri-state pull-downs and about 70 fF of drawn line: at w 1 (n 0.5) the drawn pump's ready time at slow was 6.5 ns, 3.8 ns with the enable lines' wiring deleted (docs/design-notes.md)
xie2 enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                           $ enb, 4x as xie1
xipr1 preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                        $ preb
xipr2 preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ preb
xibo1 bon1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ bon = NOR(enb, pre) = en and not pre: series PMOS doubled
xibo2 bon pre bon1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ series PMOS
xibo3 bon enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ NOR pull-down
xibo4 bon pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ NOR pull-down
xit0a tb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ tb0 for the DAC switch, static
xit0b tb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ tb0
xit1a tb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ tb1 for the DAC switch, static
xit1b tb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ tb1
xit2a tb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ tb2 for the DAC switch, static
xit2b tb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ tb2
xit3a tb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ tb3 for the DAC switch, static
xit3b tb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ tb3
xit4a tb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                       $ tb4 for the DAC switch, static
xit4b tb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                   $ tb4

* ---- reference: diode at ib (its gate line feeds every mirror, on while ib flows), 1/4-scale trim DAC ----
xp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=32 m=32 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ 32 units of 2/2 carry ib = 25 uA: 0.78 uA a unit
xdf tref ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ fixed 16 units: 12.5 uA = Icp/4 at code 0
xd0 db0 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ trim0: 1 unit, 0.78125 uA
xds0 tref tb0 db0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ series switch, on when the bit is 1; drops < 10 mV
xd1 db1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ trim1: 2 units, 1.5625 uA
xds1 tref tb1 db1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ series switch, on when the bit is 1; drops < 10 mV
xd2 db2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ trim2: 4 units, 3.125 uA
xds2 tref tb2 db2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ series switch, on when the bit is 1; drops < 10 mV
xd3 db3 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=8 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ trim3: 8 units, 6.25 uA
xds3 tref tb3 db3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ series switch, on when the bit is 1; drops < 10 mV
xd4 db4 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ trim4: 16 units, 12.5 uA
xds4 tref tb4 db4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ series switch, on when the bit is 1; drops < 10 mV
xn0 tref tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58               $ DAC sink diode, 2 units: Idac = Icp/4 (12.5..36.7 uA)
xn1 pgate tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58              $ 1:1 copy of Idac into xp1
xp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=74 l=3 nf=4 ad=10.73 as=16.095 pd=75.16 ps=112.74              $ a unit of xpup less 1.3 %: its Vsd is larger, so xpup carries 4 x Idac
cw_pgate pgate vss 30f
cw_tref tref vss 10f
* fixed OTA biases: 4 units into the NMOS diode nbo (3.1 uA); cascode gate vcas = vdd - Vsg(xpcas)
xpnb nbo ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                $ 4 units, 3.1 uA
xnbo nbo nbo vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ OTA tail reference diode
xncas vcas nbo vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ 1.6 uA into xpcas
xpcas vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                          $ vcas ~ vdd - 1.0 V: fold nodes sit ~0.5 V below vdd

* ---- low-swing rails (level shifters) ----
* The swing is a diode drop (xpd2, xnd2): the gate charge that the drivers move from the high rail to
* the low rail only lowers that diode's current, so the swing moves by millivolts.
xprn vnh ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=16 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58              $ NMOS-drive rail stack, fixed 12.5 uA
xnd2 vnh vnh vnl vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58                   $ swing diode, ~0.6 V: vnh - vnl
xnd1 vnl vnl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ switch-type diode at 1/3 of the switch density: vnl
xnsk vpl vnl vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58                        $ PMOS-drive rail stack sink, 18.75 uA
xpd1 vph vph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58                     $ switch-type diode at 1/3 of the switch density: vph
xpd2 vpl vpl vph vph sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58                      $ swing diode, ~0.6 V: vph - vpl (own well, body = vph)
xcph vph vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                          $ ~1.8 pF: ripple of a switching edge ~20 mV
xcpl vpl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4                               $ ~7.2 pF: vpl is the on gate of the up pair and sp follows it; each falling gate's charge (~45 fC) lifts it 6 mV, not 25, and sp takes that charge from the up pulse
xcnh vnh vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4                               $ ~7.2 pF, as vpl: vnh is the on gate of the down pair and sn follows it; at 1.8 pF the drawn pump's vnh dipped 31 mV a down pulse and was still 3.2 mV low 33 ns later (R-6)
xcnl vnl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4                               $ ~7.2 pF, as vpl: vnl takes each rising down gate's charge back

* ---- input inverters at the pins ----
* The drivers' thresholds sit off mid-rail (xduo2 turns on near vpl + Vt, about 1.15 V), so on the drawn
* input lines (22 to 47 fF each) a slow input edge moved each switch edge by its own amount and short
* pulses lost charge. Each input drives one inverter at its pin, which switches at mid-rail and drives a
* driver pair with a sharp full-swing edge: upb's inverter gives upo (high for up), up's gives upx, dn's
* gives dnbo (low for dn), dnb's gives dnx. One inverter a path, so the pairs cross as the PFD's outputs do.
xiuop upo upb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                           $ upo = NOT upb: drives xduo1/xduo2 (12 um of gate and about 20 fF of drawn wire); 2x for equal edges
xiuon upo upb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                             $ upo; at w=2 (p 4) a 0.2 ns up pulse on the drawn pump was 18.6 fC short, at 4 (p 8) as drawn 7.2 (typical; docs/design-notes.md)
xiuxp upx up vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                            $ upx = NOT up: drives xdux1/xdux2, as upo
xiuxn upx up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                              $ upx
xidop dnbo dn vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                           $ dnbo = NOT dn: drives xddo1/xddo2, as upo
xidon dnbo dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                             $ dnbo
xidxp dnx dnb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                           $ dnx = NOT dnb: drives xddx1/xddx2, as upo
xidxn dnx dnb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                             $ dnx
cw_upo upo vss 20f
cw_upx upx vss 20f
cw_dnbo dnbo vss 20f
cw_dnx dnx vss 20f

* ---- low-swing switch drivers: inverters between the rails ----
* PMOS pair: lvt pull-downs (on early, strong), std-Vt pull-ups (on late, weak), so the switch that
* turns on leads the one that turns off and sp never floats. NMOS pair: lvt pull-ups, std pull-downs.
xduo1 guh upo vph vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                             $ up = 0 -> guo = vph: switch off; std Vt: turns off the switch late; w=4 (2 before): on the drawn gate line (15 fF) the switch's slow turn-off shared short pulses with x
xduo3 guo enb guh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                           $ tri-state: opens the pull-up while en = 0; the stack drives as one 2.7 um device, so gux's pull-up has the same stack (xdux3)
xduo2 guo upo vpl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ up = 1 -> guo = vpl: up current into out; lvt, w=8: leads xdux1 even at ss, 125 C, where its drive is only vdd - vpl (w=4 let both switches open: sp rose 55 mV, the up charge bowed; with xdux1/xdux3 at 4 + 8 um sp rises at most 20 mV at slow, extracted, fast not rerun)
xguf guo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ en = 0: guo to vdd, Vsg(xpso) ~ -0.5 V: out tri-stated (the PFD is held clear, up = 0)
xgufd gux vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ always off: xguf's copy on gux, so the pair's lines carry the same junction and are drawn as mirror images
xdux1 guxh upx vph vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ upx = 1 (up = 0) -> gux = vph: x switch off; std Vt: late, as xduo1
xdux3 gux vss guxh vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                          $ always on: the copy of xduo3, so gux rises as slowly as guo (alone, xdux1 ended the x current 80 ps early: up pulse 1.08 ns)
xdux2 gux upx vpl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58                   $ upx = 1 (up = 0) -> gux = vpl: up current into x; lvt, as xduo2: gux falls ahead of guo's rise at every corner
xddo1 gdo dnbo vnh vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ dn = 1 (dnbo = 0) -> gdo = vnh: down current from out; lvt: early; w=8 (4 before) for the drawn gate line (18 fF, as much as the switch's gate)
xddo2 gdl dnbo vnl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ std Vt, narrow: turns off the switch late; 2x with xddo1
xddo3 gdo en gdl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                              $ tri-state: opens the pull-down while en = 0; the stack drives as one 1.3 um device, so gdx's pull-down has the same stack (xddx3)
xgdf gdo enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                      $ en = 0: gdo to vss, Vgs(xnso) ~ -0.5 V: out tri-stated (dn = 0)
xgdxd gdx vss vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                    $ always off: xgdf's copy on gdx, so the pair's lines carry the same junction and are drawn as mirror images
xddx1 gdx dnx vnh vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58                       $ dnx = 0 (dn = 0) -> gdx = vnh: down current from x; lvt: early, as xddo1
xddx2 gdxl dnx vnl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ std Vt, narrow: gdx falls late, as xddo2
xddx3 gdx vdd gdxl vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58                            $ always on: the copy of xddo3, so gdx falls as slowly as gdo (alone, xddx2 gave a 1.05 ns down pulse)
cw_guo guo vss 3f
cw_gux gux vss 3f
cw_gdo gdo vss 3f
cw_gdx gdx vss 3f
* a gate load on upb equal to the bleed latch's on up (xlq2, xlq5), so up and upb stay balanced
xudp udm upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                           $ dummy, as xlq5
xudn udm upb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                       $ dummy, as xlq2

* ---- steering core ----
xpup sp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=3 nf=4 mult=4 m=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24   $ up source, 4 units, 900 um2: sigma(Vt) 0.2 mV; saturated from Vsd 0.25 V
xpso out guo sp sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16                $ switch to out, own well (body = sp); saturated it cascodes xpup
xpsx x gux sp sp sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16                  $ switch to x
xndn sn ngate vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74                    $ down sink, W/L = 10, 360 um2: sigma(Vt) 0.18 mV
xnso out gdo sn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16                   $ switch from out
xnsx x gdx sn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16                     $ switch from x
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_out out vss 20f

* ---- replica of the on paths, servoed to out ----
xprp spr pgate vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=3 nf=4 mult=4 m=4 ad=10.875 as=16.3125 pd=76.16 ps=114.24  $ copy of xpup
xpsr vrep vpl spr spr sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16             $ copy of the on switch (gate at vpl)
xpsrd x vph spr spr sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16               $ copy of the off switch: its leakage goes to x, as in the core
xnrp snr ngate vss vss sky130_fd_pr__nfet_01v8 w=60 l=6 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74                   $ copy of xndn
xnsr vrep vnh snr vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16                 $ copy of the on switch (gate at vnh)
xnsrd x vnl snr vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16                   $ copy of the off switch: its leakage comes from x
cw_vrep vrep vss 10f
* servo OTA: ngate rises when vrep rises above out: folded cascode, NMOS lvt pair (works from 0.5 V), output free to sit low
xst st nbo vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58                           $ tail 2.3 uA
xs1 sf1 vrep st vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                         $ + input (vrep); 10 um2: offset sigma ~1.7 mV
xs2 sf2 out st vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ - input (out)
xs3 sf1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ fold source 3.1 uA
xs4 sf2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ fold source 3.1 uA
xs5 sm vcas sf1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ PMOS cascode, lvt: room below vcas
xs6 ngate vcas sf2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                       $ output cascode: the input drains stay ~0.5 V below vdd
xs7 sm sm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ output mirror, 2 um long for its match
xs8 ngate sm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                             $ output mirror
xccs vrep ngate sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                       $ ~1 pF Miller: splits the vrep and ngate poles
cw_ngate ngate vss 10f

* ---- x buffer: holds x at out's voltage; sources 1.2 Icp, sinks up to 2.2 Icp ----
* x OTA: gx rises when x rises above out: folded cascode, NMOS lvt pair (works from 0.5 V), output free to sit low
xbt bt nbo vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58                           $ tail 2.3 uA
xb1 bf1 x bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                            $ + input (x); 10 um2: offset sigma ~1.7 mV
xb2 bf2 out bt vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58                          $ - input (out)
xb3 bf1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ fold source 3.1 uA
xb4 bf2 ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58                 $ fold source 3.1 uA
xb5 bm vcas bf1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ PMOS cascode, lvt: room below vcas
xb6 gx vcas bf2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                          $ output cascode: the input drains stay ~0.5 V below vdd
xb7 bm bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ output mirror, 2 um long for its match
xb8 gx bm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                                $ output mirror
xmxn x gx vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16                        $ sink, up to 330 uA
xmxp x pgate vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=2 nf=10 ad=36.25 as=43.5 pd=252.9 ps=303.48                 $ source ~1.2 Icp, > Idn by margin (W/L 1.25 of xpup, L 2 for area)
xccx x gx sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                             $ ~0.5 pF Miller: splits the x and gx poles
xcx x vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=3 m=3                                  $ ~6 pF: takes the steering steps; a 1 ns pulse at code 0 moves x 8 mV, not 20, so x stays at out's voltage for the triode switches at out = 1.3 V
cw_x x vss 10f

* ---- offset (bleed) current, sinking Icp/8 from out once the PFD runs (R-1) ----
* The bleed is released with the PFD: a latch (bq) sets on the first up pulse after en = 1 and pre = 0 and
* clears while en = 0 or pre = 1. Before the PFD's release no current leaves out, so the filter does not
* step by Ibleed x R1 (168 mV) while the PFD is still held clear; off while pre = 1 so that it does not pull
* the preset through the ladder's resistance. up pulses at least the PFD's reset width (180 to 250 ps)
* every reference cycle, so the latch sets in the first cycle.
xlq1 bqb bon nl1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                     $ bqb = NOT(bon AND (up OR bq)): series NMOS
xlq2 nl1 up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                      $ set by up: minimum size, 2 fF on up
xlq3 nl1 bq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                      $ holds the set state
xlq4 bqb bon vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                         $ clears while bon = 0
xlq5 pl1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ series pull-up, minimum size: 2 fF on up
xlq6 bqb bq pl1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ series pull-up
xlq7 bq bqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58                          $ bq = NOT bqb
xlq8 bq bqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58                      $ bq
xbl bld tref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58                           $ one xn0 unit: Idac/2 = Icp/8
xbls out bq bld vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58                            $ off until the latch sets (bld then at vdd); ~30 mV drop at 18 uA
xbldu bld bq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42                   $ bleed off: bld to vdd, so xbls sees Vgs < -0.5 V

* ---- preset switch ----
xpren vpre pre out vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                         $ long: ~10 pA off at 125 C with vpre at 0; ~0.6 kohm with the PMOS half
xprep vpre preb out vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58                 $ lvt: conducts at 1.1 V; off by 0.4 V and more while vpre < 1.3 V

.ends cp
