# Kutani design notes

Each design failure met while building the IP: what was seen, its cause and its fix. Figures are from
schematic runs of the bench named.

## VCO (blocks/vco.spice, bench vco)

- **No headroom with standard-Vt pairs.** Vgs(n) + Vsg(p) at 1.5 mA each needed 1.88 V; the tail was
  crushed to 0.06 V and ran at 1 mA. Fix: lvt cross-coupled pairs, the PMOS pair sized to set the tank's
  common mode near 1.15 V.
- **Varactor fold-back.** With source, drain and well all on vctl, the channel inverts again above
  vctl of about 1.1 V and the frequency falls back. Fix: source and drain to vss, well to vctl.
- **ngspice multiplier on a subcircuit.** An `m=` on a subcircuit instance replaces the `m=` of the
  devices inside: a bank-bit subcircuit lost its switch multiplier, the bank had a low Q and band 0 at the
  slow corner swung 27 mV. Fix: the bank is written flat, with no `m` on subcircuit instances.
- **Low swing at slow (coil Q 6.4 there: its series R follows the top metal's corner and temperature).**
  Fix: 80 um / 180 um pairs and a 3.3 mA tail.
- **Tail current short (2.75 mA).** The W/L = 4 PMOS diode at ib needed 1.59 V, leaving the bias cell's
  sink 0.23 V, and a 2 um enable switch dropped 0.5 V. Fix: a W/L = 20 diode and an 8 um switch.
- **Slow start-up.** The tail gates (1.1 pF) and a 0.46 pF filter capacitor, charged by 50 uA through
  19 kOhm, had not settled after 50 ns. Fix: 100 uA through 4 kOhm and no capacitor; start-up 20 to 30 ns.
- **Overstressed bank switches.** With the off nodes biased at vdd, drain-to-gate reached about 2.6 V at
  fast. Fix: off-node bias of about 0.9 V from a follower.
- **Kit model bin.** nfet W = 0.42, L = 20 fails the model check at ss ("Pclm not positive"); W = 0.5,
  L = 8 is used instead.
- **Tail bias filter too slow.** The 4.6 kOhm filter (its comment said 4 kOhm, missing the kit's contact
  heads) made a 7 ns pole: the tank crept for about 40 ns after each start or step and start-up took 21 ns.
  Fix: about 1.0 kOhm; start-up 12.4 ns at typical.
- **Varactor junction leakage 3.0 nA at 125 C.** Fix: the 18 gates a side share 19 p+ strips (smaller
  junctions): 0.4 nA. Source/drain tied to vctl with pfet_01v8_hvt removed the leakage but folded back
  above vctl 1.4 V at slow, which a loop that overshoots there could latch on: rejected.
- **Leak readings inside the tuning steps** gave -710 to +1090 nA: settling, not DC. Fix: dedicated holds
  of 24 ns or more, even numbers of periods (div2's f0/2 pattern), reltol 2e-5 for those runs (Newton's
  tolerance left 5 to 8 nA of error), charge interpolated with a cubic, averages computed in Python
  (ngspice's `meas avg` snaps the window's end to a time point: 34 nA read against 3.9 nA).
- **A control vector named `ne`** is ngspice's not-equal operator: the syntax error left the buffer edges
  at 0 without failing the run. Fix: renamed.

## Output buffer (blocks/buf.spice, bench vco)

- **Too slow.** A 3-stage taper gave 86 ps rises at typical; 4 stages gave 60 to 64 ps at slow and 44 %
  duty. Fix: 5 stages, a replica of the input stage with its footer always on (duty holds at every
  corner), and a 2.4:1 third stage.

## PFD (blocks/pfd.spice, bench pfd)

- **Output fight on the latch node.** The output transmission gate and cross-coupled pair first hung on
  the latch's q node: clock-to-q 320 ps and a reset pulse of 335 to 370 ps. Fix: buffer q first, split
  behind the buffer.
- **Gate-only reset delay.** Gate delay moves 1.86x from fast to slow, leaving about 4 % margin in the
  150 to 300 ps window. Fix: an RC delay (res_high_po into a MOS gate capacitor), 1.40x spread.
- **Receiver on a slow RC ramp.** A plain inverter after the RC spread 3.5x over the corners because its
  trip point moves. Fix: the rst_n NAND itself is the receiver, with a high threshold on the falling ramp.
- **NAND stack order.** One series stack made the pulse asymmetric between up and dn (-11/+17 ps). Fix:
  two stacks in swapped order.
- **Slow lagging edge.** The last flip-flop to set was slowed by the reset NAND's Miller load and a weak
  series pull-up: a 22 ps step in up-minus-dn at slow. Fix: 3.3 um slave pull-up and clear, smaller NAND
  inputs; linearity 8 to 13 ps.
- **Skew under the pump's load.** up/upb skew grew to 10 to 16 ps. Fix: the inverting half resized and a
  narrow transmission-gate nfet; at most 8 ps.
- **Bench run time.** Fifteen separate runs took 6 minutes. Fix: one sweep from a piecewise-linear source,
  `alter` between runs. An ngspice control block cannot evaluate `{vdd}`: the bench reads `@vdd[dc]`.

## Bias and charge pump (blocks/bias.spice, blocks/cp.spice, bench cp)

- **Bench too slow.** signoff runs ngspice in HSPICE-compatible mode, where each `.dc` point starts from
  zero: 150 s a sample. Fix: a settled transient staircase (1 us a point), 14 s a sample, within 0.01 % of
  Icp of a true `.dc` sweep.
- **Current ringing.** Trapezoidal integration rang +-5 uA in the current of the source holding out. Fix:
  Gear integration in the bench.
- **Systematic mismatch up to -1.3 % at code 31.** The off switches leaked, differently on the up and
  down sides. Fix: the replica's off copies drain into the dummy node x, a larger swing, reference diodes
  at lower density.
- **Swing collapse in operation.** A resistor-set drive swing lost about 45 % to switching charge. Fix:
  the swing is a diode drop, which moves by millivolts.
- **OTA out of range.** The 5-transistor OTA's input device went into triode at out = 1.3 V (vrep and x
  errors up to 156 mV). Fix: folded-cascode OTAs.
