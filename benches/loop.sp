Kutani loop bench: the closed loop with every analog block on transistors and the MASH in Icarus
* The IP (blocks/top.spice) at a fractional word, started from preset codes and filter voltages with a
* phase error, run until it has settled. Prints power_mw here; benches/loop_post.py prints lock_ppm from
* the VCO's own zero crossings over the last 200 reference cycles.
*
* Around the IP, as on the chip:
*   reference   100 MHz pulse source through 50 ohm into a kit inverter (the chip's input inverter)
*   logic       the MASH (rtl/kutani_mash2.sv in benches/loop_mash.sv) under d_cosim, clocked by the
*               transistor divider's output through a kit clock buffer; its modulus bits leave through
*               bridges and reach the divider through kit inverters (DR-15)
*   controls    band, trim, enables and resets from sources through kit inverters
*   supplies    vdda feeds the IP alone (its power is the row); vddd feeds the kit cells
*   load        clk_out drives the 200 fF clock tree
.include blocks/top.spice

* Word 12 + (104858 + 1/2) / 2^20 = 12.1000008583 (the MASH adds half an LSB of dither on average):
* 2.420000172 GHz. The d_cosim line below states it to the MASH and to loop_post.py.
* Preset codes and voltages: band 9 reaches 2.42 GHz at vctl 0.891 V in the VCO bench's table at typical
* (2.4206 GHz at 0.9 V, about 70 MHz/V); trim 16 is the nominal pump current (100 uA); vctl and the filter's
* nodes start at that voltage.
.param band=9 trim=16 vpre0=0.891
* Reference phase: the delay puts the first divided edge at least 0.5 ns off its locked lag.
.param tref=1.38n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* ---- reference ----
Vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* ---- control bits through kit inverters (each source states the inverted bit) ----
.param b0v={vdd*(1-(band-2*floor(band/2)))} b1v={vdd*(1-(floor(band/2)-2*floor(band/4)))}
.param b2v={vdd*(1-(floor(band/4)-2*floor(band/8)))} b3v={vdd*(1-(floor(band/8)-2*floor(band/16)))}
.param t0v={vdd*(1-(trim-2*floor(trim/2)))} t1v={vdd*(1-(floor(trim/2)-2*floor(trim/4)))}
.param t2v={vdd*(1-(floor(trim/4)-2*floor(trim/8)))} t3v={vdd*(1-(floor(trim/8)-2*floor(trim/16)))}
.param t4v={vdd*(1-(floor(trim/16)-2*floor(trim/32)))}
Vb0 b0n 0 {b0v}
Vb1 b1n 0 {b1v}
Vb2 b2n 0 {b2v}
Vb3 b3n 0 {b3v}
Vt0 t0n 0 {t0v}
Vt1 t1n 0 {t1v}
Vt2 t2n 0 {t2v}
Vt3 t3n 0 {t3v}
Vt4 t4n 0 {t4v}
xib0 b0n 0 0 vddd vddd b0 sky130_fd_sc_hd__inv_1
xib1 b1n 0 0 vddd vddd b1 sky130_fd_sc_hd__inv_1
xib2 b2n 0 0 vddd vddd b2 sky130_fd_sc_hd__inv_1
xib3 b3n 0 0 vddd vddd b3 sky130_fd_sc_hd__inv_1
xit0 t0n 0 0 vddd vddd trim0 sky130_fd_sc_hd__inv_1
xit1 t1n 0 0 vddd vddd trim1 sky130_fd_sc_hd__inv_1
xit2 t2n 0 0 vddd vddd trim2 sky130_fd_sc_hd__inv_1
xit3 t3n 0 0 vddd vddd trim3 sky130_fd_sc_hd__inv_1
xit4 t4n 0 0 vddd vddd trim4 sky130_fd_sc_hd__inv_1
* Enables on from the start; preset off; psel = 1 (0.9 V).
Vone onen 0 0
Vzero offn 0 {vdd}
xibias onen 0 0 vddd vddd bias_en sky130_fd_sc_hd__inv_1
xivco  onen 0 0 vddd vddd vco_en sky130_fd_sc_hd__inv_1
xipre  offn 0 0 vddd vddd pre sky130_fd_sc_hd__inv_1
xips0  onen 0 0 vddd vddd psel0 sky130_fd_sc_hd__inv_1
xips1  offn 0 0 vddd vddd psel1 sky130_fd_sc_hd__inv_1
* The pump is enabled, and the PFD and divider released, after the VCO has started (as the sequencer
* does): resets and cp_en rise at trel, between reference edges.
.param trel=100n
Vrel reln 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
xirel1 reln 0 0 vddd vddd div_rst_n sky130_fd_sc_hd__inv_1
xirel2 reln 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1
xirel3 reln 0 0 vddd vddd cp_en sky130_fd_sc_hd__inv_1

* ---- the IP ----
xip vdda 0 ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2 clk_out div vctl kutani
ctree clk_out 0 200f

* ---- the MASH: clock from the divider through a kit clock buffer, bits back through kit inverters ----
xclkb div 0 0 vddd vddd clkd sky130_fd_sc_hd__clkbuf_2
Vmrst mrsts 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {trel} 0 {trel+0.1n} {vdd})
abr [clkd mrsts] [dclk drst] adcb
amash [dclk drst] [pn2 pn1 pn0] mash
.model mash d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_mash" "+nint=12" "+frac=104858"]
adb [pn2 pn1 pn0] [pa2 pa1 pa0] dacb
xip0 pa0 0 0 vddd vddd p0 sky130_fd_sc_hd__inv_2
xip1 pa1 0 0 vddd vddd p1 sky130_fd_sc_hd__inv_2
xip2 pa2 0 0 vddd vddd p2 sky130_fd_sc_hd__inv_2
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* ---- start: filter nodes near their settled values, the tank pushed off balance to start ----
.ic v(vctl)={vpre0} v(xip.cpout)={vpre0} v(xip.xlf.n1)={vpre0} v(xip.outp)={vdd/2+0.1} v(xip.outn)={vdd/2-0.1}

* Only the vectors that the figures need are kept (every node would take gigabytes over the run).
.save v(xip.outp) v(xip.outn) v(ref) v(div) v(vctl) i(vdda) v(vdda)

.control
set num_threads=1
* Cost (DR-14): about 650,000 time points of 5 to 9 ps, set by the IP's own edges at 2.4 GHz. KLU and
* reltol = 2e-3 cut the cost of a point against the defaults (60 ns trials); the loop measures its frequency
* against the reference, so the VCO's small numerical frequency error is taken up by the loop like any
* other tuning offset. Device bypass stays off: it does not conserve the varactors' charge and pumped
* 25 uA out of vctl in a trial.
option method=trap
option klu
option reltol=2e-3
tran 8p 5.2u 0 8p
meas tran iavg avg i(vdda) from=3.2u to=5.2u
meas tran vavg avg v(vdda) from=3.2u to=5.2u
let pmw = -iavg*vavg*1e3
echo "power_mw = $&pmw"
let vcod = v(xip.outp) - v(xip.outn)
let vref = v(ref)
let vdiv = v(div)
set filetype=binary
write loop.raw vcod vref vdiv v(vctl)
rusage all
.endc
.end
