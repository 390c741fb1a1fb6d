pfd_drawn bench: reset pulse, dead zone, clear and frequency sign of the drawn PFD, loaded by the pump's switch drives
*
* The bench of signoff/kutani_pfd.toml, which lists the PFD alone, so that signoff simulates its
* extraction (layout/pfd.tcl). Sources and runs are those of benches/pfd.sp without the loop filter's AC
* run: ref and div are 100 MHz pulse sources through kit inverters (real edges), rst_n comes through a
* kit inverter. benches/pfd_post.py --no-filter reads the four transient files:
*   pfd_phase.txt  rst_n released at 1 ns, ref's edges at 4 + 10 k ns, div's edge offset in each cycle
*                  by 0 (settling), then -2, -1, -0.5, -0.1, -0.02, 0, +0.02, +0.1, +0.5, +1, +2 ns
*   pfd_rst.txt    up set by ref with div stopped, rst_n = 0 from 15 ns while ref and div run
*   pfd_fup.txt    ref 100 MHz, div 80 MHz: up must dominate
*   pfd_fdn.txt    ref 100 MHz, div 125 MHz: dn must dominate
*
* Load: the pump's input stage, copied from blocks/cp.spice (the pump is not a cell of this configuration):
* its four low-swing switch drivers with the bleed latch's gates on up and the matching dummy on upb,
* each driver loaded by a copy of the switch that it drives. The drivers' rails (vph, vpl, vnh, vnl) come
* from copies of the pump's level-shifter diodes, fed here by kit resistors at about the pump's currents
* (18.75 and 12.5 uA) and decoupled by the pump's 1.8 pF capacitors. The switches' sources sit on the
* supply rails here (in the pump about 0.3 V inside them), which keeps their gate load within a few fF of
* the pump's.

vdd vdd 0 {vdd}          $ kit inverters and loads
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

* ---- load: the pump's input stage (blocks/cp.spice), pump enabled (en = 1) ----
xen en_in 0 0 vdd vdd en sky130_fd_sc_hd__inv_1     $ en = 1 from a kit cell
xenb enb_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1  $ enb = 0
ven_in en_in 0 0
venb_in enb_in 0 {vdd}
* drive rails: the pump's level-shifter diodes
xpd1 vph vph vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58   $ vph = vdd - Vsg
xpd2 vpl vpl vph vph sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ vpl = vph - 0.6 V
xrpl vpl 0 0 sky130_fd_pr__res_high_po w=0.35 l=44                                            $ ~40 kOhm: ~19 uA
xnd2 vnh vnh vnl 0 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58   $ vnh = vnl + 0.6 V
xnd1 vnl vnl 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58            $ vnl = Vgs
xrnh vdd vnh 0 sky130_fd_pr__res_high_po w=0.35 l=70                                          $ ~64 kOhm: ~12.5 uA
xcph vph vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcpl vpl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnh vnh 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcnl vnl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* switch drivers, as in the pump
xduo1 guh up vph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xduo3 guo enb guh vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xduo2 guo up vpl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xguf guo en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdux1 gux upb vph vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdux2 gux upb vpl 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddo1 gdo dnb vnh vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddo2 gdl dnb vnl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xddo3 gdo en gdl 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgdf gdo enb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xddx1 gdx dn vnh vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xddx2 gdx dn vnl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bleed latch's gates on up, and the pump's dummy on upb
xlq2 nl1 up 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlq5 pl1 up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xudp udm upb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xudn udm upb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the switches that the drivers drive (their gate load), sources on the rails
xpso vdd guo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xpsx vdd gux vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xnso 0 gdo 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xnsx 0 gdx 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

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
