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

- **Kvco out of the trim's reach at slow and fast.** The varactor's gate sat on the tank, so its C-V
  step followed the tank's common mode (1.09 / 1.17 / 1.19 V at slow / typical / fast) and the device's
  own shift: the step moved 0.35 V across corners and the gain at the slow lock voltage fell to 29 MHz/V
  (band 9: 85, 88, 58, 29 MHz/V over 0.5 to 1.3 V at slow). Fix: four varactor sections a side (13, 11,
  9 and 7 gates), each AC-coupled through a MIM capacitor and biased through res_high_po from its own tap
  of an 8 kOhm res_high_po ladder (1/3, 1/2, 2/3, 5/6 of vdd). Gain at the lock voltages of 11.7, 12.0
  and 12.3 is 48.6 to 73.8 MHz/V over the corners (bench vco, schematic, the three corners).
- **Equal sections gave a gain rising 1.9x with vctl** (33 to 62 MHz/V, band 8, typical, development
  run). Cause: each step's long depletion tail adds to the sections above it. Fix: the lower sections
  larger and the taps 0.05 vdd lower.
- **150 nA into vctl 34 ns after a step (slow), and tuning read before the gates settled.** Cause: a
  20 kOhm ladder gave the gate bias a 10 to 15 ns time constant whose charge flowed through vctl. Fix: an
  8 kOhm ladder and bias resistors sized for 1.5 ns; the vco bench's steps are 20 ns and its holds start
  72 ns after a step; 1.8 nA at slow.
- **Control-node load up from 0.59 to 1.03 pF at 0.9 V, typical** (80 varactor gates instead of 36).
  Fix: the filter's C3 from 1.5 to 0.97 pF, 2.0 pF in all.
- **Open: the top varactor section's gate reaches 2.06 V against its source and drain** at fast, band 15
  (development run on the same schematic), above 1.8 V + 10 %; the first design reached 1.97 V.
- **Open: the VCO's phase noise is set by the bias cell.** The beta multiplier's noise is mirrored about
  330 times into the tail and the tank's common mode turns it into phase: at typical the bias alone gives
  -86.6 dBc/Hz at 1 MHz, everything else -97.0 (estimate from the kick sensitivities and `.noise`,
  benches/char_vco.py, schematic). A tank common-mode push of 100 uA a node moved the frequency 2.21 MHz
  where the kick sensitivities predict 2.2 MHz. Fix planned: filter the tail's reference well below
  100 kHz, or a larger beta-multiplier device for less flicker.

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

- **Offset current stepped the filter at every release.** The bleed, mirrored from dsum and gated only by
  en and pre, flowed about 70 ns after cp_en while the up path took 400 to 600 ns: 12.5 uA across R1
  stepped out by 168 mV at every close, wake and preset release (vctl -190 mV after the loop's close:
  the open "close transient" of the first loop). Fix: a latch in the pump releases the bleed with the
  PFD's first up pulse after en = 1 and pre = 0 and clears it while en = 0 or pre = 1 (a dummy gate load
  on upb keeps up and upb balanced). out - n1 now moves 10.6 / 5.9 / 14.6 mV at the enable (reference-
  cycle means; bench cpen, typical / slow / fast, schematic).
- **Pump ready over 1 us after cp_en.** en switched off the references: 15 to 20 pF of gate line slewed
  by Idac, the drive rails charged by 12.5 uA, the servo through its Miller capacitor; sn overshot to
  2.3 V. Fix: en tri-states only the output switches (guo to vdd, gdo to vss, an en switch in each
  driver's path to its rail), and the pump stays biased while the bias cell runs. Ready (Iup and Idn
  within 2 %) 1.05 / 1.95 / 1.02 ns after en; out leaks 0.12 nA at 125 C (bench cpen). Cost: the pump
  draws 0.65 to 1.13 mW in standby, which puts the stretch row standby_power out of reach. The logic
  holds the PFD clear while cp_en = 0 and releases it after cp_en.
- **The cp bench ran every corner at 1.8 V.** The deck's own `.param vdd=1.8` followed the corner's
  header and overrode it (ngspice keeps the last definition), so pump_mismatch at slow and fast had been
  judged at 1.8 V. Fix: vdd comes from the header only; at 1.71 and 1.89 V the worst mismatch is 0.90 and
  1.13 % (bench cp, 20 samples a corner).
- **The cp bench's first plateau would have read no offset** once the bleed is latched on up. Fix: the
  plateaus run up only, neither, down only.
- **The first enable deck, with seven pumps, ran past the 30-minute limit at slow,** and its standalone
  `op` stalled in gmin stepping because the filter floats (.ic applies only to the transient). Fix: two
  held pumps give both ready times; the standby figures come from the transient's first point.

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

- **The div bench drove 0.5 V peak, more than the VCO gives.** The VCO's smallest single-ended swing is
  0.199 V at slow. Fix: the deck takes the swing, the source resistance (the coil-loss bound, 99 / 157 /
  250 ohm) and 1.2 times the top band's frequency at each corner; count_errors = 0 at every corner
  (bench div, schematic). At slow the 4.0 GHz margin run (no row) now miscounts: fmax_ghz 3.083.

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

- **The loop answered its close three times harder than the linear model** (found: the pump's
  offset current flowed before its up path; fixed in the pump, see above). In the locked run
  (lock_ppm 3.01; schematic, the `loop` bench in the `.ci/run` of commit 9c33ad3), vctl fell 190 mV in the 330 ns after the PFD and pump were released with the VCO
  0.67 ns early, and the divided edge overshot to 2.0 ns of lag (1.21 ns in lock); `model/loop_linear.py`
  gives a 66 mV dip and 0.1 ns of overshoot for the same start. The slope is a net sink of about 70 uA,
  where the start error accounts for about 7 uA. The first run (all released at once) fell 170 mV the
  same way. Cause, found by a pump run across cp_en (bench cpen): the bleed's 12.5 uA flowed alone for
  hundreds of ns, only C2 and C3 moving across R1 (the C1 node moved 11 mV); it was not numerical (gear
  and reltol 1e-4 agreed within 0.2 mV). Fix: the pump's two repairs above; the loop bench now enables
  the pump 20 ns before it releases the PFD.

- **The behavioural loop settled 0.3 V from its preset.** At 20 ps a step (20 steps a VCO cycle) trap
  integration runs the behavioural quadrature VCO about 0.8 % slow ((w h)^2 / 12), so vctl settled at
  1.195 V instead of 0.9 V and the run spent its time on a frequency step. Fix: 8 ps a step (50 a cycle,
  0.13 %), and vctl presets taken from VCO runs at the loop's own step.
- **The MASH never left reset.** With its reset source low from time zero, no falling edge reached
  d_cosim and every register stayed x, so the divider stopped after one edge and the pump ran vctl to
  the rail. Fix: the bench's reset starts high, falls, and rises again after 1 ns.

## Logic (rtl/, tb/, bench logic)

Cases named are those of the cocotb bench (tb/test_logic.py) around the plant (tb/plant.py).
- **PFD released one reference edge after the divider paired the wrong edges.** The mmd's first divided
  edge comes 1.6 to 2.5 ns after its release, so the second came just after reference edge k+1, which the
  PFD (released on that edge) had missed: its first pair was (k+2, second divided edge), about 10 ns off
  (case standby_wake). Fix: pfd_rst_n from a falling-edge flip-flop, half a reference cycle after the
  divider's release.
- **First divided edge after a wake 0.4 to 1.3 ns late** against the 1.2 ns locked lag (1.5 to 2.5 ck2
  periods plus delays). Fix: the first period after the wake is one modulus step (0.83 ns) short.
- **Two commits in standby would be lost.** A toggle flipping on each commit flips twice and reads as no
  change on wake. Fix: the toggle flips only after the divided side acknowledges the previous word; later
  commits update the word sent next.
- **Windows gated through a synchroniser add up to one edge at each end,** breaking the +-1 lock rule.
  Fix: a free-running divided-edge counter sampled on each 64-cycle tick; consecutive windows share ends.
- **The MASH's accumulated error is spread across its pipeline** (c2 and s1 of one sample exist in
  different cycles). Fix: a zero flag carried beside the carry chain; `ok` leaves with p and is checked
  against the unpipelined error in tests/rtl/mash2_tb.sv.
- **First register write lost after reset.** The register side leaves reset two cycles after rst_n; a
  write in that time was dropped (11.7 ran at 11.69998, unnoticed by lock). Fix: kutani_regs documents
  the two cycles; the cold-start cases read the active word back.
- **Bench faults:** rst_n set to 0 in its declaration gave no falling edge (every output unknown): it
  starts unknown and is driven to 0 at time 0; a deposit in cocotb's ReadOnly phase raised: deposits are
  queued to the next falling reference edge; the plant's reference never resumed after a stop: edges
  inside the stop are skipped; MASH edges were counted while the divided side was in reset: the count uses
  mash_en and the released reset.

## Loop model (model/, tests/test_model_*.py)

- **Wake replay resumed the MASH one cycle late.** The first divided edge then carried the next cycle's
  error (0.66 ns at 12.1, test parameters). Fix: the MASH holds the sample after the first one whose
  error is at most half a step, as kutani_mash2's `ok` makes the logic do.
- **Pump table read piecewise-linearly.** A slope step at each point acts as a kink: a 5 % kink inside the
  MASH's swing gives a -29 dBc spur. Fix: a shape-preserving cubic between points and the printed
  diagnostic pump_table_resid_fc; the characterisation needs about 0.1 fC a point.
- **MASH's share of jitter above budget** (model, test parameters): 1.6 to 2.1 ps alone at most words,
  3.1 ps at 12.2, 2.9 ps at 11 + 5/7, where the plan estimated 1.84 ps. Cause: between fc and the C2
  pole (3 MHz) the closed loop falls only as 1/f, so the first-order-shaped error integrates nearly flat to
  3 MHz. Fix planned: the cancellation DAC (an ideal one leaves 0.06 ps, one with 5 % gain error 0.17 ps).
- **Word 12.0 is not an integer word.** The dither's half-LSB mean makes it 12 + 2^-21; acc2's carry rate
  sweeps through the loop's band at the start and end of every 21 ms period: 7.4 ps in the worst 327 us
  window against 0.7 to 1.0 ps mid-period (model). Fix planned: a zero-mean dither or none at frac = 0
  (kutani_mash2); the cancellation DAC would also remove it.
- **Calibration model out of step with the logic.** Written from the plan's rules, it held each count's
  phase fixed, computed the trim code in floating point, had no bracket check and no retries: it passed
  words the logic fails (a 120 MHz gap, lock beyond 0.7 to 1.1 V) and gave codes one off (D = 68 at
  12.016: 22 against the logic's 23). Fix: model/cal.py carries the divided phase through every window
  with the RTL's tick and edge timing, uses kutani_trim's integers, counts the off-centre preset first,
  applies the bracket rule and retries three times. Against the cocotb cold starts (typical table) the
  band always matches and the trim within the one count that the counting phase moves.
- **Relock replay out of step with the wake sequence.** Fix: model/rows.py replays kutani_refside,
  kutani_seq and kutani_logic: the first edge unpaired before the PFD's release, the first period one step
  short, the first pair at reference edge 1, the fixed 121-cycle wait, the bleed from the first up pulse,
  the first edge's error over the span that the transistor wake run measures, and the VCO restart's
  offset on vctl (Wake.restart_dv).
- **Test-parameter generator crashed on the VCO tables' comment line.** Fix: '#' lines are dropped.
- **Open: the wake's first pair is at the edge of its budget.** The transistor wake run (benches/
  char_wake.py, schematic) puts the first divided edge 0.16 to 1.19 ns past the lag over the VCO's phase
  at the release (one ck2 period); with the one-step wake step and the frozen MASH's half step the first
  pair is -0.8 to -1.0 ns at worst against the 0.4 ns budget. The release instant moves only by whole
  modulus steps, so the spread of one ck2 period stays.

## Characterisation for the model (benches/char_vco.py, char_wake.py)

- **Kick sensitivities buried in interpolation error.** Straight-line zero crossings at 80 points a cycle
  scattered by +-0.3 ps, the size of a 20 fC kick's phase shift. Fix: each crossing is the root of the
  cubic through the four points around it.
- **Kick responses still settling at the next kick.** Fix: the offset between kicks is fitted with an
  exponential settling and its asymptote taken.
- **Differential and common-mode noise combined as independent.** Fix: noise kept per generator (ngspice's
  noise summary), with each correlation's sign from a third output, the current into outp alone.
- **Only resistors counted as noise generators.** ngspice names MOSFET generators `onoise.DEV.GEN`; the
  first reader took only `onoise_DEV_GEN`, 12 dB low at 1 MHz. Fix: both forms, checked to sum to
  ngspice's total.
- **Phase noise stopped at fast on a NaN.** xbias.xmlb's channel thermal noise is NaN there. Fix: a NaN
  generator is dropped only when the rest sums to ngspice's total within 0.1 %, and named on stderr.
- **Wake droop read -87 mV that was not leakage.** The first wake run started the VCO from a preset
  filter and then entered standby; both moved varactor charge onto vctl. Fix: standby starts from the
  preset filter with the VCO off; droop is leakage only and the restart's disturbance is recorded apart.
- **First-edge error range wrong at typical.** It took the first rising ck2 edge after the release as
  the one that took the reset; mmd's reset flip-flop clocks on a buffered ck2. Fix: the edge is found back
  from the falling ck2 edge that times div, 1.5 periods earlier.

## Ten cycles, reference spur, standby (benches/cycles.sp, spur_bench.py, standby.sp)

- **Options lost on `reset`.** ngspice's `reset` reloads the circuit and drops the control block's
  options, so the second run used the default solver. Fix: options set again after every `reset`.
- **Measure results gone after the next run.** A `meas` result and a `let` vector belong to their run's
  plot. Fix: values kept in control variables (`set x = "$&v"`).
- **Kit flip-flops started in the wrong state.** `.ic` on Q of sky130_fd_sc_hd__dfxtp_1 only loads its
  output inverter; the slave latch settled the other way and the first period counted modulus 15. Fix:
  `.ic` on the slave latch node, the D inputs retimed to 5 ns after each expected edge.
- **Current vectors renamed in the record.** A current saved as `let ir1 = @r...[i]` is written as
  `i(ir1)`. Fix: the readers accept `i(name)`.
