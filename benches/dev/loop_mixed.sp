Kutani development deck: transistor PFD, pump, filter and bias around a behavioural VCO and dividers
* The second step of closing the loop (after benches/dev/loop_behav.sp): bias, pfd, cp and lf are the
* transistor cells; the VCO is a quadrature oscillator at the VCO bench's local gain and the dividers and
* MASH are Verilog (benches/dev/dev_div.sv). Run through a configuration that lists the cells, e.g.
*   signoff sim build/dev/dev.toml mixed --corner typical   (with this deck as bench "mixed")
.param f0=2.42e9 kv=70e6 v0=0.891 trel=100n tref=2.32n

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vrefs refs 0 pulse(0 {vdd} {tref} 100p 100p 4.9n 10n)
Rrefs refs refr 50
xrefi refr 0 0 vddd vddd refb sky130_fd_sc_hd__inv_2
xrefj refb 0 0 vddd vddd ref sky130_fd_sc_hd__inv_4

* controls: trim 16, enables, psel = 1, pre = 0
Vone onen 0 0
Vzero offn 0 {vdd}
xit0 offn 0 0 vddd vddd trim0 sky130_fd_sc_hd__inv_1
xit1 offn 0 0 vddd vddd trim1 sky130_fd_sc_hd__inv_1
xit2 offn 0 0 vddd vddd trim2 sky130_fd_sc_hd__inv_1
xit3 offn 0 0 vddd vddd trim3 sky130_fd_sc_hd__inv_1
xit4 onen 0 0 vddd vddd trim4 sky130_fd_sc_hd__inv_1
xibias onen 0 0 vddd vddd bias_en sky130_fd_sc_hd__inv_1
xipre  offn 0 0 vddd vddd pre sky130_fd_sc_hd__inv_1
xips0  onen 0 0 vddd vddd psel0 sky130_fd_sc_hd__inv_1
xips1  offn 0 0 vddd vddd psel1 sky130_fd_sc_hd__inv_1
Vrel reln 0 pwl(0 {vdd} {trel} {vdd} {trel+0.1n} 0)
xirel2 reln 0 0 vddd vddd pfd_rst_n sky130_fd_sc_hd__inv_1
xirel3 reln 0 0 vddd vddd cp_en sky130_fd_sc_hd__inv_1

* transistor cells (as in blocks/top.spice); the VCO's ib is a diode copy (its load on the bias cell)
xbias vdda 0 bias_en ib_cp ib_vco psel0 psel1 vpre bias
xvib ib_vco ib_vco vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
xpfd  vdda 0 pfd_rst_n ref div up upb dn dnb pfd
xcp   vdda 0 up upb dn dnb ib_cp cp_en pre vpre trim0 trim1 trim2 trim3 trim4 cpout cp_tref cp
xlf   cpout vctl 0 lf
cvco vctl 0 0.6p

* behavioural VCO: x' = -w y + g x (1 - r^2), y' = w x + g y (1 - r^2), w = 2 pi (f0 + kv (vctl - v0))
Bx 0 x I = 1p*(-2*3.14159265358979*({f0}+{kv}*(v(vctl)-{v0}))*v(y) + 2e9*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
Cx x 0 1p
By 0 y I = 1p*( 2*3.14159265358979*({f0}+{kv}*(v(vctl)-{v0}))*v(x) + 2e9*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
Cy y 0 1p
Rx x 0 1e12
Ry y 0 1e12
avco [x] [dvco] adcv
.model adcv adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* behavioural dividers and MASH; divided edge back through a kit buffer to the PFD
Vmrst mrsts 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {trel} 0 {trel+0.1n} {vdd})
arst [mrsts] [drstn] adcb
adiv [dvco drstn] [ddiv] dut
.model dut d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dev_div" "+nint=12" "+frac=104858"]
adacd [ddiv] [vdivb] dacb
xdivb vdivb 0 0 vddd vddd div sky130_fd_sc_hd__buf_2
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.ic v(x)=1 v(y)=0 v(vctl)={v0} v(cpout)={v0} v(xlf.n1)={v0}

.control
set num_threads=1
option method=trap
option klu
tran 8p 5.4u 0 8p
let vcod = v(x)
let vref = v(ref)
let vdiv = v(div)
set filetype=binary
write loop.raw vcod vref vdiv v(vctl)
rusage all
.endc
.end
