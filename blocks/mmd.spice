* mmd: multi-modulus divider 8..15 after div2 (Kutani, SKY130, 1.8 V)
*
* Ports    vdd vss rst_n ck2 in p0 p1 p2 div
* in       div2 outp (1.17 to 1.23 GHz in operation): the clock of cell 1 (rising edge)
* ck2      div2 outn, the complement of in, one inverter earlier: the reset flip-flop takes rst_n
*          on its rising edge, R1 retimes div on its falling edge
* p2..p0   modulus - 8 (p0 = LSB), full-swing from kit inverters
* rst_n    0 holds the divider (div = 0) at once; released through two flip-flops, on a falling
*          and then the next rising edge of ck2
* div      divided clock, one rising edge each 8 + p periods of in (16 + 2p VCO periods); high
*          for 7 + p periods of in and low for one (0.83 ns at 2.4 GHz); its rising edge is the
*          divided edge of the PFD and the logic
*
* Structure (147 transistors, every flip-flop a TSPC with merged logic)
*   cell 1  TSPC on ci (in, buffered): q1 <= not(q1 or (f and p0)), q2 <= q1, with
*           f = mo2 and q2 (static), the decision state. z of Q1 is q1b.
*   cell 2  TSPC on c2 = q1: q12 <= not(q12 or (mo2 and p1s)), q22 <= q12;
*           mo2 = q22 and mo3 (static nor: the state of cell 2 before its decision, inside
*           cell 3's), glitch-free because q22 falls before mo3 can change.
*   cell 3  TSPC on c3 = q12: q13 <= not(q13 or (mo3 and p2s)), mo3 = q23 <= q13; its mod
*           input is high.
*   Q12, Q13 stage 1's pull-down is q || (mo and p_s), p_s at the rail end so the latch's node is
*           not kicked. The node between mo and p_s (a2n, a3n) is held at vss while mo is low (a2n
*           by mo3b or q22b, a3n by mo3b): mo can rise at the edge where q falls, and x then floats
*           low for the clock-high phase (up to 1.7 ns for c3); a charge left on that node would be
*           shared onto x and open the evaluation nfet under the precharged y. What reaches x is
*           the turn-on charge of mo's device: 0.20 to 0.36 V on x12 and x13 from ss 1.71 V 125 C
*           to ff 1.89 V 150 C, y within 20 mV of vdd (one-off runs of div2 and mmd from the div
*           bench's source, moduli 8 to 15 at 2.4 GHz, not kept as a bench).
*   Each cell swallows one input period at its decision edge (state q1 = 0, q2 = 1) when its mod
*   input and its p bit are both high: period = 8 + 4 p2 + 2 p1 + p0 periods of in. All three
*   decisions of a period follow one rising edge of in, D, at which cell 1 leaves the state f:
*   cell 1 decides at D, cell 2 at the next rise of c2 (D or D + 1 period), cell 3 at the next
*   rise of c3 (up to D + 3 periods).
*   latches p1s, p2s: transmission gates open while f = 1 (the period of in before D), so the
*           decisions of cells 2 and 3, however late, use the p of this period.
*   output  R1 (TSPC on ck2b, ck2 inverted) takes pc = not f as ck2 falls, before cell 1's edge
*           launches a new pc (in lags ck2 by div2's inverter, ci and Q2 add about 150 ps: a
*           hold margin of 150 ps at fast, 270 ps at slow, 2.4 GHz). l1 = f one period late;
*           div = not(l1 or runb) rises on the first ck2 falling edge after D + 1 period. Only
*           that ck2 edge and R1 time it, whatever the modulus (delay spread 0.31 ps or less).
*   reset   F0 (TSPC on ck2b) takes rst_n as ck2 falls, rq = its output; FR (TSPC on ck2i, ck2
*           buffered) takes rq half a period later as ck2 rises (rq moves one TSPC and one inverter
*           after ck2b rises, while ck2i is low); runb = z of FR (gates only), pulled high by
*           rst_n = 0 directly, run = not runb; run rises between two rising edges of in, 0.28 to 0.34 ns
*           before the next one at 2.4 GHz, so cell 1 sees the release whole on that edge.
*           run = 0 holds cell 1 in its decision state (q1 = 0, q2 = 1: reset feet and x
*           pull-ups), cells 2 and 3 in theirs (q12 = q13 = 0, q22 = q23 = 1: z pull-downs, their
*           clocks c2 and c3 then low), so mo2 = f = 1 and the latches follow p; l1 = 1, div = 0.
*
* p timing  p0 is taken by Q1 at D; p1 and p2 pass the latches until pc rises, 0.18 to 0.32 ns
*           after D. D (in's rising edge at the pin) is one period of in plus 0.08 to 0.12 ns
*           before the div edge that starts the period p sets. So p set after div edge k sets the
*           period from edge k+1 to edge k+2; it may change any time from edge k (the latches
*           closed 0.6 ns before it) until 1.2 ns before edge k+1 at 2.4 GHz: one period of in
*           plus 0.35 ns. benches/div.sp changes p
*           0.2 ns after an edge and 2.0 ns before the next one. With its late changes moved later
*           (one-off runs, not kept as a bench), p settling 1.04 ns before the edge still counted
*           right at slow and 0.94 ns did not; 1.0 ns counted right at typical and fast.
* latency   rst_n taken on a falling edge of ck2 (F0), passed on at the next rising one (FR); the
*           first decision D is on the next rising edge of in, div rises on the ck2 falling edge one
*           period later: 2 periods of ck2 from the falling edge that takes rst_n to the one that
*           times div's first rising edge (1.5 from FR's edge).
* standby   rst_n = 0 drives every node that drives a gate to a rail with the clocks stopped in
*           div2's disabled state (in = 1, ck2 = 0): benches/div.sp run 4 finds all 40 within
*           0.5 mV of a rail at every corner, div low, and the periods after the wake right. Only
*           nodes between series devices float, as in any static gate. With the clocks running in
*           reset the state is held and div stays low. The logic holds the divider in reset
*           through standby, so the clocks may stop only while rst_n = 0 (and only in div2's
*           disabled state: with in = 0, ck2 = 1 some TSPC nodes would float).
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um) (single finger, end contact).

* ============================ leaf cells used only by mmd ====================================

* inverter; widths wp, wn from the instance
.subckt mmd_inv a y vdd vss wp=0.84 wn=0.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ width from the instance
XMn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ width from the instance
.ends mmd_inv

* 2-input nand; widths from the instance
.subckt mmd_nand2 a b y vdd vss wp=0.84 wn=0.84
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up, width from the instance
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ parallel pull-up, width from the instance
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, b next to the rail
XMnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair
.ends mmd_nand2

* 2-input nor; widths from the instance; b sits next to the output (the later input)
.subckt mmd_nor2 a b y vdd vss wp=1.68 wn=0.42
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, width from the instance
XMpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, next to the output
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down, width from the instance
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down, width from the instance
.ends mmd_nor2

* TSPC stages 2 and 3 on nfet_01v8_lvt (fast clocks): y = not x, z = not y, so z = x as sampled on
* the rising edge of ck; y is precharged while ck = 0 and z holds while ck = 0
.subckt mmd_t23f x z ck vdd vss wy=1 wn2=1.5 wp3=1.5 wn3=0.42
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w={wy} l=0.15 ad={0.29*wy} as={0.29*wy} pd={2*(wy+0.29)} ps={2*(wy+0.29)} $ precharge of y, width from the instance
XM5 y x y1 vss sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ evaluation stack: y falls fast so a high z dips little
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ clocked foot, same width
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)} $ raises z, width from its load
XM8 z ck z1 vss sky130_fd_pr__nfet_01v8_lvt w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)} $ lowering stack, width from its load
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8_lvt w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)} $ as M8
.ends mmd_t23f