- **Standby droop run too slow.** A pulse source at zero amplitude still puts breakpoints at its corners
  every 10 ns. Fix: the reference's first edge moved past the run; about 2 minutes.
- **Open: standby power 1.14 mW at typical, 1.48 at fast, 0.89 at slow (stretch 1 mW; bench standby,
  schematic, the pump before its enable repair).** The pump's core kept about 477 uA with cp_en = 0, the
  bias 92 uA, and ib_vco's 50 uA flows through the stopped VCO's diode. Fix planned: the VCO's tail
  reference gated with vco_en; the pump's standby current as its enable repair leaves it.

## Settling run (benches/settle.py, benches/agree.py, bench agree)

- **The lock figure missed at slow: 18.3 ppm, then 12.5 ppm** (450 and 600 lock cycles, 0.55 and
  0.62 ns start errors). Cause: the slow corner's band 11 sits near the top of its tuning (low local Kvco,
  trim 12); a closed-loop pole near the filter's zero (about 2.3 us) leaves its tail in the 200-cycle
  window (the model: 9.8 ppm at 600 cycles, 5.0 at 700). Fix: a 700-cycle lock segment and a 0.58 ns start
  error; the run measures its start error against the lag in the lock window and refuses one under 0.5 ns.
- **reltol 3e-3 made the lock figure wander about 10 ppm from the model's** (13.7 ppm at slow against
  the model's 3.1 for the same start). Cause: Newton's tolerance, about 3 mV on vctl, lets vctl wander by
  about 1 mV over the 2 us window. Fix: reltol 2e-3 (slow 5.1 ppm; the phase tail 59.6 against the
  model's 59.4 ps), at 1.2 times the cost.
- **The run was slow at first: 84 s a simulated us at slow,** about 169 time points a reference cycle,
  nearly all at the edges. Fix: a 300 ps ceiling and the reference held high for T/2 plus the lag so its
  falling edge comes with div's (121 to 133 points a cycle). A 1 ns ceiling, abstol 1e-10 with vntol
  1e-5, or trtol 20 saved nothing.
- **A 20-cycle mean before a step read 1.5 mV off vctl at the step** (the previous step's tail still
  drifting). Fix: each response is taken against the last sample before its step.
- **The AC capacitance reader found no values:** ngspice prints an AC `let` vector as a complex pair.
  Fix: the real part.
- **With idealised test parameters the agreement was 14 % and 17 %;** with the corner's characterised
  pump and filter it is 1 to 8 %: the agree rows need the corner's own figures.

## Model bench (benches/model_bench.py, benches/char_pump.py)

- **Pump table through the loop filter.** With the pump's out into the filter (C1 preset), table points
  far from lock (net currents up to 35 uA) moved out by 0.3 V across R1, so charges were read at the wrong
  voltage. Fix: out held by a 1 nF kit capacitor through the meter, its start set so the sweep's net
  charge leaves it within a few mV of vctl.
- **Divided-clock stand-in of the wrong polarity:** every phase read 0.79 ns early. Fix: the source's
  rising edge at the programmed phase; the table takes the programmed phases plus the measured mean offset
  of the two input paths (13 ps at typical).
- **Table wobble from the simulator's tolerance.** At reltol 1e-3 the net charge departed from a straight
  line by up to 0.9 fC in the up-only region and the model read it as pump nonlinearity: frac_spur
  -33.0 dBc at 12 + 2^-10 (model bench, typical, schematic, the pump before its enable repair). A 20 ps
  ceiling and trapezoidal integration did not help. Fix: reltol 1e-4 in the pump's phase sweep (residual
  under 0.14 fC; -45 to -47 dBc at the same words); at 1e-5 the slow corner's table moved under 0.1 fC.
- **Noise contributions that did not add up.** The raw file names MOS generators `onoise.m.PATH.GEN` and
  resistor generators `onoise_r.PATH_GEN`. Fix: both recognised, device totals checked against ngspice's
  total within 1 %.
- **`.noise` aborted** ("Noise input source vout has no AC value"). Fix: `ac 1` on the holding source.
- **The pump-enable deck took over 6 minutes a corner.** Fix: its two held-pump fixtures alone (12 to
  17 s), read by the same 2 % rule.
- **Offset latch in the pump.** A staircase starting with neither pulse read no offset at its first code,
  and a `.noise` operating point can find the latch either way. Fix: the up plateau first at each code;
  `.noise` with the latch set by a nodeset and each state's current checked against the staircase.
- **Noise grid one ulp short:** np.logspace's last point, 49999999.99 Hz, failed the model's 10 kHz to
  50 MHz check. Fix: exact ends.
- **The first circuit fault crashed the model instead of moving the row.** With the offset switch gated
  wrongly the pump's neither-state current was a -57 pA leak, which model/loop.py rejects. Fix: the fault
  is the offset sink's width slip (0.8 um for 8 um), which keeps a small positive offset: frac_spur moves
  from -42.4 to -11.9 dBc at typical (model bench, schematic).
- **Open: the pump's charge bows at slow.** At ss, 1.71 V, 125 C the up-only charge's slope falls from
  80 uA (0.3 to 0.5 ns) to 70 uA past 1.3 ns, a 0.8 fC bow over the MASH's swing, unchanged at reltol
  1e-5: frac_spur -31.4 dBc at 12 + 2^-10 with m = -2 % (model bench, slow, schematic, the VCO and pump
  of that hour). The up pulse carries a settling charge that grows with its length.

## Closed loop on the reworked VCO and pump (benches/loop.sp)

- **The whole-transistor loop cost 20 minutes a simulated us** (the `loop` bench in the clean-clone
  `.ci/run` of commit 186f816: 1.09 us in 22 minutes at typical, one core), against 13.7 before the
  VCO's varactor rework (four sections a side, their coupling capacitors and bias ladder: more nodes at
  2.4 GHz) and the pump's repairs. The 6.0 us run would have taken about 120 minutes, past the bench's
  115-minute limit and CI's two hours, and that CI run was stopped. Fix: the run is 4.0 us and the
  filter's preset is taken where the 0.65 ns start excites only the loop's fast modes: every filter
  node 18 mV above the settled voltage (model/loop_linear.py's slow_mode_preset; the reference 0.157 ns
  earlier keeps the start error). The linear model leaves 0.02 ppm in the window (under 8 ppm with Kvco or
  Icp off by 20 %), against 17.6 ppm from a preset at the settled voltage. The start error of at least
  0.5 ns and the 200-cycle window are unchanged, and the loop still corrects the whole error.

## Drawn PFD (layout/pfd.tcl, signoff/kutani_pfd.toml)

- **LVS, the PMOS sides open** (85 nets against 41): each sideways metal1 jog in the PMOS row met its
  column only at a corner, because the jog stopped at the column's near edge and the column started at
  the jog's edge. Fix: jogs run to the column's far edge and columns start inside the jog.
- **LVS, the gate capacitor drawn inverted**: xcd was drawn with its gate on vss and its drain and source
  on d, a misreading of its netlist line. Fix: gate on d, drain and source on vss.
- **DRC, a metal1 notch** (Magic met1.2 x56, KLayout m1.2 x8): 0.05 um between the pass gate's tie-off
  via pad and its gate pad. Fix: metal1 filled between them at the via pad's width.
- **The reset pulse too long once extracted**: the first floor plan gave 338 / 400 / 282 ps at typical /
  slow / fast against at most 300 ps (bench pfd of signoff/kutani_pfd.toml, extracted): the wires put
  6.3 fF on a, 5.3 fF on d, 15.9 fF on rst and 10.9 fF on each q, where the schematic's estimates were 1,
  0, 2 and 1 fF. Removing the wire capacitance of a and d alone took typical from 338 to 243 ps. Putting
  the devices that rst clears at the centre end of each flip-flop cut rst to 10.3 fF (321 / 379 / 269 ps);
  halving all the wiring would still have left about 272 ps, so the delay was resized at its cause: xrd
  l 14 -> 5 (about 2 kOhm) and xcd l 1 -> 0.75, giving 230 / 269 / 193 ps extracted (signoff run of
  signoff/kutani_pfd.toml, SIGNOFF PASS). The cost: the PFD's up-minus-dn linearity error over phase grows
  from about 19 / 24 / 13 ps to 44 / 50 / 38 ps (a drawn variant run; no row judges it; the model's pump
  table is taken from the PFD and pump together, so the fractional-spur row carries it). The schematic
  without wires now gives about 135 ps: every configuration simulates the extracted PFD.

## Wake and relock (rtl/kutani_refside.sv, kutani_seq.sv, blocks/mmd.spice, benches/char_wake.py)

- **The wake's two waits ran in series.** Relock is counted from vco_en, and 1.21 us of the 10.09 us at
  slow (clean-clone CI run of 54dbeab, model, schematic) was the wait before the divider's release:
  T_VCO for the VCO's restart, then cp_en and T_CP for the pump. The two are independent (the tank steady
  19 ns after vco_en; with the PFD held, an enabled pump moves no charge). Fix: cp_en on vco_en's edge,
  the release max(T_VCO, T_CP) + 1 cycles after it (kutani_refside R_WAKE; model/rows.py
  wake_wait_cycles). Relock 9.32 us at slow (bench model at slow, working tree, schematic).
- **The pump's ready time was read in a state the chip never enters.** The ready-time fixture held up or
  dn on while cp_en = 0, so the held switch's driver pulled its gate against the tri-state pull-up
  (xguf, xgdf) and the currents took 586 to 855 ns to settle; T_CP = 100 cycles had been sized on that.
  Fix: the fixture wakes the pump in the chip's order (PFD held clear, cp_en, the PFD released half a
  cycle later): the pairs are within 2 % from the second pair, 19.7 ns after cp_en at slow; T_CP = 10.
  Relock 8.42 us at slow (bench model, working tree). The first pair after an enable carries 3 to 6 %
  more charge, the same with the PFD released 10 cycles later: it comes from the pulses' own history,
  and no wait removes it (worth well under 0.1 ns at the lock phase, an estimate).
- **The wake run released the divider earlier than the chip.** It drove div_rst_n from a source 0.04 ns
  before the reference pin's edge; kutani_refside releases it from a flip-flop on the reference clock. A
  kit dfrtp_1 behind a kit clock inverter, with a buf_2 to the pin, releases 0.48 / 0.34 / 0.27 ns after
  the pin at slow / typical / fast (kit-cell run, schematic), which moved relock at slow to 10.3 us in the
  replay. Fix: the wake run releases through that path (benches/char_wake.py).
- **Re-centring the first pair needs half a ck2 period.** A release on a ck2 edge with whole-step wake
  periods moves the first edge only by whole periods, and the flip-flop's release left it about 0.3 ns
  late at slow. Fix: mmd takes the release on a falling ck2 edge (F0) and passes it to its reset
  flip-flop on the next rising one (first edge 2 ck2 periods after the take); the first two periods are
  each one step short (kutani_seq wake_step) and the PFD, released a cycle later, pairs the third divided
  edge with reference edge k+2. The first pair spans -0.51 to +0.32 ns at slow, -0.71 to +0.12 at typical,
  -0.84 to -0.01 at fast (wake runs, schematic); relock 9.29 us at slow with the old T_CP. Open: at
  typical and fast the window sits early, and with the frozen MASH's error the first pair exceeds the
  architecture's 0.4 ns wake-phase budget at every corner (the relock row, which judges the result, is
  met). The div bench's release moved with it to 4.77 ns, clear of the falling ck2 edges that now take it.

## Logic at mode changes (rtl/kutani_seq.sv, kutani_lockdet.sv, kutani_regs.sv, tb/)

- **lock stayed high through standby.** The sequencer kept lock across standby entry and the wake, so an
  ADC qualifying its clock with lock would sample a stopped or relocking clock. Fix: lock cleared on the
  standby request and set again only after the first full window after the wake passes.
- **A loop that locked and lost lock never failed.** Lock cleared the retry count, so a residual of about
  0.5 edge a window locked, lost lock, recalibrated and locked again for ever. Fix: retries clear only
  after 16 windows of lock in a row; losses are counted in STATUS and LOSSES. A residual of 3/16 edge a
  window (183 ppm) or more now ends in cal_fail (cocotb lock_flapping).

## MASH-error cancellation (rtl/kutani_mash2.sv, model/loop.py, model/rows.py)

- **Half-LSB dither mean.** Word 12.0 ran at 12 + 2^-21, and acc2's slowly sweeping carry pattern gave
  7.4 ps in the worst 327 us window (MASH 5.86 of 7.06 ps, clean-clone CI run of 54dbeab, model). Cause:
  the LFSR bit, a carry-in of 0 or 1, has mean 1/2. Fix: d = 2b - 1, set to 0 in the LFSR's all-ones
  state, so it sums to exactly zero over the 32767-sample period; y spans -2..+2 at frac = 0 only and the
  nint clamp is 10..13. At 12.0 the DAC-off MASH term is now 0.000 ps (model).
- **DAC-off lines from the zero-mean dither.** With the DAC off, lines appear at rational words: -37.5 dBc
  at 12 + 2^-6 (typical, model), where the half-LSB offset had decorrelated acc2. The chip runs with the
  DAC on (dac_en = cp_en), and with it on the spur words read the same for either dither; running with
  the DAC off is not a product mode.
