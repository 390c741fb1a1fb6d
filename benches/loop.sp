Kutani loop bench: the closed loop with every analog block on transistors and the MASH in Icarus
* The IP (blocks/top.spice) at a fractional word, started from preset codes and filter voltages with a
* phase error, run until it has settled (3.0 us). Prints power_mw here; benches/loop_post.py prints lock_ppm from
* the VCO's own zero crossings over the last 200 reference cycles.
*
* Around the IP, as on the chip:
*   reference   100 MHz pulse source through 50 ohm into a kit inverter (the chip's input inverter)
*   logic       the MASH (rtl/kutani_mash2.sv in benches/loop_mash.sv) under d_cosim, clocked by the
*               transistor divider's output through a kit clock buffer; its modulus bits leave through
*               bridges and reach the divider through kit inverters (DR-15); the cancellation DAC's
*               row and column thermometers (kutani_mash2's dac_row, dac_col, registered with p) leave
*               the same way to dr0..dr6 and dc0..dc6; dac_en is the cp_en net (the DAC on with the pump)
*   controls    band, trim and enables held by sources; the releases (resets, cp_en) through kit inverters
*   supplies    vdda feeds the IP alone (its power is the row); vddd feeds the kit cells
*   load        clk_out drives the 200 fF clock tree
.include blocks/top.spice

* Word 12 + 104858 / 2^20 = 12.1000003815 (the MASH's LSB dither has zero mean):
* 2.420000076 GHz. The d_cosim line below states it to the MASH and to loop_post.py.
* Preset codes: band 9 holds 2.42 GHz near the middle of the pump's range at this deck's steps (settled vctl
* 0.818 V, below). Trim 16 is the nominal pump current (100 uA).
* Settled voltage: with the cancellation DAC in the loop, vctl's mean over the window is 0.8180 V (this
* deck's runs at typical below). Free-running at these steps (pump off, a 0.30 us scratch copy of this
* deck, before the DAC) the VCO reaches the word's 2.4200001 GHz near 0.819 V.
* Reference phase and filter preset, set together on this deck with the DAC (signoff sim of bench loop at
* typical, drawn PFD and pump, schematic DAC): at the earlier reference placement (source at 0.870 ns,
* vpre0 0.8348 V, set on the loop without the DAC) the loop started -1.457 ns off its lag and its slow
* mode was still settling in the window (53.07 ppm; the clean-clone CI run of f5c6583). The source at
* 0.013 ns started it -0.515 / -0.522 ns off its lag (the divided edge early: VCO ahead) at vpre0 0.8334 /
* 0.8348 V: lock -2.20 / -4.68 ppm. The source at 0.098 ns starts it -0.608 / -0.611 / -0.614 ns off at
* vpre0 0.8336 / 0.8342 / 0.8348 V: lock +3.17 / +1.99 / +1.14 ppm (VCO fast), 1.7 ppm less a mV of preset;
* the slow mode's null lies near a preset 17 mV above the settled voltage for this start
* (model/loop_linear.py slow_mode_preset: 16.2 mV at -0.6 ns, typical elements). Every filter node
* starts at 0.8348 V.
.param band=9 trim=16 vpre0=0.8348
.param tref=0.098n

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
* Releases, in the sequencer's order (the ref side releases the divider, then the pump, then the PFD:
* DR-1, R-2): the divider and the MASH at trel, once the VCO has started (its swing is full 10 ns after the
* start: the d3c7ef1 run); the pump (cp_en) at tclose - trdy; the PFD at tclose, between reference edges
* (231.0 and 241.0 ns), once the MASH's pipeline has filled. Its first 16 divided periods hold modulus 12
* (the reset value) against the word's 12.1, a walk of 1.3 ns that the loop must not take as its start
* error; in the scratch copy above they end at 211 ns, and the MASH's moduli (13, 11, ...) follow from
* 222 ns. The loop is closed on a divided clock that already runs at the word, as after band search and
* trim. trdy covers the pump's ready time after cp_en (bench cpen, schematic: under
* 2 ns at typical, slow and fast; two reference cycles here). The pump's bleed flows from the PFD's first up
* pulse on, so nothing moves the filter between cp_en and tclose.
.param trel=50n
.param trdy=20n
.param tclose=235n
Vrel reln 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
Vcpe cpen_n 0 pwl(0 {vdd} {tclose-trdy} {vdd} {tclose-trdy+0.1n} 0)
Vcls clsn 0 pwl(0 {vdd} {tclose} {vdd} {tclose+0.1n} 0)
xirel1 reln 0 0 vddd vddd div_rst_n sky130_fd_sc_hd__inv_1
xirel2 clsn 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1
xirel3 cpen_n 0 0 vddd vddd cp_en sky130_fd_sc_hd__inv_1

