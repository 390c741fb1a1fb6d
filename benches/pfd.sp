pfd bench: reset pulse, dead zone, clear, frequency sign and power of the PFD; open loop through lf
*
* ref and div are 100 MHz pulse sources through kit inverters (real edges); rst_n comes through a kit
* inverter. The PFD's outputs drive the pump itself (blocks/cp.spice, biased by blocks/bias.spice).
*
* Transient runs, each written to a file in the run folder for benches/pfd_post.py:
*   pfd_phase.txt  one run of 121 ns: rst_n released at 1 ns, ref's edges at 4 + 10 k ns, div's edge
*                  offset in each cycle by 0 (k = 0, settling), then -2, -1, -0.5, -0.1, -0.02, 0,
*                  +0.02, +0.1, +0.5, +1, +2 ns (k = 1 to 11)
*   pfd_rst.txt    up set by ref at 4 ns with div stopped, rst_n = 0 from 15 ns while ref and div
*                  (from 24 ns) run
*   pfd_fup.txt    ref 100 MHz, div 80 MHz, 50 ns: up must dominate
*   pfd_fdn.txt    ref 100 MHz, div 125 MHz, 50 ns: dn must dominate
* AC run:
*   lf_ac.txt      transimpedance of lf from in to vctl, with the VCO's control load (0.5 pF, estimate)
* The control block changes the div and rst sources between runs with alter.

vdd vdd 0 {vdd}          $ kit inverters and loads
vpfd vddp 0 {vdd}        $ the PFD alone, for its power

* sources: the kit inverters invert, so each source falls where its PFD input rises
vrefs refs 0 pulse({vdd} 0 4n 50p 50p 4.95n 10n)
* div: each source edge falls 50 ps, stays low 5 ns; the offset of each cycle against ref is at the right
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

* next stage: the pump (blocks/cp.spice) takes up, upb, dn and dnb into its switch drivers. It runs at
* trim code 16 with its reference from the bias cell, and its output is held at mid-rail, so that its
* drivers sit at their operating point while the PFD switches them.
xlo lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__inv_1     $ static logic 0 from a kit cell
xhi hi_in 0 0 vdd vdd hi sky130_fd_sc_hd__inv_1     $ static logic 1 from a kit cell
vlo_in lo_in 0 {vdd}
vhi_in hi_in 0 0
xbias vdd 0 hi ib_cp ib_vco lo lo vpre bias
xvcoib ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of the VCO's ib diode
xcp vdd 0 up upb dn dnb ib_cp hi lo vpre lo lo lo lo hi cpout cp_tref cp
vcpo cpout 0 0.9           $ pump output held at mid-rail

* loop filter alone: 1 A of AC current into in, vctl read as the transimpedance
iac 0 lfin dc 0 ac 1
vmid mid 0 0.9
rdc lfin mid 1e12          $ sets the filter's DC level for the AC run only (pole at mHz)
xlf lfin vctl 0 lf
cvco vctl 0 0.5p           $ VCO control-node load, estimate until the VCO's varactor load is measured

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
destroy all
* loop filter
ac dec 40 1k 100meg
wrdata lf_ac.txt v(vctl)
.endc
.end
