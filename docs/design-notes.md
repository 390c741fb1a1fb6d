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
- **A control vector named `ne`** is ngspice's not-equal operator: the syntax error left the buffer edges
  at 0 without failing the run. Fix: renamed.

## Output buffer (blocks/buf.spice, bench vco)

- **Too slow.** A 3-stage taper gave 86 ps rises at typical; 4 stages gave 60 to 64 ps at slow and 44 %
  duty. Fix: 5 stages, a replica of the input stage with its footer always on (duty holds at every
  corner), and a 2.4:1 third stage.

## MASH (rtl/kutani_mash2.sv, tests/rtl)

- **First form too slow to test.** Unpacked arrays and loops inside `always_comb` ran about 5,000
  cycles a second in Icarus. Fix: packed vectors, one generate block a slice, the bench's checks in plain
  `always` blocks.
- **A cast parsed wrongly.** `S*(k+1)'(...)` parses as S x ((k+1)'(...)), a wrong width, and compiled and
  synthesised without complaint. Fix: a local parameter for the width and the cast `XW'(...)`.
- **Slang warning on slice 0.** Shifting the 2-bit slice-0 register by 2 overflowed the shift count.
  Fix: a concatenation cast to the register's width.

## Closed loop (benches/dev/loop_behav.sp, benches/loop.sp)

- **The behavioural loop settled 0.3 V from its preset.** At 20 ps a step (20 steps a VCO cycle) trap
  integration runs the behavioural quadrature VCO about 0.8 % slow ((w h)^2 / 12), so vctl settled at
  1.195 V instead of 0.9 V and the run spent its time on a frequency step. Fix: 8 ps a step (50 a cycle,
  0.13 %), and vctl presets taken from VCO runs at the loop's own step.
- **The MASH never left reset.** With its reset source low from time zero, no falling edge reached
  d_cosim and every register stayed x, so the divider stopped after one edge and the pump ran vctl to
  the rail. Fix: the bench's reset starts high, falls, and rises again after 1 ns.
