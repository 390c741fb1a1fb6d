* div: div2 and mmd driven like the VCO drives them (Kutani)
*
* Source   a 0.5 V peak sine around vdd/2 (the low end of one VCO side's swing) through 150 Ohm
*          with 20 fF at the node, into div2's AC-coupled input; en and rst_n through kit inverters.
* DUT      div2 (outp -> mmd in, outn -> mmd ck2) and mmd, each on its own supply for power.
* Loads    div drives a kit inv_2 (the PFD input's stand-in) and a kit clkbuf_2 (the logic's clock).
* Logic    two XSPICE state machines clocked by the clkbuf_2 output, as the MASH is, read
*          benches/div_seq.txt: machine A changes its bits about 0.2 ns after each div edge, machine
*          B about 2 ns after it; p = a or b reaches mmd through kit inverters.  The period that
*          starts at div edge j has the modulus of state j: 12 11 13 14 10 12 with early changes,
*          then 8 15 9 14 10 with late ones, so p changes every period and every modulus appears.
* Runs     1. 2.4 GHz, 114 ns (11 periods): every period's VCO count, the delay from the VCO
*             edge to div for each modulus, the reset latency, the p capture instant, power.
*          2. 3.4 GHz, 21 ns: 1.2 x the top band at the fast corner, above the slow corner's
*             3.2 GHz and typical's 2.95 GHz; div2 must halve the input and mmd count 12 and 11.
*          3. 4.0 GHz, 18 ns: the same, for the margin only (fmax_ghz).
*          Time steps are at most 1/50 of the input period (trap).
* div_post.py reads div_f24.txt, div_f34.txt and div_f40.txt and prints count_errors,
* delay_spread_ps and the other figures; this deck prints the power.

.param fin=2.4e9 ain=0.5

vdv2  vd2 0 {vdd}
vmmd  vdm 0 {vdd}
vbch  vb 0 {vdd}

* VCO-like source
vs    src 0 sin({vdd/2} {ain} {fin} 0 0 0)
rs    src vin 150
cs    vin 0 20f

* en held high and rst_n released at 4 ns, each through a kit inverter
ven   enb 0 0
xien  enb 0 0 vb vb en sky130_fd_sc_hd__inv_1
vrs   rsts 0 pwl(0 {vdd} 4n {vdd} 4.05n 0)
xirs  rsts 0 0 vb vb rst_n sky130_fd_sc_hd__inv_1

* the dividers
xd2   vd2 0 en vin outp outn div2
xmmd  vdm 0 rst_n outn outp p0 p1 p2 div mmd

* div's loads
xlp   div 0 0 vb vb pfdl sky130_fd_sc_hd__inv_2
cpl   pfdl 0 2f
xlc   div 0 0 vb vb clkl sky130_fd_sc_hd__clkbuf_2
ccl   clkl 0 5f

* the logic's stand-in
aclk  [clkl] [dclk] adcb
.model adcb adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
aseqa NULL dclk NULL [a2 a1 a0 xa2 xa1 xa0] seqa
.model seqa d_state(clk_delay=0.1n reset_delay=0.1n state_file="$ROOT/benches/div_seq.txt" reset_state=0)
aseqb NULL dclk NULL [xb2 xb1 xb0 b2 b1 b0] seqb
.model seqb d_state(clk_delay=1.85n reset_delay=0.1n state_file="$ROOT/benches/div_seq.txt" reset_state=0)
anr2  [a2 b2] pn2 dnor
anr1  [a1 b1] pn1 dnor
anr0  [a0 b0] pn0 dnor
.model dnor d_nor(rise_delay=1p fall_delay=1p)
adac  [pn2 pn1 pn0] [pb2 pb1 pb0] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
xip2  pb2 0 0 vb vb p2 sky130_fd_sc_hd__inv_1
xip1  pb1 0 0 vb vb p1 sky130_fd_sc_hd__inv_1
xip0  pb0 0 0 vb vb p0 sky130_fd_sc_hd__inv_1

.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* run 1: 2.4 GHz
tran 8.3p 114.125n 0 8.3p
meas tran i_div2 avg i(vdv2) from=20n to=110n
meas tran i_mmd avg i(vmmd) from=20n to=110n
meas tran v_sup avg v(vd2) from=20n to=110n
let power_div2_mw = -i_div2*v_sup*1e3
let power_mmd_mw = -i_mmd*v_sup*1e3
let power_mw = power_div2_mw + power_mmd_mw
print power_mw power_div2_mw power_mmd_mw
wrdata div_f24.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)
rusage all

* run 2: 3.4 GHz
alterparam fin=3.4e9
reset
tran 5.8p 20.88n 0 5.8p
wrdata div_f34.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)

* run 3: 4.0 GHz
alterparam fin=4.0e9
reset
tran 5p 18n 0 5p
wrdata div_f40.txt v(vd2) v(src) v(outn) v(div) v(p0) v(p1) v(p2) v(rst_n) v(xmmd.pc)
rusage all
.endc

.end