* TSPC stages 2 and 3 on nfet_01v8 (cells 2 and 3, clocks of 850 MHz and less): as mmd_t23f, with
* standard-Vt nfets for less leakage on nodes that float for up to 9 periods of in
.subckt mmd_t23s x z ck vdd vss wy=0.84 wn2=0.84 wp3=1 wn3=0.42
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w={wy} l=0.15 ad={0.29*wy} as={0.29*wy} pd={2*(wy+0.29)} ps={2*(wy+0.29)} $ precharge of y, width from the instance
XM5 y x y1 vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ evaluation stack, width from the instance
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8 w={wn2} l=0.15 ad={0.29*wn2} as={0.29*wn2} pd={2*(wn2+0.29)} ps={2*(wn2+0.29)} $ clocked foot, same width
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w={wp3} l=0.15 ad={0.29*wp3} as={0.29*wp3} pd={2*(wp3+0.29)} ps={2*(wp3+0.29)} $ raises z, width from its load
XM8 z ck z1 vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)} $ lowering stack, width from its load
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8 w={wn3} l=0.15 ad={0.29*wn3} as={0.29*wn3} pd={2*(wn3+0.29)} ps={2*(wn3+0.29)} $ as M8
.ends mmd_t23s

* ============================ the divider ===================================================

