Kutani standby deck: the IP in standby, its supply power and the control voltage's droop
* The IP (blocks/top.spice) on transistors in standby as the sequencer holds it (DR-1, DR-8): pump
* tri-stated (cp_en = 0), VCO and dividers stopped (vco_en = 0, div_rst_n = 0), PFD held clear
* (pfd_rst_n = 0) with the reference still arriving, bias on (bias_en = 1), band and trim codes held at
* their locked values, preset off. The filter starts at the corner's lock voltage.
* Two runs (alterparam):
*   power   300 ns with the 100 MHz reference running into the held PFD: the IP's supply current
*   droop   100 us with the reference held low: its first edge is moved past the run (the same state
*           otherwise; 10^4 reference cycles of edges, each a breakpoint, would cost some 10^6 time points
*           and move nothing on vctl, where the pump is off)
* benches/standby_post.py prints power_mw (mean supply power of the IP over the last 20 whole reference
* cycles of the first run) and droop_mv_100us (vctl's fall over the 100 us of the second run).
*
* This deck's runs (schematic, `signoff sim` of bench standby, about 2 minutes a corner), with blocks/cp.spice
* as it stood at 22:20 (md5 89980337):
*   typical 1.14 mW, droop 0.054 mV; slow 0.89 mW, 0.36 mV; fast 1.48 mW, 0.069 mV
* Where the current goes at typical (an operating point of the same state, each block on its own supply):
* pump 477 uA (with cp_en = 0 its up source, replica, down sink and x buffer still carry 100 to 134 uA
* each), bias 92 uA, VCO 66 uA (its bias diode takes ib_vco, 50 uA, with the tail off), PFD, dividers and
* buffer under 10 nA each. The stretch row's 1 mW is missed at typical and fast by the pump's core.
.include blocks/top.spice

* Band and the lock voltage for 2.42 GHz at the corner (the VCO bench's tables, schematic): band 9 at
* 0.89 V typical, band 12 at 0.90 V slow, band 6 at 0.98 V fast.
.param band={vdd < 1.75 ? 12 : (vdd > 1.85 ? 6 : 9)}
.param vlock={vdd < 1.75 ? 0.90 : (vdd > 1.85 ? 0.98 : 0.89)}
.param trim=16
.param refdel=1n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* ---- reference: pulse source through 50 ohm into kit inverters (the chip's input inverter) ----
Vrefs refs 0 pulse(0 {vdd} {refdel} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* ---- codes held, enables in standby: sources at the gates, as in benches/loop.sp ----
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
Vbias_en bias_en  0 {vdd}
Vvco_en  vco_en   0 0
Vcp_en   cp_en    0 0
Vpre     pre      0 0
Vpsel0   psel0    0 {vdd}
Vpsel1   psel1    0 0
Vpfdr    pfd_rst_n 0 0
Vdivr    div_rst_n 0 0
* the MASH's bits held (modulus 12: p = 100)
Vp0 p0 0 0
Vp1 p1 0 0
Vp2 p2 0 {vdd}
* the cancellation DAC as the chip holds it: enabled with the pump (dac_en is the cp_en net, off here)
* and the logic's register holding the code of the MASH in reset, q = 0 (u = 32: m = 4, l = 0)
Vdr0 dr0 0 {vdd}
Vdr1 dr1 0 {vdd}
Vdr2 dr2 0 {vdd}
Vdr3 dr3 0 {vdd}
Vdr4 dr4 0 0
Vdr5 dr5 0 0
Vdr6 dr6 0 0
Vdc0 dc0 0 0
Vdc1 dc1 0 0
Vdc2 dc2 0 0
Vdc3 dc3 0 0
Vdc4 dc4 0 0
Vdc5 dc5 0 0
Vdc6 dc6 0 0

xip vdda 0 ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2
+ cp_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl kutani
ctree clk_out 0 200f

.ic v(vctl)={vlock} v(xip.cpout)={vlock} v(xip.xlf.n1)={vlock}
.save v(vctl) v(xip.cpout) v(xip.xlf.n1) i(vdda) v(vdda) v(ref)

.control
set num_threads=1
set filetype=binary
option method=gear
option reltol=1e-4
option abstol=1e-13
option vntol=1e-7
tran 10p 300n 0 50p
let idd = i(vdda)
write standby_power.raw idd v(vdda) v(ref) v(vctl)
alterparam refdel = 1
reset
option method=gear
option reltol=1e-4
option abstol=1e-13
option vntol=1e-7
tran 1n 100u 0 20n
write standby_droop.raw v(vctl) v(xip.cpout) v(xip.xlf.n1)
.endc
.end
