* Kutani bias cell: beta-multiplier (constant-gm) reference with start-up, the VCO tail reference,
* the charge-pump reference k x vdd / R and the vctl presets.
*
*  ib_vco  sinks 50 uA from the VCO's diode-connected PMOS: 5 x the 10 uA of the beta multiplier.
*  ib_cp   sinks k x vdd / R, k = 3/18 (vdd/6 = 0.30 V at 1.8 V) forced by a PMOS-input OTA across
*          R = 12 kohm of res_high_po w = 1, the resistor kind and width of the filter's R1, so that
*          Icp x R1 does not move with the resistor corner (DR-9). The regulating NMOS xmrg is the
*          output itself: no mirror between R and the pump.
*  vpre    vctl presets as ratios of vdd, from one 18-segment res_high_po ladder (27 kohm) through a
*          transmission-gate mux: psel = 0 -> 7/18 vdd, 1 -> 9/18, 2 -> 11/18, 3 -> 9/18. Thevenin
*          resistance at the taps about 6.5 kohm: 120 pF through the pump's pre switch settles to
*          1 mV in about 6 us (typical) after a 0.4 V step.
*  en = 0  cuts every current (core, OTA, ladder top, outputs); the ladder then sits at vss, so vpre
*          is near 0 V and never floats high. The start-up restarts the core when en returns.
*  start   the cell has one DC state with en = 1 at every crossing of process (tt ss ff sf fs), supply
*          (1.71 / 1.8 / 1.89 V), temperature (-40 / 27 / 125 C) and passives (typical, high, low): the
*          start-up kicks the core with a limited current and lets go once ms3 outweighs its weak pull-up.
*          ib_vco within 1 % of its final value 0.06 to 0.13 us after en rises (0.07 to 0.23 us after a
*          1 ns supply step), ib_cp 0.11 to 0.27 us; the start-up draws 0.21 to 0.45 uA while running
*          (schematic, nominal models; loads: the VCO's and the pump's diodes, 4 pF on vpre).
* Typical: 0.17 mW from this cell's supply (core 2 x 10 uA, OTA 5 uA, ladder 67 uA, start-up 0.3 uA);
* the 75 uA of ib_cp and ib_vco are drawn from the pump's and the VCO's supplies.

.subckt bias vdd vss en ib_cp ib_vco psel0 psel1 vpre

* ---- enable inverter ----
xien1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ logic inverter, minimum length
xien2 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ logic inverter