- **Small binary-weighted DAC units.** Units of w = 0.5, l = 4 (2.4 % mismatch) made -34.6 dBc at
  12 - 2^-8 in two of three seeded draws, against -44.3 dBc with an exact DAC: unit mismatch is a static
  nonlinearity of the code and folds the MASH's error into the band, and binary weighting puts its
  largest step at q = 0, where the code sits most often. Fix: thermometer-coded steered units of
  w = 2.5, l = 20 (0.48 %, from the kit's vth0 and toxe mismatch slopes) in the model's DAC.
- **Model tests assumed no line.** Every record now carries the chip's mismatched DAC and the +-1
  dither; the tests pick the DAC explicitly and use thresholds.

## Pump noise in the model (benches/char_pump.py loop_noise)

- **Common reference summed in power.** The jitter row read 2.19 ps with the DAC on (bias cell 0.95 ps,
  DAC 0.88 ps; bench model at typical, a working-tree run). The bias cell and the pump's reference chain to
  tref feed both the up source and the offset current: the .ac transfer from ib and tref to out is
  -2.92 / -3.46 in up and +0.42 / +0.50 in neither, ratio 6.98, the ratio of the state currents (74.0 /
  -10.58 uA), so a common change moves the locked cycle's net charge by about zero. Fix: cycle_noise adds
  the common devices in amplitude (duty x sign of the state's current x sqrt(density)) and the
  independent ones (switches, the sources' own devices, xn1/xp1, servo, xbl) in power. Recomputed on that
  run's records: bias 0.05 ps, pump 0.78 ps, DAC 0.66 ps, jitter 1.74 ps (model estimate).

## Logic through the OpenROAD flow (flow/)

- **A derate line stopped OpenSTA** ("stoi"): -early/-late are flags and the factor must follow all
  flags. Fix: set_timing_derate -early -cell_delay 0.95, and the same for -late and -net_delay.
- **get_ports on a missing bus stopped OpenSTA**, even with -quiet, so the constraints could not be
  written ahead of an RTL change. Fix: ports are picked by base name in a Tcl procedure with required and
  optional names; a missing required port, or a port in no group, stops the flow with its name.
- **Synthesis mapped for the wrong clock**: the stock flow gives synthesis the first clock's period, and
  with clk_ref first the 7 ns side was mapped for 10 ns. Fix: clk_div created first.
- **A new output left unconstrained**: dac_en appeared in the RTL with no output delay. Fix: every port
  must be in a group, or the flow stops.
- **Setup missed at slow**: -5.38 ns on the first routed run, -4.26 ns on the second (build/flow runs,
  kit ss 1.60 V 100 C Liberty with the 5 % derate): multi-adder chains in one 7 ns divided cycle in
  kutani_trim (T_MUL: subtract, shift by k, 28-bit add), kutani_lockdet (window count, minus W,
  saturation, accumulate, compare) and kutani_bandcal. All run once a window: the fix is a register stage
  in each chain (see the row flow_setup in README and signoff/pending).
- **The flow took 38 to 60 minutes** against a 20-minute aim on the loaded machine: pin access runs
  twice, and repair_timing chased the unfixable paths.

## Fractional spur at slow (blocks/cp.spice, benches/char_pump.py)

- **The pump's up charge bowed at slow.** At ss, 1.71 V, 125 C the up-only charge's slope fell from
  80 uA (0.3 to 0.5 ns of pulse) to 70 uA past 1.3 ns: 0.68 fC rms off a line over the MASH's swing,
  frac_spur -29.9 dBc (clean-clone CI run of 54dbeab, model). Cause: the PMOS steering pair broke
  before it made: xduo2 (w 4) pulls guo down with only vdd - vpl = 0.87 V of drive while xdux1 raises gux
  from vph; the gates crossed at 1.16 V with both switches nearly off, sp rose 55 mV and drained into out
  through xpso with a 0.4 ns time constant (a short deck at slow: PFD and pump at code 12, out held at
  1.08 V; the current into out peaked at 85 uA and settled to 70 uA in 1.5 ns; upward and downward table
  sweeps showed the same bow, so the table's order was not the cause). Fix: xduo2 and xdux2 w 8: sp rises
  16 mV, the residual is 0.16 fC rms, frac_spur -33.9 dBc at slow (bench model, slow, working tree).
  w 12 made both switches conduct together too long at typical and fast. The cost: the pump's 1 ns
  pulse charges no longer match (schematic 4.31 % at typical against 0.85 % before; signoff/pending).
- **The table's wobble from reltol 1e-4 set the slow spur once the bow was gone.** The table still
  departed from its line by 0.17 fC rms in single-segment dips; at reltol 1e-5 the same circuit gave
  0.08 fC, and a perfectly straight table gives -53 dBc. Fix: reltol 1e-5 in pump_phase, at about twice
  the run time: frac_spur -43.3 dBc at slow and -48.2 at fast (bench model, working tree).

## VCO phase noise (blocks/vco.spice, benches/char_vco.py)

- **The tail reference set the VCO's phase noise.** The 66-unit tail copied the bias diode's gate
  voltage through 1 kOhm into 1.3 pF (a 120 MHz pole), so the bias cell's and the mirrors' noise reached
  the tail 33 times over and moved the tank's common mode: -85.2 dBc/Hz at 1 MHz, the bias cell's devices
  10 dB above the core. Fix: 2 MOhm of res_high_po into 7.3 pF of MIM (a 9 kHz pole); for 30 ns after en
  a timed bypass and a boost mirror five times the size, at the same current density and switch drop,
  charge the capacitor. -111.7 dBc/Hz at 1 MHz at the lock point, restart 21.7 ns (bench model at
  typical, working tree; estimates from kick sensitivities and .noise).
- **An implausible phase-noise estimate at slow and fast** (-67.8 and -52.3 dBc/Hz at 1 MHz). Cause: the
  sensitivity fit. The kicks stood 2.5 ns apart with a golden offset in time; where 2.5 ns was nearly a
  whole number of periods (slow, band 11: 6.01), the 12 common-mode kicks fell at three phases and the
  three-harmonic fit swung to 20 to 100 times its data between them. Fix: kicks a whole number of periods
  apart plus a golden fraction of a period for each kind; the harmonics are lowered until the phases
  cover the cycle, and the fit is refused below two. -117.6 (slow) and -109.3 (fast) dBc/Hz at 1 MHz.
- **Varactor gate over-stress at fast.** Section 4's tap at 5/6 vdd (1.575 V at 1.89 V) plus its share of
  the swing peaked at 2.05 V against source and drain at vss. Fix: the tap at 23/30 vdd: 1.95 V at most;
  the range rows hold at fast and slow (vco bench, working tree).

## Drawn pump (layout/cp.tcl, signoff/kutani_cp.toml, benches/cp_pulse.sp)

- **The pulse bench stopped with "timestep too small" at 100 ns**, on the branch of the source holding
  out: its PWL had two extra points of equal value at 100 and 110 ns; without them the bench runs.
- **The pulse bench wrote no records**: ngspice read `$code.txt` as one variable name. Fix: the files
  have no extension.
- **The pulse charge depended on the step size**: at 1.3 V, code 0, the result moved by up to 0.4
  points between 50 and 25 ps steps under Gear and by 4 to 5 % at 200 ps, because summing the sampled
  source current did not give the charge the simulator had moved. Fix: a charge meter in the bench (the
  current integrated by the simulator on 1 F), trapezoidal integration and 25 ps steps; the meter and the
  sum then agree within 0.05 %. The meter first read a constant 49 kV: the operating point had put the
  DC current through its 1e15 Ohm resistor and changes of 1e-13 were lost in double precision; the
  meter's current is now zero at the operating point.
- **Magic placed no generator cells under -dnull**: each generator call leaves the box in its own
  device cell. Fix: every generator cell is made first, then the top cell is opened and they are placed.
  A stale cp.mag was once read in place of the new cell (an empty GDS): the script deletes it first.
- **LVS: xpup/xprp drawn at W 288 instead of 300, xp1 at 72 instead of 74**: the finger width came
  from Tcl integer division (75/4 = 18). Fix: double().
- **DRC, four kinds**: metal-3 notches between via pads standing out of 0.30 um tracks (0.34 um tracks
  with the pads inside), metal-1 minimum area on the generator's lone gate contacts of fingers under
  0.5 um (grown to 0.29 x 0.33 um), via3 enclosure (0.38 um pads), and the capacitors' strap vias too
  close to their capacitors (straps moved 1.6 um below each row).
- **Gate lines too long**: with the switch drivers in their own row, guo/gux/gdo/gdx carried 54 to 72 fF
  (3 fF estimated) and the extracted pulse mismatch at code 0 was 23.4 % at typical and 54 % at slow.
  Fix: each driver beside its switch: 11 to 18 fF, 10.6 % at typical. Still open (signoff/pending): the
  drawn pump misses cp_pulse_match, and its extraction makes the whole loop 1.45 times slower to
  simulate, so the loop's configuration keeps the pump's schematic for now.
- **LVS against a schematic with wire estimates**: signoff's LVS refuses the schematic's ideal cw_*
  capacitors. Fix: the pump keeps its estimates for the simulations that use its schematic, and the
  drawn pump is compared with the schematic less them (build/layout/cp_lvs.spice, made by the Makefile).

## Cancellation DAC cell (blocks/cdac.spice, benches/char_dac.py)

- **A direct mirror of tref ran 13 to 26 % low**: units mirrored straight from tref in w 0.5 to 2 um
  (l 4, against xn0's w 8) carried 0.74 to 0.87 of their area ratio in DC runs at the three corners
  (schematic), from the binned models' narrow-width threshold shift. Fix: one copy of xn0's geometry
  feeds a PMOS mirror that sets a local NMOS diode of the DAC's own unit.
- **The dummy node collapsed at out = 0.5 V** (first draft: q = 0 read -31 LSB; typical, trim 16): the
  tail hung on the units' gate line with a 0.2 V Vdsat. Fix: the tail from its own wide diode, the lvt
  pair in weak inversion, lvt loads (q = 0 then -1.7 LSB, gain 1.006). Still open at fast, trim 16 and
  at typical, trim 31; fixed in the cell's redraw below (NMOS and PMOS input pairs).
- **Bit weights measured against different predecessor codes** gave a DNL of 2.3 LSB at trim 0, since
  each cycle carries about -2 % of the previous code. Fix: a least-squares fit of the six weights, the
  offset and a memory term, printed with its residual.
- **All 64 codes could not be simulated in time** (three cells about 60 s a cycle): the bench runs the
  bit weights plus three sums (13 cycles) under Gear at the default reltol.

## Long sweeps (benches/sweeps.py, docs/sweeps.md)

- **The mismatch sweep finds the offset current's match thin at 12 - 2^-9.** Its first 25 of 200
  samples (model on a working-tree run's saved typical parameters, DAC on) put 4 above -40 dBc, worst
  -39.80; the spur follows the offset current's error (correlation -0.99), whose sigma of 0.98 % comes
  from the single 32 um2 xbl unit against xn0; the up/down mismatch barely matters. Planned: a larger
  offset sink and reference. The whole target sweep on commit ae616cb's characterisation (docs/sweeps.md)
  then read -51.73 dBc at worst over 200 samples, none over -40 dBc: the finding came from an earlier
  working tree's pump (w 4 pull-downs) and does not stand on the built one; no change was made.

## Ten cycles after the VCO's tail filter (benches/cycles.sp, cycles_post.py)

- **The fast run's correction came out with the wrong sign** (-254 fC against at least 1, bench cycles at
  fast, working tree): the VCO with its filtered tail and lower top tap runs about 12 MHz higher at a
  given vctl, so the deck's guesses of the lock voltage (1.01 / 1.03 / 1.12 V) left the lock below k1 and
  k2, extrapolated, and the lag and lead runs sat 0.94 and 4.0 ns behind the reference instead of 1.75 and
  0.75. Fix: guesses 0.85 / 0.97 / 0.89 V from the corner's new tables; the runs then sit 1.53 / 0.57 ns
  (typical) from the reference and correct with the right sign at every corner (200 to 364 fC).
- **Five divided periods counted one VCO cycle off at typical**, in compensating pairs: every divided
  edge sat on a VCO zero crossing within a picosecond (the retimed divider's delay is now a whole VCO
  cycle at typical), so a count between the bare edges gained or lost a cycle on the simulator's step.
  Fix: benches/cycles_post.py counts between the edges moved half a VCO cycle off the crossings (the
  edges' mean phase on the VCO's cycle, taken on the circle), which a divider counting a wrong modulus
  still fails (tests/test_cycles_post.py); 0 count errors at every corner.

## Logic setup timing (rtl/kutani_trim.sv, kutani_lockdet.sv, kutani_bandcal.sv, model/cal.py)

- **Setup at the slow corner**: the first routed run gave -4.26 ns on the divided clock, 72 endpoints in
  u_seq: each once-a-window calculation ran in one 7 ns cycle (subtract, shift, add, compare in
  series). Fix: the window's difference registered, then accumulated or compared on a later cycle (trim:
  d and the bracket excess, then the check, with an addend shifting one place a cycle; lockdet: count,
  then saturation, then accumulate; bandcal: the misses and step, then the compares); results land one or
  two divided edges later, and model/cal.py follows the trim's and band search's new edges.
- **A magnitude by subtract-then-negate** left -1.12 ns in bandcal after the first register stage (two
  carry chains in series). Fix: both orders subtracted side by side and one picked by a compare.
- **A mux in front of a subtract** (trim's d at -0.35 ns): the bracket's choice of counts sat in the
  data path. Fix: the choice is made where each count is written.
- **A subtract and the saturation's compares in one cycle** (lockdet's diff_q at -0.27 ns). Fix: the
  count registered first. The flow's global-routing estimate then read +0.06 ns at slow; routed, the
  setup slack is +0.30 ns at slow and +1.99 ns at fast, hold +0.24 / +0.075 ns, 0 routing and antenna
  violations, 11.1 mW at 100 MHz, no unknown output in the gate-level reset test (flow/run on a clone of
  commit 34b262c, 4 threads, 17 minutes).
- **A model test at a quantisation edge**: the band-zero failure test passed on a retry after the
  one-edge timing change: a target 0.6 of a step past the end is within one count of the half-step rule,
  so its verdict depends on the window's phase. Fix: 0.75 of a step, which fails at every phase tried.

## The loop's cost on the drawn blocks (benches/loop.sp)

- **Measured before the drawn blocks entered the loop's configuration**: a 0.25 us cut of the loop bench
  at typical (the same deck, tran to 0.25 us), run side by side on the loaded machine: schematic PFD and
  pump 518 s of transient time (17,979 time points), extracted PFD 520 s (17,961): the PFD's 216 fF of
  extracted wiring costs nothing. Extracted PFD and pump 423 s against 291 s for the schematic in a second
  pair of runs: the drawn pump's 3.8 pF of wiring across its nodes makes the loop 1.45 times slower,
  which would put the 4.0 us loop bench near 103 minutes of ngspice time and CI past its two hours.
  Outcome: the loop's configuration simulates the extracted PFD and the pump's schematic with its wire
  estimates; the drawn pump is judged in its own configuration (signoff/pending: layout-cp).

## The flow under CI (flow/run)

- **The stock flow failed at once under CI** ("No rule to make target ... 2_1_floorplan.sdc", the
  clean-clone .ci/run of commit d3c7ef1): CI's `make -j3 test` calls signoff, which calls flow/run, and
  the stock flow's make inherited the outer make's jobserver (MAKEFLAGS) and started a step before the
  one it needs; the runs made by hand had no outer make. Fix: flow/run clears MAKEFLAGS, MFLAGS,
  MAKELEVEL and MAKEOVERRIDES before it calls the flow. That CI run therefore printed no flow figures.
- **signoff started the flow bench late**: 38 minutes into that CI run, after the corners' runs, though
  it is second in the configuration. The flow took 38 to 60 minutes with 2 threads on the loaded
  machine; it now takes 4 threads by default, since by then the loop is the one long run beside it.

## The loop's presets after the block changes (benches/loop.sp, benches/loop_post.py)

- **lock_typical missed at 12.97 ppm, VCO fast** (bench loop at typical, the clean-clone .ci/run of
  commit d3c7ef1, extracted PFD, the rest schematic). The start error was -0.427 ns, under the row's
  0.5 ns, and the filter preset sat 3.9 mV above the settled vctl (0.816 V), so the start excited the
  loop's slow mode (about 120 kHz, 1.3 us), still in the window 1.6 us after the close. Cause: stale
  presets: vpre0 and tref came from a free-running run made before the VCO's filtered tail and lower top
  tap, the divider's release through a falling-ck2 flip-flop and the drawn PFD; and the locked VCO runs
  about 100 ppm faster than the free-running one at the same vctl (the pump's pulses), so the preset that
  leaves the slow mode unexcited lies about 20 mV above the locked vctl. Fix: tref retimed from a
  0.30 us pump-off run of the deck (the divided edges' lag with the MASH's running walk taken out), start
  error -0.586 ns; vpre0 0.8348 V, bracketed by three runs (8.42 / 5.93 / 2.99 ppm at 0.8322 / 0.8335 /
  0.8348 V, 2.1 ppm a mV; the linear model gives 2.2). Result: lock_ppm 2.99 (schematic with extracted
  PFD, the blocks of commit ae616cb).
- **Nothing refused a run that started under the row's 0.5 ns.** loop_post.py printed the -0.427 ns start
  and judged the lock. Fix: it exits non-zero when |phase_err_start_ns| < 0.5 (check_start; tests in both
  signs, 0.4 ns failing, 0.6 passing); on the d3c7ef1 run it now refuses to print.
- **The loop bench was CI's long pole** (4.0 us: 271,091 points, 85.5 minutes at 18.9 ms a point, the
  same CI run). Fix: the divider released at 50 ns (the VCO's swing is full 10 ns after the start) and
  the loop closed at 235 ns, once the MASH's 16 pipeline periods at modulus 12 have ended (211 ns on the
  waveform); a 3.2 us run, the 200-cycle window starting 0.95 us after the close, where the preset leaves
  only the fast modes. 216,894 points (0.80 times); 79.7 minutes at 22.0 ms a point on a machine loaded at
  11 to 24 on 8 cores.

## The model bench's characterisation side by side (benches/model_bench.py, sim.py, char_*.py)

- **The characterisation ran one simulation after another**: 1069 s of a 1098 s model run at typical
  (schematic; in CI 21 to 26 minutes a corner, three corners again for the fault cp_offset_width, the
  tail of CI after the loop). Fix: three worker threads calling Sim.run, the steps ordered by their
  inputs (pump table, ready time, wake runs, VCO noise and filter from the lock point; loop noise after
  the pump table and filter; the wake's figures after the lag and ready time), and one deck a VCO band.
  The printed figures are the same line for line and the 79 raw files bit for bit (runs on one frozen
  copy of the tree). On the loaded machine the saving was small (1009 and 1051 s against 1069 s, each
  run 2 to 3.7 times slower under load 13 to 24); at CI's step costs the longest chain is about 470 s
  against about 1220 s.
- **The pump's and bias's noise differed in their last bits between two runs of one corner** (up to
  1.1e-15 relative, from bit-identical raw files). Cause: cycle_noise summed devices in a set's order,
  which follows Python's per-process string hashing. Fix: summed in name order, tested under four hash
  seeds.
- **A band run alone outside signoff gave other time points than inside it** (5590 against 5589 for
  band 1). Cause: signoff's .spiceinit (ngbehavior=hsa, numdgt=10), not the split; with it a band alone
  and the same band in one deck agree bit for bit.

## The drawn PFD on its real load (benches/pfd_drawn.sp, layout/pfd.tcl, signoff/kutani_pfd.toml)

- **The drawn PFD's reset passed only on a copied, unwired load.** pfd_drawn.sp loaded the PFD with
  copies of the pump's drivers at w 4 (the pump has had w 8 since the fractional-spur fix) and no wires:
  230 / 269 / 193 ps. With the drawn pump as the load (its up/upb lines 66.7 / 71.3 fF, 14.5 fF between
  them), signoff gave 0 / 0 / 0 ps and up peaked at 0.84 / 0.76 / 0.93 V at zero phase error. Cause:
  about 100 fF on up is more than the 5 / 2.5 um output pair swings within the pulse. Fix: the bench
  loads the PFD with the drawn pump (cp a second drawn cell of kutani_pfd.toml); with the pump's input
  lines redrawn the row reads 217.9 / 248.5 / 186.1 ps (extracted PFD and pump, the pump drawing of
  12:23 of this step). The budget for the present output pair is about 25 fF of pump wiring a line.
- **The PFD's outputs left on opposite edges**, 99 um apart, so the routes to the pump could not be
  equal; and the PFD had no guard ring beside the pump. Fix: up/upb/dn/dnb come to the middle of one
  edge, the dn pair the mirror image of the up pair, inside a p-tap ring to vss (one substrate ground).
  The new parallel output tracks put 3.36 fF between up and upb, which swing in opposite senses: a vss
  shield between them brought it to 0.33 fF. Area 2383.7 um2 (1855 before), 248.6 fF of wiring.
- **The layout fault was reported caught by the wrong cell**: while the pump's GDS was stale against a
  new LVS netlist, pfd_riser_via was "caught by lvs:cp". The fault now names lvs:pfd.
- **top.spice pointed to PFD-to-pump wire estimates that pfd.spice no longer had.** Fix: cw_up, cw_upb
  (4 fF, about 38 um) and cw_dn, cw_dnb (6 fF, about 60 um) in top.spice from the two drawings' port
  positions, also in the pump's characterisation decks and the spur bench.
- **Open: the pump's up switch hardly turns on at zero phase error** (scratch probes on the extracted
  pair, typical: guo falls only 0.14 V of its 0.65 V swing; at slow not at all, while the dn switch
  turns on). The up driver's threshold sits near vpl + Vt (about 1.15 V) and the up line peaks at 1.39
  to 1.57 V. In lock the offset current holds the divided edge about 1.1 ns late, so the up pulses are
  long and this dead zone lies outside the locked range; a PFD output stage twice as wide turns the
  switch fully on but puts the reset at slow at 306.6 ps (limit 300) with the present delay
  (signoff/pending: pfd-up-dead-zone).

## The pump's pulse-charge match (blocks/cp.spice, layout/cp.tcl, benches/cp_pulse.sp)

- **Pulse charges unmatched on the schematic** (4.31 % at typical, trim 0; bench cp of kutani_cp.toml on
  the schematic). Cause, traced with 0 V meters on each switch in a copy of the pulse deck: the enable's
  series device (xduo3, xddo3) sat only in the out-switch drivers; a 2 + 4 um stack drives like one
  1.3 um device, so the out switch ended its pulse later than the x switch began it: the gate crossings
  spanned 1.08 ns for up and 1.05 ns for down, for a 1 ns input. With xduo2/xdux2 at w 4 the two errors
  nearly cancelled (0.85 % before the fractional-spur fix); at w 8 they did not. Fix: the x drivers get
  the same stacks (xdux3, xddx3, always on); the crossings are now 1.003 to 1.010 ns.
- **The up pulse then came out 2 fC short** (-3.3 to -3.7 % at typical, trim 0): each falling gate dumps
  about 45 fC into vpl (1.8 pF), lifting it 16 to 25 mV for about 20 ns; sp follows vpl while the out
  switch is on and the charge it stores comes out of the pulse; at out = 1.3 V the switches are in triode
  and x, without current for the pulse, sagged 14 to 19 mV below out. Fix: vpl decoupled by 4 x 1.8 pF and
  x by 3 x 2 pF (a larger vnh capacitor lengthened the down pulse and was not kept). Schematic: 1.02 /
  1.90 / 0.78 % at typical / slow / fast (slow: the up pulse 1.7 % long at trim 31, 1.3 V). The rows on
  the pump stayed met (working-tree runs: pump_mismatch 0.90 / 0.88 / 0.99 %; frac_spur -48.15 / -44.56
  dBc at typical / slow, from -53.51 / -42.02; jitter 1.573 ps at typical; relock 7.51 / 8.21 us).
- **The drawn pump's input lines** (up/upb 67/71 fF against dn/dnb 18/11 fF; the spines placed in the
  alphabetical order of their names; scratch runs of a design review without the lines' capacitors gave
  0.33 % against 12.98 % with them). Fix, partial: the bleed latch's and the upb dummy's gates moved
  beside the drivers: up/upb 22/47 fF. Not done: the compact floor plan with short, equal, shielded input
  spines.
- **The drawn pump's match got worse at slow** (extracted: 12.33 / 25.16 / 12.31 % at typical / slow /
  fast, against 10.64 / 9.03 / 14.74 % before): the drawn down pulse is 6 to 11 fC short at out 0.9 to
  1.3 V at every corner; moving the latch back (slow, trim 0) gave 22.0 %, so the cause is elsewhere
  (suspects not checked: sn 47 fF, vnh 241 fF and x 580 fF of wiring, the larger x and vpl capacitors'
  placement). Open (signoff/pending: cp_pulse_match, layout-cp).

## Cancellation DAC cell redrawn to the model's DAC (blocks/cdac.spice, benches/char_dac.py)

- **The cell was not the model's DAC** (a binary sink array with a 31-LSB source offset, q > 0 sourcing,
  about 1.2 % a unit). Fix: 63 thermometer units of Icp/128 (nfet w 2.5 l 20, the model's 50 um2), a
  32-unit mid-scale source, q > 0 sinking, each unit steered to out or to a dummy node; the decode in kit
  cells inside the cell (744 transistors beside the 168 of the register). Unit sigma from the devices'
  gm/I at their operating points: 0.33 to 0.65 % by corner and trim against the model's 0.48 %.
- **The dummy node was lost at out = 0.5 V** (0.17 to 0.22 V; gain 1.2 and -30 fC at q = 0 at fast,
  trim 16 and typical, trim 31): one NMOS input pair ran out of range. Fix: NMOS and PMOS input pairs,
  both sides of each summed into two diodes (a pair out of headroom adds nothing rather than an offset),
  and a fixed 31-unit source for the between-pulse demand; the new DC hold check keeps the dummy node
  within 10 mV of out at 3 corners, trims 0 / 16 / 31 and out 0.5 to 1.3 V.
- **Decode column 7 on an undriven net**: the column decoder makes c0..c6 only; column 7's units had A2
  on c7, driven by nothing, half on (gain 0.94, -1.4 LSB at q = 0, a singular-matrix warning at c7).
  Fix: A2 = vss for column 7, whose units the row alone turns on.
- **Open: row- and column-driven units give unequal charge** (column unit 0.922 LSB against row 0.970 at
  typical, 1.3 V; the reverse at fast, 0.5 V: DNL up to 0.86 LSB, gain 0.94 to 1.00, +5.2 fC at q = 0 at
  fast 0.5 V; bench cdac, schematic). Likely the column path's slower edge through the a21oi's series
  pair; not shown by a run. Trim 0, the slow corner and most of fast were not run in transient
  (signoff/pending: cdac-drive-paths).

## The flow's threads under signoff (flow/run)

- **The flow ran with one thread in the clean-clone CI run of commit 2cc12a4** (its log: "the stock flow,
  1 threads"), though flow/run asks for 4 at most nproc: under signoff `nproc` reads 1 (it follows the
  OMP_NUM_THREADS of the bench's environment). signoff started the flow 54 minutes into that run, and its
  routing on one core outlasted the loop: the flow, not the loop, ended the spec checks, and the faults
  started after it. Fix: the thread count is checked against the machine's processors (nproc --all);
  with 4 threads the flow took 17 minutes (a run on a clone of commit 34b262c).

## The drawn pump in the loop's configuration: cost, noise grouping, rows (layout/merge_fingers.py, benches/char_pump.py)

- **The extracted pump's cost came from its device count, not its wiring.** signoff's extraction writes
  one transistor per drawn finger: the pump's 111 schematic instances (a 2/2 mirror unit of m = 32 is
  one instance to the simulator) come out as 283 transistors, each evaluated at every time point. 0.4 us
  cuts of the loop bench at typical, side by side on an idle machine (about 28,800 time points each):
  schematic pump 495 s, extracted pump 692 s (1.40 times; matrix load 533 s against 379 s), extracted
  pump with its parallel fingers merged 444 s; power 13.8426 / 13.8762 / 13.8760 mW. Fix: `make
  extracted` writes signoff's extraction with fingers that share every terminal, the model, W and L
  merged into one mult = m = N device (the schematic's own form; the kit scales mismatch by
  1/sqrt(l w mult), so the merged device keeps N fingers' spread), drain and source areas taken on the
  group's drain net and averaged, every capacitor kept: 283 transistors become 108. signoff accepts it
  as a configuration's own extraction (`extracted`, checked against the schematic).
- **The pump's noise grouping found no device on the extracted pump.** It picked the reference chain's
  devices (added in amplitude with each state's current sign) by a regular expression on their names,
  and the extraction renames every device (X0, X1, ...): the chain's noise was silently added in power
  (re-summing one typical run: pump share 1.017 against 0.757 ps, jitter 3.26 against 3.14 ps, model
  estimate). Fix: a device's role comes from its nets in the cp subcircuit that the bench simulates
  (drain or source on ib, tref or db0..db4, either way round); on the schematic it picks the same 13
  devices, and a netlist without cp, a rule that picks nothing or a chain device missing from the noise
  file stops the run.
- **On the drawn pump the model misses two rows that the schematic meets.** Bench model on a scratch
  copy of the configuration with the drawn pump (merged extraction, extracted PFD): frac_spur -30.00 /
  -29.02 dBc at typical / slow (schematic -45.44 / -42.12; limit -40), jitter 3.14 / 3.55 ps (schematic
  1.59 / 1.40; limit 2.0), the MASH's share 2.76 / 3.35 ps against 0.51 / 0.72; relock, bandwidth and
  phase margin within 1 % of the schematic's. Cause: in the drawn pump's charge table, up pulses shorter
  than about 0.8 ns carry less than width x Icp (4.3 fC short at 0.31 ns at typical, 10.8 fC at 0.17 ns
  at slow, a dead zone at 0.02 to 0.07 ns at slow) and the reset-time down charge is 2.3 to 3.0 fC short;
  the MASH's swing of about 0.85 ns around the 1.0 to 1.15 ns lag reaches that bend and folds its
  quantization noise. The circuit-level cause is not traced (suspects: the up switch's extracted gate
  line and the sp/x wiring, as in pfd-up-dead-zone and cp_pulse_match). Outcome: the loop's
  configuration keeps the pump's schematic until the drawn pump's short pulses are mended, since a met
  row may not be missed (signoff/pending: layout-cp). The other benches on the same scratch
  configuration hold their rows: ref_spur -73.43 dBc at slow (schematic -73.18), standby power equal to
  4 digits, agree at typical 0.99 ppm / 1.43 % / 3.19 %; in the ten-cycle bench the lead case's
  correcting charge falls at every corner (by 28 / 62 / 110 fC at typical / slow / fast; 122.7 fC at
  slow against 185.2), consistent with the drawn down pulse being 6 to 11 fC short a cycle (inferred
  from the figures, no probe run).
- **The pump's circuit faults cannot be planted in the schematic alone once the configuration simulates
  the drawing.** layout/cp.tcl reads each device's size from blocks/cp.spice but draws matched devices
  from one size (xndn/xnrp interdigitated at xndn's length, xbl as a finger of the row of xn0 units at
  xn0's width): a schematic-only slip no longer matches the drawing ("xbl is nfet_01v8 W=0.8 L=4 in the
  schematic and W=8 L=4 in the layout") and the fault's build stops at the extraction's check. Planned
  with the switch: each patch plants its slip in the schematic and in the drawing (xbl drawn as its own
  device; xndn and xnrp as two blocks at their own lengths) and its build remakes the extraction; tried
  on copies of this tree with the drawn pump: frac_spur -6.79 / -8.37 dBc at slow / typical, pump_mismatch
  7.9 to 8.5 % at typical (4 samples).

## The drawn pump's short pulses (blocks/cp.spice, layout/cp.tcl)

- **On the drawn pump short up pulses carried less than width x Icp.** Scratch short-pulse decks (the
  drive of benches/cp_pulse.sp: a kit inv_1 and inv_4 into each pin; trim 16, out held at 0.9 V; pulses
  of 0.2 to 3 ns, each charge taken against a window with neither pulse; Icp from the 2 and 3 ns pulses'
  slope, widths at the pins' vdd/2 crossings), merged extraction against schematic, typical: up short by
  19.1 / 11.4 / 12.2 / 9.5 / 6.7 / 5.5 fC at 0.2 / 0.3 / 0.4 / 0.6 / 0.8 / 1.0 ns and 4.9 fC from 2 ns
  on (schematic 7.7 / 8.5 / 7.0 / 4.4 / 3.5 / 3.2, then 3.1); down 7.8 fC short from 1 ns on (schematic
  2.4); slow: up 27.9 / 16.2 / 11.0 fC short at 0.3 / 0.4 / 0.6 ns, 6.3 from 2 ns on (schematic 7.6 /
  6.5 / 4.3, 3.0), down 12.8 fC at 1 ns (1.6). Cause, found by deleting the extraction's capacitors by net
  in copies of the extracted netlist (typical, same deck): with none left the drawn pump gives the
  schematic's figures (8.6 / 8.9 / 6.8 / 4.0 / 3.3 / 3.1 fC), so the drawn devices are not the cause;
  without the input lines' capacitors (up 21.9 fF, upb 47.4 fF) 5.3 / 7.3 / 7.4 / 5.9 / 4.9 / 4.5; without
  upb's alone the up pulse carries 1.4 fC short at 0.2 ns to 5.2 fC too much from 2 ns on, without up's
  alone 9.9 to 13.9 fC short: the pair's unequal lines part the edges of up and upb (upb's rise at a
  pulse's end took 300 ps), and the drivers, whose thresholds sit off mid-rail (xduo2 near vpl + Vt, about
  1.15 V), give each slow edge its own delay. Without the up gate lines' and the driver stacks' nodes as
  well (guo 14.7, gux 11.3, guh and guxh 4 to 5 fF; 32 capacitors) 4.7 / 5.9 / 5.3 / 3.9 / 3.4 / 3.3 fC,
  the schematic's: the late std-Vt pull-ups (a 2 + 4 um stack) slow the x switch's turn-off on the
  drawn gate line, so a pulse under about 0.8 ns ends with both switches still sharing the current (at
  0.2 ns guo fell only to 0.94 V, vpl 0.75 V). The sp, x, vpl and vph wiring moves the figures by under
  1.1 fC. Down side: dn crossed the core to the x driver (18.7 fF against dnb's 10.8 fF); without the
  dn lines' capacitors the down pulse is 4.1 fC short, without the down gate lines' and their stacks'
  (gdo 17.5, gdx 14.1 fF, as much as an NMOS switch's gate) 3.4 fC; sn's 47 fF moves it by 1.2 fC.
- Fix, in three parts, each tried on copies of the extraction first: (1) layout/cp.tcl draws each pair's
  out and x switches side by side left of the core, with both drivers and the inputs' other gates between
  them and the pins, so that a pair's lines are drawn alike and short (up/upb 26.5/30.0 fF, dn/dnb
  12.5/12.0 fF: up 2.7 fC short from 2 ns on, the bend at 0.3 to 0.8 ns unchanged); (2) an inverter at
  each input pin (xiuo*, xiux*, xido*, xidx*; n 4 / p 8 um) switches at mid-rail and drives the other
  path's driver pair with a full-swing edge: upb's gives upo for the out switch's driver, up's gives upx
  for the x switch's, dn's dnbo, dnb's dnx; one inverter a path, so a pair still crosses as the PFD's
  outputs do (at n 2 / p 4, 22 fF of output line left the 0.2 ns pulse 18.6 fC short); (3) the late
  devices (xduo1/xduo3, xdux1/xdux3, xddo2/xddo3, xddx2/xddx3) and the NMOS pair's early lvt pull-ups
  (xddo1, xddx1) at twice their widths. Drawn pump after the fix (DRC and LVS clean, 86,802 um2, 4.57 pF
  of wiring), same decks, extracted: up short by 7.2 / 3.5 / 2.2 / 1.2 / 1.0 / 1.0 fC at 0.2 / 0.3 / 0.4 /
  0.6 / 0.8 / 1.0 ns and 1.1 fC from 2 ns on at typical (the 0.2 ns pulse only 0.171 ns wide at the pin),
  14.0 / 9.1 / 3.8 / 1.7 / 1.2 / 1.0 and 0.9 fC at slow; down 6.9 fC short from 0.6 ns on at typical and
  6.6 at slow (13.2 / 11.6 / 9.0 fC at 0.2 / 0.3 / 0.4 ns). The schematic with the fix: up 6.5 / 4.5 /
  3.4 / 2.7 / 2.5 / 2.4, down 2.7 fC from 0.4 ns on (typical).
- **The model on the drawn pump after the fix** (bench model on a scratch copy of the loop's
  configuration with the drawn pump, merged extraction, and the extracted PFD): typical frac_spur -43.47
  dBc, jitter 1.63 ps (MASH 0.60, pump 0.77, VCO 1.11 ps), bandwidth 460.7 kHz, phase margin 61.2 deg,
  relock 7.44 us: both rows met (before the fix -30.00 dBc, 3.14 ps); slow frac_spur -32.16 dBc, jitter
  2.61 ps (MASH 2.33 ps; before -29.02 dBc, 3.55 ps): still missed. The typical table's up charge lies
  within 0.1 fC of a line from 0.31 ns of phase error on (1.0 fC at 0.16 ns); at slow it bends by -4.3 /
  -2.2 / -0.9 / -0.3 fC at 0.32 / 0.52 / 0.77 / 1.02 ns. Cause of what is left at slow (the model's
  pump_phase record): through the drawn pins the PFD's short pulses do not reach the rail: the reset-time
  down pulse peaks at 1.18 to 1.23 V (typical 1.30 to 1.34 V), the up pulse at 1.09 / 1.28 / 1.53 V at
  0.17 / 0.27 / 0.32 ns of phase error, and at zero phase error up peaks at 0.94 to 0.97 V. The pump's
  pins now switch at mid-rail, so the rest is the PFD's output edge into the pin's line and inverter
  (planned: a small first inverter at each pin ahead of the n 4 / p 8 one, or the PFD's output stage
  sized for the drawn lines with its reset RC shortened; signoff/pending: layout-cp, pfd-up-dead-zone).
  At typical a scratch PFD-driven deck (extracted PFD on the extracted pump, trim 16, out 0.9 V) shows
  the up switch's gate guo falling to 0.67 V (vpl 0.75 V) at zero phase error, where it fell 0.14 V of
  its 0.65 V before, and the charge a cycle within 1.4 fC of the line through 1.5 to 3 ns from 0.1 ns
  of phase error on.
- The loop's configuration (the pump's schematic, extracted PFD), bench model after the fix, typical /
  slow: frac_spur -51.70 / -52.24 dBc, jitter 1.59 / 1.27 ps, bandwidth 461.1 / 402.4 kHz, phase margin
  61.2 / 60.2 deg, relock 7.61 / 8.4 us (before -45.44 / -42.12 dBc, 1.59 / 1.40 ps). The drawn PFD on the
  new pump (signoff run of signoff/kutani_pfd.toml, working tree of this state): pfd_reset 195.5 / 214.9 /
  171.0 ps at typical / slow / fast (before 217.9 / 248.5 / 186.1), SIGNOFF PASS. The drawn pump alone
  (signoff run of signoff/kutani_cp.toml, same state): DRC and LVS clean, cp_pulse_match 6.19 / 12.01 /
  4.90 % at typical / slow / fast (before 12.33 / 25.16 / 12.31 %), the worst at trim 0, out 1.3 V at
  every corner (slow: up 48.4 fC, down 42.9 fC): still past its 2 %. The down pulse's remaining shortfall
  (6.6 to 6.9 fC from 0.6 ns on at trim 16, out 0.9 V, scratch decks) is not traced further
  (signoff/pending: cp_pulse_match).

## CI's long pole under load (signoff/kutani.toml, Makefile)

- **The loop bench lost part of its core to the runs beside it.** In the clean-clone CI run of 2cc12a4
  the machine ran at a load of 17 to 20 on 8 cores for its first hour (the model's three simulations at
  a time at each corner, the flow's threads, the drawn blocks' configurations and the unit tests, all at
  the same priority), and the loop took 79.6 minutes of ngspice time for 216,874 points (22.0 ms each);
  the same deck cut to 3.0 us took 58.1 minutes for 203,320 points (17.1 ms each) in a `signoff sim` run
  on a machine at a load of about 3 (this tree, commit 3916b4c). The external CI of f7869d2 took 119.3
  minutes. signoff starts the runs in the order of the locked limits' rows, not the configuration's, so
  the loop cannot be put first; a pump sample of bench cp takes about 20 s (one `signoff sim` run at
  typical), so the 60 samples ahead of it hold it back a few minutes, not the 11 of the loaded run. Fix:
  every command bench of the loop's configuration (flow, model, agree, spur, logic) runs under `nice -n
  10`, and the Makefile runs the drawn blocks' configurations and the unit and RTL tests at nice 10; the
  loop and the deck benches that signoff starts itself keep priority 0, and signoff's pool starts at
  most one run a core, so the loop keeps a whole core. Nothing that a bench prints depends on its
  priority.
  The clean-clone CI run of commit fb343e5 (8 cores, empty HOME): 89.4 minutes, green; the loop started
  6 minutes into the signoff run and took 55.9 minutes (16.5 ms a point); the settling runs (agree, one
  simulation at a time at each corner, at nice 10) ended 12 minutes after the loop and the planted faults
  took 16 minutes after them. agree starts one process a run, as many as its cores in signoff's pool, so
  it need not give way to the loop; it keeps nice 10 until a CI run shows the difference.

## A second DC state of the pump that was the deck's (scratch decks, blocks/cp.spice)

- **A scratch operating-point deck at slow put x, sp and vrep at vdd**, on the schematic and the
  extraction, and a .nodeset was needed to reach the working state. Cause: that deck held out at 1.71 V
  (slow's vdd), not 0.9 V; there the x buffer and the servo rightly follow out to the rail. With out at
  0.5, 0.9 or 1.3 V, the bias cell and kit-inverter drives, every .op (plain, .nodeset at the rail
  state, gmin or source stepping alone; up, dn, both or neither on; en and pre either way) lands in the
  working state, and transients started by .ic at the rail state return to it at the three corners (x in
  0.57 us, vrep in 2.29 us at slow, 0.9 V). What is slow is the start after bias_en: the servo's 3.1 uA
  fold slews ngate (about 7 pF) at about 0.4 V/us, vrep settled after 1.35 / 1.82 / 2.39 us at fast /
  typical / slow, against the over 30 us that the sequencer leaves before cp_en. No start-up path is
  needed (decks of the pump with the bias cell, schematic; a power-up in the cold start's order at the
  three corners).

## The PFD's pulses into the drawn pump at slow (blocks/pfd.spice, blocks/cp.spice, layout/cp.tcl)

- **At slow the drawn pump's charge table bent at short pulses and the model missed frac_spur and
  jitter** (-32.16 dBc, 2.61 ps, MASH share 2.33 ps; bench model on a scratch copy of the loop's
  configuration with the drawn pump, extracted PFD, slow; the drawn-pump run of a3ff6db's tree). Its
  pump_phase record at slow: the reset-time up pulse (up's only pulse at negative phase errors) peaks
  at 0.94 to 0.97 V and the reset-time dn pulse at 1.18 to 1.24 V; the up
  charge lies -4.5 / -2.4 / -1.2 fC off the line through the points from 1.2 ns at 0.32 / 0.52 / 0.77 ns
  of phase error (this note's reading: a least-squares line, so 0.2 fC off the earlier reading).
  The PFD's output pair (n 2.5 / p 5) drives about 50 fF a line: the pump's drawn input line (up/upb
  26.5 / 30.0 fF), the pin inverter's 12 um of gate and the 4 fF estimate between the blocks.
- Two mends tried, each on the extracted PFD and the extracted pump (merged fingers), DRC and LVS clean
  (signoff run of kutani_cp.toml or kutani_pfd.toml, --only drc,lvs), then bench model at slow on the
  scratch configuration. Two runs shared the machine at two ngspice each (the bench's worker count set to
  2 in the scratch trees only); the third ran with three.
  - (b) the PFD's output stage for the drawn lines: xo1/xo2 n 5 / p 10 (2.5 / 5), xi1 n 2.4 / p 4.6 and
    the pass gate n 1.48 / p 5.04 with it (2x, to keep o and ob crossing together), xi0 n 1.8 / p 3.6
    (1.5x: it loads the latch's q), and xrd l 5 -> 4 (about 1.6 kOhm). pfd_reset 235.1 / 285.2 / 176.7
    ps at typical / slow / fast (full signoff run of kutani_pfd.toml, SIGNOFF PASS; 195.5 / 214.9 /
    171.0 before): the pulses now reach the rail, so the measured pulse grows; 15 ps of margin left at
    slow. At slow the reset-time up pulse peaks at 1.56 to 1.58 V, dn at 1.67 to 1.68 V, and the up
    charge lies -3.7 / -2.1 / -1.1 fC off its line at 0.32 / 0.52 / 0.77 ns. Model at slow: frac_spur
    -35.83 dBc (missed, limit -40), jitter 1.92 ps (met, limit 2.0; MASH 1.50, pump 0.85, VCO 0.38 ps),
    bandwidth 408.0 kHz, phase margin 60.0 deg, relock 8.27 us (run b1_slow). At typical: frac_spur -55.24 dBc,
    jitter 1.58 ps (run b1_typical).
  - (a) a small first inverter at each pump pin (n 1 / p 2, xiuo0*, xiux0*, xido0*, xidx0*) ahead of the
    n 4 / p 8 one. Two inverters a path, so each path takes the other pin of its pair: up's chain gives
    upo, upb's upx, dnb's dnbo, dn's dnx. Drawn in layout/cp.tcl next to the pins (92,701 um2 against
    86,802). pfd_reset 216.7 / 247.4 / 185.2 ps (signoff run of kutani_pfd.toml, SIGNOFF PASS). At slow:
    reset-time up pulse 1.07 to 1.11 V, dn 1.45 to 1.49 V; up charge -2.9 / -1.2 / -0.4 fC off its line
    at 0.32 / 0.52 / 0.77 ns but -20.9 fC at 0.02 ns. Model at slow: frac_spur -34.83 dBc, jitter 2.16
    ps (MASH 1.80 ps): both missed (run a1_slow).
  - (a) and (b) together: pfd_reset 236.4 / 286.6 / 177.8 ps (signoff run of kutani_pfd.toml, SIGNOFF
    PASS); reset-time up pulse 1.64 to 1.65 V, dn 1.70 to 1.71 V; up charge -2.8 / -1.5 / -0.8 fC off its
    line. Model at slow: frac_spur -35.07 dBc, jitter 2.15 ps (MASH 1.80 ps): both missed (run ab1_slow).
- What the tries show: the pulses' height at the pins was not what sets the spur. (b) brings every
  pulse to within 0.1 V of the rail yet gains only 3.7 dB; (a) and (a)+(b) straighten the table's up
  charge from 0.3 ns more than (b) does and still give a worse spur. model/rows.py ties the spur to the
  table's point-to-point errors inside the MASH's swing (pump_table_resid_fc, the rms off a cubic: 1.08
  fC before, 0.64 (b), 2.47 (a), 1.48 (a)+(b); the schematic pump 0.2 fC, -52.2 dBc), but over these four
  runs neither that figure nor the bend ranks with the spur (1.08 fC gave -32.16 dBc, 2.47 fC -34.83). The net charge (up less down) lies within 0.3 to 0.5 fC rms of a
  line over 0.3 to 2.0 ns in all four drawn runs, 0.03 fC on the schematic, bowed the same way in each
  (-0.6 to -0.9 fC at 0.32 ns, +0.4 to +0.6 fC at 1.02 ns, -0.3 to -0.6 fC at 2.02 ns). Not traced: which
  of the drawn pump's nodes gives the bow and the point-to-point errors (one counted cycle a phase
  point follows a phase step, so a node that settles over more than a cycle would carry the previous
  point's charge into the next).
- Outcome: none of the tries is in the product yet. (b) is the candidate for the next step, since it
  meets jitter at slow and gives the best frac_spur there; (a) is not (a worse spur for 5,900 um2). The
  tries ran on copies of the tree; the PFD and pump of the product are those of the clean-clone CI run of
  fb343e5. The Makefile now rebuilds the PFD's GDS when blocks/pfd.spice changes (layout/pfd.tcl reads
  the output pairs' and the delay's sizes from it; before, a resize left the old GDS in place and LVS
  compared the old drawing with the new schematic).
- Left: frac_spur at slow on the drawn pump (-35.83 dBc against -40). Not rerun on (b): the model at
  fast, the other benches on the drawn pump, and the o/ob crossing skew of the wider pair (specified
  within 8 ps).

## The pump drawn as a floor plan (layout/cp.tcl, blocks/cp.spice)

- **The drawn down pulse was short because of the floor plan, not the circuit.** Rows of unlike devices,
  a metal-3 track for every net from a bank of about 60 spines, and MIM in rows of its own gave gdo 19.5
  against gdx 15.9 fF and dnx 19.4 against dnbo 17.4 fF: 86,802 um2 and 4.57 pF of extracted wiring, with
  cp_pulse_match at 6.19 / 12.01 / 4.90 % (typical / slow / fast, extracted).
- Fix: each switch pair is one mirror-symmetric unit about its core (pin inverter, tri-state device,
  driver stack and switch on the out side, their mirror image on the x side, the switches against sp / sn),
  and a pair's two lines share the lowest track of their channel. Signal nets run on short metal-4
  verticals near their pins; only the supplies, the drive rails, x and the capacitor nets keep spines. The
  MIM plates sit over the rows that they decouple. vnh and vnl are decoupled as vpl is (4 units each), and
  two always-off devices (xgdxd, xgufd) load the x lines as xgdf and xguf load the out lines.
- Pair-line loads (`make pair-loads`, signoff's extraction of commit 396de60): upo/upx 11.16 / 11.02 fF,
  dnbo/dnx 10.06 / 9.81, guo/gux 10.82 / 10.74, gdo/gdx 9.07 / 9.05; the largest difference 0.26 fF.
  52,582 um2, 4.44 pF of wiring (1.53 pF of it between the capacitor plates' own nets).
- Met on the way: plates over whole units made the bands tall and added 7 fF to each pair line (fixed:
  plates over the cores only, devices at the top of their bands); plates wider than a row were pushed off
  centre and parted dnbo/dnx by 1.04 fF; plates over the up core added 11 fF to sp (removed).
- cp_pulse_match on the new floor plan, three attempts (signoff run of signoff/kutani_cp.toml, extracted):
  2.66 / 2.40 / 2.88 % (7defba2, mirror units), 2.45 / 2.13 / 1.75 % (4443e61, MIM over the rows), 2.40 /
  2.09 / 1.81 % (1e237cb, no plate over the up core). The schematic less its estimates reads 1.81 / 1.07 /
  1.40 %. Traced by deleting the extraction's capacitors by net group (scratch copies of the run folders):
  at typical, trim 0, out 1.3 V the down pulse is 1.2 fC too large, mostly the up pair's edge charge with
  the up switch in triode (all wiring deleted -1.13 %, sp's wiring -1.52 %); at slow, trim 31, out 1.3 V
  the down pulse is 2.9 fC too small, as if the up pulse ran 20 ps long (all wiring +0.95 %, the up pair's
  lines +1.45 %). The two corners want opposite corrections: tried and not taken, a std-Vt early pull-up
  in the down pair (-1.79 / +2.95 %), the up pair's late pull-ups 1.5x (typical no better, +1.19 %, fast
  -2.44 %), x or vpl decoupling doubled, wider late down pull-downs. Left: the up pair's hand-over at high
  out, at every corner together (signoff/pending).

## The pump faults on the drawn pump (signoff/kutani.toml, layout/cp.tcl)

- **Both planted pump slips stopped at the extraction's match.** With every bench on the drawn pump, a
  fault's build must redraw and re-extract the pump from the patched schematic (build = "make layout
  extracted"). layout/cp.tcl drew the down sink and its replica as one row cell at xndn's size and the
  bleed unit inside the trim reference's row at xn0's size, so the patched xnrp (l 5.5) and xbl (w 0.8)
  were drawn at the old sizes and signoff's match of the extraction against the patched schematic failed,
  which counts as no catch.
- Fix: matched devices share a row of fingers only while the schematic gives them equal sizes; otherwise
  each is drawn at its own size. DRC and LVS pass with either patch applied (signoff run of kutani_cp.toml
  on the patched copies), and the slip reaches the extraction that the rows simulate: in the clean-clone
  CI run of bbbc334 cp_replica_length reads pump_mismatch 7.52 to 8.73 % and cp_offset_width frac_spur
  -8.61 to -4.90 dBc (extracted pump; frac_spur a model figure).

## The pump's charge table at short pulses (benches/char_pump.py, model/memory.py)

- **The memory of two or three cycles is small; the table was too coarse where the drawn pump turns on.**
  A run of the PFD and pump on the MASH's own lags (word 12 + 2^-9, 200 cycles about a 1.0 ns lag, one
  phase a cycle) put each cycle's charge within 0.11 to 0.23 % of Icp x 1 ns rms of the held table's
  prediction on the schematic and 0.17 to 0.56 % on the old drawing (signoff sim of bench model at typical and
  slow on the tree of d811c47: the schematic pump, and a scratch copy of the configuration on the old
  drawing's extraction; model figures). In the clean-clone CI run of bbbc334 (new floor plan, extracted):
  0.16 / 0.29 / 0.11 % at typical / slow / fast. A
  three-cycle linear memory term, fitted from the same run and carried by the model, moved frac_spur by
  0.2 to 1.2 dB and jitter by at most 0.07 ps.
- On the old drawing at slow, five cycles at 0.23 to 0.30 ns lay up to 4.4 fC off the interpolation between
  the table's points at 0.15 and 0.3 ns: the charge rose 168 fC/ns there against the interpolation's 83.
  Fix: table points at 0.2, 0.25 and 0.4 ns. On the old drawing that made the model's slow figures worse
  (-29.75 dBc, 3.26 ps, against -32.3 dBc, 2.57 ps; model estimates on the scratch copy): the coarse table
  had hidden part of the bend.
- On the new floor plan the bend is gone from the model's figures: frac_spur -48.25 dBc and jitter 1.29
  ps at slow (bench model, `signoff sim` at slow on the merged tree of fa52b14, model estimate), -45.65
  dBc and 1.34 ps with the coarse table (the tree of 134a220). Left: a short pulse after a long one still
  differs from the held
  table by up to about 3 % of Icp x 1 ns (the CI run's worst cycle at slow: -2.83 %), which the linear
  term does not carry.

## The drawn pump's enable (blocks/cp.spice)

- **On the drawn pump the ready time after en grew from 2.2 to 6.5 ns at slow** (bench cpen, trim 16, out
  0.9 V, signoff sim at slow on the tree of 1b79677, extracted; excursions at the enable and at the preset
  release 23.9 / 26.1 mV against 15.4 / 18.6 on the schematic, `--schematic`). Deleting the extraction's capacitors by net group: the enable lines (en 55 fF, enb 68 fF)
  took the ready time to 3.8 ns and the input inverters' outputs to 6.0 ns; all gate, enable and inverter
  lines together 3.4 ns.
- Fix: the enable inverter xie1/xie2 four times wider (p 4 / n 2): enb drives xduo3's 8 um gate, the
  tri-state pull-downs and about 70 fF of line. Ready at slow 4.7 ns, excursions 19.1 / 18.6 mV (signoff
  sim of bench cpen at slow on the drawn pump of commit 28c0d10, extracted). cp_pulse_match with it 2.48 /
  2.02 / 1.96 % (the clean-clone CI run of bbbc334, extracted), within the spread of the three attempts
  above; the model at slow -49.39 dBc, 1.27 ps (model estimates, the same CI run).
- Left: the remaining ready time at slow (4.7 ns against the architecture's 2 ns before the PFD's
  release) is not traced past the enable lines.

## The cancellation DAC in the IP (segmented, decode in the logic)
- Cost: the earlier cell (63 units, its own register and kit-cell decode, 1,243 device instances) ran
  at 13.5 to 15 ms a time point alone against the whole loop's 6.7 ms. Fix: 7 row segments of 8 units
  and 7 column units, thermometers from the logic's flip-flops (636 instances). A 0.3 us cut of the loop
  at typical still takes 15.7 ms a point against 6.35 without the DAC (schematic cell, drawn PFD and pump).
- Timing: the thermometers were first asked to settle 1.2 ns after div (the earlier cell's sample at
  F2); routed, -1.998 ns at slow (clock tree 1.58 ns, a set flop 1.18 ns, a buffer 0.23 ns). The cell now
  reads them at its pulse: 2.77 ns after div at fast, 2.46 GHz (ten-cycle deck, schematic); the SDC asks
  2.45 ns, the 14 flops sit on their own clock pin clk_dac (div's net) unbuffered, rows reset to 1 are
  dfbbp_1 read at Q_N: +0.621 ns at slow, +1.662 at fast (flow run on the logic's branch).
- Drive paths: one 1x switch pair for a row segment's 8 units gave a row unit 0.958 LSB against a column
  unit's 0.839 (a fixed charge of about 0.2 fC a switch a pulse). Fix: a switch pair a unit, the row's
  drive 8x the column's; units agree within 2.5 % at 0.9 and 1.3 V. Open: gain 0.74 to 0.955 at 0.5 V.
- Bench cdac under Gear integration missed the switches' charge spikes by up to 1.7 LSB; the decks now
  integrate with the trapezoidal rule.
- The model on the cell's measured table misses frac_spur (-32.8 / -39.3 / -32.9 dBc) and jitter (3.22 ps
  at typical), model estimates, bench model on this tree: the table's 0.3 to 0.4 LSB code-to-code scatter
  folds the MASH error into the band. Open (signoff/pending).
- ngspice 45's .probe reaches only the deck's top-level instances (`.probe i(xip.xcdac,N)` is ignored):
  the ten-cycle deck takes the DAC's charge as the difference against a DAC-off twin of each run.
- The loop with the DAC (clean-clone CI run of f5c6583, extracted PFD and pump, schematic DAC): lock
  53.07 ppm against 10; the loop started -1.457 ns off its lag against -0.615 ns without the DAC at the
  same presets, so its slow mode was still settling in the window (its lag and start, read against a
  window that was still moving, are off by about 0.08 ns). Fix: the reference placed and the preset set
  again on the loop with the DAC (benches/loop.sp: source at 0.098 ns, vpre0 0.8348 V): lock 1.14 ppm
  from -0.614 ns, lag 1.116 ns, 14.48 mW, 58.3 minutes of ngspice time at 17.2 ms a point on a loaded
  machine (signoff sim of bench loop at typical on this tree; at 0.8336 / 0.8342 V 3.17 / 1.99 ppm; with
  the source at 0.013 ns the start was only -0.515 ns). The same run's time interval error over the last
  us is 0.83 ps rms against 1.61 ps without
  the DAC (the clean-clone CI run of bbbc334): the cancellation works on transistors, where the model on
  the measured table reads little (its MASH term 2.88 against 3.57 ps off): the table's measurement (one
  8-period cycle a code) is the first suspect.
- Bench agree at slow, same CI run: the settling run started -0.488 ns off its lag, under the 0.5 ns it
  needs; it aims -0.58 ns and lands -0.49 to -0.51 ns at every corner, and the DAC's wire estimates on
  cpout and cp_tref (which the settling deck takes from blocks/top.spice) moved slow under the bound.
  Fix: the settling run aims -0.66 ns (benches/settle.py). Bench agree (signoff sim at each corner on
  this tree, schematic): started -0.585 / -0.568 / -0.585 ns off its lag at typical / slow / fast; lock
  3.44 / 3.09 / 0.21 ppm, agree_phase 1.23 / 2.41 / 1.09 %, agree_freq 2.62 / 5.09 / 3.37 %.

## The close's order and the PFD's pulses at zero phase error on the drawn pump (rtl/kutani_refside.sv, tb/test_logic.py)

- **At the close the PFD was released before the drawn pump had settled from the preset's release.**
  The logic released the PFD half a reference cycle (5 ns) after pre = 0, while the drawn pump (merged
  extraction, bench cpen, trim 16, out 0.9 V) is ready (Iup and Idn within 2 %) 5.29 / 7.37 / 3.46 ns
  after a preset release at typical / slow / fast (3.47 / 4.73 / 2.89 ns after cp_en). Cause: the order
  was sized on the ready time after cp_en (the wake's case, where pre stays put); a preset release has
  its own, longer settling, not traced. Fix, in the logic's order (kutani_refside R_CREL): pfd_rst_n
  rises a cycle and a half (15 ns) after pre = 0, a whole reference cycle later than before; the wake's
  order is unchanged (it releases no preset: pre stays 0 through standby when the loop was closed).
  Routed logic with the new order (flow/run, one thread, 15.5 minutes): setup slack 0.401 / 1.660 ns and
  hold slack 0.175 / 0.049 ns at slow / fast, route DRC, antenna and route violations 0, power 10.90 mW
  at typical, no unknown output in the reset test on the routed netlist.
  Logic case close_order (cocotb bench, plant model) checks every close of a cold start and of a
  commit's recalibration for cp_en at least T_CP cycles before pre = 0, the PFD held until then, and
  pfd_rst_n rising 1.5 cycles and at least 10 ns after it; on the previous RTL it lists four misses
  (5.00 ns at both closes), on this one none (15.0 ns). Case standby_wake now also checks that pre does
  not change from the standby pin through the wake's release. No transistor run changes with the order:
  the loop's and ten-cycle decks hold pre = 0 from their start and release the PFD by a source, and bench
  cpen times the pump's currents, not the PFD's release.
- **The PFD's pulses at zero phase error on the pump's new floor plan (input lines 3 to 7 fF, were 22 to
  47 fF)**, re-measured: benches/char_pump.py's pump_phase deck and fixture (extracted PFD on the
  merged extraction of the pump, Gear, reltol 1e-5, out held near vctl by 1 nF) on a denser schedule,
  phase errors -0.3 to +0.3 ns, 25 ps apart within +-0.1 ns, three cycles a phase (the first dropped),
  at the lock point (code 11; vctl 1.0225 V at slow, 0.8338 V at typical), Idn and the offset current
  from pump_dc at the same point. The cells were those of a `signoff sim` bench agree run on a tree
  with this tree's blocks and layout scripts (its pump netlist equal line for line to this tree's
  build/extracted/cp_sim.spice). Phase errors are measured at the PFD's inputs (vdd/2 crossings); peaks
  are the maxima of v(up) and v(dn) in the cycle's window (extracted PFD and pump).

  | phase error (ns) | up peak slow / typ (V) | dn peak slow / typ (V) | net charge slow / typ (fC) |
  |---|---|---|---|
  | -0.085 | 1.291 / 1.400 | 1.713 / 1.818 | -12.3 / -10.8 |
  | -0.035 | 1.413 / 1.524 | 1.650 / 1.782 | -6.0 / -3.3 |
  | -0.010 | 1.501 / 1.619 | 1.579 / 1.722 | -2.1 / +1.2 |
  | +0.015 | 1.589 / 1.717 | 1.486 / 1.626 | +2.1 / +5.9 |
  | +0.040 | 1.654 / 1.777 | 1.407 / 1.542 | +6.1 / +10.0 |
  | +0.090 | 1.714 / 1.817 | 1.322 / 1.461 | +12.8 / +16.6 |
  | +0.165 to +0.315 | 1.732 to 1.734 / 1.824 to 1.825 | 1.283 to 1.301 / 1.438 to 1.476 | +20.7 to +32.4 / +24.1 to +36.7 |

  (Typical's phase errors are those of slow within 3 ps; net charge is the pulses' charge, the offset
  current's I T_ref added back; vdd 1.71 V at slow, 1.80 V at typical.) Interpolated to zero phase
  error up peaks at 1.534 / 1.665 V and dn at 1.543 / 1.677 V at slow / typical (on the old floor plan up
  peaked at 0.94 to 0.97 V at slow, 1.03 to 1.07 V at typical). Up comes within 0.1 V of vdd from about
  +0.02 ns at slow and +0.01 ns at typical on; at zero it is 0.18 / 0.14 V short. There is no dead zone:
  the net charge crosses zero at +2.9 ps (slow) and -18.2 ps (typical) and its slope is largest there,
  169 fC/ns (2.50 Icp, Icp 67.8 uA) at slow and 191 fC/ns (2.25 Icp, 84.6 uA) at typical, falling to 1.1
  to 1.5 Icp at 0.15 to 0.3 ns and to Icp beyond: both pulses are partial near zero, so a phase step
  widens one and raises it while it narrows and lowers the other. Inside the locked lags (about 0.15 to
  2 ns) up reaches the rail; the reset-time dn pulse peaks at 1.28 to 1.30 V at slow (1.18 to 1.23 V on
  the old floor plan) and 1.44 to 1.48 V at typical. At fast (same deck, code 14, vctl 0.8461 V, vdd
  1.89 V): up 1.768 V and dn 1.784 V at zero (0.12 / 0.11 V short), up within 0.1 V of vdd from about
  +0.005 ns, zero charge at -4.6 ps, slope 272 fC/ns (2.33 Icp, 116.8 uA) at zero and Icp from 0.19 ns,
  the reset-time dn pulse 1.57 to 1.62 V inside the locked lags. Left: the reset-time pulse's height and
  the gain peak at short lags; a PFD change needs the PFD's own configuration and the loop's rows again.


## The cancellation DAC's table for the model (benches/char_dac.py code_table)
- **The model on the cell's table read a 0.3 to 0.4 LSB code-to-code scatter** (gain 0.950, INL 0.49,
  DNL 0.48 LSB at typical, trim 11, out 0.834 V; frac_spur -32.76 dBc and jitter 3.22 ps at typical,
  model estimates), while the loop on transistors showed the DAC cancelling (time interval error 1.14
  against 1.61 ps). The table ran one code a cycle of 8 ck2 periods, the code changed 0.4 ns after div,
  each cycle's charge from div + 1.5 ns.
- Runs (schematic cdac alone, typical, trim 11, out 0.834 V; char_dac's deck() through benches/sim.py's
  Sim with the header and cell netlist that `signoff sim signoff/kutani.toml cdac --corner typical`
  writes; the codes in table_order(), one cell, trapezoidal integration):
  - Each code held three cycles of 12 periods, the code changed 0.4 ns after div (915 s): the held
    charge (third cycle) reads gain 0.9665, INL 0.061, DNL 0.022 LSB; the third cycle against the second
    differs by 0.023 LSB rms (0.069 at worst). The first cycle of a code differs from its held charge by
    0.218 LSB rms (0.474 at worst), and that difference is +0.0081 x (q_k - q_(k-1)) - 0.008 LSB to within
    0.010 rms (0.031 at worst): a memory linear in the previous code, which the model's beta carries.
  - No charge comes with the change of lines (a line is the B input of a nand2 whose A, the pulse, is
    low then): the charge 0.2 to 2.0 ns after div is -0.0048 LSB a code of the previous pulse's code in
    every cycle, with a change or without (fit residual 0.001 LSB): the dummy node's recovery (xd 10 to
    22 mV off out after a 29-code pulse, 0.8457 V at the next div edge against out's 0.834).
  - One code a cycle, as the table: 8 periods, 0.4 ns, windows from div + 1.5 ns: gain 0.950, INL 0.485,
    DNL 0.481, unit fit residual 0.463 LSB, the figures of the table above. 10 periods (code at 2.2 ns,
    windows from div - 1 ns): 0.950, 0.250, 0.293, residual 0.236. 12 periods: 0.955, 0.068, 0.114,
    residual 0.064, memory -0.0128 LSB a code, the next code's share -0.0003. At 12 periods the code
    changed 0.4 or 2.2 ns after div gives the same table within 0.002 LSB a code, and windows from div
    - 1, + 0.2 or + 1.5 ns give INL 0.068 / 0.068 / 0.061.
  Plot: docs/plots/dac_table_cycle.png (each code's charge about the table's line, the runs above).
- Cause: the cycle length. The scatter grows as the time between pulses shrinks (residual 0.06 / 0.24 /
  0.46 LSB at 12 / 10 / 8 periods): at 8 periods the pulse ends about 0.4 ns before the next div edge
  and the next pulse starts with the dummy node far from out. The booking of the code's change in the
  previous cycle, the first suspect, carries nothing measurable.
- Fix: code_table runs 12-period cycles (the loop's: moduli 11.7 to 12.3 at 100 MHz), the code changed
  2.2 ns after div at the source (settled at the cell by the SDC's 2.45 ns), each cycle's charge from div
  - 1 ns (about the reference edge in lock) to the next div - 1 ns, so a code's change, pulse and
  recovery fall in its own cycle; the model keeps its form c[q_k] + beta q_(k-1). The table refuses a
  run whose cycle carries more than 0.002 LSB a code of the next cycle's code (windows that take in the
  next change) or a memory above 0.1 LSB a code (a charge a cycle late). Run time 380 s alone at
  typical (the 8-period table: about 200 s).
- Left: the loop's moduli run 10 to 14 at the words (11 and 13 in 30 to 50 % of the cycles, 10 in about
  2 %); at 10-period cycles the cell's charge differs from the 12-period one by 0.165 LSB rms (0.431 at
  worst), which a 12-period table does not carry. The dummy node's slow recovery is the cell's.
- Attempt 2 (bench model on this table, `signoff sim signoff/kutani.toml model --corner C`, one corner
  after the other, model estimates on the schematic cells):

  | corner | frac_spur dBc | jitter ps | MASH / DAC noise / VCO / pump ps | DAC off ps | table gain / INL / DNL LSB, memory | run |
  |---|---|---|---|---|---|---|
  | typical | -48.51 | 1.525 | 0.508 / 0.432 / 1.107 / 0.790 | 3.827 | 0.955 / 0.068 / 0.114, -0.0128 | build/m-typ |
  | slow | -50.51 | 1.165 | 0.095 / 0.587 / 0.354 / 0.900 | 3.714 | 0.990 / 0.093 / 0.059, -0.0111 | build/m-slow |
  | fast | -32.57 | 2.672 | 2.094 / 0.316 / 1.464 / 0.703 | 4.041 | 0.940 / 0.335 / 0.222, -0.0172 | build/m-fast |

  (attempt 1: -32.76 / -39.28 / -32.92 dBc, 3.22 ps at typical.) The table ran 374 / 350 / 407 s at
  typical / slow / fast beside the other characterisations (characterisation 598 / 500 / 626 s). At
  fast (trim 14, out 0.846 V) the 12-period table still scatters: unit fit residual 0.300 LSB against
  0.064 at typical and 0.095 at slow, the same with windows from div - 1 or + 0.2 ns, the dummy node
  within 5 mV of out before each pulse.
- The fast miss is the cell's own, not the table's: each code held three 12-period cycles at fast (trim
  14, out 0.846 V, three runs of 22 codes side by side, code at 2.2 ns, windows from div - 1 ns; the
  header and cells of the fast model run) reads gain 0.955, INL 0.383, DNL 0.136 LSB on the held charge,
  a compression at the sinking end (INL +0.22 to +0.38 LSB at q = 27 to 31); the third cycle against the
  second 0.033 LSB rms; the first cycle against the held one +0.0149 q_k - 0.0147 q_(k-1) to within 0.042
  LSB rms (a linear memory, as at typical). The one-pass table agrees with the held charges (after q = 0)
  within 0.073 LSB rms (0.27 at q = -32). Open: the cell's compression at large q at fast.

## The cancellation DAC cell's per-code error (blocks/cdac.spice)

Measured on the schematic cell of commit e6057c2, one cell a run, out held by a source: decks from
benches/char_dac.py deck() with their own schedule (scratch runs outside the tree, through benches/sim.py's
Sim with the corner headers that `signoff sim signoff/kutani.toml cdac --corner C` writes): every code held
three 12-period cycles (1.2 GHz ck2) in a fixed order (numpy default_rng(7)), the lines changed at a fixed
pseudo-random time 1.2 to 2.45 ns after div (default_rng(8)), cycle windows div - 1 ns to div + 9 ns. A
code's static charge is the mean of its second and third cycles; the change part is its first cycle less
that. Typical at trim 11, out 0.834 V (the model's lock); slow and fast at trim 16, out 0.8 V (no lock
figures of the model bench were at hand for them). Schematic figures, LSB = Icp T_ck2 / 32.

| run | corner | gain | INL | DNL | change rms / max | residual as g(new) - g(old), rms / max | c3 - c2 max |
|---|---|---|---|---|---|---|---|
| orig_typ  | typical | 0.967 | 0.07 | 0.05 | 0.32 / 0.72 | 0.013 / 0.039 | 0.09 |
| orig_slow | slow    | 0.985 | 0.02 | 0.02 | 0.27 / 0.69 | 0.033 / 0.109 | 0.07 |
| orig_fast | fast    | 0.952 | 0.52 | 0.14 | 0.40 / 1.05 | 0.044 / 0.143 | 0.07 |

(g a sum of one charge for each of the 14 lines: a path through the 64 codes visited once each fits
any g, so the test is that of a g additive over the lines.)

- **The change part is a state function of the lines, about 0.01 LSB a code step** (g of a row
  segment 0.05 to 0.18 LSB, of a column unit up to 0.03, over the three corners): a code's charge is partly delivered in the
  next cycle's window. Likely cause (reasoning on the runs' waveforms, not isolated by a run): the hold stage's recovery of xd after the pulse (xd 21 to 24 mV off out at
  the pulse's end for q = 31 / -32 at typical, 14.7 mV still at the next window's start) couples into out
  through the out-side input pair's gates (xm2, xq2, w=16 l=1): -1.0 fC after a q = 31 pulse, from the
  pulse's end to 6 ns after it (orig_typ). With the windows started at div + 2.45 ns, just before the
  pulse, the same runs give a change part of 0.044 / 0.045 / 0.108 LSB rms (typical / slow / fast): the
  part is mostly where the window is cut, not a charge the loop loses.
- What is not a state function is bilinear, about k (u_new - u_old) q_old with k 0.03, 0.09, -0.12 x
  1e-3 LSB at typical / slow / fast (residual 0.004 / 0.009 / 0.014 LSB rms with that term), likely xd's
  residual before the next pulse, which the units changing over carry into out.
- **The fast corner's INL of 0.52 LSB is mostly the integration**: all of it sits in the pulse's end edge
  (the charge from 0.1 ns before to 0.4 ns after p falls), with a shape that did not move when the hold
  stage was changed (run D_fast below: xd's excursion at p's fall 25 to 40 % larger, the same residual to 0.01 LSB). The
  same codes (19 of them, every fourth and 20 to 22, 31) rerun with trtol=1, reltol=1e-4 and a 5 ps
  largest step (run N1_fast) give INL 0.11 LSB about their own line against 0.47 at the decks' default
  tolerances, gain 0.957 against 0.953; what is left is a smooth bow, the ends 0.09 to 0.11 LSB low. At
  typical the end edge's per-code charge at default tolerances also jumps between two values about 0.14
  LSB apart from code to code. A per-code table made at the decks' default tolerances carries this error.
  The same 19 codes under the tight integration at typical and slow (runs N1_typ, N1_slow): INL 0.033
  and 0.022 LSB about their own line against 0.073 and 0.017 at default tolerances, gain 0.966 and 0.985.
  The cell's static per-code error is then about 0.03 / 0.02 / 0.11 LSB at typical / slow / fast.
- Tried and not taken (run D: the input pairs w=16 -> 4, xd's capacitor 2 -> 1 pF, the tails 8 -> 16
  units; run E: the tails 8 -> 16 units alone): at typical D gave gain 0.977, INL 0.085, DNL 0.032 and E
  0.977 / 0.090 / 0.029, and both made the change part less of a state function (residual 0.049 LSB rms
  against 0.013; xd 39 mV off at the pulse's end in D), at a cost of about 74 units of standing current
  (about 0.1 mW at trim 16 by hand count, which the standby row would also pay). At fast D took the change part from 0.40
  to 0.12 LSB rms, with the end edge unchanged. The cell is left as it was.
- Open: the bow of about 0.1 LSB at fast (tight integration), the 2 to 3 % gain shortfall (the pulse p is
  3.26 ns against 4 T_ck2 = 3.33 ns at typical, p rising 2.96 ns and falling 6.22 ns after div; the unit
  current 2 % under Idac/32 in the pulse), and the slow and fast figures at the corners' own lock trim
  and voltage.

## The DAC table's integration at fast (benches/char_dac.py deck)
- At the decks' default truncation tolerance (trtol 7) the per-code charge at fast carried an error at
  the pulse's end edge of up to 0.3 LSB a code (held codes rerun under trtol 1, reltol 1e-4 and a 5 ps
  ceiling: INL 0.47 -> 0.11 LSB), and the model on that table missed frac_spur at fast (-32.57 dBc).
- Fix tried: the table's decks at trtol 1 (1.3x the run time; the table at fast, a scratch run of the
  fast model run's deck: INL 0.318 -> 0.113 LSB). Bench model at each corner on this tree (model
  estimates): frac_spur -41.16 / -48.17 / -39.11 dBc at typical / slow / fast, jitter 1.673 ps at
  typical; at typical the table's INL rose from 0.068 to 0.126 LSB and frac_spur from -48.51 to -41.16:
  trtol 1 alone does not converge the end edge there. Taken as the row's third attempt (its worst
  corner -39.11 against attempt 2's -32.57); the row stays unmet at fast (signoff/pending).

## The loop's time interval error with the DAC against the model's (benches/tie_compare.py, model/tie.py)
- The comparison ran the model with the DAC off only, so it could not show the cancellation beside the
  transistor loop. Fix: the model is fed the MASH's codes aligned with the record's moduli (the offset
  of the reset modulus's periods found from the moduli; q = 0 there) and the corner's DAC table.
- On the clean-clone CI run of 6fdbc87's loop record at typical (model estimates beside transistors):
  loop 0.83 ps rms at reference edges 0.84; model from the preset offset 0.14 ps with the DAC table, 1.65
  ps without; from a locked start 0.56 / 1.75 ps; 268 of 276 moduli reproduced by the MASH from reset
  (offset 15 periods). The transistor loop cancels less than the model predicts; not traced (candidates:
  the eight moduli the sequence does not reproduce, the deck's VCO running 0.35 % slow at its coarse
  steps, the DAC's charge at the loop's 11- and 13-period cycles against the 12-period table). Open.

## The datasheet's pin table after the DAC's ports (blocks/top.spice, benches/datasheet.py)
- benches/datasheet.py refused blocks/top.spice: the DAC's column-thermometer port comment ran over two
  lines, which ended the '* Ports' block early, so clk_out, div and vctl read as undescribed. Fix: the
  comment on one line (it also now states the SDC's 2.45 ns window, not the earlier 1.2 ns).

## The bias cell's start-up cold (blocks/bias.spice, benches/bias.sp)
- Failure: at -40 C the cell stayed in a low-current state, so the VCO never ran. ib_vco was 1.96 / 6.77 uA
  at tt 1.71 / 1.8 V, 1.37 / 4.83 uA at ss 1.71 / 1.8 V and 2.78 / 9.38 uA at ff 1.71 / 1.8 V, alike after
  bias_en and after supply ramps of 1 ns and 20 us, and the VCO's swing was under 1e-13 V. ss 1.89 V -40 C
  was stuck at 15.5 uA with a VCO swing of 0.19 V. Runs: bench bias at each corner with its cold crossings
  (signoff sim, schematic, the cell before this fix), and scratch decks. No bench had seen it: the only cold
  corner is ff at 1.89 V, and the decks started from a DC point or initial conditions, which land in the
  running state.
- Cause: while st was high, the kick xms1 tied pb to nb. The PMOS diode xmb3 and the NMOS diode xmb1 then
  stood in series across the supply at about 1 uA, with nb = pb near 0.6 V. At -40 C the detector xms3
  (2/0.5, gate nb) was under threshold at that nb, so st stayed high and the kick never let go. A DC sweep
  with nb forced from 0 to 1 V (scratch) found three DC states (stuck, unstable, running) at 34 of 135
  crossings of process (tt ss ff sf fs), supply and temperature with the matching passives, all of them at
  -40 C.
- Fix: the kick is now a limited current out of pb (nfet 0.42/1.5 to vss) and no longer ties two core
  nodes together. The top mirror copies that current into the NMOS diode, and the core's two curves cross
  once, so any state with the kick on lies above the running current. There the detector (now 4/1) sinks
  over 11 times the pull-up. The pull-up is two pfet 0.5/20 in series behind a 0.42/0.5 enable switch
  (0.21 to 0.45 uA; the old 0.42/8 drew 1.0 to 2.0 uA), with a 34 fF MIM reservoir so that the kick starts
  within nanoseconds.
- Shown (schematic): the DC sweep finds one state at all 135 crossings, and all 405 starts and restarts run
  (ib_vco 33.1 to 80.7 uA, st under 6 mV; scratch decks). The running point at psel 0 to 3 is within
  0.0005 % of the old cell, and the cell's standby current is unchanged. ib_vco settles within 1 % 0.06 to
  0.13 us after bias_en, and 0.07 to 0.23 us after a 1 ns supply step. Bench bias, typical / slow / fast
  each at -40 C and 1.71 / 1.8 / 1.89 V: ib_vco 39.6 to 41.4, 33.8 to 35.5 and 48.4 to 50.6 uA, with VCO
  swings 0.93 to 1.12, 0.53 to 0.88 and 1.25 to 1.39 V. Bench standby: 1.7908 / 1.3841 / 2.3365 mW (was
  1.7927 / 1.3855 / 2.3394).
- A side effect to know: the three new devices sit ahead of the pump in the netlist, so they move every
  later device's fixed-seed mismatch draw. pump_mismatch reads 0.957 / 0.975 / 1.038 % (sample 8) against
  0.760 / 0.757 / 0.841 % (sample 14). The old cell with three inert devices in the same places gives the
  new figures to every printed digit (bench cp, scratch copy), so the move comes from the draws and not
  from the circuit.

## The divider's cells 2 and 3 at ff, 1.89 V, hot (blocks/mmd.spice, benches/div.sp)
- Failure: at ff 1.89 V 125 C, with res and cap low, cell 3 lost its state every second period. With the
  modulus held at 8, 9, 10 or 11 (p2 = 0), the divided periods alternated between the right count and
  8 VCO cycles short. Bench div read count_errors 11 at 125 C and 9 at 85 C, with the VCO's drive
  measured at that temperature (signoff sim of bench div at fast, rows div_margin_hot, commit ed8b051). The
  ten-cycle run on the whole IP miscounted alike. No bench had run it: the locked corners put ff at -40 C
  only, and bench div held no modulus for more than one period.
- Cause (scratch runs of div2 and mmd from bench div's source): stage 1 of Q13 pulls x13 down through
  q13 || (mo3 and p2s). At the c3 edge where q13 rises, mo3 falls. Hot, mo3 turns XA3n2 off before x13
  has fallen, so the inner node a3n keeps about 0.9 V. Two edges later q13 falls and mo3 rises while x13
  floats low for the 1.66 ns clock-high phase. a3n's charge and XA3n2's turn-on charge then lift x13 to
  0.62 V, the evaluation nfet drains the precharged y (xa3s.y) to 0.80 V, and q13 climbs back to 1.65 V.
  Cell 2 has the same node: x12 reached 0.61 V and y 1.31 V in its 0.85 ns phase, short of a miscount.
  Cell 1's three-high stack conducts fully whenever x1 is low at an edge, so no inner node of it stays
  charged. At 27 C x13 falls first and a3n follows it to 0 V.
- Fix: minimum nfets hold a3n (gate mo3b) and a2n (gates mo3b and q22b, whose nor is mo2) at vss while
  the cell's mod input is low, so no charge waits there for x. That makes 147 transistors; the first cell
  stays TSPC. Tried and not taken: putting p_s in the branch's middle (mo at the rail end). It also clears
  x (0.02 V) but bootstraps the latched p1s / p2s high level to up to 2.45 V.
- Shown (schematic):
  - x12 and x13 now reach 0.20 to 0.36 V (the turn-on charge of mo's device), and y stays within 20 mV
    of vdd, from ss 1.71 V 125 C to ff 1.89 V 150 C (scratch).
  - Bench div on the mended cells (signoff sim at typical, slow and fast; each also at 85 and 125 C):
    count_errors 0 everywhere, ff 1.89 V 85 and 125 C among them. Delay spread 0.073 / 0.030 / 0.091 ps
    at typical / slow / fast. The div delay is unchanged (367.9 / 498.2 / 285.8 ps), and mmd power rose
    by about 1 uW.
  - The p contract is unchanged: at slow a lead of 0.99 ns counts right and 0.89 ns does not, at typical
    1.03 ns and 0.93 ns, and at ff 125 C 0.95 ns counts right (scratch).
  - VCO-driven scratch runs at band 8 to 12 count right at tt 1.71 V -40 C, ss 1.71 V -40 C and
    125 C, and ff 1.89 V 85 and 125 C.
- Bench div's drive at 1.71 V is the slow corner's (ss, 125 C, 0.199 V peak) at any temperature. At ss
  1.71 V -40 C div2 does not toggle on it, before and after the fix, though a 0.25 V sine toggles it.
  There the VCO gives 0.53 V of swing, and bench bias counts div's edges on the real VCO at that
  crossing (10 in 100 ns).