.subckt mmd vdd vss rst_n ck2 in p0 p1 p2 div

* ---- clock buffers -------------------------------------------------------------------------
Xbi1  in inb vdd vss mmd_inv wp=1 wn=0.5 $ light load on div2's outp
Xbi2  inb ci vdd vss mmd_inv wp=4 wn=2 $ ci: two TSPC clocks, about 22 fF, with 30 ps edges
cw_ci ci vss 3f $ clock wire along cell 1
Xbk1  ck2 ck2b vdd vss mmd_inv wp=2 wn=1 $ ck2b rises as ck2 falls: R1's and F0's clocks and the next inverter, about 15 fF
Xbk2  ck2b ck2i vdd vss mmd_inv wp=1 wn=0.5 $ ck2i rises with ck2: the reset flip-flop's clock, about 6 fF
cw_k1 ck2b vss 2f $ clock wire to R1
cw_k2 ck2i vss 1f $ clock wire to the reset flip-flop

* ---- release flip-flop F0: takes rst_n as ck2 falls (ck2b rises); z = rqb ------------------
* Half a ck2 period ahead of FR: the first divided edge comes 2 ck2 periods after the falling ck2
* edge that takes rst_n, so the wake's first-edge window sits half a period later than with FR
* alone, where two periods one step short each put it about the locked lag (kutani_seq)
XF0p1 f0p rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 series pair, as FR's
XF0p2 f0x ck2b f0p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock device of the pair
XF0n1 f0x rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lowers f0x when rst_n = 1
XF0r  f0x rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds f0x high in reset while ck2b is high (standby: ck2 = 0), so rqb = 1 is driven
XF0s  f0x rqb ck2b vdd vss mmd_t23f wy=0.84 wn2=1 wp3=1 wn3=0.42 $ stages 2 and 3, as FR's; rqb drives one inverter
Xrq   rqb rq vdd vss mmd_inv wp=0.84 wn=0.42 $ rq: FR's stage 1, about 3 fF
cw_rq rq vss 1f $ wire to FR

* ---- reset flip-flop FR: takes rq as ck2 rises, half a period after F0; z = runb ------------
XFRp1 frp rq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stage 1 series pair, 2x the nfet
XFRp2 frx ck2i frp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock device of the pair
XFRn1 frx rq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lowers frx when rq = 1
XFRs  frx runb ck2i vdd vss mmd_t23f wy=0.84 wn2=1 wp3=1 wn3=0.42 $ stages 2 and 3; runb drives gates only (four resets, run's inverter, div's nor)
XFRr  runb rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: runb = 1 within 0.2 ns when rst_n falls (div low 0.2 ns later), and held while ck2i is low (standby)
Xrun  runb run vdd vss mmd_inv wp=1 wn=0.5 $ run: four cell-1 reset devices and two output pull-ups, about 8 fF
cw_rn run vss 2f $ wire to cell 1 and the output

