# Kutani review table

Each fault found in the plan (DR-1 to DR-15), the part that carries its fix, the test or run that shows
the fix, and its state here. "Shown" means the named run was made and its figure is in the table of
results; "built, not yet shown" means the fix is in a circuit or in logic but the run that judges it is
not built; "not yet built" means the part itself is still to come (each such part stands in
signoff/pending with its reason).

| DR | fault (short) | fix carried by | shown by | state |
|---|---|---|---|---|
| DR-1 | PFD never reset on wake; first pair one cycle apart | `pfd` rst_n clears both flip-flops; kutani_refside releases the divider on a rising reference edge and the PFD half a cycle later | transistor wake run in the model command; cocotb wake case | built; cocotb case standby_wake passes (bench `logic`); the transistor wake run (benches/char_wake.py, bench `model` at each corner) releases the divider through the logic's flip-flop path and mmd's falling-ck2 flip-flop: the first pair lands -0.51 to +0.32 ns from the locked lag at slow, -0.71 to +0.12 at typical, -0.84 to -0.01 at fast; row relock met at every corner (README) |
| DR-2 | band search and trim leave the loop where they never measured | `kutani_bandcal`, `kutani_trim` (model/cal.py mirrors them), model's worst-word rows | cocotb gap and past-top-band cases; rows bandwidth, phase_margin | built; cocotb cases band_gap and band_past_top pass (cal_fail); rows bandwidth and phase_margin from bench `model` (state: README, signoff/pending) |
| DR-3 | fractional-spur row judged on an ideal pump | model pump from PFD+pump transients (benches/char_pump.py), mismatch +2% and -2% | row frac_spur at both signs; a pump fault that moves it | built; row frac_spur from bench `model`; the fault cp_offset_width (the offset sink's width slip) moves it from -42.4 to -11.9 dBc at typical. With the offset current, +-2 % mismatch alone barely moves the spur, so the pump fault is an offset slip |
| DR-4 | register bus on the divided clock; torn words; no recalibration | `kutani_regs` on clk_ref, shadow registers, commit reruns calibration | cocotb cases: write in standby, commit across an integer boundary, 12.0 to 11.7 | built; cocotb cases standby_write, commit_across_integer and cold_start_11p7, _12p0, _12p3 (and 12.0 on the slow and fast tables) pass (bench `logic`) |
| DR-5 | power row counted logic that drew nothing | row power = analog blocks on transistors; logic_power from the flow; goal total_power_mw | rows power, logic_power, goal | power shown by the `loop` bench (vdda feeds the IP alone); logic_power from bench `flow` (11.1 mW, routed, typical Liberty); goal total_power_mw their sum |
| DR-6 | divided-clock logic starts its own clock | ref-side owns reset, enables, divider release; watchdogs | Icarus reset test; cocotb clock-stop cases | built; the Icarus reset test (tests/rtl/run_logic_reset.sh, clk_div silent until div_rst_n rises) reads no unknown output; cocotb cases div_stops_mid_search, div_stops_for_good and ref_stops_locked pass |
| DR-7 | calibration that can't hold is never flagged | bounded retries (3), cal_fail | cocotb non-converging search | built; cocotb cases band_past_top, band_gap and trim_kvco_half (code pinned at 31) end in cal_fail |
| DR-8 | wake: window spans standby; frozen MASH, restart phase, unmatched release | window restart and blanking; MASH freeze at the first sample within half a step (kutani_mash2's `ok`); release through a flip-flop on ck2 in `mmd`; the first period after wake one step short | cocotb wake case; wake run; row relock | built; cocotb standby_wake: no false loss of lock, lock cleared through standby and back after the first window; the model replays the measured span of the first pair; row relock met at every corner (README) |
| DR-9 | fc moves with the resistor corner and bias; pinned trim not flagged | `bias`: ib_cp = k vdd / R on res_high_po of R1's width; W_T = 16384; pinned flag | row bandwidth at every corner; cocotb trim case | built; cocotb trim cases trim_kvco_low and trim_kvco_high at 44 and 110 MHz/V (codes 28 and 1) and 30 MHz/V (pinned, cal_fail); row bandwidth from bench `model` |
| DR-10 | lock over 50 cycles sees MASH wander | lock figures are means over the last 200 reference cycles | rows lock_typical, lock_settling | lock_typical (benches/loop_post.py) and lock_settling (benches/settle.py) over 200 cycles |
| DR-11 | 2% mismatch gives -38 dBc fractional spurs | offset (bleed) current 0.12 Icp sinking in `cp`, released with the PFD's first up pulse | rows frac_spur, ref_spur with the offset in the circuit | built; ref_spur from bench `spur` at slow (extracted PFD, schematic pump), frac_spur from bench `model` met at every corner (README); the 200-sample mismatch sweep (commit ae616cb's characterisation) reads -51.73 dBc at worst, none over -40 dBc (docs/sweeps.md) |
| DR-12 | MASH quantization near the jitter limit, left out of the noise list | cancellation DAC (its own cell); model carries the MASH error | row jitter with noise by source, DAC on and off | model built: kutani_mash2's q[5:0] (noise-shaped) and the model's DAC; bench `model` prints jitter by source with the DAC on and off (README); the cell blocks/cdac.spice is built and characterised (bench cdac) redrawn to the model's thermometer units and sign, but is not yet in top.spice and its row- and column-driven units differ (signoff/pending: cell-cp-cancel-dac, cdac-drive-paths) |
| DR-13 | relock at slow too long; 1 ppm unreadable through wander | wake error budget; relock judged on wake run minus no-standby run, 1 us mean; zero at fc/5 | row relock | built (model/rows.py); row relock from bench `model`, met at every corner (README) |
| DR-14 | whole-transistor loop too slow for CI; no time budget | loop at typical only; settling and ten-cycle runs stand in at every corner; cost of a step recorded | the loop bench's recorded run time; CI's wall time | shown (schematic with the PFD extracted, the `loop` bench): the 4.0 us run of the clean-clone `.ci/run` of commit d3c7ef1 took 271,091 time points and 85.5 minutes of ngspice time (18.9 ms a point) and CI 120 minutes; the deck now closes the loop at 235 ns and runs 3.2 us (216,894 points, 0.80 times; 79.7 minutes on a machine loaded at 11 to 24), the model bench's characterisation runs three simulations side by side; CI's wall time of this state is in the README |
| DR-15 | MASH-to-divider timing only through ideal bridges; correction sign tied to names | ten-cycle deck with modulus bits through kit cells; sign from measured Kvco; flow times p | rows cycles_count, cycles_sign; flow_setup | ten-cycle deck built (benches/cycles.sp: moduli through kit flip-flops clocked by div, sign from the Kvco measured in the deck); flow built: p[2:0] timed 2.0 ns before div's next rising edge in flow/kutani_logic.sdc, setup met at slow and fast (bench flow) |

## Second review of the plan

Six cases found by reading the plan and the specification. Each was first checked by the shortest run that
shows it, before the parts it concerns were built: the runs were on the MASH's equations
(`python3 model/review2_cases.py`, model/mash.py, which tests/test_mash_model.py holds equal to the RTL's
reference MASH) or on the loop bench's figures. Every case held for the plan; the rule that fixes each is
in the description of its part (docs/architecture.md); cases 2, 3, 5 and 6 are now built into the logic
and shown by the cocotb cases named below (bench `logic`); cases 1 and 4 are built in the logic and the
model, and the DAC cell's place in the IP stands in signoff/pending.

| case | what was run | result | fix, carried by | state |
|---|---|---|---|---|
| 1. plain 6-bit truncation of the cancellation code | review2_cases.py, word 12 + 2^-14, 2^17 cycles | -24.1 dBc line at 197 kHz, inside the loop; a 5-bit truncated acc2 residue sent as its first difference gives -62 dBc on the same sequence | noise-shaped DAC code (kutani_mash2 q) | built: q is the first difference of acc2's top five bits; model/review2_cases.py on the built q: -82.6 dBc below 1 MHz at 12 + 2^-14, \|E - q/32\| under 1/32 step; tests/rtl/run_mash2.sh checks q against the reference |
| 2. standby waits for an error under a quarter step | review2_cases.py, word 12.0, e1 preset 0.5 | first cycle with the error at most 1/4 step after 524,271 cycles (5.2 ms); at most 1/2 step at once | freeze at the first cycle within half a step (kutani_seq) | built: kutani_mash2's `ok` flags a sample within half a step and kutani_seq freezes there; cocotb case standby_half_step (e1 preset to 1/2) freezes 69.5 ns after the request |
| 3. a committed word keeps the old band and trim | arithmetic on the VCO bench's gain (36 MHz at 60 to 70 MHz/V is 0.5 to 0.6 V of vctl) | vctl leaves the pump's 0.5 to 1.3 V range | every commit of a changed word drops lock and recalibrates (kutani_regs, _seq, _lockdet) | built: a commit drops lock and reruns band search and trim (kutani_regs, _seq, _lockdet); cocotb case commit_across_integer (11.91 to 12.09, 36 MHz) relocks in 500 us with vctl 1.045 V; a word written in standby takes effect on wake (standby_write) |
| 4. the DAC pulse follows the modulus | review2_cases.py, word 12.2996 | correction 0.41 step rms, modulus 0.70 rms, width-borne error 0.029 step (24 ps) rms before the loop's filtering | pulse of a fixed number of ck2 cycles beside the mmd; model with the DAC's charge against code and modulus | built in the model (4 ck2 periods, no modulus term: a one-period pulse would leave 24.4 ps rms) and in the cell blocks/cdac.spice (a Johnson counter of kit flip-flops on ck2); the cell is not yet in top.spice (signoff/pending: cell-cp-cancel-dac) |
| 5. lock reported 830 ppm off | review2_cases.py, W = 1024, divided clock 830 ppm slow | every window counts 1023 or 1024 (within +-1); the accumulated count error reaches -54 after 64 windows | loss of lock on the accumulated edge difference (kutani_lockdet) | built: kutani_lockdet accumulates divided minus reference edges after lock and trips past 2; cocotb case div_slow_830ppm reads loss of lock after 28.7 us; the planted fault logic_lockdet_acc (the sum cleared every window) makes that case miss |
| 6. wake alignment omits the locked lag | loop bench, pfd_lag_ns (the divided edge's mean lag in lock) | 1.209 ns mean lag of the divided edge in lock (schematic, `loop` bench in the `.ci/run` of commit 9c33ad3), at typical (word 12.1, trim 16, offset 0.12 Icp); the release must put the first divided edge there, not at zero | release timed to the locked lag; relock at the worst VCO phase (kutani_refside, model) | logic built: the first period after the release is one modulus step short and the PFD is released half a reference cycle after the divider (cocotb standby_wake: wake error 0.27 ns on the plant); the transistor wake run measures the first edge over one ck2 period and the model's relock replays that span (row relock; signoff/pending) |

## Review of the first loop (R-1 to R-5)

Five faults found in the first whole loop (the shared design review's second part). Each was fixed at its
cause; the run named shows it (schematic). Figures: docs/datasheet.md and the README, from the runs named.

| R | fault (short) | fix, carried by | shown by | state |
|---|---|---|---|---|
| R-1 | the offset current flowed about 70 ns after cp_en, the up path 400 to 600 ns after: 168 mV step of vctl at every close, wake and preset release | `cp`: a latch releases the bleed with the PFD's first up pulse after en = 1 and pre = 0 | bench `cpen` at typical, slow, fast (largest out - n1 excursion in the 1 us after the release); the loop bench's close against model/loop_linear.py | shown by bench cpen: 10.6 / 5.9 / 14.6 mV at the enable, 9.1 / 6.5 / 13.2 mV at a preset release (168 mV before); the loop's close: README's loop paragraph |
| R-2 | the pump ready over 1 us after cp_en | `cp`: en tri-states only the output switches; the pump stays biased while the bias cell runs (its standby power counted: 0.65 to 1.13 mW) | bench `cpen`: time from cp_en until Iup and Idn are within 2 % | shown: 1.05 / 1.95 / 1.02 ns at typical / slow / fast; the model bench measures it again at each corner for the relock replay |
| R-3 | the VCO's gain at the lock voltage left the trim's reach at slow and fast (29 MHz/V at slow) | `vco`: four varactor sections a side, AC-coupled, each biased from its own ladder tap | rows bandwidth and phase_margin at the three corners; cocotb trim cases at both ends | shown by the vco bench: 48.6 to 73.8 MHz/V at the lock voltages of 11.7, 12.0, 12.3 over the corners (x0.81 to x1.23 of 60); rows bandwidth and phase_margin from bench `model` (signoff/pending holds what is not met) |
| R-4 | the divider bench drove 0.5 V peak where the VCO gives 0.31 V at slow | `div.sp` drives the VCO's smallest swing at the corner through its output impedance, at 2.4 GHz and 1.2 times the corner's top band | row div_margin at every corner | shown: count_errors 0 at typical, slow and fast |
| R-5 | the loop bench started behind the pump's 60 sample runs | the loop bench first in signoff/kutani.toml | CI's recorded wall time | shown: README (CI wall time of the clean-clone run) |

## Third review: the model, the logic and the corner runs (before the layout)

Five faults found by reading the model, the logic and the corner runs against their own equations and the
transistors (commit 526578e), each with the case that shows it. Figures are model unless said.

| # | fault (short) | failing case | fix, carried by | shown by | state |
|---|---|---|---|---|---|
| 1 | the wake's pump wait T_CP = 100 cycles rested on a ready time measured with up or dn held on while cp_en = 0, a state the chip never enters (706 / 855 / 586 ns) | bench cpen reads 1.05 ns; replaying relock with T_CP = 15 gave 9.24 us at slow against 10.09 | benches/char_pump.py pump_ready wakes the pump in the chip's order (PFD held clear, cp_en, the PFD released half a cycle later); T_CP = 10 in kutani_refside, kutani_logic, model/rows.py; cp_en rises with vco_en | bench model at slow (working tree): ready 19.7 ns (the second pair), relock 8.42 us | fixed; figures at every corner: README (clean-clone CI run) |
| 2 | frac_spur's words skipped 12 - 2^-9, where fast read -39.80 dBc against the row's -40.07 (met) | model on the CI run's fast parameters at 12 - 2^-9 | the row's words take every power 2^-6 to 2^-10 on both sides of 12 (model/rows.py SPUR_WORDS); the sweep `make sweep-words` runs the range in 2^-10 steps (docs/sweeps.md) | bench model at every corner; docs/sweeps.md | built; figures: README, signoff/pending |
| 3 | lock stayed high through standby and through the relock | cocotb standby_wake: lock 1 with vco_en = 0 | kutani_seq: lock cleared at the standby request, set again after the first full window after the wake (kutani_lockdet held_ev) | cocotb standby_wake: lock 0 50.4 ns after the pin, back 10.72 us after the wake, no loss counted | fixed |
| 4 | lock cleared the calibration's retries, so a loop that keeps locking and losing lock never raised cal_fail | a residual of 0.5 edge a window (490 ppm), worked by hand | kutani_seq: retries clear after 16 windows of lock in a row; kutani_regs: STATUS bit 7 lock_lost, LOSSES (0xB) | cocotb lock_flapping (490 ppm): 4 losses, cal_fail after 1726.6 us, LOSSES 4 | fixed |
| 5 | the bias cell's and the pump reference's noise, common to the up source and the offset current, was summed in power over the PFD's states, though it cancels over a locked cycle | .ac transfer from ib and tref to out: -2.92 / -3.46 in up, +0.42 / +0.50 in neither (ratio 6.98 = 74.0 / 10.58 uA) | benches/char_pump.py cycle_noise: the common devices (bias cell, the reference chain to tref) in amplitude with each state's duty and sign, the rest in power | bench model's jitter by source (bias 0.95 -> 0.05 ps at typical, recomputed on a working-tree run's records; the clean-clone CI run's figure in README) | fixed |

## Fourth review: the drawn blocks, their extraction, the loop on them and the open rows

Five faults found by reading the layouts, the extracted netlists of the last signoff runs, the benches
that judge the drawn blocks, the loop bench and signoff/pending against the specification, each with the
scratch run that shows it (extracted netlists of the clean-clone run of commit d3c7ef1, one ngspice
thread; not read: model/loop_linear.py's preset, settle.py, char_pump.py, the cancellation DAC's files).

| # | fault (short) | failing case | fix, carried by | shown by | state |
|---|---|---|---|---|---|
| 1 | the drawn pump's up/upb lines carry 67/71 fF against dn/dnb 18/11 fF, coupled into its analog nets (spines in alphabetical order): the untraced cause of cp_pulse_match | out 1.3 V, code 0, typical: 12.98 % as extracted, 0.33 % with the 92 capacitors on the four lines removed, 6.05 % with only their couplings to other nets grounded | layout/cp.tcl: the bleed latch's and the upb dummy's gates beside the drivers (up/upb 22/47 fF); the schematic's own errors fixed first (matched driver stacks, vpl and x decoupling: 1.02 / 1.90 / 0.78 %) | bench cp of kutani_cp.toml | open: extracted 12.33 / 25.16 / 12.31 %, the drawn down pulse 6 to 11 fC short (signoff/pending: cp_pulse_match, layout-cp) |
| 2 | the drawn PFD passed pfd_reset only on a copied, unwired load (the pump's drivers at w 4, no wires); top.spice pointed to PFD-to-pump wires that pfd.spice no longer carried | the kutani_pfd decks with the drawn pump's drivers and lines: 0 / 0 / 50 ps, up peaking at 0.85 V at zero phase error | benches/pfd_drawn.sp loads the PFD with the drawn pump (cp a second drawn cell of kutani_pfd.toml); cw_up/upb/dn/dnb in top.spice, the pump's characterisation decks and the spur bench | `signoff run signoff/kutani_pfd.toml` on the pump with its lines redrawn | shown: pfd_reset met on the drawn pump (README); open: the up switch hardly turns on at zero phase error (signoff/pending: pfd-up-dead-zone) |
| 3 | the loop's last run started 0.427 ns from lock, under the row's 0.5 ns, and nothing refused it | loop/typical/post.log of the d3c7ef1 run: phase_err_start_ns = -0.4270 | benches/loop_post.py check_start exits non-zero under 0.5 ns (tests in both signs); the deck's presets retimed: start -0.586 ns | bench loop at typical | shown: lock_ppm 2.99 at -0.586 ns (working-tree run); CI's run is in the README |
| 4 | ref_spur judged on the schematic pump, and labelled as on the drawn blocks | the CI's pump_0/pump_1 decks at slow with the extracted pump swapped in: -73.16 dBc, balanced lag 1.012 ns (1.132 ns on the schematic) | labels corrected (README, datasheet, spur bench); the extracted pump enters the loop's configuration with its floor plan | scratch run at slow | open (signoff/pending: layout-cp); the row holds with the drawn pump in the scratch run |
| 5 | the PFD's outputs left on opposite edges 99 um apart, so the routes to the pump could not be equal; no guard ring between its output drivers and the pump | layout/pfd.tcl EDGE: up/upb/ref at x = -1.6 um, dn/dnb/div at 97.6 um | layout/pfd.tcl: the four outputs at the middle of one edge, mirrored, a vss shield between up and upb (3.36 to 0.33 fF), a p-tap ring to vss | `signoff run signoff/kutani_pfd.toml` | shown: DRC clean, LVS match, 2383.7 um2 |

## Drawn blocks and the logic's flow

| part | what was run | result | state |
|---|---|---|---|
| PFD drawn (layout/pfd.tcl) | `signoff run signoff/kutani_pfd.toml` (working tree of this state; the PFD loaded by the extracted pump) | DRC clean (KLayout and Magic's full rules), LVS match (PFD and pump), 2383.7 um2, 248.6 fF of wiring; outputs on one edge, p-tap guard ring; pfd_reset 217.9 / 248.5 / 186.1 ps extracted at typical / slow / fast; on the pump with an inverter at each input pin (clean-clone CI run of fb343e5) 195.5 / 214.9 / 171.0 ps; SIGNOFF PASS (also `--release` on the pump drawing of 12:23) | shown |
| layout fault pfd_riser_via | the fault run of signoff/kutani_pfd.toml | LVS splits nets a and d: caught | shown |
| pump drawn (layout/cp.tcl) | `signoff run signoff/kutani_cp.toml` (clean-clone CI run of d3c7ef1; working trees of commit f7869d2 and of commit fb343e5) | DRC clean, LVS match; d3c7ef1: 64,450 um2, 3.8 pF of wiring, cp_pulse_match 10.64 / 9.03 / 14.74 %; f7869d2: 80,983 um2, 4.49 pF, 12.33 / 25.16 / 12.31 %; fb343e5 (an inverter at each input pin, each pair's lines drawn alike): 86,802 um2, 4.57 pF, 6.19 / 12.01 / 4.90 % extracted (schematic 1.02 / 1.90 / 0.78 % before the input inverters) against 2 % | open after three attempts (signoff/pending) |
| the drawn blocks in the loop | 0.25 us and 0.4 us cuts of the loop bench at typical; bench model at typical and slow on a scratch copy of the configuration with the drawn pump | extracted PFD 520 s against 518 s; extracted PFD and pump 423 s against 291 s; with the pump's fingers merged (make extracted) 444 s against 495 s on the schematic, power the same to 5 digits; on the drawn pump frac_spur -30.00 / -29.02 dBc and jitter 3.14 / 3.55 ps (model) at typical / slow, both past their limits (short up pulses lose charge); after the mend of the short pulses (an inverter at each pump input pin, each pair's lines drawn alike, 2x late drivers) -43.47 / -32.16 dBc and 1.63 / 2.61 ps: met at typical, missed at slow, where the PFD's short pulses do not reach the rail at the drawn pins (docs/design-notes.md) | the PFD is in; the pump waits for the slow corner (signoff/pending: layout-cp) |
| PFD release state | `signoff run signoff/kutani_pfd.toml --release` (working tree of commit ae7515d, 19:17 to 19:19) | drc, lvs, pex, spec (pfd_reset 186.1 to 248.5 ps, extracted) and the layout fault all pass | SIGNOFF PASS |
| logic through the stock OpenROAD flow | flow/run (bench flow), a clone of commit 34b262c | setup +0.30 / +1.99 ns at slow / fast, hold +0.24 / +0.075 ns, 0 violations, period 7.0 ns, 11.1 mW; gate-level reset test: no unknown output; the flow's own LVS is not run (it fails as installed) | shown |
| CI's time on 8 cores | `.ci/run` on a clone of commit fb343e5, empty HOME (21:48 to 23:18) | 89.4 minutes, green: kutani SIGNOFF PASS (25 of 25 rows, 3 faults caught in 943 s), kutani_pfd SIGNOFF PASS, kutani_cp OPEN (cp_pulse_match, pending); the loop started 6 minutes into the signoff run and took 55.9 minutes of ngspice time (16.5 ms a point) with the command benches, the drawn blocks' configurations and the unit tests at nice 10; the settling runs ended 12 minutes after the loop; the external CI of f7869d2 took 119.3 minutes | shown (under 110) |
| CI's time on 8 cores, the drawn pump in the loop | `.ci/run` on a clone of commit bbbc334 in the project's folder, empty HOME (04:47 to 05:49) | 61.6 minutes, green: kutani SIGNOFF OPEN on cycles_dac alone (3 faults caught in 1568 s), kutani_pfd SIGNOFF PASS, kutani_cp OPEN on cp_pulse_match; the loop bench 22.6 minutes of ngspice time (6.66 ms a point) | shown |

## Review of the drawn blocks (R-6 to R-9)

Four faults found by reading the pump's layout script, its merged extraction and the model's DAC at commit
926e370, with scratch runs of the cp bench on the extraction (capacitors deleted by net group) and of the
model's spur rows with the DAC cell's measured unit pattern. R-7 (the cancellation DAC in the IP on its
measured charge) belongs to the DAC's step and is not built here (signoff/pending: cycles_dac,
dac-model-seeded, cell-cp-cancel-dac, cdac-drive-paths).

| R | fault (short) | fix, carried by | shown by | state |
|---|---|---|---|---|
| R-6 | the drawn pump's down pulse short: a pair's gate lines and driver stacks unequal and long (gdo 19.5 / gdx 15.9 fF, dnx 19.4 / dnbo 17.4), 86,802 um2 and 4.57 pF of wiring from per-net spines and MIM rows | layout/cp.tcl redrawn as a floor plan: each switch pair a mirror-symmetric unit about its core, a pair's lines on one shared track, signal nets point to point, MIM over the rows; vnh and vnl decoupled as vpl (blocks/cp.spice) | `make pair-loads` (signoff's extraction): pair lines within 0.26 fF; 52,582 um2, 4.44 pF; `signoff run signoff/kutani_cp.toml` (commit 396de60): cp_pulse_match 2.40 / 2.09 / 1.81 % (was 6.19 / 12.01 / 4.90); bench model at slow on the drawn pump -49.39 dBc, 1.27 ps (model estimates, the clean-clone CI run of bbbc334; was -32.16 dBc, 2.61 ps on the old drawing) | fixed for the lines and the loop's rows; cp_pulse_match still past 2 % after three attempts on the new floor plan (signoff/pending) |
| R-7 | the model's cancellation DAC was a seeded draw of unit errors, not the cell; with the cell's measured row/column pattern the worst fractional spur read -31.8 dBc; the cell was not in blocks/top.spice and q could settle 5 ns after div where the cell needed 1.2 ns | blocks/cdac.spice segmented (7 row segments of 8 units, 7 column units, each drive a nand2 of the pulse and its select then an inverter, a row's 8x a column's; thermometer lines from the logic's flip-flops, SDC window 2.45 ns after div); the cell in blocks/top.spice on the pump's output node and in every deck of the IP; bench model takes the DAC's charge per code from one run of the cell at the corner's trim and lock voltage (benches/char_dac.py code_table: 12-period cycles, trtol 1) and its device noise from the cell's .noise; benches/tie_compare.py runs the model's DAC on the loop's own case | the clean-clone .ci/run of commit 6fdbc87: row cycles_dac 0.9987 / 0.9998 / 0.9993 at typical / slow / fast (transistors, schematic cell); the planted slip cdac_rows_cols_swapped caught; the loop with the DAC: lock 1.14 ppm, time interval error 0.83 ps rms against 1.61 ps without the DAC (the run of bbbc334); the model on the same record 0.14 ps with the DAC table (0.56 ps from a locked start), 1.65 ps without (model); bench model: frac_spur -41.16 / -48.17 / -39.11 dBc, jitter 1.67 ps at typical (model estimates) | built; frac_spur unmet at fast after three recorded attempts (signoff/pending), the transistor loop cancels less than the model's table predicts (not traced) |
| R-8 | the pump table held each phase for several cycles and dropped the first, so it could carry no memory of two or three cycles; the only model-against-transistor check ran at modulus 12 | bench model's memory run: the PFD and pump on the MASH's own lags (word 12 + 2^-9, 200 cycles), each cycle's charge against the table, a three-cycle memory term fitted and carried by the model (model/memory.py); table points at 0.2, 0.25 and 0.4 ns; loop_post prints the VCO edges' time interval error and benches/tie_compare.py the model's on the same case | bench model at slow and typical (the clean-clone CI run of bbbc334: pump_memory_rms_pct 0.16 / 0.29 / 0.11 % of Icp x 1 ns at typical / slow / fast on the drawn pump, transistor runs; frac_spur moved by at most 1 dB by the term, model); benches/tie_compare.py on that run's loop record at typical: loop 1.61 ps rms (extracted PFD and pump), model 1.65 ps | shown; the memory is small, the drawn pump's bend was the table's spacing on the old floor plan |
| R-9 | the loop's configuration simulated the pump's schematic, so ref_spur, frac_spur, jitter and relock were judged on a pump that is not the drawn one | signoff/kutani.toml: the pump's layout, its schematic less the estimates and its merged extraction (`extracted`), so every bench simulates the drawn PFD and pump; the pump faults rebuild the drawing and the extraction (build = "make layout extracted"); layout/cp.tcl draws each device at its own size where a slip makes sizes differ | `signoff run signoff/kutani.toml` in the clean-clone .ci/run of commit bbbc334: every bench on the extracted PFD and pump, 25 of 26 rows met (open: cycles_dac, not built), lock_typical 1.79 ppm from -0.615 ns, ref_spur -73.56 dBc at slow, frac_spur -48.2 / -49.4 / -47.1 dBc and jitter 1.58 ps (model estimates); the pump faults caught on the redrawn pump (pump_mismatch 7.52 to 8.73 %, frac_spur -8.61 to -4.90 dBc) | fixed |

## Open findings of the drawn PFD and pump and of the wake (closed on runs)

Three findings that signoff/pending carried as project keys (no row of the specification fails on them),
each closed by the run named beside it, or, where a figure stays past an architecture budget, with the
row that the budget serves.

| key | finding | fix or analysis | shown by | state |
|---|---|---|---|---|
| cp-ready-drawn | the drawn pump is ready (Iup and Idn within 2 %) 5.29 / 7.37 / 3.46 ns after a preset release at typical / slow / fast (bench cpen, extracted), while the close released the PFD half a reference cycle (5 ns) after pre = 0 | rtl/kutani_refside.sv: the close holds the PFD a cycle and a half (15 ns) after pre = 0 (state R_CREL); the wake releases no preset and keeps its order; the cause of the slower settling after a preset release is not traced | the logic's cocotb bench (21 cases, 0 failures; case close_order checks both closes of a cold start and a recalibration: 15.0 ns, 5.00 ns on the old RTL), make rtl-test, the routed logic (flow/run: setup +0.401 / +1.660 ns, hold +0.175 / +0.049 ns at slow / fast, 0 violations, gate-level reset 0 unknowns) | fixed in the logic's order; no transistor deck runs a close with a preset release |
| pfd-up-dead-zone | on the pump's old floor plan the PFD's up output peaked at 0.94 to 0.97 V at zero phase error at slow, bending the drawn pump's charge table | the pump's input lines redrawn (3 to 7 fF, were 22 to 47 fF) | pump_phase runs (char_pump's deck, extracted PFD on the extracted pump, 25 ps steps within 0.1 ns of zero, docs/design-notes.md): at zero phase error up 1.534 / 1.665 / 1.768 V at slow / typical / fast (0.18 / 0.14 / 0.12 V short of vdd), no dead zone (net charge crosses zero at +2.9 / -18.2 / -4.6 ps with its largest slope there, 2.25 to 2.50 Icp); up reaches the rail inside the locked lags (0.15 to 2 ns), which the offset current keeps away from zero | no dead zone; the partial pulses near zero lie outside the locked lags and the model's pump table carries them |
| wake-phase-budget | the wake's first pair lands -0.51 to +0.32 ns from the locked lag at slow, -0.71 to +0.12 at typical, -0.84 to -0.01 at fast (wake runs, schematic), past the architecture's 0.4 ns budget (DR-8, DR-13) | analysis: the divider is released on a ck2 edge, so the first pair's spread is one ck2 period (0.83 ns) over the VCO's phase at the release, +-0.41 ns at best about its centre, before the frozen MASH's error: the budget lies under this architecture's own step; it was a hand estimate for the relock row, which judges the result | row relock: 7.58 / 8.36 / 6.24 us at typical / slow / fast (bench model, the clean-clone CI run of bbbc334, model); `make sweep-wake`, 100 standby/wake cycles a corner: worst 7.96 / 9.25 / 6.42 us, none over 10 us (docs/sweeps.md) | the budget replaced by the wake runs' figures; the row it serves is met |

## Findings at the crossings of the specification's ranges

| key | row (at most 40 words) |
|---|---|
| bias-cold-start | At -40 C the bias start-up's kick tied pb to nb and held the core near 1 uA. It is now a limited current out of pb with a ratioed detector. Rows bias_start_cold, bias_vco_swing_cold: met (bench bias, schematic). |
| mmd-hot-count | At ff 1.89 V, 85 and 125 C, mmd's cell 3 lost state: inner node a3n shared charge onto the floating x13. a2n and a3n are now held at vss while mo is low. Row div_margin_hot met (bench div, schematic). |