- **Break-before-make in the PMOS drivers.** The source node jumped 150 mV, giving 1.5 ns glitches. Fix:
  skewed drivers.
- **Standby droop of 312 mV.** Gate lines held through standby let the lvt switches leak 375 nA at 125 C.
  Fix: gate lines off in standby, the NMOS switch node and the bleed node pulled to vdd; out leaks 0.13
  to 0.21 nA at 125 C.
- **Preset switch leaking 53 nA at 125 C.** The ladder floated to vdd in standby through its lvt top
  switch. Fix: standard-Vt top switch, always-on bottom switch, preset NMOS lengthened to 1 um.
- **Bleed pulling the preset about 90 mV** through the ladder's resistance. Fix: the bleed is off while
  pre = 1.
- **Bleed series switch too narrow** (0.42/1 cut the offset at 0.5 V). Fix: 2/0.5.
- **Beta-multiplier PMOS in triode** at W/L 1 (|Vt| about 1 V): the core found a low-current state. Fix:
  W/L 10. The 0.42/20 start-up device hit a model error at slow (Pclm < 0): 0.42/8.
- **Ladder mid-tap 4 mV low** from unequal switch drops. Fix: balanced switch resistances.

## Dividers (blocks/div2.spice, blocks/mmd.spice, bench div)

- **Retiming chain of the wrong polarity.** The 9-transistor TSPC flip-flop inverts; div went high at
  release and stayed. Fix: the retiming takes the complement, with inverters between stretch stages.
- **TSPC output dip** to 0.8 V at each clock edge. Fix: stronger stage 2, weaker clocked stage-3 nfets.
- **Reset release race.** Released on ck2's rising edge, cell 1 had half an input period to see it; at
  slow, 3.4 GHz, the first period was 18 VCO cycles instead of 16. Fix (first design): rst_n taken on
  ck2's falling edge.