* ---- beta multiplier, I0 = 10 uA: I0 = 2/(k'n (W/L)1 Rs^2) (1 - 1/sqrt(4))^2 ----
xmb1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6             $ unit NMOS diode, W/L = 4; L = 2 for output resistance and mirror match
xmb2 pb nb rs vss sky130_fd_pr__nfet_01v8 w=8 l=2 mult=4 m=4 ad=2.32 as=2.32 pd=16.6 ps=16.6   $ K = 4 units: sets dVgs = I0*Rs
xrs rs vss vss sky130_fd_pr__res_high_po w=1 l=19.5                                             $ Rs sets I0 (tuned for 10 uA at typical)
xmb3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41 ps=41                  $ PMOS diode of the 1:1 top mirror; W/L = 10 keeps Vsg ~1.1 V (|Vt| ~0.95 V)
xmb4 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41 ps=41                  $ top mirror output feeding the NMOS diode
cw_nb nb vss 5f
cw_pb pb vss 5f

* ---- start-up: a ratioed detector (st) and a current kick out of pb, nothing that forces the core ----
* st is pulled up by a weak, current-limited PMOS branch (0.21 to 0.45 uA) and down by ms3, whose gate is nb:
* st is high while nb is near 0 and low once the core runs. While st is high the kick ms1 draws Ik out of pb;
* the top mirror copies it into the NMOS diode, so I(mb1) = I(mb2) + Ik. The core's curves cross once: below
* the running current I(mb2) > I(mb1) (4 units at no degeneration), above it I(mb1) > I(mb2). Any state with
* the kick drawing current therefore lies at or above the running current, where nb is at least its running
* value and ms3 sinks over 11 times the pull-up (st under 6 mV): the kick is off. With the kick off, the
* only other state is the empty core (nb = 0), where ms3 is off and st is high. One state remains: running.
* The kick never ties two core nodes together, so it cannot hold the core anywhere but above its running point.
xms5 su2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.14 as=0.14 pd=1.56 ps=1.56     $ pull-up current limit, with ms6: 0.5/40 sets 0.21 to 0.45 uA, the start-up's whole running current; w 0.5 since 0.42/20 has a model fault at ss (Pclm < 0)
xms6 su vss su2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.14 as=0.14 pd=1.56 ps=1.56      $ second half of the 0.5/40 limit (one device is at most l = 20)
xcsu su vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                $ 34 fF reservoir at vdd (29 to 40 over the cap corners): shared into st when en rises and lifted with a fast supply step, so the kick starts within ns although the pull-up is weak
xms2 st enb su vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ enable switch of the pull-up: small, so enb's edge couples little into st; l 0.5 keeps its leak into st negligible in standby
xms3 st nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58         $ detector: at the running nb it sinks 4.8 to 12 uA, over 11 x the pull-up; l = 1, near the core's l = 2 (at l = 0.5 its higher Vt would leave 3.8 x at fs cold)
xms4 st enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ holds st low in standby
cw_st st vss 2f
xms1 pb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ kick: 15 to 40 uA into the empty core with st at vdd, 1.5 to 4 x the core's 10 uA, limited by its own saturation; with st under 6 mV it leaks under 0.04 nA from the running core

* ---- standby clamps ----
xmen1 pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ en = 0: PMOS gates to vdd
xmen2 nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ en = 0: NMOS gates to vss

* ---- ib_vco: 5 units of the NMOS diode, 50 uA ----
xmo1 ib_vco nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 mult=5 m=5 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 5:1 mirror of mb1, same L, drain near the diode's voltage

* ---- ladder: 18 equal res_high_po segments (1.5 kohm each, 27 kohm, 67 uA at 1.8 V) ----
* Thevenin 0.24 x 27k = 6.4 kohm at the 7/18 and 11/18 taps: with the mux and the pump's pre switch,
* about 9 kohm into 120 pF, tau ~1.1 us.
xmlt t18 enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=42.3 ps=63.5    $ top switch, ~80 ohm like the bottom one; standard Vt: no leak in standby
xmlb t0 vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6      $ always on: balances the top switch so mid-taps stay centred, and holds the ladder (vpre) at 0 V in standby
xr1 t1 t0 vss sky130_fd_pr__res_high_po w=1 l=3.5    $ unit segment, 1.5 kohm; all 18 equal: the taps are ratios
xr2 t2 t1 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr3 t3 t2 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr4 t4 t3 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr5 t5 t4 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr6 t6 t5 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr7 t7 t6 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr8 t8 t7 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr9 t9 t8 vss sky130_fd_pr__res_high_po w=1 l=3.5      $ unit segment
xr10 t10 t9 vss sky130_fd_pr__res_high_po w=1 l=3.5    $ unit segment
xr11 t11 t10 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr12 t12 t11 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr13 t13 t12 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr14 t14 t13 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr15 t15 t14 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr16 t16 t15 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr17 t17 t16 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment
xr18 t18 t17 vss sky130_fd_pr__res_high_po w=1 l=3.5   $ unit segment

* ---- ib_cp = v(t3)/R: PMOS-input OTA (inputs near 0.3 V) drives the output NMOS mrg ----
xmot ot pb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6          $ tail, half of the mb3 unit: 5 uA
xmoa oa t3 ot vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6          $ + input (vk); 16 um2 keeps offset ~1.5 mV (0.5 % of 0.3 V)
xmob gr rk ot vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6          $ - input (resistor top)
xmoc oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ mirror load, diode side
xmod gr oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ mirror load, output side
xcc gr vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                               $ ~0.45 pF dominant pole at the OTA output
xmen3 gr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ en = 0: output NMOS off
xmrg ib_cp gr rk vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41             $ regulating device = output; wide for Vdsat ~0.1 V under the pump's diode
xrcp rk vss vss sky130_fd_pr__res_high_po w=1 l=35.75                                         $ R = 12 kohm, w = 1 like R1 (DR-9)
cw_ibcp ib_cp vss 10f

* ---- preset mux: sel9 = psel0, sel7 = !psel1 & !psel0, sel11 = psel1 & !psel0 ----
xip0a p0b psel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ logic, minimum size
xip0b p0b psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ p0b
xip1a p1b psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ p1b = !psel1
xip1b p1b psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ p1b
* s7 = NOR(psel1, psel0)
xn7a n7 psel1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ series PMOS doubled for the NOR
xn7b s7 psel0 n7 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58             $ s7 = NOR(psel1, psel0): series PMOS
xn7c s7 psel1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ NOR pull-down
xn7d s7 psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ NOR pull-down
* s11 = NOR(p1b, psel0)
xn11a n11 p1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58            $ s11 = NOR(p1b, psel0): series PMOS doubled
xn11b s11 psel0 n11 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ series PMOS
xn11c s11 p1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58        $ NOR pull-down
xn11d s11 psel0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58      $ NOR pull-down
xi7a s7b s7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58              $ s7b for the PMOS half of the 7/18 gate
xi7b s7b s7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58          $ s7b
xi11a s11b s11 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ s11b
xi11b s11b s11 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ s11b
* transmission gates: NMOS 4/0.15 and lvt PMOS 8/0.35, ~0.4 kohm at 0.7..1.1 V
xtg7n t7 s7 vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58             $ NMOS half, ~0.4 kohm with the PMOS half at 0.7 V
xtg7p t7 s7b vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ lvt: conducts at 1.1 V where the NMOS is weak
xtg9n t9 psel0 vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 9/18 gate, selected by psel0 alone
xtg9p t9 p0b vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6        $ lvt: conducts at 0.9..1.1 V
xtg11n t11 s11 vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ 11/18 gate
xtg11p t11 s11b vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.6 ps=16.6     $ lvt: the NMOS half is weak at 1.1 V
cw_vpre vpre vss 10f

.ends bias
