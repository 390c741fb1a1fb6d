Kutani vco bench: tuning curves of the 16 bands, start-up, power, and the buffer's clock edges
*
* The VCO with its real loads: outn drives buf (its out into 200 fF of clock tree), outp drives
* div2 (whose outputs carry mmd's input load). Enable, band bits and the bias cell's controls come
* through kit inverters; ib is sunk by the bias cell (blocks/bias.spice, ib_vco), whose pump
* reference ib_cp feeds a diode-connected PMOS that stands in for the pump's input. vctl is a
* stepped voltage source (the loop filter's output node in the IP).
*
* Runs (ngspice, trap integration, at most 7 ps a step: 50 or more steps a cycle up to 2.85 GHz):
*  0. start-up: band 8, vctl 0.9 V; en rises at about 1 ns; 1.6 fC kicks into outp every 2 ns from
*     1.2 ns on stand in for noise and mismatch (0.36 mV each on the tank; a noiseless, symmetric
*     tank never starts); start-up time is from en's mid-rail crossing to the differential swing
*     reaching 90 % of its value over 44..50 ns.
*  1..16. one run a band (code 0..15): a 0.5 pC kick at 50 ps starts the tank near its final swing,
*     then vctl steps 0.5, 0.7, 0.9, 1.1, 1.3 V and vdd, 5 ns a step; the frequency is read over the
*     last 3.8 ns of each step (the first 1.2 ns let the swing and common mode settle), from six
*     periods between rising zero crossings of outp - outn.
* Written to the run folder:
*  vco_tune.txt   band, vctl_v, f_hz, vdiff_pk_v, vcm_v, vpk_v (highest outp) for every step, vctl
*                 read back; nan where no oscillation was found
*  vco_point.txt  name = value lines: power, swing, start-up and the buffer's figures at band 8,
*                 vctl 0.9 V; a -1 marks a measurement that failed
* benches/vco_post.py reads both and prints the figures; benches/plot_vco.py plots vco_table.csv.
* Cost: 17 transient runs of 4,800 to 7,200 steps, about 3.5 minutes a corner on one thread.
* At 50 steps a cycle the frequency reads about 0.07 % (1.6 MHz) low against 100 steps a cycle
* (trap's phase error, checked at band 8), alike for every band and step: fmin and fmax carry it,
* overlaps and Kvco move by under 0.1 MHz and 0.1 MHz/V.

.option method=trap
.param bit0=0 bit1=0 bit2=0 bit3=0
.param enoff=0 ik=5m tk=0.05n tkp=1 v0=0.5 tsh=0

* ---- supplies: one per block, so each block's power reads alone ----
vvco vddv 0 {vdd}
vbuf vddb 0 {vdd}
vdiv vddd 0 {vdd}
vdig vdd 0 {vdd}

* ---- controls through kit inverters (real edges and source impedance) ----
ven enn 0 pwl(0 {vdd*enoff} 1n {vdd*enoff} 1.05n 0)
xien enn 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vb0 b0n 0 {vdd*(1-bit0)}
vb1 b1n 0 {vdd*(1-bit1)}
vb2 b2n 0 {vdd*(1-bit2)}
vb3 b3n 0 {vdd*(1-bit3)}
xib0 b0n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2n 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xib3 b3n 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
vbe bien 0 0
xibe bien 0 0 vdd vdd bias_en sky130_fd_sc_hd__inv_1
vps ps 0 {vdd}
xips0 ps 0 0 vdd vdd psel0 sky130_fd_sc_hd__inv_1
xips1 ps 0 0 vdd vdd psel1 sky130_fd_sc_hd__inv_1

* ---- bias cell: sinks ib_vco from the VCO's ib diode ----
xbias vdd 0 bias_en ib_cp ib psel0 psel1 vpre bias
xcpin ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpre vpre 0 1p

* ---- vctl: 0.5, 0.7, 0.9, 1.1, 1.3 V, vdd; steps at 7.8 ns + 5 ns k (tsh shifts them out) ----
vctl vctl 0 pwl(0 {v0} {7.8n+tsh} {v0} {7.9n+tsh} 0.7 {12.8n+tsh} 0.7 {12.9n+tsh} 0.9
+ {17.8n+tsh} 0.9 {17.9n+tsh} 1.1 {22.8n+tsh} 1.1 {22.9n+tsh} 1.3 {27.8n+tsh} 1.3 {27.9n+tsh} {vdd})

* ---- the VCO and its loads ----
xdut vddv 0 en ib vctl b0 b1 b2 b3 outp outn vco
xbuf vddb 0 en outn clk buf
cw_tree clk 0 200f
xdiv vddd 0 en outp d2p d2n div2
cw_mmdp d2p 0 6f
cw_mmdn d2n 0 6f

* ---- start-up kicks into outp (stand in for noise; see run 0 and runs 1..16) ----
ikick 0 outp pulse(0 {ik} {tk} 10p 10p 80p {tkp})

.control
set num_threads=1
save outp outn clk vctl en vddv vvco#branch vbuf#branch
echo "band vctl_v f_hz vdiff_pk_v vcm_v vpk_v" > vco_tune.txt
echo "# vco bench point figures" > vco_point.txt

* ---- run 0: start-up at band 8, vctl 0.9 V ----
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
alterparam enoff=1
alterparam ik=20u
alterparam tk=1.2n
alterparam tkp=2n
alterparam v0=0.9
alterparam tsh=100n
reset
tran 7p 50n 0 7p
let vd = v(outp) - v(outn)
let vh = 0.5*v(vddv)[0]
let ten = -1
let af = -1
let tsu = -1
meas tran ten when v(en)=$&vh rise=1
meas tran af max vd from=44n to=50n
let thr = 0.9*af
if af > 0.05
  meas tran tsu when vd=$&thr rise=1
end
if tsu > ten
  let su = (tsu - ten)*1e9
else
  let su = -1
end
echo "startup_ns = $&su" >> vco_point.txt
destroy all

* ---- runs 1..16: every band, vctl stepped ----
alterparam enoff=0
alterparam ik=5m
alterparam tk=0.05n
alterparam tkp=1
alterparam v0=0.5
alterparam tsh=0
let band = 0
while band < 16
  let r = band
  let bk = 0
  while bk < 4
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    alterparam bit$&bk = $&bit
    let bk = bk + 1
  end
  reset
  tran 7p 33n 0 7p
  let vd = v(outp) - v(outn)
  let vc = 0.5*(v(outp) + v(outn))
  let vh = 0.5*v(vddv)[0]
  let step = 0
  while step < 6
    let td = 4e-9 + step*5e-9
    let ta = -1
    let tb = -1
    meas tran ta when vd=0 rise=1 td=$&td
    meas tran tb when vd=0 rise=7 td=$&td
    if tb > ta
      let f = 6/(tb - ta)
      meas tran vq avg v(vctl) from=$&ta to=$&tb
      meas tran dmax max vd from=$&ta to=$&tb
      meas tran dmin min vd from=$&ta to=$&tb
      meas tran cm avg vc from=$&ta to=$&tb
      meas tran pk max v(outp) from=$&ta to=$&tb
      let amp = 0.5*(dmax - dmin)
      echo "$&band $&vq $&f $&amp $&cm $&pk" >> vco_tune.txt
    else
      let vq = 0.5 + 0.2*step
      echo "$&band $&vq nan nan nan nan" >> vco_tune.txt
    end
    if band = 8
      if step = 2
        if tb > ta
          * VCO power (its own supply: core, tail, bias mirror, bank drivers)
          meas tran ivco avg i(vvco) from=$&ta to=$&tb
          let pw = -ivco*v(vddv)[0]*1e3
          echo "power_mw = $&pw" >> vco_point.txt
          meas tran pmx max v(outp) from=$&ta to=$&tb
          meas tran pmn min v(outp) from=$&ta to=$&tb
          let sw = 0.5*(pmx - pmn)
          echo "swing_pk_v = $&sw" >> vco_point.txt
          echo "vdiff_pk_v = $&amp" >> vco_point.txt
          echo "vcm_v = $&cm" >> vco_point.txt
          * buffer: power, 10-90 % edges and duty cycle of clk into 200 fF
          meas tran ibuf avg i(vbuf) from=$&ta to=$&tb
          let bp = -ibuf*v(vddv)[0]*1e3
          echo "buf_power_mw = $&bp" >> vco_point.txt
          let v10 = 0.1*v(vddv)[0]
          let v90 = 0.9*v(vddv)[0]
          * mean of four rising and four falling edges
          let trise = 0
          let tfall = 0
          let ie = 0
          while ie < 4
            let r10 = -1
            let r90 = -1
            let f90 = -1
            let f10 = -1
            let nr = ie + 2
            meas tran r10 when v(clk)=$&v10 rise=$&nr td=$&td
            meas tran r90 when v(clk)=$&v90 rise=1 td=$&r10
            meas tran f90 when v(clk)=$&v90 fall=1 td=$&r90
            meas tran f10 when v(clk)=$&v10 fall=1 td=$&f90
            if r10 > 0
              if f90 > r90
                let trise = trise + 0.25*(r90 - r10)*1e12
                let tfall = tfall + 0.25*(f10 - f90)*1e12
              else
                let trise = -1e3
              end
            else
              let trise = -1e3
            end
            let ie = ie + 1
          end
          if trise < 0
            let trise = -1
            let tfall = -1
          end
          echo "buf_rise_ps = $&trise" >> vco_point.txt
          echo "buf_fall_ps = $&tfall" >> vco_point.txt
          let ra = -1
          let fa = -1
          let rb = -1
          let fb = -1
          meas tran ra when v(clk)=$&vh rise=2 td=$&td
          meas tran fa when v(clk)=$&vh fall=1 td=$&ra
          meas tran rb when v(clk)=$&vh rise=6 td=$&td
          meas tran fb when v(clk)=$&vh fall=1 td=$&rb
          let duty = 100*0.5*((fa - ra) + (fb - rb))/((rb - ra)/4)
          echo "buf_duty_pct = $&duty" >> vco_point.txt
        end
      end
    end
    let step = step + 1
  end
  destroy all
  let band = band + 1
end
.endc
.end
