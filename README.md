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
Rows that the clean-clone .ci/run of commit fb343e5 (2026-12-21) measured, as signoff judged them. Rows of figures model.* are the
model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from
sensitivities and device noise), agree.* the settling run's against the model, logic.* the
RTL's in Icarus, flow.* the routed logic's, the others transistor simulations (schematic);
in agree, cycles, loop, model, spur, standby signoff simulated the extracted pfd (its cells.spice), though the Status column says schematic;
docs/datasheet.md has every row, corner and block figure:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output range (transistors): lowest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at most 2.34 | 2.278 | GHz | fast | 2.0663 | 2.278 | met on the schematic |
| output range (transistors): highest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at least 2.46 | 2.5595 | GHz | slow | 2.5595 | 2.7129 | met on the schematic |
| adjacent bands overlap (transistors): the smallest overlap of any two adjacent bands, each tuned over 0.5 to 1.3 V; a gap prints negative | at least 1 | 13.29 | MHz | slow | 13.29 | 23.18 | met on the schematic |
| pump up/down mismatch before trim (transistors): the largest \|Iup - Idn\| over their mean, output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31, in each fixed-seed mismatch sample | at most 2 | 0.93651 | % | fast sample 2 | 0.022178 | 0.93651 | met on the schematic |
| reference spur (transistors): the PFD and pump in lock into the loop filter, the control ripple at 100 MHz taken through the VCO's measured gain; extracted once the PFD and pump are drawn | at most -45 | -73.36 | dBc | slow | -73.36 | -73.36 | met on the schematic |
| worst fractional spur (model): over fractional words spanning moduli 11.7 to 12.3, near-integer words included; the model's pump is the PFD-and-pump charge against phase error from transient runs at the trimmed code, with up/down mismatch set to +2% and to -2% | at most -40 | -47.103 | dBc | fast | -52.237 | -47.103 | met on the schematic |
| loop bandwidth, the open-loop unity-gain frequency, after the pump-current trim that the logic computes (model): 500 kHz within 25%, from the local VCO gain at the lock voltage, worst over the words 11.7, 12.0, 12.3 and those that lock farthest from the band's centre | at least 375, at most 625 | 402.42 | kHz | slow | 402.42 | 574.16 | met on the schematic |
| phase margin after the pump-current trim that the logic computes (model), worst over the same words as the bandwidth | at least 50 | 60.201 | deg | slow | 60.201 | 61.195 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model): an estimate from .noise and oscillator sensitivities, not a noise transient, with the MASH's own quantization error carried through the loop | at most 2 | 1.5908 | ps | typical | 1.5908 | 1.5908 | met on the schematic |
| relock (model): time from wake, after 100 us of standby, until the frequency error of the wake run less that of the same run without standby (same MASH sequence), averaged over 1 us, stays within 1 ppm; droop, VCO restart and the first divided edge come from a transistor wake run at this corner | at most 10 | 8.4 | us | slow | 6.26 | 8.4 | met on the schematic |
| power in operation (transistors): mean supply power of every analog block in the closed-loop transistor run; the logic's power is the row logic_power, and the goal total_power_mw bounds their sum | at most 50 | 13.928 | mW | typical | 13.928 | 13.928 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model), stretch | at most 1.5 | 1.5908 | ps | typical | 1.5908 | 1.5908 | missed on the schematic (stretch) |
| standby power (transistors), stretch: pump tri-stated, codes and MASH state held | at most 1 | 2.0182 | mW | fast | 1.1973 | 2.0182 | missed on the schematic (stretch) |
| closed loop, every analog block as transistors and the MASH running at a fractional modulus, started from preset codes and voltages with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 3.2026 | ppm | typical | 3.2026 | 3.2026 | met on the schematic |
| the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner), started with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 3.3385 | ppm | slow | 0.34548 | 3.3385 | met on the schematic |
| divider margin (transistors): divided periods whose VCO-cycle count differs from twice the modulus sent, div2 and mmd driven at 2.4 GHz and at 1.2 times the top band's frequency at this corner, moduli 10 to 14, the input at the VCO's smallest measured swing at this corner through the VCO's output impedance | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock at a fractional word, modulus bits driven through kit cells: divided periods whose VCO cycle count differs from twice the modulus sent | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock with a small phase offset each way: net pump charge over the ten cycles, signed by the measured sign of the VCO's gain so that a correcting charge is positive; the smaller of the lead and the lag case | at least 1 | 141.05 | fC | fast | 141.05 | 324.07 | met on the schematic |
| model against the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner): largest difference of the phase-error response after a phase step, as a share of its peak | at most 20 | 2.5758 | % | typical | 0.6729 | 2.5758 | met on the schematic |
| model against the same settling run: largest difference of the control-voltage response after a frequency step, as a share of its total change | at most 20 | 3.838 | % | fast | 2.7598 | 3.838 | met on the schematic |
| failed cases of the self-checking logic bench, which closes its loops around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| cases run against the model: cold start to lock at 11.7, 12.0 and 12.3; a band search that cannot converge (target past the top band); a gap between two bands; the trim with Kvco at both ends of its range; standby and wake; loss of lock and recovery; the divided clock stopping mid-search; the reference stopping while locked; a word committed while locked across an integer boundary; a register write during standby | at least 10 | 20 |  | typical | 20 | 20 | met |
| outputs that are unknown (x or z) after reset in Icarus, with the divided clock silent until the divider is released | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.3022 | ns | typical | 0.3022 | 0.3022 | met |
| worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.0752 | ns | typical | 0.0752 | 0.0752 | met |
| detailed-routing DRC and antenna violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| the divided-clock period that the flow constrains and closes: the top band at the fast corner (at most 2.85 GHz) at modulus 10 | at most 7 | 7 | ns | typical | 7 | 7 | met |
| power of the routed logic at 100 MHz (OpenROAD, the kit's typical Liberty), summed with the row power by the goal total_power_mw | at most 50 | 11.134 | mW | typical | 11.134 | 11.134 | met (stretch) |

The drawn pfd, cp's own run (kutani_pfd, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reset pulse of the drawn PFD (extracted, loaded by the pump's switch drives): the narrower of up and dn at zero phase error; at least 150 ps so that the pump's switches turn fully on at any phase error (no dead zone), at most 300 ps so that the pulse adds little noise and ripple | at least 150, at most 300 | 171.04 | ps | fast | 171.04 | 214.91 | met |