* ---- the IP ----
xip vdda 0 ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1
+ b0 b1 b2 b3 trim0 trim1 trim2 trim3 trim4 p0 p1 p2
+ cp_en dr0 dr1 dr2 dr3 dr4 dr5 dr6 dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl kutani
ctree clk_out 0 200f

* ---- the MASH: clock from the divider through a kit clock buffer, bits back through kit inverters ----
xclkb div 0 0 vddd vddd clkd sky130_fd_sc_hd__clkbuf_2
Vmrst mrsts 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {trel} 0 {trel+0.1n} {vdd})
abr [clkd mrsts] [dclk drst] adcb
amash [dclk drst] [pn2 pn1 pn0 rn6 rn5 rn4 rn3 rn2 rn1 rn0 cn6 cn5 cn4 cn3 cn2 cn1 cn0] mash
.model mash d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loop_mash" "+nint=12" "+frac=104858"]
adb [pn2 pn1 pn0] [pa2 pa1 pa0] dacb
xip0 pa0 0 0 vddd vddd p0 sky130_fd_sc_hd__inv_2
xip1 pa1 0 0 vddd vddd p1 sky130_fd_sc_hd__inv_2
xip2 pa2 0 0 vddd vddd p2 sky130_fd_sc_hd__inv_2
adt [rn6 rn5 rn4 rn3 rn2 rn1 rn0 cn6 cn5 cn4 cn3 cn2 cn1 cn0]
+ [ra6 ra5 ra4 ra3 ra2 ra1 ra0 ca6 ca5 ca4 ca3 ca2 ca1 ca0] dacb
xidr0 ra0 0 0 vddd vddd dr0 sky130_fd_sc_hd__inv_2
xidr1 ra1 0 0 vddd vddd dr1 sky130_fd_sc_hd__inv_2
xidr2 ra2 0 0 vddd vddd dr2 sky130_fd_sc_hd__inv_2
xidr3 ra3 0 0 vddd vddd dr3 sky130_fd_sc_hd__inv_2
xidr4 ra4 0 0 vddd vddd dr4 sky130_fd_sc_hd__inv_2
xidr5 ra5 0 0 vddd vddd dr5 sky130_fd_sc_hd__inv_2
xidr6 ra6 0 0 vddd vddd dr6 sky130_fd_sc_hd__inv_2
xidc0 ca0 0 0 vddd vddd dc0 sky130_fd_sc_hd__inv_2
xidc1 ca1 0 0 vddd vddd dc1 sky130_fd_sc_hd__inv_2
xidc2 ca2 0 0 vddd vddd dc2 sky130_fd_sc_hd__inv_2
xidc3 ca3 0 0 vddd vddd dc3 sky130_fd_sc_hd__inv_2
xidc4 ca4 0 0 vddd vddd dc4 sky130_fd_sc_hd__inv_2
xidc5 ca5 0 0 vddd vddd dc5 sky130_fd_sc_hd__inv_2
xidc6 ca6 0 0 vddd vddd dc6 sky130_fd_sc_hd__inv_2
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
* Run length: a start error excites the loop's slow pole (120 kHz, time constant 1.3 us, beside the
* filter's zero; model/loop_linear.py); from a preset at the settled voltage a 0.6 ns start would leave
* about 36 ppm in the last 200 cycles of this run. The preset above leaves that mode unexcited, so the
* start settles with the fast modes (the 0.79 MHz pair and 12 MHz): closed at the 241.0 ns reference
* edge, the window runs from 0.991 to 2.991 us, 0.75 us after the close; each mV of preset error adds
* about 2.2 ppm there. The clean-clone CI run of 2cc12a4 ran this deck to 3.2 us (window from 1.191 us): lock
* 0.56 ppm, start -0.547 ns, 79.6 minutes of ngspice time under CI's load (216,874 time points, 22.0 ms
* each); its waveforms cut at 3.0 us and read by loop_post.py give 3.34 ppm (VCO slow), the same start
* and lag (1.054 ns), at 2.9 us 12.8 ppm. 3.0 us saves about 5 minutes of CI's long pole. Runs of this
* deck at 3.0 us (signoff sim, typical, one core each on a machine shared with other runs, load 3 to 9): 3.34 ppm, start -0.547 ns, lag 1.054 ns, 58.1
* minutes (203,320 points, 17.1 ms each) on the pump of commit 3916b4c; on the pump with an inverter at
* each input pin, the presets unchanged: 3.20 ppm, start -0.639 ns, lag 1.146 ns, 51.8 minutes; with the
* reference 50 ps later and the filter preset 1.4 mV higher: 3.65 ppm, start -0.700 ns.
* The loop still corrects the whole start error of at least 0.5 ns through the PFD and pump.
tran 8p 3.0u 0 16p
meas tran iavg avg i(vdda) from=1.0u to=3.0u
meas tran vavg avg v(vdda) from=1.0u to=3.0u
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
