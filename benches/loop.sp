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
*   controls    band, trim and enables held by sources; the releases (resets, cp_en) through kit inverters
*   supplies    vdda feeds the IP alone (its power is the row); vddd feeds the kit cells
*   load        clk_out drives the 200 fF clock tree
.include blocks/top.spice

* Word 12 + (104858 + 1/2) / 2^20 = 12.1000008583 (the MASH adds half an LSB of dither on average):
* 2.420000172 GHz. The d_cosim line below states it to the MASH and to loop_post.py.
* Preset codes and voltages: band 9 reaches 2.42 GHz at vctl 0.891 V in the VCO bench's table at typical
* (2.4206 GHz at 0.9 V, about 70 MHz/V). At this deck's time steps (below) the same VCO, with the divider
* running and the pump off, measured 2.41661, 2.41939 and 2.42218 GHz at vctl 0.964, 1.004 and 1.043 V
* over 200 to 300 ns (70 MHz/V): 2.42000 GHz at 1.012 V. The tank's start-up leaves about 1 mV on the
* filter, so vctl and the filter's nodes start at 1.011 V. Trim 16 is the nominal pump current (100 uA).
.param band=9 trim=16 vpre0=1.011
* Reference phase: sets the phase error at the close. With the reference at 1.38 ns, a 500 ns run of this
* deck had the divided edges' mean lag at -0.37 ns over the 20 periods before tclose (the MASH's period
* of 10 edges twice), against 1.22 ns in lock (first 6 us run): 0.94 ns earlier puts the close at about
* -0.65 ns, the divided clock early.
.param tref=0.44n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* ---- reference ----
Vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* ---- static controls: codes and enables held by sources at the inputs' gates ----
* They do not switch during the run, so a source at a gate is what a driving gate would present; kit
* inverters here cost 34 transistors' evaluations at every time point for nothing (0.9x the run's time).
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
* Enables on from the start; preset off; psel = 1 (0.9 V).
Vbias_en bias_en 0 {vdd}
Vvco_en  vco_en  0 {vdd}
Vpre     pre     0 0
Vpsel0   psel0   0 {vdd}
Vpsel1   psel1   0 0
* Releases, in the sequencer's order (the ref side releases the divider, then the PFD: DR-1): the divider
* and the MASH at trel, once the VCO has started; the PFD and the pump at tclose, between reference
* edges, once the MASH's pipeline has filled. Its first 16 divided periods hold modulus 12 (the reset
* value) against the word's 12.1, a walk of 1.3 ns that the loop must not take as its start error; the
* loop is closed on a divided clock that already runs at the word, as after band search and trim.
.param trel=100n
.param tclose=405n
Vrel reln 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
Vcls clsn 0 pwl(0 {vdd} {tclose} {vdd} {tclose+0.1n} 0)
xirel1 reln 0 0 vddd vddd div_rst_n sky130_fd_sc_hd__inv_1
xirel2 clsn 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1
xirel3 clsn 0 0 vddd vddd cp_en sky130_fd_sc_hd__inv_1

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
* Cost (DR-14): time points of 8 to 16 ps, set by the IP's own edges at 2.4 GHz and the 16 ps ceiling.
* Trials of 60 to 300 ns (docs/design-notes.md) chose reltol = 1e-2 with abstol 1e-10 and vntol 1e-5
* (about half the cost of reltol = 2e-3) and the 16 ps ceiling (0.8x the cost of 8 ps). Trapezoidal
* integration at these settings runs the LC VCO about 0.35 % slow against the VCO bench, so the loop locks
* with vctl about 120 mV higher than the silicon would; the loop measures its frequency against the
* reference, so lock_ppm is not moved by it, and the presets above come from the VCO at these settings.
* Device bypass stays off: it does not conserve the varactors' charge and pumped 25 uA out of vctl.
option method=trap
option klu
option reltol=1e-2
option abstol=1e-10
option vntol=1e-5
tran 8p 6.0u 0 16p
meas tran iavg avg i(vdda) from=4.0u to=6.0u
meas tran vavg avg v(vdda) from=4.0u to=6.0u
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
