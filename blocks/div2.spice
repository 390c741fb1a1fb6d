* div2: divide-by-2 after the VCO (Kutani, SKY130, 1.8 V)
*
* in    one VCO side (outp): a near-sinusoid around about vdd/2, taken as 0.5 to 0.9 V peak
* en    1 runs; 0 holds the stage still: input stage off (no static current), outp = 1, outn = 0
* outp  full-swing /2 clock; rising edges follow the VCO rising edges of one parity  -> mmd in
* outn  its complement (one inverter from the divider node z, outp two)            -> mmd ck2
*
* Input stage (equal to the one in buf, so both VCO sides see the same load): a MIM coupling
* capacitor into a self-biased inverter with a high-po feedback resistor; en cuts the inverter's
* nfet by a series footer and pulls its output to vdd.  Then one inverter and a 9-transistor TSPC
* divider (Yuan-Svensson, stage 3 output fed back to its input) on nfet_01v8_lvt.  en = 0 holds
* the clock low and forces the divider's output node high, a static state.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um) (single finger, end contact).

.subckt div2 vdd vss en in outp outn

* ---- AC-coupled self-biased input stage --------------------------------------------------
XCc   in a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 206 fF: 10x the inverter's gate load, so the input loses under 10 % of its swing
XRf   b a vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 21 kOhm: with Cc (206 fF) a 37 MHz high-pass, far under the band; narrow poly keeps its parasitic small
XMpi  b a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a trip point near vdd/2; gain at 3.4 GHz into the next inverter
XMni  b a nf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared input-stage size with buf
XMnen nf en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series footer for en, 3x the inverter's nfet so it costs under a third of its drive
XMpen b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: only holds b at vdd while en = 0
cw_b  b vss 2f $ wire from the input stage to the clock inverter

* ---- clock inverter: squares the stage's output and drives the TSPC clock -------------------
XMpc  ck b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives about 8 fF of TSPC clock gates with 30 ps edges at the slow corner
XMnc  ck b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half the pfet for a mid-rail trip point
cw_ck ck vss 2f $ clock wire across the TSPC stages

* ---- TSPC divide-by-2: d = z, x = not d while ck = 0, y = not x and z = not y on ck rising ----
* stage 1 (precharge side open while ck = 0)
XM1   x1 z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair pulls x up in the half period ck is low: 2x the nfet
XM2   x ck x1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock device of the pair, same width
XM3   x z vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ pulls x down at any time; lvt for the 3.4 GHz corner
* stage 2 (precharged while ck = 0, evaluates while ck = 1)
XM4   y ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ precharges y and the stage 3 gates within half a period
XM5   y x y1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ two-high lvt stack: discharges y in about 40 ps at the slow corner
XM6   y1 ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ clocked foot, same width as the stack
* stage 3 (transparent while ck = 1, holds while ck = 0)
XM7   z y vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ raises z into stage 1 and the two output inverters
XM8   z ck z1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ clocked device of the lowering stack
XM9   z1 y vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches M8; the falling z edge is the ck2 edge that retimes div
XMz   z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: forces z high while en = 0 (then y = 1 and ck = 0, so nothing fights it)
cw_z  z vss 1f $ wire of the feedback node

* ---- complementary outputs -------------------------------------------------------------
XMp1  zb z vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, to load the dynamic node z lightly
XMn1  zb z vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ half the pfet
XMp2  outp zb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives mmd's in buffer and its wire, about 6 fF
XMn2  outp zb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
XMp3  outn z vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one inverter from z: the same drive as outp
XMn3  outn z vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the pfet
cw_op outp vss 3f $ wire to mmd
cw_on outn vss 3f $ wire to mmd

.ends div2
