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
(layout/), checked by signoff's DRC and LVS and extracted: every bench of the loop's configuration
simulates the extracted PFD and the extracted pump (its parallel fingers merged), and each is also judged
in its own configuration. A MASH-error cancellation DAC (blocks/cdac.spice: 7 row segments of 8 units and
7 column units against a 32-unit mid source, thermometer lines from the logic's flip-flops) sits beside
the pump on its output node and takes the MASH's accumulated error out of each cycle's charge; the model
takes its charge per code from a run of the cell at each corner.

The logic calibrates after reset and after every commit of a frequency word: band search, then the
pump-current trim, then it closes the loop. Band and trim are held from calibration while the loop is
locked; a temperature change after calibration can take the frequency out of the held band's tuning range,
and the loss of lock that follows restarts band search and trim.

```
 ref 100 MHz ──┬─> PFD ──up/dn──> CP ──icp──> LF ──vctl──> VCO ══outp/outn══╦═> BUF ──> clk_out (200 fF)
 (kit inverter)│  tri-state,    replica servo, 3rd-order   LC, 4-bit bank,  ║
               │  reset delay,  offset, trim   passive     pfet varactor    ╚═> DIV2 (TSPC /2) ──┐
               │  rst_n           ^ CDAC: -q x Icp T_ck2/32 a cycle             1.17-1.23 GHz    │
               │     ^            │ (rows r0..6, columns c0..6, pulse from div, ck2)             │
               │     └──────── div (retimed by /2) <── MMD 2/3 x3, modulus 8-15 <────────────────┘
               │                                         ^ p[2:0], q (MASH 1-1, pipelined, dithered)
               └─> logic: registers, sequencer, band search, trim, lock detection, standby/wake
                   BIAS: beta multiplier; pump reference (vdd/6)/R on res_high_po; vctl presets
```

## Results

<!-- results:begin -->
Rows that the clean-clone .ci/run of commit 9300d64 (2026-12-23) measured, as signoff judged them. Rows of figures model.* are the
model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from
sensitivities and device noise), agree.* the settling run's against the model, logic.* the
RTL's in Icarus, flow.* the routed logic's, the others transistor simulations (schematic);
in agree, cp, cycles, loop, model, spur, standby signoff simulated the extracted cp, pfd (its cells.spice), though the Status column says schematic;
docs/datasheet.md has every row, corner and block figure:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output range (transistors): lowest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at most 2.34 | 2.278 | GHz | fast | 2.0663 | 2.278 | met on the schematic |
| output range (transistors): highest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at least 2.46 | 2.5595 | GHz | slow | 2.5595 | 2.7129 | met on the schematic |
| adjacent bands overlap (transistors): the smallest overlap of any two adjacent bands, each tuned over 0.5 to 1.3 V; a gap prints negative | at least 1 | 13.29 | MHz | slow | 13.29 | 23.19 | met on the schematic |
| pump up/down mismatch before trim (transistors): the largest \|Iup - Idn\| over their mean, output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31, in each fixed-seed mismatch sample | at most 2 | 1.0377 | % | fast sample 8 | 0.073986 | 1.0377 | met on the schematic |
| reference spur (transistors): the PFD and pump in lock into the loop filter, the control ripple at 100 MHz taken through the VCO's measured gain; extracted once the PFD and pump are drawn | at most -45 | -73.56 | dBc | slow | -73.56 | -73.56 | met on the schematic |
| worst fractional spur (model): over fractional words spanning moduli 11.7 to 12.3, near-integer words included; the model's pump is the PFD-and-pump charge against phase error from transient runs at the trimmed code, with up/down mismatch set to +2% and to -2%; the cancellation DAC as its cell measures at this corner (charge per code) | at most -40 | -39.081 | dBc | fast | -47.889 | -39.081 | missed on the schematic |
| loop bandwidth, the open-loop unity-gain frequency, after the pump-current trim that the logic computes (model): 500 kHz within 25%, from the local VCO gain at the lock voltage, worst over the words 11.7, 12.0, 12.3 and those that lock farthest from the band's centre | at least 375, at most 625 | 404.01 | kHz | slow | 404.01 | 574.23 | met on the schematic |
| phase margin after the pump-current trim that the logic computes (model), worst over the same words as the bandwidth | at least 50 | 60.152 | deg | slow | 60.152 | 61.197 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model): an estimate from .noise and oscillator sensitivities, not a noise transient, with the MASH's own quantization error carried through the loop and the cancellation DAC as its cell measures (charge per code and device noise) | at most 2 | 1.6364 | ps | typical | 1.6364 | 1.6364 | met on the schematic |
| relock (model): time from wake, after 100 us of standby, until the frequency error of the wake run less that of the same run without standby (same MASH sequence), averaged over 1 us, stays within 1 ppm; droop, VCO restart and the first divided edge come from a transistor wake run at this corner | at most 10 | 8.3 | us | slow | 6.22 | 8.3 | met on the schematic |
| power in operation (transistors): mean supply power of every analog block in the closed-loop transistor run; the logic's power is the row logic_power, and the goal total_power_mw bounds their sum | at most 50 | 14.48 | mW | typical | 14.48 | 14.48 | met on the schematic |
| integrated rms jitter from 10 kHz to 50 MHz (model), stretch | at most 1.5 | 1.6364 | ps | typical | 1.6364 | 1.6364 | missed on the schematic (stretch) |
| standby power (transistors), stretch: pump tri-stated, codes and MASH state held | at most 1 | 2.3365 | mW | fast | 1.3841 | 2.3365 | missed on the schematic (stretch) |
| closed loop, every analog block as transistors and the MASH running at a fractional modulus, started from preset codes and voltages with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 1.1531 | ppm | typical | 1.1531 | 1.1531 | met on the schematic |
| the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner), started with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 3.1644 | ppm | slow | 0.087702 | 3.1644 | met on the schematic |
| divider margin (transistors): divided periods whose VCO-cycle count differs from twice the modulus sent, div2 and mmd driven at 2.4 GHz and at 1.2 times the top band's frequency at this corner, moduli 10 to 14, the input at the VCO's smallest measured swing at this corner through the VCO's output impedance | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock at a fractional word, modulus bits driven through kit cells: divided periods whose VCO cycle count differs from twice the modulus sent | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| ten reference cycles on transistors alone, started in lock with a small phase offset each way: net pump charge over the ten cycles, signed by the measured sign of the VCO's gain so that a correcting charge is positive; the smaller of the lead and the lag case | at least 1 | 121.86 | fC | fast | 121.86 | 336.59 | met on the schematic |
| ten reference cycles on transistors alone with the MASH-error cancellation DAC in the IP, its code from a fixed pattern spanning -24 to +24 driven through kit cells: the correlation over the ten cycles between each cycle's DAC charge into the pump's output and minus the code sent for that cycle (a DAC that acts a cycle late or with the wrong sign reads near 0 or near -1) | at least 0.98 | 0.99868 |  | typical | 0.99868 | 0.99976 | met on the schematic |
| model against the settling run at modulus 12 (transistor PFD, pump, filter and bias; VCO and dividers behavioural, fitted to their benches at this corner): largest difference of the phase-error response after a phase step, as a share of its peak | at most 20 | 2.2212 | % | slow | 1.2375 | 2.2212 | met on the schematic |
| model against the same settling run: largest difference of the control-voltage response after a frequency step, as a share of its total change | at most 20 | 5.0138 | % | slow | 2.7041 | 5.0138 | met on the schematic |
| failed cases of the self-checking logic bench, which closes its loops around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| cases run against the model: cold start to lock at 11.7, 12.0 and 12.3; a band search that cannot converge (target past the top band); a gap between two bands; the trim with Kvco at both ends of its range; standby and wake; loss of lock and recovery; the divided clock stopping mid-search; the reference stopping while locked; a word committed while locked across an integer boundary; a register write during standby | at least 10 | 21 |  | typical | 21 | 21 | met |
| outputs that are unknown (x or z) after reset in Icarus, with the divided clock silent until the divider is released | at most 0 | 0 |  | typical | 0 | 0 | met |
| worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.4009 | ns | typical | 0.4009 | 0.4009 | met |
| worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.0487 | ns | typical | 0.0487 | 0.0487 | met |
| detailed-routing DRC and antenna violations of the routed logic | at most 0 | 0 |  | typical | 0 | 0 | met |
| the divided-clock period that the flow constrains and closes: the top band at the fast corner (at most 2.85 GHz) at modulus 10 | at most 7 | 7 | ns | typical | 7 | 7 | met |
| power of the routed logic at 100 MHz (OpenROAD, the kit's typical Liberty), summed with the row power by the goal total_power_mw | at most 50 | 10.902 | mW | typical | 10.902 | 10.902 | met (stretch) |
| divider margin at ff, 1.89 V, 85 and 125 C (transistors): as div_margin, with every modulus 8 to 15 sent among changing moduli and then three periods in a row each, the input at the VCO's smallest measured swing at that temperature (0.566 / 0.533 V peak) through its output resistance there (159 / 142 Ohm), at 2.4 GHz and at 1.2 times the top band there (3.247 / 3.238 GHz) | at most 0 | 0 |  | fast temp=85 | 0 | 0 | met on the schematic |
| the bias cell's start-up (transistors): the VCO's tail reference ib_vco 7 us after the start, the smallest of three starts: bias_en raised by a kit inverter 1 us after the supply (from the unique DC point with bias_en = 0) and supply ramps of 1 ns and 20 us from 0 V with bias_en following (every node at 0 V at t = 0); the cell as blocks/top.spice instances it with its real loads (the VCO's and the pump's reference diodes, 4 pF on vpre, psel = 01); half the 50 uA nominal | at least 25 | 49.922 | uA | typical | 49.922 | 52.7 | met on the schematic |
| the VCO on this bias cell (transistors): differential peak swing 1.5 us after a 1 ns supply ramp from 0 V (every node at 0 V at t = 0, bias_en following the supply, vco_en 0.3 us after the ramp), band 8, vctl 0.9 V through the filter's output branch, div2, mmd and buf with their loads; at least the smallest swing at which bench div shows the divider counting (vdiff_min_v 0.3976 V at slow) | at least 0.4 | 0.54402 | V | slow | 0.54402 | 1.3891 | met on the schematic |
| the bias cell's start-up as row bias_start, at -40 C and a supply of 1.71, 1.8 and 1.89 V on the typical, slow and fast corners' transistors, resistors and capacitors | at least 25 | 33.842 | uA | slow temp=-40 vdd=1.71 | 33.842 | 50.576 | met on the schematic |
| the VCO's swing on this bias cell as row bias_vco_swing, at -40 C and a supply of 1.71, 1.8 and 1.89 V on the typical, slow and fast corners' transistors, resistors and capacitors | at least 0.4 | 0.53246 | V | slow temp=-40 vdd=1.71 | 0.53246 | 1.3891 | met on the schematic |

The drawn pfd, cp's own run (kutani_pfd, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| reset pulse of the drawn PFD (extracted, loaded by the pump's switch drives): the narrower of up and dn at zero phase error; at least 150 ps so that the pump's switches turn fully on at any phase error (no dead zone), at most 300 ps so that the pulse adds little noise and ripple | at least 150, at most 300 | 264.66 | ps | slow | 194.11 | 264.66 | met |