The drawn cp's own run (kutani_cp, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse-charge mismatch of the drawn pump (extracted), before trim: the charge that a 1 ns up pulse delivers into the output against the charge that a 1 ns down pulse takes from it, each switch pair driven by complementary kit-inverter edges through the PFD's output load, each charge taken against the same window with neither input (so the offset current cancels), output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31: the largest \|Qup - Qdn\| over their mean | at most 2 | 12.012 | % | slow | 4.8982 | 12.012 | missed |
<!-- results:end -->

That CI run (`.ci/run` on a clone of commit fb343e5 with an empty HOME, 8 cores) was green in 89.4
minutes: signoff/kutani.toml SIGNOFF PASS (25 of 25 rows, the goal total_power_mw 25.06 mW, the three
planted faults caught in 943 s), signoff/kutani_pfd.toml SIGNOFF PASS, signoff/kutani_cp.toml OPEN on
its one pending row. The lock comparison (../shared/lock) was not made in that run: a clone outside the
project's folder has none, and signoff prints N/A for it.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

**The closed loop** (bench `loop`, benches/loop.sp; schematic with the PFD extracted, typical corner; the
clean-clone .ci/run of commit fb343e5): every analog cell on transistors, the MASH in Icarus through
d_cosim clocked by the transistor divider, its modulus bits through kit inverters, the 100 MHz reference
through 50 ohm and a kit inverter. Word 12 + 104858/2^20 (2.420000076 GHz; the MASH's dither has zero
mean), band 9 and trim 16 preset; the divider released at 50 ns, the loop closed at 235 ns with the
divided edge 0.639 ns early, every filter node 18.5 mV above the settled voltage (where the start leaves
the loop's slow mode unexcited), a 3.0 us run. Over the last 200 reference cycles: lock_ppm 3.20 against
the row's 10; analog power 13.9 mW (limit 50); moduli 11 to 13 with 120 changes; mean lag of the divided
edge 1.146 ns. The close follows the linear model: vctl's largest excursion -55.1 mV against the model's
-52.1 mV. Cost (DR-14): 203,354 time points, 55.9 minutes of ngspice time, 16.5 ms a point, one core; it
started 6 minutes into the signoff run and kept its core (the runs beside it at nice 10).

**The logic's flow** (bench `flow`, flow/run; the same CI run): routed on sky130hd, setup slack +0.30 ns
at the kit's slow Liberty (1.60 V, 100 C, 5 % derate) and +1.99 ns at fast, hold +0.24 / +0.075 ns, no
routing or antenna violations, the divided clock at 7.0 ns, 11.1 mW at 100 MHz (typical Liberty); the
gate-level reset test on the routed netlist reads no unknown output. The flow's own LVS is not run (it
fails as installed). The flow ran on 4 threads at nice 10: it started 40 minutes into the signoff run (its
rows come last in the limits) and took 22 minutes.

