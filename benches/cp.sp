* Kutani bench cp: settled output current of the charge pump fed by the bias cell
*
* The pump (blocks/cp.spice) takes ib and vpre from the bias cell (blocks/bias.spice); every digital
* input comes through a kit inverter. The output is held by the source vout, which steps from 0.5 to
* 1.3 V in 0.1 V steps. At each step the inputs take three states, each held for tp = 1 us:
* up only, neither (up = dn = 0), down only. One run a trim code: 0, 16, 31.
* Each point is read at the end of its 1 us plateau; every node settles within about 0.3 us of a
* step, so these are DC values (a .dc sweep of the same circuit gives the same figures to 0.01 % of
* Icp). The .dc sweep is not used because, under the simulator's HSPICE-compatible mode, it restarts
* every point from zero and takes about ten times longer.
* iout is the current that the pump delivers into out (positive raises vctl), read as the current
* of vout. The table cp_table.txt in the run folder has one row a point:
*   vout_v  code  state (0 neither, 1 up only, 2 down only)  iout_a  pdd_w (the pump's supply power)
* benches/cp_post.py derives Iup = I(up) - I(neither), Idn = I(neither) - I(down) and the figures.
* The deck itself prints the bias currents ibcp_ua and ibvco_ua, the bias cell's power and vpre_v.

.include ../blocks/bias.spice
.include ../blocks/cp.spice

* vdd comes from the corner's header
* Gear integration: the trapezoidal rule rings in the current of a source that holds a node
.option method=gear
* plateau, edge offset after each sample time, edge time (the tran line below uses tp = 1 us)
.param tp=1u te=50n tr=10n

* supplies: the pump has its own source so that its power can be read alone
vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* bias cell, enabled, preset select 1 (vdd/2)
xbias vdd 0 en ibcp_b ibvco_b psel0 psel1 vpre bias
vmib ibcp_b ib 0
* the VCO's reference input: a diode-connected PMOS to vdd, metered
vmvco vddv vdd 0
xvcoib ibvco_b ibvco_b vddv vddv sky130_fd_pr__pfet_01v8 w=10 l=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* static digital inputs, each through a kit inverter (the source holds the complement)
ven en_n 0 0
xien en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vpre pre_n 0 {vdd}
xipre pre_n 0 0 vdd vdd pre sky130_fd_sc_hd__inv_1
vps0 psel0_n 0 0
xips0 psel0_n 0 0 vdd vdd psel0 sky130_fd_sc_hd__inv_1
vps1 psel1_n 0 {vdd}
xips1 psel1_n 0 0 vdd vdd psel1 sky130_fd_sc_hd__inv_1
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

* up and down in a 3 tp cycle: up only, neither, down only (complements through kit inverters). up is on
* from the start, as the PFD's first pulse sets the pump's bleed latch (the offset flows once the PFD runs),
* so every plateau, the first included, has the offset current in it.
vup up_n 0 pulse(0 {vdd} {tp+te} 50p 50p {2*tp-50p} {3*tp})
xiup up_n 0 0 vdd vdd up sky130_fd_sc_hd__inv_1
vupb upb_n 0 pulse({vdd} 0 {tp+te} 50p 50p {2*tp-50p} {3*tp})
xiupb upb_n 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
vdn dn_n 0 pulse({vdd} 0 {2*tp+te} 50p 50p {tp-50p} {3*tp})
xidn dn_n 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1
vdnb dnb_n 0 pulse(0 {vdd} {2*tp+te} 50p 50p {tp-50p} {3*tp})
xidnb dnb_n 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1

* the pump; its output is held by vout, one 0.1 V step each 3 tp
xcp vddcp 0 up upb dn dnb ib en pre vpre trim0 trim1 trim2 trim3 trim4 out tref cp
vout out 0 pwl(0 0.5 {3*tp+te} 0.5 {3*tp+te+tr} 0.6 {6*tp+te} 0.6 {6*tp+te+tr} 0.7 {9*tp+te} 0.7 
+ {9*tp+te+tr} 0.8 {12*tp+te} 0.8 {12*tp+te+tr} 0.9 {15*tp+te} 0.9 {15*tp+te+tr} 1.0 {18*tp+te} 1.0 
+ {18*tp+te+tr} 1.1 {21*tp+te} 1.1 {21*tp+te+tr} 1.2 {24*tp+te} 1.2 {24*tp+te+tr} 1.3)

.control
set num_threads=1
set wr_singlescale
set appendwrite
op
let vsup = v(vdd)
set hi = "$&vsup"
set lo = 0
let ibcp_ua = -i(vmib)*1e6
let ibvco_ua = -i(vmvco)*1e6
* the bias cell's own supply: vdd feeds it and the VCO stand-in (the kit inverters draw no DC current)
let bias_power_mw = (-i(vdd) + i(vmvco))*vsup*1e3
let vpre_v = v(vpre)
print ibcp_ua ibvco_ua bias_power_mw vpre_v
shell rm -f cp_table.txt
foreach code 0 16 31
  * trim bits through inverters: a source holds the complement of its bit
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
  * 27 plateaus of tp = 1 us; the sample at k tp ends plateau k - 1, te before the next edge
  tran 1u 27u
  let pdd = -i(vddcp)*v(vddcp)
  linearize v(out) i(vout) pdd
  let vout_v = v(out)[1,27]
  let iout_a = i(vout)[1,27]
  let pdd_w = pdd[1,27]
  let kk = vector(27)
  * plateau k holds up only, neither, down only for k mod 3 = 0, 1, 2: state 1, 0, 2
  let mm = kk - 3*floor(kk/3)
  let state_c = 1 - mm + 3*floor(mm/2)
  let code_c = 0*kk + $code
  setscale vout_v
  wrdata cp_table.txt code_c state_c iout_a pdd_w
end
.endc

.end