- **Bench voided at fast** ("Timestep too small" at a stop time not a whole number of steps). Fix: stop
  times are whole numbers of steps.
- **The divider dominated the loop's simulation cost.** The first mmd had 325 transistors (static
  transmission-gate flip-flops), about 1.1 s of ngspice time a simulated ns in the div bench, and the
  whole loop about 20 ms a time point. Fix: every flip-flop a 9-transistor TSPC with its logic merged,
  p1/p2 latched by transmission gates, 132 transistors: 0.3 to 0.4 s a ns (2.7x at equal load). Rules
  that came with it: rst_n = 0 holds every node static, so the clock may stop only in reset.
- **Retiming on ck2's rising edge lost div at 4 GHz, slow** (`in` high 37 % of the period). Fix: the
  retiming takes ck2's falling edge, with 150 to 270 ps of hold margin.
- **div rose to 0.41 V in reset at fast** (the TSPC dip). Fix: div = NOR(l1, runb).
- **Latched p1/p2 went to -0.53 V at fast**: pfets mid-stack coupled the clock into the floating node.
  Fix: pfets to the vdd end, nfets to the vss end (-0.19 V).
- **q1b overshot vdd by 0.40 V at fast.** Fix: device order and a 2 um stage-3 pfet (+0.16 V).

## MASH (rtl/kutani_mash2.sv, tests/rtl)

- **First form too slow to test.** Unpacked arrays and loops inside `always_comb` ran about 5,000
  cycles a second in Icarus. Fix: packed vectors, one generate block a slice, the bench's checks in plain
  `always` blocks.
- **A cast parsed wrongly.** `S*(k+1)'(...)` parses as S x ((k+1)'(...)), a wrong width, and compiled and
  synthesised without complaint. Fix: a local parameter for the width and the cast `XW'(...)`.
- **Slang warning on slice 0.** Shifting the 2-bit slice-0 register by 2 overflowed the shift count.
  Fix: a concatenation cast to the register's width.

## Closed loop (benches/dev/loop_behav.sp, benches/dev/loop_mixed.sp, benches/loop.sp)

- **vctl fell from 0.9 V to 0.38 V in 100 ns with the pump off.** The VCO appeared to sink 25 uA DC from
  vctl. Cause: `option bypass=1`, taken into the loop bench to save time: BSIM4 then reuses a device's old
  charges when its voltages move slightly, so charge is not conserved and the varactors pumped current
  from vctl into the tank. With bypass off the VCO draws at most 4.9 nA from vctl (bench vco,
  vctl_leak_na) and vctl holds. Fix: bypass off in every deck; the VCO bench now measures the vctl current.
- **The whole loop cost 30 ms a time point** (first 30 to 60 ns trials, about 700 transistors), hours for
  the 5.4 us that settling and the 200-cycle window need. Fix: the divider rewritten with 132 transistors
  (it had 325, all switching at 1.2 GHz or its divisions), KLU, reltol 2e-3.
- **The mixed development deck (transistor PFD, pump, filter and bias; analog quadrature VCO) timed out
  at 30 minutes:** an analog 2.4 GHz oscillator needs 8 ps steps whatever drives it. The settling run that
  the model needs will emit divided edges from an event-driven VCO and divider instead.

- **The loop bench ran past CI's two hours** (5.2 us at about 1.3 s of ngspice time a simulated ns,
  with reltol 2e-3 and 8 ps steps). Trials of 60 to 300 ns at typical (development decks, not kept)
  showed: tightening trtol or raising itl4 changed nothing (the step is not set by truncation error or
  failed Newton solves); the adc_bridge that feeds the MASH's clock alone adds about 40 % more time points
  and seven times the rejected ones, even while no edge reaches it (a deck without it, p held by sources,
  took 0.65x the time, but the MASH must be in the loop); reltol 5e-3 with abstol 1e-10 and vntol 1e-5
  about halved the cost, reltol 1e-2 took 0.9x of that; a 16 ps ceiling on the step cost 0.8x of an
  8 ps one; the 14 kit inverters that held static codes and enables cost 0.9x of the run's time. Fix:
  reltol 1e-2, abstol 1e-10, vntol 1e-5, a 16 ps ceiling, static controls from sources at the gates.
