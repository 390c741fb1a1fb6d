Kutani ten-cycle deck: the IP on transistors, ten reference cycles in lock at a fractional word
* Every analog block of the IP (blocks/top.spice) on transistors, started in lock at the word 12.1
* (2.42 GHz), the modulus bits from a fixed MASH-like pattern through kit flip-flops clocked by the
* divided clock. Four runs in one deck (alterparam):
*   k1, k2   the PFD held clear (no pump current flows: the offset current starts with the first up
*            pulse), vctl preset 0.1 V below and above the corner's guess: the VCO's frequency at two
*            vctl (Kvco and its sign, DR-15), the divided edges and the reference's path delay
*   lag,lead vctl preset at the lock voltage interpolated from k1 and k2; the reference placed so that
*            the divided edges of the ten cycles lag it on average by the locked lag plus or minus
*            0.5 ns; the PFD released one reference cycle before the ten cycles
* Each lag and lead run is repeated with the DAC disabled (dac_en = 0, the same code sent): the
* cancellation DAC's charge in each cycle is the filter's charge in that cycle's window with the DAC
* on less the same window with it off (the bench's meter: ngspice's .probe reaches only the deck's
* own instances, not xip.xcdac inside the IP, and blocks/*.spice carry no meter).
* benches/cycles_post.py reads the six records and prints count_errors (divided periods whose VCO
* cycle count differs from twice the modulus sent) and correction_fc (the net pump charge over the ten
* cycles, signed by the measured sign of Kvco so that a correcting charge is positive; the smaller of
* the lead and the lag case), both from the runs with the DAC on, and dac_corr (the correlation over
* the ten cycles between each cycle's DAC charge and minus the code sent; the worse of lag and lead).
*
* Around the IP, as in benches/loop.sp:
*   reference   100 MHz pulse source through 50 ohm into kit inverters (the chip's input inverter)
*   modulus     the pattern's complement at the D inputs of three kit flip-flops (dfxtp_1) clocked by
*               div through a kit clock buffer, their Q through kit inverters (inv_2) to p0..p2: the
*               MASH's output register and drivers (DR-15)
*   DAC code    a fixed code pattern the same way: the row and column thermometers' complements at 14
*               more flip-flops on the same clock, their Q through kit inverters to dr0..dr6, dc0..dc6;
*               dac_en on with cp_en (held by a source at the gate, as cp_en)
*   controls    band and trim held by sources at the gates; the releases through kit inverters
*   supplies    vdda feeds the IP, vddd the kit cells
*   load        clk_out drives the 200 fF clock tree
*
* This deck's runs (schematic, PFD extracted; `signoff sim` of bench cycles at each corner, the VCO with
* its filtered tail):
*            k1 / k2 (GHz at V)                 lock     count  charge lag / lead   correction  time
*   typical  2.41631 at 0.75, 2.43136 at 0.95   0.799 V    0    +364 / -537 fC      364 fC      7.9 min
*   slow     2.41806 at 0.87, 2.43179 at 1.07   0.898 V    0    +533 / -227 fC      227 fC      7.6 min
*   fast     2.41298 at 0.79, 2.42677 at 0.99   0.892 V    0    +200 / -966 fC      200 fC      9.8 min
* With the cancellation DAC in the IP (its segmented cell, schematic; `signoff sim` of bench cycles, six runs):
*            lock     count  charge lag / lead   correction  dac_corr lag / lead   fC a code   time
*   typical  0.808 V    0    +538 / -337 fC      337 fC      0.99868 / 0.99870     2.06 / 2.03  14.5 min
*   slow     0.909 V    0    +494 / -251 fC      251 fC      0.99976 / 0.99979     1.96 / 1.94  14.8 min
*   fast     (signoff sim at fast on the divider with cells 2 and 3's inner nodes held): count 0,
*            correction 110.5 fC, dac_corr 0.99891
*   ff 1.89 V 125 C (guess 1.25 V, the lock voltage not printed; signoff sim at fast --at temp=125, once):
*            --       0    +761 / -402 fC      402 fC      0.99725 / 0.99789     3.48 / 3.49  16.3 min
* (fC a code: the fit of the ten charges against minus the code; Icp T_ck2 / 32 is 2.58 fC at trim 16.)
* (At typical every divided edge sits on a VCO crossing, within a picosecond: benches/cycles_post.py counts
* between the edges moved half a VCO cycle off the crossings.)
* The VCO's start (the tank released from its kick) lifts vctl by about 45 mV for some 10 ns through the
* varactors; k1 and k2 see the same start, so the lock voltage interpolated from them holds the VCO
* within about 0.1 % of 2.42 GHz over the ten cycles (2.4218 / 2.4181 GHz in the lag / lead runs at
* typical, each with its correction under way).
.include blocks/top.spice

* ---- the corner's presets ----
* Band and the guess of the lock voltage for 2.42 GHz at this deck's time steps (reltol 1e-2, 16 ps
* ceiling: the LC VCO runs about 0.35 % slow against the VCO bench, some 0.12 V of vctl).
*   typical (1.80 V, 27 C)   band 9: 2.4174 / 2.4318 GHz at 0.7 / 0.9 V in the model bench's VCO table
*                            (the VCO with its filtered tail and 23/30 top tap): 0.74 V, guess 0.85 V
*   slow    (1.71 V, 125 C)  band 12: 2.4080 / 2.4245 GHz at 0.7 / 0.9 V (model bench's table, slow):
*                            0.85 V, guess 0.97 V at this deck's steps
*   fast    (1.89 V, -40 C)  band 6: 2.4175 / 2.4304 GHz at 0.7 / 0.9 V (vco bench, fast): 0.74 V;
*                            this deck's k1 and k2 at 1.02 and 1.22 V put the lock at 0.89 V: guess 0.89 V
*   ff 1.89 V 125 C          band 6, the calibration's pick there (the count nearer 2.42 GHz at the 0.9 V
*                            preset: band 6 2.4088, band 7 2.4328 GHz, bench vco at fast --at temp=125,
*                            schematic): 2.4204 GHz at 1.1 V in that table, guess 1.25 V at this deck's
*                            steps (the fast corner's offset of 0.15 V); the control block takes it at
*                            1.89 V when the temperature ($temp, the .temp line of signoff's header) is
*                            over 50 C, the -40 C guess otherwise. Run once at ff 1.89 V 125 C; no row.
* (The guesses before the VCO's tail filter, 1.01 / 1.03 / 1.12 V, left the fast run's lock below k1 and
* k2, extrapolated; its lag and lead runs then sat 0.94 and 4.0 ns from the reference and the lag case's
* charge came out with the wrong sign.)
* k1 and k2 run 0.1 V either side of the guess; the lock voltage is interpolated between them.
.param band={vdd < 1.75 ? 12 : (vdd > 1.85 ? 6 : 9)}
.param vguess={vdd < 1.75 ? 0.97 : (vdd > 1.85 ? 0.89 : 0.85)}
Vguess vguess 0 {vguess}   $ read by the control block (@vguess[dc]); drives nothing
.param trim=16
* Run parameters, set by the control block before each run: vctl preset, reference delay at the
* source, PFD release time (beyond the run: held clear).
.param vk=1.0 tdref=1.0n tcls=1
* Divider release; the ten cycles' timing is in the control block.
.param trel=12n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* ---- reference ----
Vrefs refs 0 pulse(0 {vdd} {tdref} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* ---- static controls, held by sources at the inputs' gates (as in benches/loop.sp) ----
.param b0v={vdd*(band-2*floor(band/2))} b1v={vdd*(floor(band/2)-2*floor(band/4))}
.param b2v={vdd*(floor(band/4)-2*floor(band/8))} b3v={vdd*(floor(band/8)-2*floor(band/16))}
.param t0v={vdd*(trim-2*floor(trim/2))} t1v={vdd*(floor(trim/2)-2*floor(trim/4))}
.param t2v={vdd*(floor(trim/4)-2*floor(trim/8))} t3v={vdd*(floor(trim/8)-2*floor(trim/16))}
.param t4v={vdd*(floor(trim/16)-2*floor(trim/32))}
Vb0 b0 0 {b0v}
Vb1 b1 0 {b1v}
Vb2 b2 0 {b2v}
Vb3 b3 0 {b3v}
Vt0 trim0 0 {t0v}
Vt1 trim1 0 {t1v}
Vt2 trim2 0 {t2v}
Vt3 trim3 0 {t3v}
Vt4 trim4 0 {t4v}
Vbias_en bias_en 0 {vdd}
Vvco_en  vco_en  0 {vdd}
Vcp_en   cp_en   0 {vdd}
* the DAC's enable: on with cp_en (den = 1), off in the runs that measure the filter's charge without it
.param den=1
Vdac_en  dac_en  0 {den*vdd}
Vpsel0   psel0   0 {vdd}
Vpsel1   psel1   0 0
* The pump is enabled from the operating point (its servo and gate lines settled there). pre = 1 at the
* operating point clears the offset current's latch and falls at once; the latch then waits for the
* first up pulse, so no charge leaves the filter while the PFD is held clear.
Vpren pren 0 pwl(0 0 0.1n 0 0.2n {vdd})
xipre pren 0 0 vddd vddd pre sky130_fd_sc_hd__inv_1
* Releases through kit inverters: the divider at trel, once the VCO runs; the PFD at tcls, between a
* divided edge and the next reference edge.
Vrel reln 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
Vcls clsn 0 pwl(0 {vdd} {tcls} {vdd} {tcls+0.1n} 0)
xirel1 reln 0 0 vddd vddd div_rst_n sky130_fd_sc_hd__inv_1
xirel2 clsn 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1

* ---- the IP ----
xip vdda 0 ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2
+ dac_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl kutani
ctree clk_out 0 200f

* ---- the modulus bits: kit flip-flops clocked by div, kit inverters to p ----
* Pattern (period 10, mean 12.1): 12 12 13 11 13 11 13 12 12 12, the MASH 1-1's output at 0.1 from its
* zero state. The flip-flops start (.ic) holding the first modulus, which sets the divider's first
* period after its release; the flip-flop that samples at divided edge j takes pattern[j mod 10] (the
* p contract: p set after edge j sets the period from edge j+1). Q is the complement of p (inv_2 after
* it). The D sources change 5 ns after each expected divided edge (edge 1 comes about 4.4 ns after
* the release at typical: 1.9 ns, k1 of this deck) (the edges walk at most 1.1 ns from
* a 10 ns grid over the pattern), far from the sampling edge.
* p = modulus - 8: 12 -> 100, 13 -> 101, 11 -> 011 (p2 p1 p0). D = not p. Edge j samples pattern[j mod 10];
* dfor(j) is when D takes the value for edge j (5 ns after the expected edge j-1).
*   edge j   1  2  3  4  5  6  7  8  9 10 11 12 13 14 15 16 17
*   modulus 12 13 11 13 11 13 12 12 12 12 12 13 11 13 11 13 12
.param tdd={trel+7n} tde=0.1n vdh={vdd}
.func dfor(j) {tdd+10n*(j-2)}
* D0 = not p0: p0 is 1 for moduli 13 and 11, at edges 2..6 and 12..16
Vd0 d0 0 pwl(0 {vdh} {dfor(2)} {vdh} {dfor(2)+tde} 0 {dfor(7)} 0 {dfor(7)+tde} {vdh}
+ {dfor(12)} {vdh} {dfor(12)+tde} 0 {dfor(17)} 0 {dfor(17)+tde} {vdh})
* D1 = not p1: p1 is 1 for modulus 11, at edges 3, 5, 13, 15
Vd1 d1 0 pwl(0 {vdh} {dfor(3)} {vdh} {dfor(3)+tde} 0 {dfor(4)} 0 {dfor(4)+tde} {vdh}
+ {dfor(5)} {vdh} {dfor(5)+tde} 0 {dfor(6)} 0 {dfor(6)+tde} {vdh}
+ {dfor(13)} {vdh} {dfor(13)+tde} 0 {dfor(14)} 0 {dfor(14)+tde} {vdh}
+ {dfor(15)} {vdh} {dfor(15)+tde} 0 {dfor(16)} 0 {dfor(16)+tde} {vdh})
* D2 = not p2: p2 is 0 for modulus 11, at edges 3, 5, 13, 15
Vd2 d2 0 pwl(0 0 {dfor(3)} 0 {dfor(3)+tde} {vdh} {dfor(4)} {vdh} {dfor(4)+tde} 0
+ {dfor(5)} 0 {dfor(5)+tde} {vdh} {dfor(6)} {vdh} {dfor(6)+tde} 0
+ {dfor(13)} 0 {dfor(13)+tde} {vdh} {dfor(14)} {vdh} {dfor(14)+tde} 0
+ {dfor(15)} 0 {dfor(15)+tde} {vdh} {dfor(16)} {vdh} {dfor(16)+tde} 0)
xclkb div 0 0 vddd vddd clkd sky130_fd_sc_hd__clkbuf_2
xff0 clkd d0 0 0 vddd vddd q0 sky130_fd_sc_hd__dfxtp_1
xff1 clkd d1 0 0 vddd vddd q1 sky130_fd_sc_hd__dfxtp_1
xff2 clkd d2 0 0 vddd vddd q2 sky130_fd_sc_hd__dfxtp_1
xip0 q0 0 0 vddd vddd p0 sky130_fd_sc_hd__inv_2
xip1 q1 0 0 vddd vddd p1 sky130_fd_sc_hd__inv_2
xip2 q2 0 0 vddd vddd p2 sky130_fd_sc_hd__inv_2

* ---- the DAC's code: the same register and drivers, one flip-flop a thermometer line ----
* Code q of each divided edge (the code set after edge j runs the DAC's pulse after edge j); the ten
* cycles are edges 4 .. 13 and carry the ten codes qc4 .. qc13 in this order: both signs, -24 to +24,
* unequal values in no order (not a ramp), summing to -2 (5 fC over the ten cycles, against the
* hundreds of fC that cycles_sign reads). Its correlation with itself one and two cycles later is
* under 0.01, so a DAC that acts a cycle late reads near 0, one with the wrong sign near -1. Edges
* 1 .. 3 carry qc11 .. qc13 and edges 14 .. 17 qc4 .. qc7 (period 10, as the modulus pattern).
.param qc4=-2 qc5=4 qc6=-3 qc7=23 qc8=-18 qc9=24 qc10=16 qc11=-1 qc12=-24 qc13=-21
* u = q + 32 = 8 m + l; row line i is (m > i), column line j is (l > j)
.func thrw(c, i) {min(max(floor((c+32)/8) - i, 0), 1)}
.func thcl(c, i) {min(max((c+32) - 8*floor((c+32)/8) - i, 0), 1)}
.func thln(r, c, i) {r*thrw(c, i) + (1-r)*thcl(c, i)}
* One thermometer line: D (its complement, vdh = 1) taken for edge j at dfor(j), a dfxtp_1 on the
* logic's clock, inv_2 to the IP's pin. row = 1: row line i, row = 0: column line i.
.subckt thline clk vddd pin row=1 i=0
.param e1={thln(row,qc11,i)} e2={thln(row,qc12,i)}
.param e3={thln(row,qc13,i)} e4={thln(row,qc4,i)}
.param e5={thln(row,qc5,i)} e6={thln(row,qc6,i)}
.param e7={thln(row,qc7,i)} e8={thln(row,qc8,i)}
.param e9={thln(row,qc9,i)} e10={thln(row,qc10,i)}
.param e11={thln(row,qc11,i)} e12={thln(row,qc12,i)}
.param e13={thln(row,qc13,i)} e14={thln(row,qc4,i)}
.param e15={thln(row,qc5,i)} e16={thln(row,qc6,i)}
.param e17={thln(row,qc7,i)}
Vd d 0 pwl(0 {vdh*(1-e1)} {dfor(2)} {vdh*(1-e1)} {dfor(2)+tde} {vdh*(1-e2)}
+ {dfor(3)} {vdh*(1-e2)} {dfor(3)+tde} {vdh*(1-e3)} {dfor(4)} {vdh*(1-e3)} {dfor(4)+tde} {vdh*(1-e4)}
+ {dfor(5)} {vdh*(1-e4)} {dfor(5)+tde} {vdh*(1-e5)} {dfor(6)} {vdh*(1-e5)} {dfor(6)+tde} {vdh*(1-e6)}
+ {dfor(7)} {vdh*(1-e6)} {dfor(7)+tde} {vdh*(1-e7)} {dfor(8)} {vdh*(1-e7)} {dfor(8)+tde} {vdh*(1-e8)}
+ {dfor(9)} {vdh*(1-e8)} {dfor(9)+tde} {vdh*(1-e9)} {dfor(10)} {vdh*(1-e9)} {dfor(10)+tde} {vdh*(1-e10)}
+ {dfor(11)} {vdh*(1-e10)} {dfor(11)+tde} {vdh*(1-e11)} {dfor(12)} {vdh*(1-e11)} {dfor(12)+tde} {vdh*(1-e12)}
+ {dfor(13)} {vdh*(1-e12)} {dfor(13)+tde} {vdh*(1-e13)} {dfor(14)} {vdh*(1-e13)} {dfor(14)+tde} {vdh*(1-e14)}
+ {dfor(15)} {vdh*(1-e14)} {dfor(15)+tde} {vdh*(1-e15)} {dfor(16)} {vdh*(1-e15)} {dfor(16)+tde} {vdh*(1-e16)}
+ {dfor(17)} {vdh*(1-e16)} {dfor(17)+tde} {vdh*(1-e17)})
xff clk d 0 0 vddd vddd qn sky130_fd_sc_hd__dfxtp_1
xinv qn 0 0 vddd vddd pin sky130_fd_sc_hd__inv_2
.ends thline
xtr0 clkd vddd dr0 thline row=1 i=0
xtr1 clkd vddd dr1 thline row=1 i=1
xtr2 clkd vddd dr2 thline row=1 i=2
xtr3 clkd vddd dr3 thline row=1 i=3
xtr4 clkd vddd dr4 thline row=1 i=4
xtr5 clkd vddd dr5 thline row=1 i=5
xtr6 clkd vddd dr6 thline row=1 i=6
xtc0 clkd vddd dc0 thline row=0 i=0
xtc1 clkd vddd dc1 thline row=0 i=1
xtc2 clkd vddd dc2 thline row=0 i=2
xtc3 clkd vddd dc3 thline row=0 i=3
xtc4 clkd vddd dc4 thline row=0 i=4
xtc5 clkd vddd dc5 thline row=0 i=5
xtc6 clkd vddd dc6 thline row=0 i=6

* ---- start: the filter's nodes at the preset, the flip-flops holding 12 (q = not 100), the tank
* pushed off balance near its running swing so that it starts within a few ns. The flip-flops' state
* is their slave latch node (a_891_413# of the kit's dfxtp_1, equal to Q): q = 1 1 0 ----
.ic v(vctl)={vk} v(xip.cpout)={vk} v(xip.xlf.n1)={vk} v(xip.outp)={vdd/2+0.3} v(xip.outn)={vdd/2-0.3}
+ v(xff0.a_891_413#)={vdd} v(xff1.a_891_413#)={vdd} v(xff2.a_891_413#)=0

.save v(xip.outp) v(xip.outn) v(ref) v(div) v(vctl) v(xip.cpout) v(xip.xlf.n1) v(p0) v(p1) v(p2)
+ @r.xip.xlf.xr1.rbody[i] @r.xip.xlf.xr3.rbody[i] @c.xip.xlf.xc2.c1[i] v(pfd_rst_n)
+ v(dac_en) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)

.control
set num_threads=1
* The loop bench's settings (benches/loop.sp: reltol 1e-2, 16 ps ceiling, bypass off, trap); the
* frequency error they cause is taken out by presetting vctl from k1 and k2 at the same settings.
* `reset` reloads the circuit and its options, so they are set again before each run.
set filetype=binary
let vh = @vdda[dc] / 2
let vg = @vguess[dc]
* at 1.89 V and over 50 C, the hot guess (header: the corner's presets)
let tc = $temp
if vh > 0.925
  if tc > 50
    let vg = 1.25
  end
end
echo "vguess_v = $&vg"
let fref = 100e6
let ftgt = 2 * 12.1 * fref
* k1 and k2: 60 ns each, the PFD held clear
let va = vg - 0.1
let vb = vg + 0.1
let tdk = 1n
alterparam vk = $&va
alterparam tdref = $&tdk
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p 60n 0 16p
let vd = v(xip.outp) - v(xip.outn)
meas tran ka0 when vd=0 rise=1 td=32n
meas tran ka1 when vd=0 rise=41 td=32n
meas tran da4 when v(div)=vh rise=4
meas tran ra when v(ref)=vh rise=2
* a measure's result lives in its run's plot: keep it in variables for the runs that follow
set fa = "$&ka0"
set fa1 = "$&ka1"
set da4 = "$&da4"
set ra = "$&ra"
write cycles_k1.raw vd v(div) v(ref) v(vctl) v(p0) v(p1) v(p2)
alterparam vk = $&vb
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p 60n 0 16p
let vd = v(xip.outp) - v(xip.outn)
meas tran kb0 when vd=0 rise=1 td=32n
meas tran kb1 when vd=0 rise=41 td=32n
meas tran db4 when v(div)=vh rise=4
set fb = "$&kb0"
set fb1 = "$&kb1"
set db4 = "$&db4"
write cycles_k2.raw vd v(div) v(ref) v(vctl) v(p0) v(p1) v(p2)
let fa = 40 / ($fa1 - $fa)
let fb = 40 / ($fb1 - $fb)
let vlock = va + (ftgt - fa) * (vb - va) / (fb - fa)
let x = (vlock - va) / (vb - va)
let t4 = $da4 + x * ($db4 - $da4)
* reference path delay: the source's edge (tdref + 10 ns + 50 ps at half swing) to ref at the IP
let dref = $ra - (tdk + 10n + 50p)
echo "k1: vctl $&va f $&fa  k2: vctl $&vb f $&fb  lock at $&vlock  edge 4 at $&t4  ref delay $&dref"
* Divided edges j = 4 .. 13 at the lock voltage: t4 + 2 T sum of the moduli from period 4 on; period
* [j, j+1] holds pattern[(j - 1) mod 10] (period [1, 2] is the flip-flops' start value, pattern[0]).
* Moduli of periods 4 .. 12: 11 13 11 13 12 12 12 12 12; cumulative from edge 4: 0 11 24 35 48 60 72
* 84 96 108.
compose cum values 0 11 24 35 48 60 72 84 96 108
let tj = t4 + 2 * cum / ftgt
let kk = vector(10)
let tmean = mean(tj - kk / fref)
* The ten cycles: reference edges paired with divided edges 4 .. 13 (edge 1 is the divider's first
* after its release). The locked lag of the divided edge behind the reference is Tref x Ibleed / Icp =
* 10 ns / 8 = 1.25 ns (the loop bench measured 1.22 ns at typical); the offset is 0.5 ns each way.
let lag0 = 1.25n
let dphi = 0.5n
* Both cases' settings are computed here and kept in variables (a vector lives in its run's plot).
let tr0 = tmean - lag0 - dphi
let tsrc = tr0 - dref - 50p
let tsrc = tsrc - 10n * floor(tsrc / 10n)
set vlock = "$&vlock"
set tsrc_lag = "$&tsrc"
let tc = tr0 - 13n
set tc_lag = "$&tc"
let tstop = tr0 + 104n
set tstop_lag = "$&tstop"
set tr0_lag = "$&tr0"
let tr0 = tmean - lag0 + dphi
let tsrc = tr0 - dref - 50p
let tsrc = tsrc - 10n * floor(tsrc / 10n)
set tsrc_lead = "$&tsrc"
let tc = tr0 - 13n
set tc_lead = "$&tc"
let tstop = tr0 + 104n
set tstop_lead = "$&tstop"
set tr0_lead = "$&tr0"
* lag case: the reference edge paired with divided edge 4 sits lag0 + dphi before it on average
echo "lag: reference source delay $tsrc_lag, PFD released at $tc_lag, first of the ten reference edges at $tr0_lag"
alterparam vk = $vlock
alterparam tdref = $tsrc_lag
alterparam tcls = $tc_lag
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p $tstop_lag 0 16p
let vd = v(xip.outp) - v(xip.outn)
let ir1 = @r.xip.xlf.xr1.rbody[i]
let ir3 = @r.xip.xlf.xr3.rbody[i]
let ic2 = @c.xip.xlf.xc2.c1[i]
write cycles_lag.raw vd v(div) v(ref) v(vctl) v(xip.cpout) v(xip.xlf.n1) v(p0) v(p1) v(p2) ir1 ir3 ic2 v(pfd_rst_n) v(dac_en) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
* lag case with the DAC off: the filter's charge without the DAC's pulses
alterparam den = 0
alterparam vk = $vlock
alterparam tdref = $tsrc_lag
alterparam tcls = $tc_lag
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p $tstop_lag 0 16p
let ir1 = @r.xip.xlf.xr1.rbody[i]
let ir3 = @r.xip.xlf.xr3.rbody[i]
let ic2 = @c.xip.xlf.xc2.c1[i]
write cycles_lag_off.raw v(div) v(ref) ir1 ir3 ic2 v(pfd_rst_n) v(dac_en) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
alterparam den = 1
* lead case: lag0 - dphi
echo "lead: reference source delay $tsrc_lead, PFD released at $tc_lead, first of the ten reference edges at $tr0_lead"
alterparam vk = $vlock
alterparam tdref = $tsrc_lead
alterparam tcls = $tc_lead
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p $tstop_lead 0 16p
let vd = v(xip.outp) - v(xip.outn)
let ir1 = @r.xip.xlf.xr1.rbody[i]
let ir3 = @r.xip.xlf.xr3.rbody[i]
let ic2 = @c.xip.xlf.xc2.c1[i]
write cycles_lead.raw vd v(div) v(ref) v(vctl) v(xip.cpout) v(xip.xlf.n1) v(p0) v(p1) v(p2) ir1 ir3 ic2 v(pfd_rst_n) v(dac_en) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
* lead case with the DAC off: the filter's charge without the DAC's pulses
alterparam den = 0
alterparam vk = $vlock
alterparam tdref = $tsrc_lead
alterparam tcls = $tc_lead
reset
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p $tstop_lead 0 16p
let ir1 = @r.xip.xlf.xr1.rbody[i]
let ir3 = @r.xip.xlf.xr3.rbody[i]
let ic2 = @c.xip.xlf.xc2.c1[i]
write cycles_lead_off.raw v(div) v(ref) ir1 ir3 ic2 v(pfd_rst_n) v(dac_en) v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dc0) v(dc1) v(dc2) v(dc3) v(dc4) v(dc5) v(dc6)
alterparam den = 1
rusage all
.endc
.end
