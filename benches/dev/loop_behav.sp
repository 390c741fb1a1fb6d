Kutani development deck: the loop closed on behavioural blocks (not a sign-off bench)
* The first closure of the loop: behavioural PFD (XSPICE flip-flops with a 200 ps reset delay), pump (a
* controlled current with the 0.12 Icp offset sink), filter (the lf cell), VCO (a quadrature oscillator whose
* frequency follows vctl) and dividers (Verilog, counting VCO edges, with the MASH). Each block is swapped
* for its transistor cell in benches/loop.sp. Run: ngspice -b benches/dev/loop_behav.sp from build/dev/
* after `make rtl` (it loads the compiled dev_div from build/rtl/).
.param vdd=1.8 icp=100u kv=60e6 f0=2.42e9 v0=0.9
.param nint=12 frac=104858

* Reference 100 MHz, phase chosen so the divided edge starts 0.5 ns off its locked lag
Vref refs 0 pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
aref [refs] [dref] adcb

* PFD: two resettable flip-flops, reset through an AND with 200 ps delay
aone one pull1
.model pull1 d_pullup
aff1 one dref null rst up upb dffm
aff2 one ddiv null rst dn dnb dffm
aand [up dn] rst andm
.model dffm d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=20p fall_delay=20p)
.model andm d_and(rise_delay=170p fall_delay=170p)
adacp [up dn] [vup vdn] dacb

* Pump: up sources Icp, dn sinks Icp, an always-on offset sinks 0.12 Icp
Bcp 0 cpout I = {icp}*(v(vup)-v(vdn))/{vdd} - 0.12*{icp}
Xlf cpout vctl 0 lf_ideal
.subckt lf_ideal in vctl vss
C2 in vss 4p
R1 in n1 13.4k
C1 n1 vss 120p
R3 in vctl 10.7k
C3 vctl vss 2p
.ends

* VCO: quadrature oscillator x' = -w y + g x (1 - r^2), y' = w x + g y (1 - r^2), w = 2 pi f(vctl)
Bx 0 x I = 1p*(-2*3.14159265358979*({f0}+{kv}*(v(vctl)-{v0}))*v(y) + 2e9*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
Cx x 0 1p
By 0 y I = 1p*( 2*3.14159265358979*({f0}+{kv}*(v(vctl)-{v0}))*v(x) + 2e9*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
Cy y 0 1p
Rx x 0 1e12
Ry y 0 1e12
avco [x] [dvco] adcv
.model adcv adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

* Dividers and MASH (Verilog)
Vrst rstn 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 1n 0 1.05n {vdd})
arst [rstn] [drstn] adcb
adiv [dvco drstn] [ddiv] dut
.model dut d_cosim simulation="ivlng" sim_args=["../rtl/dev_div" "+nint=12" "+frac=104858"]
adacd [ddiv dref] [vdiv vref] dacb

.model adcb adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model dacb dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
.ic v(x)=1 v(y)=0 v(vctl)=0.9 v(xlf.n1)=0.9 v(cpout)=0.9

.control
set num_threads=1
tran 8p 8u 0 8p uic
let vcod = v(x)
set filetype=binary
write loop.raw vcod vctl vref vdiv
.endc
.end