- **Those settings move the simulated VCO's frequency.** Trapezoidal integration at 8 to 16 ps steps
  and reltol 1e-2 runs the LC VCO 0.35 % slower than the VCO bench (121 mV of vctl), and the preset of
  0.891 V taken from the VCO bench would have started the loop 8 MHz off. Start errors settle with the
  loop's slow pole (123 kHz, beside the filter's zero): in `python3 model/loop_linear.py`, a preset error
  of 10 mV alone leaves 3.8 ppm in the 200-cycle window of a 5.2 us run, and a 0.55 ns phase step
  5.7 ppm. Fix: the presets come from 300 ns runs of the same deck at the same settings with the pump
  off (vctl 0.964, 1.004, 1.043 V: 2.42 GHz at 1.012 V), and the run is 6.0 us long (the model: 3.1 ppm
  for the phase step, 2.1 ppm for 10 mV of preset error).

- **The first whole-transistor run to 6 us missed lock by 0.24 ppm** (schematic, `signoff sim` of the
  `loop` bench at commit 14fb050 and in that commit's `.ci/run`: lock_ppm 10.24, VCO fast; 89 minutes
  of ngspice time, 406,970 time points, 13.2 ms a point). Cause: the divider, the MASH, the PFD and the pump
  were released together, so the loop was closed on the MASH's pipeline fill: its first 16 divided
  periods held the reset modulus 12 against the word's 12.1, a walk of 1.3 ns on top of the 0.5 ns start
  error. vctl swung 170 mV, and the slow pole carried the disturbance into the window (47 ppm over the
  200 cycles ending at 4 us, 16 at 5.5 us, decaying with 1.4 us as the linear model's 1.3 us). Fix: the
  sequencer's order (DR-1): the divider and the MASH are released first, the PFD and pump 300 ns later,
  between reference edges, when the divided clock runs at the word; phase_err_start_ns is now taken on
  the VCO's phase at the first reference edge after the close (a single divided edge carries up to 0.8 ns
  of MASH quantization error).

- **Open: the loop answers its close three times harder than the linear model.** In the locked run
  (lock_ppm 3.01; schematic, the `loop` bench in the `.ci/run` of commit 9c33ad3), vctl fell 190 mV in the 330 ns after the PFD and pump were released with the VCO
  0.67 ns early, and the divided edge overshot to 2.0 ns of lag (1.21 ns in lock); `model/loop_linear.py`
  gives a 66 mV dip and 0.1 ns of overshoot for the same start. The slope is a net sink of about 70 uA,
  where the start error accounts for about 7 uA. The first run (all released at once) fell 170 mV the
  same way. Cause not yet found: the pump bench measures settled currents only, and the pump's turn-on
  (cp_en rising with its servo amplifiers settling) is the first suspect. Listed in signoff/pending
  (cp-enable-transient) until a pump run across cp_en shows it.

- **The behavioural loop settled 0.3 V from its preset.** At 20 ps a step (20 steps a VCO cycle) trap
  integration runs the behavioural quadrature VCO about 0.8 % slow ((w h)^2 / 12), so vctl settled at
  1.195 V instead of 0.9 V and the run spent its time on a frequency step. Fix: 8 ps a step (50 a cycle,
  0.13 %), and vctl presets taken from VCO runs at the loop's own step.
- **The MASH never left reset.** With its reset source low from time zero, no falling edge reached
  d_cosim and every register stayed x, so the divider stopped after one edge and the pump ran vctl to
  the rail. Fix: the bench's reset starts high, falls, and rises again after 1 ns.