* ---- cell 1: TSPC on ci; state q1 (z = q1b) and q2 ---------------------------------------
* Q1: q1 <= not(q1 or (f and p0)); stage 1 x1 = not(q1b and m0b and run), z = q1b
XQ1p1 q1p q1b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair then the clock device: x1 rises in a 0.29 ns half period
XQ1p2 q1p m0b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XQ1pk x1 ci q1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device next to x1
XQ1n1 x1 m0b q1na vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high lvt stack, 1.5 um; m0b next to x1, so a rising x1 does not swing the channel of the q1b device
XQ1n2 q1na q1b q1nb vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as above
XQ1n3 q1nb run vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset foot: off while run = 0
XQ1r  x1 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds x1 high in reset at either clock level, so q1b = 1
XQ1s  x1 q1b ci vdd vss mmd_t23f wy=1.5 wn2=2 wp3=2 wn3=1 $ q1b drives about 17 fF (Q1, Q2, c2 driver): wide stage 3, fast y so a high q1b dips little
Xc2   q1b c2 vdd vss mmd_inv wp=2 wn=1 $ c2 = q1 clocks cell 2: two flip-flops, about 14 fF
cw_c2 c2 vss 2f $ clock wire to cell 2

* Q2: q2 <= q1; stage 1 x2 = not(q1b and run), z = q2
XQ2p1 q2p q1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, 1.5x the nfets
XQ2pk x2 ci q2p vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device next to x2
XQ2n1 x2 q1b q2na vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high lvt stack
XQ2n2 q2na run vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset foot
XQ2r  x2 run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds x2 high in reset, so q2 = 1
XQ2s  x2 q2 ci vdd vss mmd_t23f wy=1 wn2=1.5 wp3=1 wn3=0.42 $ q2 drives one nand input, about 4 fF

* f = mo2 and q2: the decision state; pc = not f
Xpc   mo2 q2 pc vdd vss mmd_nand2 wp=1.5 wn=1.5 $ q2 next to the rail: the in-timed edge; pc drives R1, f's inverter and the latch pfet
Xf    pc f vdd vss mmd_inv wp=1 wn=0.5 $ f: m0b's nand and the latch nfet, about 4 fF
Xm0   f p0 m0b vdd vss mmd_nand2 wp=1 wn=1 $ m0b = not(f and p0): Q1's stage 1, about 6 fF
cw_pc pc vss 2f $ wire from cell 1 to R1 and the latches
cw_m2 mo2 vss 1f $ wire from cell 2 to cell 1

* ---- cell 2: TSPC on c2; state q12 and q22 (z = q22b) -----------------------------------
* Q12: q12 <= not(q12 or (mo2 and p1s)); stage 1 x12 = not(q12 or mo2 and p1s), z = q12
XA2p1 a2p mo2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ parallel pair at vdd: an on pfet here sees no swing, so p1s (a dynamic node) is not kicked; three pfets in series to x12, 3x minimum
XA2p2 a2p p1s vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as above
XA2p3 a2q q12 a2p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ series with the pair, same width
XA2pk x12 c2 a2q vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ clock device next to x12
XA2n1 x12 q12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lone branch, minimum
XA2n2 x12 mo2 a2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high branch, 2x minimum
XA2n3 a2n p1s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above; p1s at the rail end, as in the pull-up
XA2d1 a2n mo3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds a2n at vss while mo2 = 0 (mo3b or q22b high), so no charge waits there for x12
XA2d2 a2n q22b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XA2d1
XA2s  x12 q12 c2 vdd vss mmd_t23s wy=0.84 wn2=0.84 wp3=1.26 wn3=0.6 $ q12 drives about 8 fF (Q12, Q22, c3 buffer)
XA2r  q12 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: q12 = 0 in reset (c2 is low then, so nothing fights it)
* Q22: q22 <= q12; z = q22b
XB2p1 b2p q12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x the nfet
XB2pk x22 c2 b2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device
XB2n1 x22 q12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB2s  x22 q22b c2 vdd vss mmd_t23s wy=0.84 wn2=0.84 wp3=1 wn3=0.42 $ q22b drives one nor input
XB2r  q22b runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: q22 = 1 in reset
* mo2 = q22 and mo3: cell 2's state (0,1) inside cell 3's (0,1)
Xmo2  mo3b q22b mo2 vdd vss mmd_nor2 wp=2 wn=0.5 $ drives pc's nand and Q12's stage 1, about 9 fF
* c3 = q12, buffered
Xc3a  q12 q12n vdd vss mmd_inv wp=0.84 wn=0.42 $ light load on the dynamic q12
Xc3b  q12n c3 vdd vss mmd_inv wp=1.5 wn=0.75 $ c3 clocks cell 3: two flip-flops, about 9 fF
cw_c3 c3 vss 1f $ clock wire to cell 3

