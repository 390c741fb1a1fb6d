* Kutani bench cp (pump configuration signoff/kutani_cp.toml): charge of one 1 ns up and one 1 ns down pulse
*
* Row cp_pulse_match: the charge that a 1 ns up pulse delivers into out against the charge that a 1 ns
* down pulse takes from it, each against the same window with neither input, so that the offset (bleed)
* current and any standing leakage cancel.
*
* Drive   each of up, upb, dn, dnb comes from a pulse source (50 ps edges) through a kit inv_1 and a kit
*         inv_4, whose pull-down 2.6 um / pull-up 4 um match the PFD's output inverters (2.5 / 5 um,
*         blocks/pfd.spice, pfd_obuf), with the PFD-to-pump route estimate of the PFD's schematic (3 fF a
*         line). A pair's two sources switch together, so up and upb (dn and dnb) cross as the PFD's
*         complementary outputs do.
* Bias    the pump's ib is sunk by a kit NMOS mirror (the bias cell's output device class) from a 25 uA bench
*         reference; vpre is held at vdd/2 (pre = 0: the preset switch is off). en = 1 from the start.
* Output  held by vout (the loop filter's node in lock is a large capacitor), at nlev levels from vlo in
*         steps of vstep: 0.5, 0.9 and 1.3 V (the schematic runs with 0.2 V steps, 5 levels, had their largest
*         mismatch at 0.5 or 1.3 V at every code), each reached by a 10 ns ramp at the start of its period
*         tl. At each level, after a settling time ts, three windows of length tw follow:
*         j = 0 neither input, j = 1 an up pulse, j = 2 a down pulse, each pulse starting td into its
*         window and tpw long (source times; the two inverters add the same delay to every edge).
*         A first up pulse one period early sets the pump's bleed latch, so the bleed flows in every window.
* Output files, one a trim code (0, 16, 31): cp_pulse_CODE (no extension), columns time, iout_a (A, the
* current the pump delivers into out, read as the current of vout), qout_c (C, its integral), vout_v.
* benches/cp_pulse_post.py takes the charges and prints pulse_mismatch_pct; it reads the schedule from the
* .param line below.

.param t0=100n tl=300n ts=200n tw=30n td=5n tpw=1n nlev=3 vlo=0.5 vstep=0.4
.param tedge=50p tr=10n

* vdd comes from the corner's header
* Trapezoidal integration and at most 25 ps a step: the pulse charges moved by up to 0.4 % of the charge
* between 50 ps and 25 ps steps under Gear and between Gear and trapezoidal integration, and agree to
* 0.05 % between the meter below and a sum over the record's points at 25 ps under the trapezoidal rule
* (schematic, typical, code 0). The trapezoidal rule rings in the sampled current of the source that
* holds out; the meter's integral does not depend on it.
.option method=trap

vdd vdd 0 {vdd}

* reference current for ib: a 25 uA bench reference into a kit NMOS diode, mirrored 1:1 (w/l 4/2, as the
* bias cell's output class) out of the pump's diode xp0
iref vdd nref 25u
xmr1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvpre vpre 0 {vdd/2}

* static inputs through kit inverters (the source holds the complement)
ven en_n 0 0
xien en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vpre pre_n 0 {vdd}
xipre pre_n 0 0 vdd vdd pre sky130_fd_sc_hd__inv_1
vt0 t0_n 0 {vdd}
xit0 t0_n 0 0 vdd vdd trim0 sky130_fd_sc_hd__inv_1
vt1 t1_n 0 {vdd}
xit1 t1_n 0 0 vdd vdd trim1 sky130_fd_sc_hd__inv_1
vt2 t2_n 0 {vdd}
xit2 t2_n 0 0 vdd vdd trim2 sky130_fd_sc_hd__inv_1
vt3 t3_n 0 {vdd}
xit3 t3_n 0 0 vdd vdd trim3 sky130_fd_sc_hd__inv_1
vt4 t4_n 0 {vdd}
xit4 t4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1

* pulse trains, period tl: an up pulse in window 1 and a down pulse in window 2 of every level. The up
* train starts one period early, so its first pulse (at t0 + ts + tw + td - tl = 35 ns) is the priming one.
* Each source drives inv_1 then inv_4: two inversions, so a node follows its source.
vup up_p 0 pulse(0 {vdd} {t0+ts+tw+td-tl} {tedge} {tedge} {tpw-tedge} {tl})
vupb upb_p 0 pulse({vdd} 0 {t0+ts+tw+td-tl} {tedge} {tedge} {tpw-tedge} {tl})
vdn dn_p 0 pulse(0 {vdd} {t0+ts+2*tw+td} {tedge} {tedge} {tpw-tedge} {tl})
vdnb dnb_p 0 pulse({vdd} 0 {t0+ts+2*tw+td} {tedge} {tedge} {tpw-tedge} {tl})
xiup1 up_p 0 0 vdd vdd up_1 sky130_fd_sc_hd__inv_1
xiup2 up_1 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xiupb1 upb_p 0 0 vdd vdd upb_1 sky130_fd_sc_hd__inv_1
xiupb2 upb_1 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xidn1 dn_p 0 0 vdd vdd dn_1 sky130_fd_sc_hd__inv_1
xidn2 dn_1 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xidnb1 dnb_p 0 0 vdd vdd dnb_1 sky130_fd_sc_hd__inv_1
xidnb2 dnb_1 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4
* the PFD-to-pump route, as estimated in the PFD's schematic (cw_o, cw_ob)
cwup up 0 3f
cwupb upb 0 3f
cwdn dn 0 3f
cwdnb dnb 0 3f

* the pump; its output is held by vout, one level each tl
xcp vdd 0 up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref cp
* charge meter: the current into the held output integrated by the simulator on 1 F, so v(qout) is the
* charge in coulombs, counted with the circuit's own integration; it starts at the transient (zero in
* the op, where the resistor gives the node its DC path)
bqm 0 qout i = (time > 0) ? i(vout) : 0
cqm qout 0 1
rqm qout 0 1e15
vout out 0 pwl(0 0.5 {t0+1*tl} 0.5 {t0+1*tl+tr} 0.9 {t0+2*tl} 0.9 {t0+2*tl+tr} 1.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let vsup = v(vdd)
set hi = "$&vsup"
set lo = 0
foreach code 0 16 31
  if $code = 0
    alter vt0 dc=$hi
    alter vt1 dc=$hi
    alter vt2 dc=$hi
    alter vt3 dc=$hi
    alter vt4 dc=$hi
  end
  if $code = 16
    alter vt0 dc=$hi
    alter vt1 dc=$hi
    alter vt2 dc=$hi
    alter vt3 dc=$hi
    alter vt4 dc=$lo
  end
  if $code = 31
    alter vt0 dc=$lo
    alter vt1 dc=$lo
    alter vt2 dc=$lo
    alter vt3 dc=$lo
    alter vt4 dc=$lo
  end
  * t0 + nlev tl = 1.0 us
  tran 10p 1.0u 0 25p
  let iout_a = i(vout)
  let vout_v = v(out)
  let qout_c = v(qout)
  shell rm -f cp_pulse_$code
  wrdata cp_pulse_$code iout_a qout_c vout_v
  destroy all
end
.endc

.end
