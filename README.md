# Kutani

Kutani is a 2.4 GHz fractional-N clock synthesizer on SKY130 at 1.8 V (plus or minus 5 %, -40 to 125 C),
product IP that supplies the sampling clock of a 10-bit time-interleaved ADC. From a 100 MHz reference it
covers 2.34 to 2.46 GHz: an LC VCO, a TSPC divide-by-2, a three-cell 2/3 multi-modulus divider (8 to 15)
driven by a pipelined second-order MASH, a tri-state PFD, a replica-servoed current-steering charge pump
with an offset current, and a passive third-order filter for a 500 kHz loop. The analog blocks are
hand-written SPICE on the kit's devices; the logic (registers, sequencer, band search, pump-current trim,
lock detection, standby and wake) is SystemVerilog, taken through the kit's stock OpenROAD flow; an
edge-by-edge Python model, fed at each corner by block simulations, judges the loop's spurs, dynamics,
jitter and relock. The PFD and the charge pump are drawn in Magic from the kit's device generators
(layout/), checked by signoff's DRC and LVS and extracted: the loop's configuration simulates the
extracted PFD; the pump's extraction is judged in its own configuration (signoff/pending says why the loop
does not take it yet). A MASH-error cancellation DAC (blocks/cdac.spice) is characterised as a cell and
carried by the model; it is not yet wired into the IP's netlist.

```
 ref 100 MHz ──┬─> PFD ──up/dn──> CP ──icp──> LF ──vctl──> VCO ══outp/outn══╦═> BUF ──> clk_out (200 fF)
 (kit inverter)│  tri-state,    replica servo, 3rd-order   LC, 4-bit bank,  ║
               │  reset delay,  offset, trim   passive     pfet varactor    ╚═> DIV2 (TSPC /2) ──┐
               │  rst_n                                                         1.17-1.23 GHz    │
               │     ^                                                                           │
               │     └──────── div (retimed by /2) <── MMD 2/3 x3, modulus 8-15 <────────────────┘
               │                                         ^ p[2:0] (MASH 1-1, pipelined, dithered)
               └─> logic: registers, sequencer, band search, trim, lock detection, standby/wake
                   BIAS: beta multiplier; pump reference (vdd/6)/R on res_high_po; vctl presets
```

## Results

