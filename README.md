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
Rows that the signoff run of the clean-clone .ci/run of commit 2cc12a4 (2026-12-21) measured, as signoff judged them. Rows of figures model.* are the
model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from
sensitivities and device noise), agree.* the settling run's against the model, logic.* the
RTL's in Icarus, flow.* the routed logic's, the others transistor simulations (schematic);
in agree, cycles, loop, model, spur, standby signoff simulated the extracted pfd (its cells.spice), though the Status column says schematic;
docs/datasheet.md has every row, corner and block figure:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pump up/down mismatch before trim (transistors): the largest \|Iup - Idn\| over their mean, output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31, in each fixed-seed mismatch sample | at most 2 | 0.99275 | % | fast sample 19 | 0.043487 | 0.99275 | met on the schematic |
| worst fractional spur (model): over fractional words spanning moduli 11.7 to 12.3, near-integer words included; the model's pump is the PFD-and-pump charge against phase error from transient runs at the trimmed code, with up/down mismatch set to +2% and to -2% | at most -40 | -41.826 | dBc | fast | -45.439 | -41.826 | met on the schematic |
| loop bandwidth, the open-loop unity-gain frequency, after the pump-current trim that the logic computes (model): 500 kHz within 25%, from the local VCO gain at the lock voltage, worst over the words 11.7, 12.0, 12.3 and those that lock farthest from the band's centre | at least 375, at most 625 | 400.87 | kHz | slow | 400.87 | 574.03 | met on the schematic |
| phase margin after the pump-current trim that the logic computes (model), worst over the same words as the bandwidth | at least 50 | 60.248 | deg | slow | 60.248 | 61.196 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model): an estimate from .noise and oscillator sensitivities, not a noise transient, with the MASH's own quantization error carried through the loop | at most 2 | 1.5932 | ps | typical | 1.5932 | 1.5932 | met on the schematic |
| relock (model): time from wake, after 100 us of standby, until the frequency error of the wake run less that of the same run without standby (same MASH sequence), averaged over 1 us, stays within 1 ppm; droop, VCO restart and the first divided edge come from a transistor wake run at this corner | at most 10 | 8.28 | us | slow | 6.2 | 8.28 | met on the schematic |
| power in operation (transistors): mean supply power of every analog block in the closed-loop transistor run; the logic's power is the row logic_power, and the goal total_power_mw bounds their sum | at most 50 | 13.864 | mW | typical | 13.864 | 13.864 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model), stretch | at most 1.5 | 1.5932 | ps | typical | 1.5932 | 1.5932 | missed on the schematic (stretch) |
| standby power (transistors), stretch: pump tri-stated, codes and MASH state held | at most 1 | 2.0182 | mW | fast | 1.1972 | 2.0182 | missed on the schematic (stretch) |
| closed loop, every analog block as transistors and the MASH running at a fractional modulus, started from preset codes and voltages with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 0.5633 | ppm | typical | 0.5633 | 0.5633 | met on the schematic |
| the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner), started with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 3.6601 | ppm | slow | 1.1527 | 3.6601 | met on the schematic |
| divider margin (transistors): divided periods whose VCO-cycle count differs from twice the modulus sent, div2 and mmd driven at 2.4 GHz and at 1.2 times the top band's frequency at this corner, moduli 10 to 14, the input at the VCO's smallest measured swing at this corner through the VCO's output impedance | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock at a fractional word, modulus bits driven through kit cells: divided periods whose VCO cycle count differs from twice the modulus sent | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock with a small phase offset each way: net pump charge over the ten cycles, signed by the measured sign of the VCO's gain so that a correcting charge is positive; the smaller of the lead and the lag case | at least 1 | 185.19 | fC | slow | 185.19 | 395.17 | met on the schematic |
| model against the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner): largest difference of the phase-error response after a phase step, as a share of its peak | at most 20 | 0.9413 | % | fast | 0.91788 | 0.9413 | met on the schematic |
| model against the same settling run: largest difference of the control-voltage response after a frequency step, as a share of its total change | at most 20 | 3.3638 | % | fast | 2.5141 | 3.3638 | met on the schematic |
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
| reset pulse of the drawn PFD (extracted, loaded by the pump's switch drives): the narrower of up and dn at zero phase error; at least 150 ps so that the pump's switches turn fully on at any phase error (no dead zone), at most 300 ps so that the pulse adds little noise and ripple | at least 150, at most 300 | 186.12 | ps | fast | 186.12 | 248.46 | met |

The drawn cp's own run (kutani_cp, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse-charge mismatch of the drawn pump (extracted), before trim: the charge that a 1 ns up pulse delivers into the output against the charge that a 1 ns down pulse takes from it, each switch pair driven by complementary kit-inverter edges through the PFD's output load, each charge taken against the same window with neither input (so the offset current cancels), output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31: the largest \|Qup - Qdn\| over their mean | at most 2 | 25.159 | % | slow | 12.306 | 25.159 | missed |
<!-- results:end -->

That CI run did not pass: it took 114 minutes and signoff ended in ERROR, because under the run's load
(17 to 20 on 8 cores for its first hour, with the model's and the settling run's characterisations three
simulations at a time at each corner) the vco bench at typical and slow and the spur bench at slow ran
past their time-outs (45 and 15 minutes), so the rows range_low, range_high, band_overlap and ref_spur
have no figure in the table above. Since then the settling run characterises one simulation at a time,
those benches' time-outs are 90 and 40 minutes, and the flow takes 4 threads. The four rows from
`signoff sim` runs of the same blocks on the tree of commit 5765974, one at a time on a free machine
(schematic; the spur bench with the PFD extracted): range_low 2.1947 / 2.0663 / 2.2780 GHz (limit at most
2.34) and range_high 2.6510 / 2.5595 / 2.7129 GHz (at least 2.46) at typical / slow / fast, band_overlap
22.05 / 13.29 / 23.18 MHz (at least 1), ref_spur -73.18 dBc at slow (limit -45; lag 1.090 ns, Kvco 77.3
MHz/V); every one met.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

**The closed loop** (bench `loop`, benches/loop.sp; schematic with the PFD extracted, typical corner; the
clean-clone .ci/run of commit 2cc12a4): every analog cell on transistors, the MASH in Icarus through
d_cosim clocked by the transistor divider, its modulus bits through kit inverters, the 100 MHz reference
through 50 ohm and a kit inverter. Word 12 + 104858/2^20 (2.420000076 GHz; the MASH's dither has zero
mean), band 9 and trim 16 preset; the divider released at 50 ns, the loop closed at 235 ns with the
divided edge 0.547 ns early, every filter node 18.8 mV above the settled voltage (where the start leaves
the loop's slow mode unexcited), a 3.2 us run. Over the last 200 reference cycles: lock_ppm 0.56 against
the row's 10; analog power 13.9 mW (limit 50); moduli 11 to 13 with 120 changes; mean lag of the divided
edge 1.05 ns. The close follows the linear model: vctl's largest excursion -47.1 mV against the model's
-43.0 mV. Cost (DR-14): 216,874 time points, 79.6 minutes of ngspice time on the loaded machine, 22.0 ms
a point, one core.

**The logic's flow** (bench `flow`, flow/run; the same CI run): routed on sky130hd, setup slack +0.30 ns
at the kit's slow Liberty (1.60 V, 100 C, 5 % derate) and +1.99 ns at fast, hold +0.24 / +0.075 ns, no
routing or antenna violations, the divided clock at 7.0 ns, 11.1 mW at 100 MHz (typical Liberty); the
gate-level reset test on the routed netlist reads no unknown output. The flow's own LVS is not run (it
fails as installed). In that run the flow took 44 minutes on one thread (docs/design-notes.md: the
flow's threads under signoff); it now takes 4.

**The drawn blocks** (signoff/kutani_pfd.toml, signoff/kutani_cp.toml, the same CI run; extracted): the PFD
signs off, judged on its real load, the drawn pump (DRC and LVS of both, 2383.7 um2 and 248.6 fF of wiring,
its four outputs on one edge inside a p-tap ring; reset pulse 217.9 / 248.5 / 186.1 ps at typical / slow /
fast; SIGNOFF PASS); the pump is DRC and LVS clean (80,983 um2, 4.49 pF of wiring) and its schematic meets
the pulse-charge match (1.02 / 1.90 / 0.78 %), but the drawn pump reads 12.3 / 25.2 / 12.3 % against 2 %
after three attempts (signoff/pending), and the loop still simulates its schematic.

**Corners and the model** (bench `model` and `agree`, the same run): at typical, slow and fast the model
bench simulates the VCO's table and phase noise (impulse sensitivity from charge kicks and `.noise`), the
pump's charge against phase error at +-2 % mismatch, the filter's elements, device noise and a
transistor wake after 100 us of standby (three simulations side by side), then runs the edge-by-edge
model with the logic's calibration. The settling run (transistor PFD, pump, filter and bias; an XSPICE
oscillator fitted to the corner's VCO table) agrees with the model within 0.9 to 3.4 % after a 0.5 ns
phase step and a 3 MHz frequency step at every corner (lock 1.2 to 3.7 ppm). The ten-cycle deck (every
block on transistors, moduli through kit flip-flops) counts every period right at every corner. The
logic's cocotb bench runs 20 cases around the plant model in Icarus. The model's rows (bench model, model
on the corner's schematic block simulations; jitter an estimate from sensitivities and device noise):
frac_spur -45.4 / -42.1 / -41.8 dBc, relock 7.47 / 8.28 / 6.20 us at typical / slow / fast, jitter
1.59 ps at typical with the cancellation DAC (3.74 ps with it off). The long sweeps (docs/sweeps.md, on
commit ae616cb's blocks): 637 words at each corner, 200 mismatch samples and 100 standby/wake cycles a
corner, none over a row's limit.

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
make loop    # the main job: the closed transistor loop at typical (about 60 to 80 minutes, one core),
             # then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests (the model's and the
             # logic's synthesis check among them), the Icarus tests of the MASH and of the logic's
             # reset, and `signoff run` on each configuration in signoff/ (every bench, the logic's
             # cocotb bench and the planted faults); prints signoff/pending
             # (about 110 minutes on 8 cores: the loop bench starts about 11 minutes in and takes
             # about 80, the planted faults follow the spec checks and take about 16)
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