* ---- cell 3: TSPC on c3; state q13 and q23 (z = mo3b); its mod input is high --------------
* Q13: q13 <= not(q13 or (mo3 and p2s)); z = q13
XA3p1 a3p mo3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pair at vdd, as in Q12; three pfets in series, c3 runs at 425 MHz and less
XA3p2 a3p p2s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XA3p3 a3q q13 a3p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series with the pair
XA3pk x13 c3 a3q vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock device
XA3n1 x13 q13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lone branch, minimum
XA3n2 x13 mo3 a3n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two-high branch, 2x minimum
XA3n3 a3n p2s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as above; p2s at the rail end
XA3d  a3n mo3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds a3n at vss while mo3 = 0 (mo3b high), so no charge waits there for x13
XA3s  x13 q13 c3 vdd vss mmd_t23s wy=0.84 wn2=0.84 wp3=1 wn3=0.42 $ q13 drives Q13 and Q23, about 5 fF
XA3r  q13 runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: q13 = 0 in reset
* Q23: q23 <= q13; z = mo3b
XB3p1 b3p q13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x the nfet
XB3pk x23 c3 b3p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock device
XB3n1 x23 q13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XB3s  x23 mo3b c3 vdd vss mmd_t23s wy=0.84 wn2=0.84 wp3=1 wn3=0.42 $ mo3b drives the nor and mo3's inverter
XB3r  mo3b runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: mo3 = 1 in reset
Xmo3  mo3b mo3 vdd vss mmd_inv wp=0.84 wn=0.42 $ Q13's stage 1, about 3 fF

* ---- p1 and p2 latches: open while f = 1 (cell 1 in its decision state), closed from the
* decision on, so cells 2 and 3 decide on the p of this period however late they clock ---------
XL1n  p1 f p1s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: charges about 3 fF in one period of in
XL1p  p1 pc p1s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: passes the high level the nfet leaves short
XL2n  p2 f p2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL1n
XL2p  p2 pc p2s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XL1p

* ---- output: R1 takes pc as ck2 falls, before cell 1's edge launches the new pc -------------
XR1p1 r1p pc vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair, 1.5x the nfet
XR1pk r1x ck2b r1p vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clock device
XR1n1 r1x pc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt: r1x settles early in the period
XR1r  r1x run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum: holds r1x high in reset with ck2b high (standby), so l1 = 1 and div = 0
XR1s  r1x l1 ck2b vdd vss mmd_t23f wy=1 wn2=1.5 wp3=2 wn3=1 $ l1's fall is div's rising edge: 1 um lowering stack into div's nor, about 9 fF
Xdiv  runb l1 div vdd vss mmd_nor2 wp=4 wn=1 $ div = not(l1 or runb): two 4 um pfets raise about 25 fF (PFD, logic clock, wire) in about 80 ps; runb holds div low in reset, where l1 dips each cycle
cw_dv div vss 3f $ output wire

.ends mmd