<!-- results:begin -->
Rows that the signoff run of the clean-clone .ci/run of commit 54dbeab (2026-12-21; its spec checks took 76 minutes on 8 cores) measured, as signoff judged them. Rows of figures model.* are the
model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from
sensitivities and device noise), agree.* the settling run's against the model, logic.* the
RTL's in Icarus, the others schematic simulations; docs/datasheet.md has every row, corner
and block figure:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output range (transistors): lowest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at most 2.34 | 2.2791 | GHz | fast | 2.0651 | 2.2791 | met on the schematic |
| output range (transistors): highest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at least 2.46 | 2.5568 | GHz | slow | 2.5568 | 2.7143 | met on the schematic |
| adjacent bands overlap (transistors): the smallest overlap of any two adjacent bands, each tuned over 0.5 to 1.3 V; a gap prints negative | at least 1 | 12.61 | MHz | slow | 12.61 | 21.89 | met on the schematic |
| pump up/down mismatch before trim (transistors): the largest \|Iup - Idn\| over their mean, output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31, in each fixed-seed mismatch sample | at most 2 | 1.1288 | % | fast sample 16 | 0.048347 | 1.1288 | met on the schematic |
| reference spur (transistors): the PFD and pump in lock into the loop filter, the control ripple at 100 MHz taken through the VCO's measured gain; extracted once the PFD and pump are drawn | at most -45 | -74.02 | dBc | slow | -74.02 | -74.02 | met on the schematic |
| worst fractional spur (model): over fractional words spanning moduli 11.7 to 12.3, near-integer words included; the model's pump is the PFD-and-pump charge against phase error from transient runs at the trimmed code, with up/down mismatch set to +2% and to -2% | at most -40 | -29.939 | dBc | slow | -42.42 | -29.939 | missed on the schematic |
| loop bandwidth, the open-loop unity-gain frequency, after the pump-current trim that the logic computes (model): 500 kHz within 25%, from the local VCO gain at the lock voltage, worst over the words 11.7, 12.0, 12.3 and those that lock farthest from the band's centre | at least 375, at most 625 | 431.27 | kHz | slow | 431.27 | 549.09 | met on the schematic |
| phase margin after the pump-current trim that the logic computes (model), worst over the same words as the bandwidth | at least 50 | 59.919 | deg | slow | 59.919 | 61.242 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model): an estimate from .noise and oscillator sensitivities, not a noise transient, with the MASH's own quantization error carried through the loop | at most 2 | 7.0625 | ps | typical | 7.0625 | 7.0625 | missed on the schematic |
| relock (model): time from wake, after 100 us of standby, until the frequency error of the wake run less that of the same run without standby (same MASH sequence), averaged over 1 us, stays within 1 ppm; droop, VCO restart and the first divided edge come from a transistor wake run at this corner | at most 10 | 10.09 | us | slow | 7.3 | 10.09 | missed on the schematic |
| power in operation (transistors): mean supply power of every analog block in the closed-loop transistor run; the logic's power is the row logic_power, and the goal total_power_mw bounds their sum | at most 50 | 13.603 | mW | typical | 13.603 | 13.603 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model), stretch | at most 1.5 | 7.0625 | ps | typical | 7.0625 | 7.0625 | missed on the schematic (stretch) |
| standby power (transistors), stretch: pump tri-stated, codes and MASH state held | at most 1 | 2.018 | mW | fast | 1.197 | 2.018 | missed on the schematic (stretch) |
| closed loop, every analog block as transistors and the MASH running at a fractional modulus, started from preset codes and voltages with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 1.2615 | ppm | typical | 1.2615 | 1.2615 | met on the schematic |
| the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner), started with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 5.1172 | ppm | slow | 0.080189 | 5.1172 | met on the schematic |
| divider margin (transistors): divided periods whose VCO-cycle count differs from twice the modulus sent, div2 and mmd driven at 2.4 GHz and at 1.2 times the top band's frequency at this corner, moduli 10 to 14, the input at the VCO's smallest measured swing at this corner through the VCO's output impedance | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock at a fractional word, modulus bits driven through kit cells: divided periods whose VCO cycle count differs from twice the modulus sent | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock with a small phase offset each way: net pump charge over the ten cycles, signed by the measured sign of the VCO's gain so that a correcting charge is positive; the smaller of the lead and the lag case | at least 1 | 282.06 | fC | slow | 282.06 | 536.28 | met on the schematic |
| model against the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner): largest difference of the phase-error response after a phase step, as a share of its peak | at most 20 | 2.0434 | % | slow | 0.56065 | 2.0434 | met on the schematic |
| model against the same settling run: largest difference of the control-voltage response after a frequency step, as a share of its total change | at most 20 | 3.8681 | % | fast | 2.4626 | 3.8681 | met on the schematic |
| failed cases of the self-checking logic bench, which closes its loops around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| cases run against the model: cold start to lock at 11.7, 12.0 and 12.3; a band search that cannot converge (target past the top band); a gap between two bands; the trim with Kvco at both ends of its range; standby and wake; loss of lock and recovery; the divided clock stopping mid-search; the reference stopping while locked; a word committed while locked across an integer boundary; a register write during standby | at least 10 | 19 |  | typical | 19 | 19 | met |
| outputs that are unknown (x or z) after reset in Icarus, with the divided clock silent until the divider is released | at most 0 | 0 |  | typical | 0 | 0 | met |
<!-- results:end -->

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

**The closed loop** (bench `loop`, benches/loop.sp; schematic with the PFD extracted, typical corner; the
clean-clone .ci/run of commit d3c7ef1): every analog cell on transistors, the MASH in Icarus through
d_cosim clocked by the transistor divider, its modulus bits through kit inverters, the 100 MHz reference
through 50 ohm and a kit inverter. Word 12 + 104858/2^20 (2.420000076 GHz; the MASH's dither has zero
mean), band 9 and trim 16 preset. Over the last 200 reference cycles: lock_ppm 12.97 against the row's 10,
missed (signoff/pending: the bench's presets predate this step's VCO, mmd and PFD changes, so the filter's
preset sat 3.9 mV above the settled voltage, where 17 to 18 mV leaves the loop's slow mode unexcited, and
the start error was -0.43 ns); analog power 13.8 mW (limit 50); moduli 11 to 13 with 118 changes; mean lag
of the divided edge 1.11 ns. The close follows the linear model: vctl's largest excursion -37.7 mV against
the model's -39.8 mV, the lag's overshoot 44.6 ps against 43.5 ps. Cost (DR-14): 271,091 time points,
85.5 minutes of ngspice time on the loaded machine, 18.9 ms a point, one core; that CI run's spec checks
took 92.5 minutes on 8 cores.

**The logic's flow** (bench `flow`, flow/run; a run on a clone of commit 34b262c, since the clean-clone CI
run of d3c7ef1 failed in the flow's make, fixed in 34b262c): routed on sky130hd, setup slack +0.30 ns at
the kit's slow Liberty (1.60 V, 100 C, 5 % derate) and +1.99 ns at fast, hold +0.24 / +0.075 ns, no routing
or antenna violations, the divided clock at 7.0 ns, 11.1 mW at 100 MHz (typical Liberty); the gate-level
reset test on the routed netlist reads no unknown output; 17 minutes with 4 threads. The flow's own LVS
is not run (it fails as installed).

