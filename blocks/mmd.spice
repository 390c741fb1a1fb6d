* mmd: multi-modulus divider 8..15 after div2 (Kutani, SKY130, 1.8 V)
*
* Ports    vdd vss rst_n ck2 in p0 p1 p2 div
* in       div2 outp (1.17 to 1.23 GHz in operation): clock of the first 2/3 cell
* ck2      div2 outn, the complement of in: clocks the reset flip-flop (falling edge) and the
*          output retiming (rising edge)
* p2..p0   modulus - 8 (p0 = LSB), full-swing from kit inverters
* rst_n    0 holds the divider (div = 0); released through a flip-flop on ck2
* div      divided clock, one rising edge each 8 + p periods of in (16 + 2p VCO periods), high
*          for 4 periods of in; its rising edge is the divided edge of the PFD and the logic
*
* Structure
*   cell 1  2/3 cell clocked by in, three TSPC flip-flops (nfet_01v8_lvt) with their logic merged
*           into stage 1: q1 <= not(q1 or q2 and m1), q2 <= q1, mark <= mo2 and q2, m1 = mo2 and p0r
*           (the flip-flop holds not mark, on net zmb).
*   cell 2  static 2/3 cell clocked by q1 (c2): q1_2 <= not(q1_2 or q2_2 and mo3 and p1r),
*           q2_2 <= q1_2, mo2 <= mo3 and q1_2.
*   cell 3  static 2/3 cell clocked by q1_2 (c3): q1_3 <= not(q1_3 or q2_3 and p2r), q2_3 <= q1_3;
*           its mod input is tied high, so mo3 = q2_3.
*   Each cell swallows one input period at its decision edge (state q1 = 0, q2 = 1) when its mod
*   input and its p bit are both high: period = 8 + 4 p2 + 2 p1 + p0 input periods.
*   p register  three static flip-flops load p on the rising edge of mo2 and run (pc). mo2 rises
*           once a period, two periods of in before mark; every swallow decision of the next
*           output period comes after it, every one of the present period before it.
*   p timing  pc rises 2.5 periods of in (5 VCO periods) before the div edge that starts the
*           period its value sets, less the in-to-mo2 delay, plus the ck2-to-div delay: 1.73 to
*           1.89 ns at 2.4 GHz over the corners (benches/div.sp). So p set after div edge k sets
*           the period from edge k+1 to edge k+2, and p may change from edge k (1.7 ns after the
*           previous load) until 2.0 ns before edge k+1 (the load less the p flip-flops' setup).
*           The logic changes p 0.2 to 2 ns after edge k: at modulus 10 that leaves 4 ns spare.
*   reset   a static flip-flop on the falling edge of ck2 (which is the rising edge of in), with
*           asynchronous clear from rst_n, gives run. run = 0 forces cell 1 synchronously (q1 = 1,
*           q2 = 0) and cells 2 and 3 asynchronously (q1 = 0, q2 = 1, mo = 1): the state just
*           after mo2 rises. Cell 1 sees the release one full period of in after the edge that
*           took rst_n, mark rises one period later, and div rises on the third rising edge of
*           ck2 after the falling edge that took rst_n: a fixed 2.5 periods of ck2.
*   output  mark (one period of in wide, timed by in) is retimed by r1 on ck2 half a period
*           later; r2..r4 stretch it; div = r1 or r2 or r3 or r4. Only the ck2 edge and r1
*           set the delay of div's rising edge, whatever the modulus.
*
* Static flip-flops (reset, cells 2 and 3, p register) are transmission-gate master-slave on
* shared clock nets and hold their state with any clock stopped; cell 1 and the r chain are TSPC,
* clocked all through reset, and div is gated by run, so div stays low through standby.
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
XMna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, twice a lone nfet by default
XMnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair
.ends mmd_nand2

* 2-input nor; widths from the instance
.subckt mmd_nor2 a b y vdd vss wp=1.68 wn=0.42
XMpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, twice a lone pfet by default
XMpb y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair
XMna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down, width from the instance
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ parallel pull-down, width from the instance
.ends mmd_nor2

* transmission gate, on when gn = 1 and gp = 0; minimum devices (loads of a few fF)
.subckt mmd_tg a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: passes a few fF in under 30 ps
XMp a gp b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: restores the high level the nfet leaves short
.ends mmd_tg

* static D flip-flop, rising edge of ck (ckb its complement), no reset
.subckt mmd_dff d q ck ckb vdd vss
Xtm  d m ckb ck vdd vss mmd_tg $ master input, open while ck = 0
Xim  m mb vdd vss mmd_inv wp=0.84 wn=0.42 $ master, drives the slave gate and its keeper
Xfm  mb mf vdd vss mmd_inv wp=0.42 wn=0.42 $ master keeper, minimum
Xtmf mf m ck ckb vdd vss mmd_tg $ closes the master loop while ck = 1
Xts  mb s ck ckb vdd vss mmd_tg $ slave input, open while ck = 1
Xis  s q vdd vss mmd_inv wp=0.84 wn=0.42 $ output, a few fF of load
Xfs  q sf vdd vss mmd_inv wp=0.42 wn=0.42 $ slave keeper, minimum
Xtsf sf s ckb ck vdd vss mmd_tg $ closes the slave loop while ck = 0
.ends mmd_dff

* static D flip-flop with asynchronous clear (rst = 1, rstb = 0 gives q = 0); wq sizes the output nor
.subckt mmd_dffr d q ck ckb rst rstb vdd vss wq=0.84
Xtm  d m ckb ck vdd vss mmd_tg $ master input, open while ck = 0
Xnm  m rstb mb vdd vss mmd_nand2 wp=0.42 wn=0.84 $ master: mb = 1 on clear, q = 0 stays after release
Xfm  mb mf vdd vss mmd_inv wp=0.42 wn=0.42 $ master keeper, minimum
Xtmf mf m ck ckb vdd vss mmd_tg $ closes the master loop while ck = 1
Xts  mb s ck ckb vdd vss mmd_tg $ slave input, open while ck = 1
Xns  s rst q vdd vss mmd_nor2 wp={2*wq} wn={wq/2} $ output nor, q = 0 on clear; series pfets twice the lone width
Xfs  q sf vdd vss mmd_inv wp=0.42 wn=0.42 $ slave keeper, minimum
Xtsf sf s ckb ck vdd vss mmd_tg $ closes the slave loop while ck = 0
.ends mmd_dffr

* static D flip-flop with asynchronous set (set = 1, setb = 0 gives q = 1)
.subckt mmd_dffs d q ck ckb set setb vdd vss
Xtm  d m ckb ck vdd vss mmd_tg $ master input, open while ck = 0
Xnm  m set mb vdd vss mmd_nor2 wp=0.84 wn=0.42 $ master: mb = 0 on set, q = 1 stays after release
Xfm  mb mf vdd vss mmd_inv wp=0.42 wn=0.42 $ master keeper, minimum
Xtmf mf m ck ckb vdd vss mmd_tg $ closes the master loop while ck = 1
Xts  mb s ck ckb vdd vss mmd_tg $ slave input, open while ck = 1
Xns  s setb q vdd vss mmd_nand2 wp=0.84 wn=0.84 $ output nand, q = 1 on set
Xfs  q sf vdd vss mmd_inv wp=0.42 wn=0.42 $ slave keeper, minimum
Xtsf sf s ckb ck vdd vss mmd_tg $ closes the slave loop while ck = 0
.ends mmd_dffs

* TSPC stages 2 and 3: y = not x, z = not y, so z = x as sampled on the rising edge of ck
.subckt mmd_tspc23 x z ck vdd vss
XM4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharges y within the low half of a 1.7 GHz clock
XM5 y x y1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ strong two-high lvt stack: y must fall before M8-M9 pull a high z far down
XM6 y1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ clocked foot, same width as the stack
XM7 z y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ raises z and its output inverter in about 40 ps
XM8 z ck z1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: a weak lowering stack keeps the dip of a high z small while y falls
XM9 z1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, as M8
.ends mmd_tspc23

* TSPC flip-flop, rising edge of ck: z = not d after the edge (z is dynamic while ck = 0)
.subckt mmd_tspc_dff d z ck vdd vss
XM1 x1 d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair raises x in the low half of a 1.7 GHz clock: 2x the nfet
XM2 x ck x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device of the pair
XM3 x d vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lowers x at any time
Xs  x z ck vdd vss mmd_tspc23 $ stages 2 and 3
.ends mmd_tspc_dff

* ============================ the divider ===================================================

.subckt mmd vdd vss rst_n ck2 in p0 p1 p2 div

* ---- clock buffers -------------------------------------------------------------------------
Xbi1  in inb vdd vss mmd_inv wp=1 wn=0.5 $ light load on div2's outp
Xbi2  inb ci vdd vss mmd_inv wp=4 wn=2 $ drives the three TSPC clocks, about 20 fF, with 30 ps edges
cw_ci ci vss 3f $ clock wire along cell 1
Xbk1  ck2 ck2b vdd vss mmd_inv wp=1 wn=0.5 $ ck2b: the reset flip-flop's clock and the next inverter, about 5 fF
Xbk2  ck2b ck2c vdd vss mmd_inv wp=1 wn=0.5 $ three inverters to ck2i, not one: r1 samples mark 95 ps later, 134 ps after it settles at 4 GHz, slow corner
Xbk3  ck2c ck2d vdd vss mmd_inv wp=1.5 wn=0.75 $ taper to the clock driver
Xbk4  ck2d ck2i vdd vss mmd_inv wp=3 wn=1.5 $ ck2i: four TSPC clocks, about 20 fF, with 30 ps edges
cw_k1 ck2b vss 2f $ clock wire to the reset flip-flop
cw_k2 ck2i vss 3f $ clock wire along the retiming chain

* ---- reset: rst_n taken on the falling edge of ck2 -------------------------------------------
Xrin  rst_n rstx vdd vss mmd_inv wp=0.84 wn=0.42 $ local complement of rst_n for the clear
Xsync vdd run0 ck2b ck2 rstx rst_n vdd vss mmd_dffr $ takes rst_n as ck2 falls (in rises), so cell 1 sees the release a full period later; ck2 itself is its complement clock
Xrb1  run0 runb vdd vss mmd_inv wp=3 wn=1.5 $ clear of cells 2 and 3 and div's gate, about 25 fF
Xrb2  runb run vdd vss mmd_inv wp=3 wn=1.5 $ cell 1's stage 1 gates, the static flip-flops and the p clock, about 25 fF; with Xrb1 it holds run back past the in edge that comes with the sampling one
cw_rn run vss 2f $ wire to cell 1

* ---- cell 1 (TSPC, clock ci) -----------------------------------------------------------------
* F_Q1: x1 = not(run and (q1 or q2 and m1)) while ci = 0; zq1 = q1 after the edge
XQ1pa pa1 run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds x1 high in reset; off in operation
XQ1pb pb1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three pfets in series to x1: each 3 um so x1 rises in the low half period
XQ1pc pa1 q2 pb1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
XQ1pd pa1 m1 pb1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as above
XQ1pk x1 ci pa1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clock device next to x1, same width as the stack
XQ1na x1 q1 na1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ q1 arrives last, so it sits next to x1
XQ1nb x1 q2 nb1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ three-high branch (run, m1, q2): 1.5 um to match the two-high one
XQ1nc nb1 m1 na1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as above
XQ1nd na1 run vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ shared foot of both branches
XQ1s  x1 zq1 ci vdd vss mmd_tspc23 $ stages 2 and 3
XQ1i1 zq1 q1b vdd vss mmd_inv wp=1.5 wn=0.75 $ buffers the dynamic node zq1
XQ1i2 q1b q1 vdd vss mmd_inv wp=1.5 wn=0.75 $ q1 to the stage 1 gates of F_Q1 and F_Q2 only, about 6 fF
XQ1i3 q1b c2 vdd vss mmd_inv wp=2 wn=1 $ c2 clocks cell 2: three flip-flops and c2b, about 12 fF
XQ1i4 c2 c2b vdd vss mmd_inv wp=1.5 wn=0.75 $ c2b, three flip-flops
cw_c2 c2 vss 2f $ clock wire to cell 2

* F_Q2: x2 = not(run and q1) while ci = 0; zq2b = not q2 after the edge
XQ2pa pa2 run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair before the clock device, 2 um for a 2-high stack
XQ2pb pa2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XQ2pk x2 ci pa2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device next to x2
XQ2na x2 q1 na2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high lvt stack, q1 next to x2
XQ2nb na2 run vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XQ2s  x2 zq2b ci vdd vss mmd_tspc23 $ stages 2 and 3
XQ2i1 zq2b q2 vdd vss mmd_inv wp=1.5 wn=0.75 $ q2 to F_Q1 and F_M, about 5 fF

* F_M: xm = not(mo2 and q2) while ci = 0; zmb = not mark after the edge
XMpa  pam mo2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pair before the clock device, 2 um for a 2-high stack
XMpb  pam q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
XMpk  xm ci pam vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device next to xm
XMna  xm q2 nam vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two-high lvt stack, q2 next to xm
XMnb  nam mo2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
XMs   xm zmb ci vdd vss mmd_tspc23 $ stages 2 and 3

* m1 = mo2 and p0r
Xm1a  mo2 p0r m1b vdd vss mmd_nand2 wp=0.84 wn=0.84 $ static, settles two periods of in before use
Xm1b  m1b m1 vdd vss mmd_inv wp=1 wn=0.5 $ drives two stage 1 gates, about 4 fF

* ---- cell 2 (static, clock c2) ---------------------------------------------------------------
* d = not(q1_2 or q2_2 and mo3 and p1r)
XA2p1 a2p q1_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series with the parallel three: 2x a lone pfet
XA2p2 d12 q2_2 a2p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ parallel three, same width
XA2p3 d12 mo3 a2p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as above
XA2p4 d12 p1r a2p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as above
XA2n1 d12 q1_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lone branch, minimum
XA2n2 d12 q2_2 a2n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.16 ps=3.16 $ three-high branch, 3x minimum
XA2n3 a2n1 mo3 a2n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.16 ps=3.16 $ as above
XA2n4 a2n2 p1r vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.16 ps=3.16 $ as above
XF12  d12 q1_2 c2 c2b runb run vdd vss mmd_dffr wq=1.5 $ q1_2 clocks cell 3 and feeds back: output nor 1.5x
XF22  q1_2 q2_2 c2 c2b runb run vdd vss mmd_dffs $ q2_2
Xmo2a mo3 q1_2 mo2i vdd vss mmd_nand2 wp=0.84 wn=0.84 $ mo3 and q1_2
Xmo2b mo2i dmo2 vdd vss mmd_inv wp=0.84 wn=0.42 $ to a master input only
XFm2  dmo2 mo2 c2 c2b runb run vdd vss mmd_dffs $ mo2
Xc3a  q1_2 c3b vdd vss mmd_inv wp=1 wn=0.5 $ c3b, two flip-flops
Xc3b  c3b c3 vdd vss mmd_inv wp=1 wn=0.5 $ c3, two flip-flops

* ---- cell 3 (static, clock c3; mod input high) -----------------------------------------------
* d = not(q1_3 or q2_3 and p2r), q2_3 being the net mo3
XA3p1 a3p q1_3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series with the parallel pair: 2x a lone pfet
XA3p2 d13 mo3 a3p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ parallel pair, same width
XA3p3 d13 p2r a3p vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as above
XA3n1 d13 q1_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lone branch, minimum
XA3n2 d13 mo3 a3n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two-high branch, 2x minimum
XA3n3 a3n1 p2r vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as above
XF13  d13 q1_3 c3 c3b runb run vdd vss mmd_dffr $ q1_3
XF23  q1_3 mo3 c3 c3b runb run vdd vss mmd_dffs $ q2_3, which is also mo3

* ---- p register, loaded on the rising edge of mo2 while run ----------------------------------
Xpc1  mo2 run pcb vdd vss mmd_nand2 wp=0.84 wn=0.84 $ pcb, three flip-flops
Xpc2  pcb pc vdd vss mmd_inv wp=0.84 wn=0.42 $ pc, three flip-flops
XP0   p0 p0r pc pcb vdd vss mmd_dff $ p0r
XP1   p1 p1r pc pcb vdd vss mmd_dff $ p1r
XP2   p2 p2r pc pcb vdd vss mmd_dff $ p2r

* ---- output: mark retimed on ck2 and stretched to four periods of in ------------------------
* r1..r4: TSPC shift register on ck2i; ck2 runs through any reset, so r2..r4 hold zeros from r1
* before release; div is gated by run, so it stays low however long ck2 stops
XR1   zmb r1 ck2i vdd vss mmd_tspc_dff $ the retiming flip-flop: takes not(mark), gives mark half a period later; its edge is div's edge
XR1i  r1 r1b vdd vss mmd_inv wp=0.84 wn=0.42 $ restores the polarity for the next inverting TSPC stage
XR2   r1b r2 ck2i vdd vss mmd_tspc_dff $ stretch
XR2i  r2 r2b vdd vss mmd_inv wp=0.84 wn=0.42 $ as XR1i
XR3   r2b r3 ck2i vdd vss mmd_tspc_dff $ stretch
XR3i  r3 r3b vdd vss mmd_inv wp=0.84 wn=0.42 $ as XR1i
XR4   r3b r4 ck2i vdd vss mmd_tspc_dff $ stretch
Xo1   r1 r2 o12b vdd vss mmd_nor2 wp=1.68 wn=0.84 $ r1's rise pulls o12b down through one 0.84 um nfet
Xo2   r3 r4 o34b vdd vss mmd_nor2 wp=1.68 wn=0.42 $ falling edge of div only: minimum
* div = run and (r1 or r2 or r3 or r4) = not(runb or o12b and o34b)
XOp1  od runb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ two-high pull-up drives about 10 fF with 40 ps edges
XOp2  div o12b od vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ the device of div's rising edge
XOp3  div o34b od vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel to it, same width
XOn1  div o12b on1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ two-high pull-down, 1.5 um: falling edge, not timed
XOn2  on1 o34b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as above
XOn3  div runb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ holds div low in reset
cw_dv div vss 3f $ output wire

.ends mmd