The drawn cp's own run (kutani_cp, extracted):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pulse-charge mismatch of the drawn pump (extracted), before trim: the charge that a 1 ns up pulse delivers into the output against the charge that a 1 ns down pulse takes from it, each switch pair driven by complementary kit-inverter edges through the PFD's output load, each charge taken against the same window with neither input (so the offset current cancels), output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31: the largest \|Qup - Qdn\| over their mean | at most 2 | 2.4768 | % | typical | 1.96 | 2.4768 | missed |
<!-- results:end -->

That CI run (`.ci/run` on a clone of commit 6fdbc87 with an empty HOME, 8 cores, 18:21 to 19:50) was
green in 88.7 minutes: signoff/kutani.toml SIGNOFF OPEN, 25 of 26 rows met, its open items both on
signoff/pending: frac_spur, unmet at fast after three recorded attempts (-39.11 dBc against -40, model
estimate on the DAC cell's measured table), and the planted fault cp_offset_width, which frac_spur cannot
judge while it fails at fast; the goal total_power_mw 25.38 mW; the other planted faults caught
(cp_replica_length, cdac_rows_cols_swapped, logic_lockdet_acc). signoff/kutani_pfd.toml SIGNOFF PASS;
signoff/kutani_cp.toml OPEN on its one pending row, cp_pulse_match (2.48 % at typical against 2, after
three attempts). The lock comparison passed in each.

Release state (`signoff run --release`, run in the project's folder on this tree's blocks, 22 December):
signoff/kutani_pfd.toml SIGNOFF PASS (18:49 to 18:58); signoff/kutani_cp.toml SIGNOFF FAIL on
cp_pulse_match (2.48 %, 19:11 to 19:15; release allows nothing open); signoff/kutani.toml not run with
--release: its open items (frac_spur at fast, the fault cp_offset_width) fail it there, and a whole run
takes about 90 minutes on 8 cores.

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

**The closed loop** (bench `loop`, benches/loop.sp; the PFD and the pump extracted, the cancellation DAC
and the other blocks schematic, typical corner; the clean-clone .ci/run of commit 9300d64): every analog
cell on transistors, the MASH in Icarus through d_cosim clocked by the transistor divider, its modulus bits
and the DAC's row and column thermometers through kit inverters, the 100 MHz reference through 50 ohm and
a kit inverter. Word 12 + 104858/2^20 (2.420000076 GHz; the MASH's dither has zero mean), band 9 and trim
16 preset; the divider released at 50 ns, the loop closed at 235 ns with the divided edge 0.614 ns early,
a 3.0 us run. Over the last 200 reference cycles: lock_ppm 1.15 against the row's 10; analog power
14.48 mW (limit 50); moduli 11 to 13 with 120 changes; mean lag of the divided edge 1.116 ns. The time
interval error of the VCO's edges over the last microsecond (a line fitted out, noiseless): 0.85 ps rms,
3.19 ps peak to peak with the DAC, against 1.61 ps rms without it (the clean-clone run of bbbc334): the
cancellation works on transistors. The model on the same word, MASH sequence (268 of the record's 276
moduli reproduced) and preset offset from its own lock voltage reads 1.65 ps rms with the DAC off and
0.14 ps with the corner's DAC table, 0.56 ps from a locked start (benches/tie_compare.py on the record of
commit 6fdbc87's CI run, 0.83 ps rms there, model): the transistor loop cancels less than the model's DAC table predicts over this window (not
traced; the deck's coarse steps run its VCO 0.35 % slow and it locks 76 mV above the model). Cost
(DR-14): 203,741 time points, 52.2 minutes of ngspice time, 15.4 ms a point, one core (6.66 ms a point
without the DAC).

**The logic's flow** (bench `flow`, flow/run; the same CI run): routed on sky130hd, setup slack +0.40 ns
at the kit's slow Liberty (1.60 V, 100 C, 5 % derate) and +1.66 ns at fast, hold +0.175 / +0.049 ns, no
routing or antenna violations, the divided clock at 7.0 ns, the DAC's 14 line flip-flops timed to the
cell's 2.45 ns window after div, 10.9 mW at 100 MHz (typical Liberty); the gate-level reset test on the
routed netlist reads no unknown output. The flow's own LVS is not run (it fails as installed). The flow
ran on 4 threads at nice 10.

**The drawn blocks** (signoff/kutani_pfd.toml, signoff/kutani_cp.toml, the same CI run; extracted): the PFD
signs off, judged on its real load, the drawn pump (DRC and LVS of both, 2383.7 um2 and 248.6 fF of wiring,
its four outputs on one edge inside a p-tap ring; reset pulse 229.4 / 264.7 / 194.1 ps at typical / slow /
fast, extracted; SIGNOFF PASS). The pump is drawn as a floor plan
(layout/cp.tcl): each switch pair a mirror-symmetric unit about its core with its two lines on one
shared track (extracted line loads within 0.26 fF: `make pair-loads`), the MIM capacitors over the rows
they decouple, spines for supplies and rails only: 52,582 um2 (86,802 before), DRC and LVS clean. Its
pulse-charge match is 2.48 / 2.02 / 1.96 % at typical / slow / fast (6.19 / 12.01 / 4.90 % on the old
floor plan), still past the row's 2 % after three attempts on this floor plan (signoff/pending). Every
bench of the loop's configuration simulates both drawn blocks.

**Corners and the model** (bench `model`, `agree`, `cycles`, `bias` and `div`, the same run): at typical, slow and fast the model
bench simulates the VCO's table and phase noise (impulse sensitivity from charge kicks and `.noise`), the
pump's charge against phase error at +-2 % mismatch, the filter's elements, device noise and a
transistor wake after 100 us of standby (three simulations side by side), then runs the edge-by-edge
model with the logic's calibration; beside them a run of the cancellation DAC's cell at the calibrated
trim and lock voltage gives the model's DAC its charge for each of the 64 codes (12-period cycles, the
loop's) and the cell's own `.noise` its device noise. The settling run (transistor PFD, pump, filter and bias; an XSPICE
oscillator fitted to the corner's VCO table) agrees with the model within 1.2 to 5.0 % after a 0.5 ns
phase step and a 3 MHz frequency step at every corner (lock 0.09 to 3.16 ppm, started 0.568 to 0.585 ns
off its lag). The ten-cycle deck (every block on transistors, the DAC among them, moduli and the DAC's
lines through kit flip-flops) counts every period right at every corner (and, in one signoff sim run
outside CI, at ff 1.89 V 125 C, with a correcting charge of 402 fC there), and each cycle's DAC charge
follows minus the code sent for it with a correlation of 0.9987 / 0.9998 / 0.9992 at typical / slow /
fast (row cycles_dac). The divider counts every modulus 8 to 15 right at every corner and at ff 1.89 V
85 and 125 C (bench div, row div_margin_hot). The bias cell starts from its enable and from supply ramps
at every corner and at -40 C with 1.71, 1.8 and 1.89 V (bench bias: ib_vco at least 33.8 uA, the VCO's
swing on it at least 0.53 V; rows bias_start_cold and bias_vco_swing_cold). Both benches are schematic. The logic's cocotb bench runs 21 cases around the plant model in Icarus. The model's rows (bench model, model on the corner's block simulations with the PFD and pump
extracted, the DAC the cell's measured table; jitter an estimate from sensitivities and device noise):
frac_spur -42.12 / -47.89 / -39.08 dBc at typical / slow / fast, unmet at fast after three recorded
attempts (the DAC's per-code error there: table INL 0.20 LSB; signoff/pending), bandwidth 462 / 404 /
574 kHz (least over the words), phase margin at least 60.2 deg, relock 7.53 / 8.30 / 6.22 us, jitter
1.64 ps at typical with the cancellation DAC (3.83 ps without; MASH 0.78, VCO 1.11, pump 0.79, DAC
noise 0.43 ps). The pump's memory from cycle to cycle (the PFD and
pump driven by the MASH's own lags, 200 cycles at 12 + 2^-9) lies 0.16 / 0.29 / 0.11 % of Icp x 1 ns rms
off the held table at typical / slow / fast; the model carries a three-cycle term fitted from that run,
which moves frac_spur by at most 1 dB. ref_spur -73.6 dBc at slow (bench spur, the PFD and pump
extracted). The long sweeps (docs/sweeps.md, on commit ae616cb's blocks and the pump's schematic): 637 words at each corner, 200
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
make loop    # the main job: the closed transistor loop at typical (about 52 minutes, one core),
             # then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests (the model's and the
             # logic's synthesis check among them), the Icarus tests of the MASH and of the logic's
             # reset, and `signoff run` on each configuration in signoff/ (every bench, the logic's
             # cocotb bench and the planted faults); prints signoff/pending
             # (92 minutes on 8 cores in the clean-clone run of commit 9300d64: the spec checks
             # take 56, the loop bench 52 of them on one core, with the unit tests and the drawn
             # blocks' runs beside them; the planted faults follow and take 35)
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