**The drawn blocks** (signoff/kutani_pfd.toml, signoff/kutani_cp.toml, the same CI run; extracted): the PFD
signs off alone (DRC, LVS, 1855 um2, 216 fF of wiring, reset pulse 230 / 269 / 193 ps at typical / slow
/ fast; SIGNOFF PASS, also with `--release`); the pump is DRC and LVS clean (64,450 um2, 3.8 pF of wiring)
but its pulse-charge match reads 10.6 / 9.0 / 14.7 % against 2 % (signoff/pending), and the loop still
simulates its schematic.

**Corners and the model** (bench `model` and `agree`, the same run): at typical, slow and fast the model
bench simulates the VCO's table and phase noise (impulse sensitivity from charge kicks and `.noise`), the
pump's charge against phase error at +-2 % mismatch, the filter's elements, device noise and a
transistor wake after 100 us of standby, then runs the edge-by-edge model with the logic's calibration.
The settling run (transistor PFD, pump, filter and bias; an XSPICE oscillator fitted to the corner's VCO
table) agrees with the model within 0.6 to 4.6 % after a 0.5 ns phase step and a 3 MHz frequency step at
every corner (lock 3.7 to 4.1 ppm). The ten-cycle deck (every block on transistors, moduli through kit
flip-flops) counts every period right at every corner. The logic's cocotb bench runs 20 cases around the
plant model in Icarus. The model's rows (bench model, model on the corner's schematic block simulations;
jitter an estimate from sensitivities and device noise): frac_spur -53.5 / -42.0 / -45.5 dBc, relock
7.53 / 8.36 / 6.20 us at typical / slow / fast, jitter 1.58 ps at typical with the cancellation DAC (3.87
ps with it off).

![lock transient](docs/plots/lock_transient.png) ![VCO tuning](docs/plots/vco_tuning.png)
![phase noise by source](docs/plots/phase_noise.png) ![settling run against the model, slow](docs/plots/agree_slow.png)

## Set-up and use

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`), ngspice 45
with Icarus Verilog for d_cosim, Icarus Verilog, Yosys (with read_slang), Magic, netgen and KLayout's
Python module (layouts), OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (the logic's flow), the
sky130A kit under `$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, numba, cocotb and matplotlib
(installed by both commands below). On a fresh machine two commands do all
the set-up:

```
make loop    # the main job: the closed transistor loop at typical (about 75 minutes, one core),
             # then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests (the model's and the
             # logic's synthesis check among them), the Icarus tests of the MASH and of the logic's
             # reset, and `signoff run` on each configuration in signoff/ (every bench, the logic's
             # cocotb bench and the planted faults); prints signoff/pending
             # (about 100 minutes on 8 cores: the spec checks took 76, the loop bench their long
             # pole; the planted faults follow them)
```

`make test` alone runs the tests on a machine already set up; `make logic` runs the logic's cocotb bench
and reset test alone; `make layout` builds the drawn PFD and pump (build/layout); `make flow` runs the
logic through the OpenROAD flow and its gate-level reset test; `make sweeps` runs the long model sweeps
(every word of the range, 200 mismatch samples, 100 standby/wake cycles; docs/sweeps.md records what was
run). `make vco-plot` remakes the tuning curves;
`make datasheet` rewrites docs/datasheet.md and the table above from the last `signoff run`.

## Layout of the repository

| folder | holds |
|---|---|
| blocks/ | the eight cells of the IP and the cancellation DAC (cdac), one subcircuit a file, and top.spice (the IP) |
| layout/ | Magic scripts of the drawn PFD and pump (the kit's device generators, explicit wiring), the layout plotter |
| flow/ | the logic's constraints, the stock OpenROAD flow's configuration, the flow script and its report readers |
| rtl/ | the logic: kutani_logic.sv (top) and its modules, kutani_mash2.sv |
| tb/ | the logic's cocotb bench (Icarus) and the plant model it closes its loops around (tb/plant.py) |
| benches/ | ngspice decks for signoff, their post scripts (measurements), the command benches (model, agree, spur, logic) and their characterisation, benches/dev (development decks) |
| model/ | the edge-by-edge loop model (loop, cal, rows, step, spectrum, transfer), its parameter record (params.py), the MASH's equations (mash.py), the second review's checks and the linear model of the loop's start (loop_linear.py) |
| signoff/ | kutani.toml (the IP), kutani_pfd.toml and kutani_cp.toml (the drawn blocks), the locked limits, pending |
| tests/ | unit tests of every measurement and of the model, the logic's synthesis check, the Icarus tests (tests/rtl), test inputs (tests/cases), planted faults (tests/faults) |
| docs/ | datasheet, review table, design notes, architecture and rules, plots |

References, cited by title and section, not copied: "A 27-mW CMOS Fractional-N Synthesizer Using Digital
Compensation for 2.5-Mb/s GFSK Modulation" (Section IV-B2, the charge pump; Section IV-C, the pipelined
MASH); "A Lower ISM-Band Frequency Synthesizer and GMSK Data Modulator".
