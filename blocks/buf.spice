* buf: clock output buffer from one VCO side to the 200 fF clock tree (Kutani, SKY130, 1.8 V)
*
* in    the VCO's outn, a near-sinusoid of 0.35 to 0.85 V peak around about 1.1 V
* en    1 runs; 0 stops it: the input stage's footer opens and its output is held at vdd, so
*       out rests at vdd with no static current
* out   full-swing clock (inverted five times from in) into 200 fF of clock tree
*
* Input stage (equal to the one in div2, so both VCO sides see the same load): a MIM coupling
* capacitor into a self-biased inverter with a high-po feedback resistor; en cuts the inverter's
* nfet by a series footer and pulls its output to vdd. Then four inverters tapered about 2.5x a
* stage (a 3-stage taper of 3x gave 86 ps rise at typical; 4 stages 61 ps at the slow corner).
* With en = 0: s1 = vdd, s2 = 0, s3 = vdd, s4 = 0, out = vdd, no static current.
* Bench vco (schematic, band 8, vctl 0.9 V, 200 fF): edges 43/37 ps (rise/fall, 10-90 %) and 5.3 mW
* at typical, 55/50 ps and 4.6 mW at slow, 35/29 ps and 5.9 mW at fast; duty 48 to 51 %. The tree
* alone takes 1.6 mW at 2.4 GHz; the rest is the taper that keeps the slow corner under 60 ps.
* Junction areas: ad = as = 0.29 um x W, pd = ps = 2 x (W + 0.29 um), per finger (m = fingers).
* Wire loads cw_* are estimates for a compact floor plan, removed once the block is drawn.

.subckt buf vdd vss en in out

* ---- AC-coupled self-biased input stage --------------------------------------------------
xcc in a sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF: 10x the inverter's gate load, so the input loses under 10 % of its swing
xrf s1 a vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 19 kOhm feedback: self-bias at the trip point; with cc a high-pass far under the band
xmp1 s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the nfet for a trip point near vdd/2
xmn1 s1 a f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared input-stage size with div2
xmnf f1 en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series footer for en, 3x the inverter's nfet so it costs under a third of its drive
xmpe s1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: only holds s1 at vdd while en = 0
cw_s1 s1 vss 2f $ wire from the input stage to the second inverter

* ---- tapered inverters ----------------------------------------------------------------------
* s2 is a replica of the input stage (same sizes, same footer, held on): it trips at the input
* stage's self-bias point at every corner, so the slow, partial-swing s1 is cut at its middle
* (duty 48 to 51 % over the corners at band 8; 44 % at the slow corner without the replica footer).
xmp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of the input stage's pfet
xmn2 s2 s1 f2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of the input stage's nfet
xmf2 f2 vdd vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ replica footer, always on
cw_s2 s2 vss 4f $ wire to s3
xmp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 $ 12 um, 3x s2: squares s2's slow edge
xmn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 $ 5 um: 2.4:1 puts its trip point on the middle of s2's slow edge (2:1 gave 46 %, 3:1 gave 54 % duty)
cw_s3 s3 vss 4f $ wire to s4
xmp4 s4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10 $ 40 um, about 3x s3
xmn4 s4 s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ 16 um
cw_s4 s4 vss 4f $ wire to the output stage
xmp5 out s4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=26 $ 104 um: 200 fF rises in about 55 ps at the slow corner (88 um: 60 ps)
xmn5 out s4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=20 $ 40 um: the fall a little faster than the rise
cw_out out vss 10f $ wire to the clock tree's root

.ends buf
