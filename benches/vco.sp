Kutani vco bench: tuning curves of the 16 bands, start-up, power, the buffer's clock edges, and the DC current and small-signal load that the VCO puts on vctl
*
* The VCO with its real loads: outn drives buf (its out into 200 fF of clock tree), outp drives
* div2 (whose outputs carry mmd's input load). Enable, band bits and the bias cell's controls come
* through kit inverters; ib is sunk by the bias cell (blocks/bias.spice, ib_vco), whose pump
* reference ib_cp feeds a diode-connected PMOS that stands in for the pump's input. vctl is a
* stepped voltage source (the loop filter's output node in the IP) behind a 0 V meter, vm, whose
* current is the current INTO the VCO's vctl pin.
*
* Runs (ngspice, trap integration, at most 7 ps a step: 50 or more steps a cycle up to 2.85 GHz):
*  0. start-up and control-node load: band 8, vctl 0.9 V; en rises at about 1 ns; twenty 1.6 fC
*     kicks into outp, one every 2 ns from 1.2 ns to 39.2 ns, stand in for noise and mismatch
*     (0.36 mV each on the tank; a noiseless, symmetric tank never starts; none after, so that
*     they do not stir the holds); start-up time is from en's mid-rail
*     crossing to the differential swing reaching 90 % of its value over 44..50 ns. Then vctl
*     holds 0.9 V to 56 ns, steps by +20 mV (56..76 ns), goes to 0.5 V (76..136), +20 mV
*     (136..156), 1.3 V (156..216), +20 mV (216..236.25): the charge that vm delivers on each 20 mV
*     step, over a whole number of divider periods and less the current before the step, over the
*     step read back, is the load capacitance at 0.51, 0.91 and 1.31 V with the VCO oscillating
*     (what the loop filter's third pole sees). Each step is read over 20 ns and each new level
*     is held 60 ns before its step: the varactors' gates are AC-coupled and return to their
*     ladder taps with a time constant of 3 to 5 ns, and that charge belongs to the load; what
*     is left of it 55 ns after a 0.4 V jump is under 1 % of the step's charge (estimated from
*     the time constant). reltol 1e-4.
*  1..16. one run a band (code 0..15): a 0.5 pC kick at 50 ps starts the tank near its final swing,
*     then vctl steps 0.5, 0.7, 0.9, 1.1, 1.3 V and vdd, 20 ns a step (22.8 ns the first); the
*     frequency is read from 15.4 ns into each step (18.2 ns into the first), from six periods
*     between rising zero crossings of outp - outn. The 15.4 ns let the varactor gates return to
*     their taps (3 to 5 ns: a 0.2 V step moves a gate by up to 60 mV, about 2 mV at the read,
*     estimated)
*     and the swing and common mode settle. Default tolerances.
*  17, 18. DC current into vctl, bands 15 and 0 (largest and smallest swing, highest and lowest
*     frequency): started as runs 1..16 at vctl 0.5 V, held to 60 ns, then 1.3 V to 140 ns; the
*     average of i(vm) over whole divider periods in 52..60 ns and in 132..140 ns. The holds are
*     this long because the varactor gates (AC-coupled, 3 to 5 ns back to their taps; an 8 ns
*     window 34 ns after the step read 150 nA at the slow corner with a 10 to 15 ns gate bias,
*     schematic, bench vco on a development copy), the tank's swing
*     and common mode, the tail bias and the AC-coupled input stages of buf and div2 settle after a
*     start or a step, and their settling moves charge through vctl: 5 ns steps read -710 to
*     +1090 nA at the three corners, an 8 ns window 20 ns after the start still 10 nA at the fast
*     corner (band 15), with the first VCO (varactor gates on the tank).
*     reltol 2e-5: the current into vctl swings by milliamperes at 2 f0 while the figure is a few
*     nanoamperes, and at reltol 1e-4 Newton's tolerance alone left a steady 5.7 nA (band 15,
*     1.3 V, typical; 1.9 nA at 3e-5, under 1.5 nA at 1e-5).
* Written to the run folder:
*  vco_tune.txt   band, vctl_v, f_hz, vdiff_pk_v, vcm_v, vpk_v (highest outp) for every step, vctl
*                 read back; nan where no oscillation was found
*  vco_point.txt  name = value lines: power, swing, start-up and the buffer's figures at band 8,
*                 vctl 0.9 V; a -1 marks a measurement that failed
*  vco_hold.txt   the hold windows of runs 0, 17 and 18: kind (leak or cap), raw file, band,
*                 nominal vctl, window start and end (s), and for cap the step time and end (s)
*  vco_r0.raw, vco_leak15.raw, vco_leak0.raw   time, vd = outp - outn, i(vm), v(vctl)
* benches/vco_post.py reads them and prints the figures; benches/plot_vco.py plots vco_table.csv.
* Cost: 19 transient runs on one thread, on a machine shared with other runs: 18 minutes at the slow
* corner and 24 at the fast one (side by side), 21 at typical; run 0 takes 2 to 3 minutes, runs
* 1..16 12 to 15, runs 17 and 18 2 to 3 each. (With 5 ns steps and 8 ns holds, before the
* varactors were AC-coupled, the bench took 4 to 6 minutes.) At 50 steps a cycle the
* frequency reads about 0.07 % (1.6 MHz) low against 100 steps a cycle (trap's phase error,
* checked at band 8), alike for every band and step: fmin and fmax carry it, overlaps and Kvco
* move by under 0.1 MHz and 0.1 MHz/V (checked on the first VCO).

.option method=trap
.csparam vddc={vdd}
.param bit0=0 bit1=0 bit2=0 bit3=0
.param enoff=0 ik=5m tk=0.05n tkp=1 nk=1
* vctl levels a0..a7, held from t(k) to t(k+1); unused step times lie past the run's end
.param a0=0.5 a1=0.7 a2=0.9 a3=1.1 a4=1.3 a5={vdd} a6={vdd} a7={vdd}
.param t1=7.8n t2=12.8n t3=17.8n t4=22.8n t5=27.8n t6=1000n t7=1010n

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

* ---- vctl: level a(k) from t(k) to t(k+1), 0.1 ns edges; vm meters the current into the pin ----
vctl vctls 0 pwl(0 {a0} {t1} {a0} {t1+0.1n} {a1} {t2} {a1} {t2+0.1n} {a2} {t3} {a2} {t3+0.1n} {a3}
+ {t4} {a3} {t4+0.1n} {a4} {t5} {a4} {t5+0.1n} {a5} {t6} {a5} {t6+0.1n} {a6} {t7} {a6} {t7+0.1n} {a7})
vm vctls vctl 0

* ---- the VCO and its loads ----
xdut vddv 0 en ib vctl b0 b1 b2 b3 outp outn vco
xbuf vddb 0 en outn clk buf
cw_tree clk 0 200f
xdiv vddd 0 en outp d2p d2n div2
cw_mmdp d2p 0 6f
cw_mmdn d2n 0 6f

* ---- start-up kicks into outp (stand in for noise; see run 0 and runs 1..16); nk kicks ----
ikick 0 outp pulse(0 {ik} {tk} 10p 10p 80p {tkp} {nk})

.control
set num_threads=1
set filetype=binary
save outp outn clk vctl en vddv vvco#branch vbuf#branch vm#branch
echo "band vctl_v f_hz vdiff_pk_v vcm_v vpk_v" > vco_tune.txt
echo "# vco bench point figures" > vco_point.txt
echo "# kind raw band vctl_nom_v t_from_s t_to_s [t_step_s t_end_s]" > vco_hold.txt

* ---- run 0: start-up at band 8, vctl 0.9 V, then the 20 mV load steps ----
alterparam bit0=0
alterparam bit1=0
alterparam bit2=0
alterparam bit3=1
alterparam enoff=1
alterparam ik=20u
alterparam tk=1.2n
alterparam tkp=2n
alterparam nk=20
alterparam a0=0.9
alterparam a1=0.92
alterparam a2=0.5
alterparam a3=0.52
alterparam a4=1.3
alterparam a5=1.32
alterparam t1=56n
alterparam t2=76n
alterparam t3=136n
alterparam t4=156n
alterparam t5=216n
reset
option reltol=1e-4
tran 7p 236.25n 0 7p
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
write vco_r0.raw vd i(vm) v(vctl)
echo "cap vco_r0.raw 8 0.9 51.5e-9 56e-9 56e-9 76e-9" >> vco_hold.txt
echo "cap vco_r0.raw 8 0.5 131.5e-9 136e-9 136e-9 156e-9" >> vco_hold.txt
echo "cap vco_r0.raw 8 1.3 211.5e-9 216e-9 216e-9 236.25e-9" >> vco_hold.txt
destroy all

* ---- runs 1..16: every band, vctl stepped ----
alterparam enoff=0
alterparam ik=5m
alterparam tk=0.05n
alterparam tkp=1
alterparam nk=1
alterparam a0=0.5
alterparam a1=0.7
alterparam a2=0.9
alterparam a3=1.1
alterparam a4=1.3
alterparam a5=$&vddc
alterparam t1=22.8n
alterparam t2=42.8n
alterparam t3=62.8n
alterparam t4=82.8n
alterparam t5=102.8n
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
  tran 7p 122.85n 0 7p
  let vd = v(outp) - v(outn)
  let vc = 0.5*(v(outp) + v(outn))
  let vh = 0.5*v(vddv)[0]
  let step = 0
  while step < 6
    let td = 18.2e-9 + step*20e-9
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

* ---- runs 17, 18: DC current into vctl, bands 15 and 0, 0.5 V then 1.3 V ----
alterparam a1=1.3
alterparam a2=1.3
alterparam t1=60n
alterparam t2=990n
alterparam t3=992n
alterparam t4=994n
alterparam t5=996n
foreach lb 15 0
  let r = $lb
  let bk = 0
  while bk < 4
    let bit = r - 2*floor(r/2)
    let r = floor(r/2)
    alterparam bit$&bk = $&bit
    let bk = bk + 1
  end
  reset
  option reltol=2e-5
  tran 7p 140n 0 7p
  let vd = v(outp) - v(outn)
  write vco_leak{$lb}.raw vd i(vm) v(vctl)
  echo "leak vco_leak{$lb}.raw $lb 0.5 52e-9 60e-9" >> vco_hold.txt
  echo "leak vco_leak{$lb}.raw $lb 1.3 132e-9 140e-9" >> vco_hold.txt
  destroy all
end
.endc
.end
