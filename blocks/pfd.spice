* pfd: tri-state phase-frequency detector; rising edges of ref and div compared.
*
* Two static D=1 flip-flops with an asynchronous clear (pfd_ff). The AND of their states (a NAND), through
* an RC delay (res_high_po into an nfet gate capacitor) and a NAND with rst_n, clears both: the clear
* arrives 150 to 300 ps after the second edge at every corner, so both outputs rise fully at zero phase
* error and the pump's switches turn fully on for any phase error (no dead zone). Most of that time is the
* RC and ramp-driven stages: the resistor moves about -16/+19% over the corners and the gate capacitor
* about 3%, so the pulse moves by 1.4x from fast to slow where a plain gate chain moves by 1.9x.
* rst_n = 0 drives the clear statically and holds both flip-flops clear with the inputs running (wake:
* the reference side holds the PFD clear until the divider is released). Each flip-flop drives a
* complementary pair (pfd_obuf) whose halves cross within 8 ps, for the pump's level shifters.
*
* up = 1: the divided edge lags the reference edge (ref came first): the loop raises the frequency.
*
* About 0.09 mW at 100 MHz (bench benches/pfd.sp, schematic with the former wire estimates).
* Bench benches/pfd_drawn.sp (signoff/kutani_pfd.toml, loaded by the pump's switch drives), reset pulse at
* typical / slow / fast, extracted from layout/pfd.tcl (216 fF of wiring): 230 / 269 / 193 ps (signoff run
* of signoff/kutani_pfd.toml). The first drawn version, with the delay sized on estimated wire loads
* (xrd l 14, xcd l 1), gave 321 / 379 / 269 ps: the drawn wires put 6.3 fF on a, 5.3 fF on d, 10.3 fF on rst
* and 11.3 fF on each q where about 1, 0, 2 and 1 fF had been estimated; the delay was resized (l 5,
* l 0.75). This schematic without the wires gives about 135 ps at typical: the configurations simulate
* the extracted PFD.
* Junction areas: ad = as = w x 0.29 um, pd = ps = 2 w + 0.58 um (one contacted diffusion a side).
* Drawn in layout/pfd.tcl (signoff/kutani_pfd.toml): the wire loads are the extraction's, none are estimated here.

.subckt pfd vdd vss rst_n ref div up upb dn dnb
xfu vdd vss ref rst qu pfd_ff        $ reference flip-flop: set by ref's rising edge
xfd vdd vss div rst qd pfd_ff        $ divider flip-flop: set by div's rising edge
xou vdd vss qu up upb pfd_obuf       $ up / upb pair for the pump's up switch drive
xod vdd vss qd dn dnb pfd_obuf       $ dn / dnb pair for the pump's down switch drive

* ---- reset: rst = NOT(rst_n AND NOT(qu AND qd, delayed)) ----
* a: NAND of both states; falls when both flip-flops are set and drives the delay resistor.
xan1 a qu an1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ two stacks in swapped order: qu and qd see equal loads
xan2 an1 qd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ and no up/dn skew from stack order; 2x min each, small
xan3 a qd an2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ on q so the last-set q's edge is not slowed (its Miller
xan4 an2 qu vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ load bends up-minus-dn near zero phase)
xap1 a qu vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a's rise only ends the clear: min
xap2 a qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same
* RC: about 2 kOhm into about 20 fF (the gate capacitor, the NAND below and the drawn wire on d)
xrd a d vss sky130_fd_pr__res_high_po w=1 l=5                                                  $ about 2 kOhm: with the drawn wires (a 6.3 fF, d 5.3, rst 10.3) the pulse sits in 150-300 ps; l 14 gave 321/379/269 ps extracted
xcd vss d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.75 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ ~6 fF gate capacitor, inverted while d is above Vtn (d's falling edge counts)
* rst: NAND of d and rst_n with a high switching threshold (strong pfet on d), so it trips early on d's
* falling ramp; it drives the clear of four latches (about 15 um of gate).
xrp1 rst d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       $ starts the clear: strong, trips near 1.1 V
xrp2 rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rst_n = 0 holds rst high: static, 2x min
xrn1 rst d rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak series pair: only ends the clear
xrn2 rn1 rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
.ends pfd

* pfd_ff: rising-edge D=1 flip-flop with asynchronous clear r (active high), static.
*   m  = NOT(c.mb + r): set to 1 while c = 0, held while c = 1, cleared by r (master)
*   x  = NAND(c, m): falls on c's rising edge when m = 1
*   q  = NOT(x.qb + r): set when x falls, held, cleared by r (slave)
* Every node is driven or latched at all times: no dynamic storage while an input stops in standby.
.subckt pfd_ff vdd vss c r q
* master AOI21: m
xmn1 m c mn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold path only: min
xmn2 mn1 mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold path only: min
xmn3 m r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ clear of m, not timing-critical: min
xmp1 mp1 r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with the set device: 2x min
xmp2 m c mp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ arms m while c = 0: 2x min
xmp3 m mb mp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold path only: min
xin1 mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch feedback: min
xip1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch feedback: min
* NAND2: x (clock-to-output path)
xxn1 x c xn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ series pair on the clock path: 2x min
xxn2 xn1 m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same
xxp1 x c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ x's rise follows the clear: min
xxp2 x m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
* slave AOI21: q
xqn1 q x qn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ hold path only: min
xqn2 qn1 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ hold path only: min
xqn3 q r vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18   $ clear ends the output pulse: a fast, full q edge
xqp1 qp1 r vdd vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18   $ series with the set device, equal to it
xqp2 q x qp1 vdd sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0.957 pd=7.18 ps=7.18     $ sets q: q must settle well inside a 180 ps pulse
xqp3 q qb qp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ hold path only: min
xin2 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch feedback: min
xip2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ latch feedback: min
.ends pfd_ff

* pfd_obuf: o = q and ob = NOT q with equal delay. q is first buffered (so nothing fights the latch),
* then split: two inverters to ob, an always-on transmission gate and an inverter to o; a weak
* cross-coupled pair pulls the two middle nodes into step so that o and ob cross together.
.subckt pfd_obuf vdd vss q o ob
xi0n xq q vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ isolates the latch; drives both halves (~6 um of gate)
xi0p xq q vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   $ 2x for equal edges
xi1n ya xq vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   $ inverting half: n/p ratio set so o and ob cross
xi1p ya xq vdd vdd sky130_fd_pr__pfet_01v8 w=2.3 l=0.15 ad=0.667 as=0.667 pd=5.18 ps=5.18   $ within +-8 ps on both edges at every corner
xtgn xq vdd yb vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06   $ pass half: nfet narrow so the falling pass matches the inverter
xtgp xq vss yb vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62   $ pfet passes the rising edge
xkan yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak cross-couple: long, aligns the crossings
xkap yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
xkbn ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
xkbp ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ same
xo1n ob ya vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ drives one of the pump's switch drivers, ~20 fF with wire
xo1p ob ya vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2x for equal edges
xo2n o yb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ equal to the other half
xo2p o yb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ equal to the other half
.ends pfd_obuf