**The drawn blocks** (signoff/kutani_pfd.toml, signoff/kutani_cp.toml, the same CI run; extracted): the PFD
signs off, judged on its real load, the drawn pump (DRC and LVS of both, 2383.7 um2 and 248.6 fF of wiring,
its four outputs on one edge inside a p-tap ring; reset pulse 195.5 / 214.9 / 171.0 ps at typical / slow /
fast; SIGNOFF PASS, and `signoff run --release` passed on the previous pump drawing). The pump is DRC and
LVS clean (86,802 um2, 4.57 pF of wiring); with an inverter at each input pin and each pair's lines drawn
alike (docs/design-notes.md: the drawn pump's short pulses) its pulse-charge match went from 12.3 / 25.2 /
12.3 % to 6.2 / 12.0 / 4.9 % at typical / slow / fast, still past the row's 2 % after three attempts
(signoff/pending). On a scratch copy of the loop's configuration with the drawn pump the model meets
frac_spur and jitter at typical (-43.5 dBc, 1.63 ps) and misses both at slow (-32.2 dBc, 2.61 ps), where
the PFD's short pulses do not reach the rail at the drawn pins; so the loop still simulates the pump's
schematic (signoff/pending: layout-cp).

**Corners and the model** (bench `model` and `agree`, the same run): at typical, slow and fast the model
bench simulates the VCO's table and phase noise (impulse sensitivity from charge kicks and `.noise`), the
pump's charge against phase error at +-2 % mismatch, the filter's elements, device noise and a
transistor wake after 100 us of standby (three simulations side by side), then runs the edge-by-edge
model with the logic's calibration. The settling run (transistor PFD, pump, filter and bias; an XSPICE
oscillator fitted to the corner's VCO table) agrees with the model within 0.7 to 3.8 % after a 0.5 ns
phase step and a 3 MHz frequency step at every corner (lock 0.35 to 3.34 ppm). The ten-cycle deck (every
block on transistors, moduli through kit flip-flops) counts every period right at every corner
(correcting charge at least 141 fC). The logic's cocotb bench runs 20 cases around the plant model in
Icarus. The model's rows (bench model, model on the corner's schematic block simulations; jitter an
estimate from sensitivities and device noise): frac_spur -51.7 / -52.2 / -47.1 dBc, bandwidth 461 / 402
/ 574 kHz, phase margin at least 60.2 deg, relock 7.61 / 8.40 / 6.26 us at typical / slow / fast, jitter
1.59 ps at typical with the cancellation DAC. ref_spur -73.4 dBc at slow (bench spur, the PFD
extracted). The long sweeps (docs/sweeps.md, on commit ae616cb's blocks): 637 words at each corner, 200
mismatch samples and 100 standby/wake cycles a corner, none over a row's limit.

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
make loop    # the main job: the closed transistor loop at typical (about 55 minutes, one core),
             # then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests (the model's and the
             # logic's synthesis check among them), the Icarus tests of the MASH and of the logic's
             # reset, and `signoff run` on each configuration in signoff/ (every bench, the logic's
             # cocotb bench and the planted faults); prints signoff/pending
             # (89 minutes on 8 cores in the last clean-clone run: the loop bench starts 6 minutes
             # into the signoff run and takes 56; the settling runs end 12 minutes after it; the
             # planted faults follow the spec checks and take 16)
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
