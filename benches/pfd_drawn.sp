pfd_drawn bench: reset pulse, dead zone, clear and frequency sign of the drawn PFD, loaded by the drawn pump
*
* The bench of signoff/kutani_pfd.toml, which lists the PFD and the pump as drawn cells, so that signoff
* simulates both extractions (layout/pfd.tcl, layout/cp.tcl). Sources and runs are those of benches/pfd.sp
* without the loop filter's AC run: ref and div are 100 MHz pulse sources through kit inverters (real
* edges), rst_n comes through a kit inverter. benches/pfd_post.py --no-filter reads the four transient files:
*   pfd_phase.txt  rst_n released at 1 ns, ref's edges at 4 + 10 k ns, div's edge offset in each cycle
*                  by 0 (settling), then -2, -1, -0.5, -0.1, -0.02, 0, +0.02, +0.1, +0.5, +1, +2 ns
*   pfd_rst.txt    up set by ref with div stopped, rst_n = 0 from 15 ns while ref and div run
*   pfd_fup.txt    ref 100 MHz, div 80 MHz: up must dominate
*   pfd_fdn.txt    ref 100 MHz, div 125 MHz: dn must dominate
*
* Load: the drawn pump (its extraction), whose up/upb/dn/dnb lines and switch drivers are what the PFD's
* output pairs drive. The PFD-to-pump route at the chip level is not in this bench (the pump's input pins
* are taken at the PFD's output pins). Reset pulse, extracted PFD on the extracted pump, typical / slow /
* fast (signoff run of signoff/kutani_pfd.toml): 195.5 / 214.9 / 171.0 ps on the pump with an inverter at
* each input pin (lines 23 / 22 / 9 / 10 fF: up, upb, dn, dnb); 217.9 / 248.5 / 186.1 ps on the pump whose
* drivers sat on the lines (22 / 47 / 19 / 11 fF); 0 / 0 / 0 ps on the earlier pump drawing (67 / 71 / 18 / 11 fF),
* where up peaked at 0.84 / 0.76 / 0.93 V at zero phase error. The copies of the pump's drivers (w = 4, no
* wires) that this bench held before gave 230 / 269 / 193 ps.

vdd vdd 0 {vdd}          $ kit inverters and the pump
vpfd vddp 0 {vdd}        $ the PFD alone, for its power

* sources: the kit inverters invert, so each source falls where its PFD input rises
vrefs refs 0 pulse({vdd} 0 4n 50p 50p 4.95n 10n)
vdivs divs 0 pwl(0 {vdd}
+ 4n {vdd} 4.05n 0 9n 0 9.05n {vdd}                $ +0 ns (settling cycle, not measured)
+ 12n {vdd} 12.05n 0 17n 0 17.05n {vdd}            $ -2 ns
+ 23n {vdd} 23.05n 0 28n 0 28.05n {vdd}            $ -1 ns
+ 33.5n {vdd} 33.55n 0 38.5n 0 38.55n {vdd}        $ -0.5 ns
+ 43.9n {vdd} 43.95n 0 48.9n 0 48.95n {vdd}        $ -0.1 ns
+ 53.98n {vdd} 54.03n 0 58.98n 0 59.03n {vdd}      $ -0.02 ns
+ 64n {vdd} 64.05n 0 69n 0 69.05n {vdd}            $ 0
+ 74.02n {vdd} 74.07n 0 79.02n 0 79.07n {vdd}      $ +0.02 ns
+ 84.1n {vdd} 84.15n 0 89.1n 0 89.15n {vdd}        $ +0.1 ns
+ 94.5n {vdd} 94.55n 0 99.5n 0 99.55n {vdd}        $ +0.5 ns
+ 105n {vdd} 105.05n 0 110n 0 110.05n {vdd}        $ +1 ns
+ 116n {vdd} 116.05n 0 121n 0 121.05n {vdd})       $ +2 ns
vrsts rsts 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_1
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_1
xirst rsts 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

xdut vddp 0 rst_n ref div up upb dn dnb pfd

* ---- load: the drawn pump itself (signoff/kutani_pfd.toml lists cp as a second drawn cell), so the PFD
* drives the pump's own switch drivers, bleed latch and dummy through the pump's drawn input lines ----
* Bias as in benches/cp_pulse.sp: the pump's ib sunk by a kit NMOS mirror (the bias cell's output class)
* from a 25 uA bench reference; en = 1 and pre = 0 from kit inverters from the start (the transient starts
* from the operating point, so the pump's rails vph, vpl, vnh, vnl are settled); trim code 16 (Icp =
* 100 uA; the drivers and their rails are the same at every code); vpre at vdd/2; out held at vdd/2 by
* vout (the loop filter's node is a large capacitor in lock); tref, the trim DAC's gate line, is left to
* the pump (in the loop it feeds the cdac's mirror).
iref vdd nref 25u
xmr1 nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr2 ib nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vvpre vpre 0 {vdd/2}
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
vt4 t4_n 0 0
xit4 t4_n 0 0 vdd vdd trim4 sky130_fd_sc_hd__inv_1
vout out 0 {vdd/2}
xcp vdd 0 up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
let vs = @vdd[dc]
* phase sweep
tran 20p 121n 0 20p
wrdata pfd_phase.txt v(ref) v(div) v(rst_n) v(up) v(upb) v(dn) v(dnb) i(vpfd)
destroy all
* clear: up set at 4 ns with div stopped, rst_n low from 15 ns while ref and div (from 24 ns) run
alter @vdivs[pwl] = [ 0 $&vs 24e-9 $&vs 24.05e-9 0 ]
alter @vrsts[pwl] = [ 0 $&vs 1e-9 $&vs 1.05e-9 0 15e-9 0 15.05e-9 $&vs ]
tran 50p 28n 0 50p
wrdata pfd_rst.txt v(ref) v(div) v(rst_n) v(up) v(upb) v(dn) v(dnb) i(vpfd)
destroy all
* frequency difference, both signs
alter @vrsts[pwl] = [ 0 $&vs 1e-9 $&vs 1.05e-9 0 ]
alter @vdivs[pwl] = [ 0 $&vs 4e-9 $&vs 4.05e-9 0 10.25e-9 0 10.3e-9 $&vs 16.5e-9 $&vs 16.55e-9 0 22.75e-9 0 22.8e-9 $&vs 29e-9 $&vs 29.05e-9 0 35.25e-9 0 35.3e-9 $&vs 41.5e-9 $&vs 41.55e-9 0 47.75e-9 0 47.8e-9 $&vs ]
tran 50p 50n 0 50p
wrdata pfd_fup.txt v(ref) v(div) v(rst_n) v(up) v(upb) v(dn) v(dnb) i(vpfd)
destroy all
alter @vdivs[pwl] = [ 0 $&vs 4e-9 $&vs 4.05e-9 0 8e-9 0 8.05e-9 $&vs 12e-9 $&vs 12.05e-9 0 16e-9 0 16.05e-9 $&vs 20e-9 $&vs 20.05e-9 0 24e-9 0 24.05e-9 $&vs 28e-9 $&vs 28.05e-9 0 32e-9 0 32.05e-9 $&vs 36e-9 $&vs 36.05e-9 0 40e-9 0 40.05e-9 $&vs 44e-9 $&vs 44.05e-9 0 48e-9 0 48.05e-9 $&vs ]
tran 50p 50n 0 50p
wrdata pfd_fdn.txt v(ref) v(div) v(rst_n) v(up) v(upb) v(dn) v(dnb) i(vpfd)
.endc
.end
