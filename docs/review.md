# Kutani review table

Each fault found in the plan (DR-1 to DR-15), the part that carries its fix, the test or run that shows
the fix, and its state here. "Shown" means the named run was made and its figure is in the table of
results; "built, not yet shown" means the fix is in a circuit or in logic but the run that judges it is
not built; "not yet built" means the part itself is still to come (each such part stands in
signoff/pending with its reason).

| DR | fault (short) | fix carried by | shown by | state |
|---|---|---|---|---|
| DR-1 | PFD never reset on wake; first pair one cycle apart | `pfd` rst_n clears both flip-flops; ref side releases divider then PFD | transistor wake run in the model command; cocotb wake case | PFD rst_n built and checked by the `pfd` bench (rst_ok); the `loop` bench releases the divider, then the PFD and pump 305 ns later (its first run, with all three released together, closed the loop on the MASH's pipeline fill: docs/design-notes.md); wake run and logic not yet built |
| DR-2 | band search and trim leave the loop where they never measured | `kutani_bandcal`, `kutani_trim`, model's worst-word rows | cocotb gap and past-top-band cases; rows bandwidth, phase_margin | not yet built (logic, model) |
| DR-3 | fractional-spur row judged on an ideal pump | model pump from PFD+pump transients, mismatch +2% and -2% | row frac_spur at both signs; the pump-mismatch fault | not yet built (model, fault) |
| DR-4 | register bus on the divided clock; torn words; no recalibration | `kutani_regs` on clk_ref, shadow registers, commit reruns calibration | cocotb cases: write in standby, commit across an integer boundary, 12.0 to 11.7 | not yet built (logic) |
| DR-5 | power row counted logic that drew nothing | row power = analog blocks on transistors; logic_power from the flow; goal total_power_mw | rows power, logic_power, goal | power shown by the `loop` bench (vdda feeds the IP alone); logic_power and the goal not yet built |
| DR-6 | divided-clock logic starts its own clock | ref-side owns reset, enables, divider release; watchdogs | Icarus reset test; cocotb clock-stop cases | not yet built (logic) |
| DR-7 | calibration that can't hold is never flagged | bounded retries, cal_fail | cocotb non-converging search | not yet built (logic) |
| DR-8 | wake: window spans standby; frozen MASH, restart phase, unmatched release | window restart and blanking; MASH freeze rule; release through a flip-flop on ck2 in `mmd` | cocotb wake case; wake run; row relock | release through a ck2 flip-flop built in `mmd` (latency in the `div` bench); the rest not yet built |
| DR-9 | fc moves with the resistor corner and bias; pinned trim not flagged | `bias`: ib_cp = k vdd / R on res_high_po of R1's width; W >= 4096; pinned flag | row bandwidth at every corner; cocotb trim case | bias reference built (res_high_po w = 1 um, as R1); the rows that show it not yet built |
| DR-10 | lock over 50 cycles sees MASH wander | lock figures are means over the last 200 reference cycles | rows lock_typical, lock_settling | lock_typical shown (benches/loop_post.py, 200 cycles); lock_settling not yet built |
| DR-11 | 2% mismatch gives -38 dBc fractional spurs | offset (bleed) current 0.12 Icp sinking in `cp` | rows frac_spur, ref_spur with the offset in the circuit | offset built in `cp` (figure offset_pct in the `cp` bench; the loop's pfd_lag_ns shows the up-only lag); the rows not yet built |
| DR-12 | MASH quantization near the jitter limit, left out of the noise list | cancellation DAC in `cp`; model carries the MASH error | row jitter with noise by source, DAC on and off | not yet built (DAC, model) |
| DR-13 | relock at slow too long; 1 ppm unreadable through wander | wake error budget; relock judged on wake run minus no-standby run, 1 us mean; zero at fc/5 | row relock | filter zero at fc/5 built (`lf`); the row not yet built |
| DR-14 | whole-transistor loop too slow for CI; no time budget | loop at typical only, filter preset; settling and ten-cycle runs stand in at every corner; cost of a step recorded | the loop bench's recorded run time; CI's wall time | shown (schematic, the `loop` bench in the `.ci/run` of commit 9c33ad3 on a clean clone): the loop run at typical took 406,948 time points, 82 minutes of ngspice time (12.1 ms a point) and 82 minutes of wall time in a CI run of 88 minutes (README, docs/datasheet.md); its cost was halved by the simulator settings in docs/design-notes.md; the settling and ten-cycle runs are not yet built |
| DR-15 | MASH-to-divider timing only through ideal bridges; correction sign tied to names | ten-cycle deck with modulus bits through kit cells; sign from measured Kvco; flow times p | rows cycles_count, cycles_sign; flow_setup | the `loop` bench drives p through kit inverters; the ten-cycle deck and flow not yet built |

## Second review of the plan

Six cases found by reading the plan and the specification. Each was checked by the shortest run that
shows it: the parts they concern are not built yet, so the runs are on the MASH's equations
(`python3 model/review2_cases.py`, model/mash.py, which tests/test_mash_model.py holds equal to the RTL's
reference MASH) or on the loop bench's figures. Every case held for the plan; the rule that fixes each is
in the description of its part (docs/architecture.md) and the case stands in signoff/pending until that
part is built.

| case | what was run | result | fix, carried by | state |
|---|---|---|---|---|
| 1. plain 6-bit truncation of the cancellation code | review2_cases.py, word 12 + 2^-14, 2^17 cycles | -24.1 dBc line at 197 kHz, inside the loop; a 5-bit truncated acc2 residue sent as its first difference gives -62 dBc on the same sequence | noise-shaped DAC code (cp's DAC, kutani_mash2 q) | not built yet (review2-case-1) |
| 2. standby waits for an error under a quarter step | review2_cases.py, word 12.0, e1 preset 0.5 | first cycle with the error at most 1/4 step after 524,271 cycles (5.2 ms); at most 1/2 step at once | freeze at the first cycle within half a step (kutani_seq) | not built yet (review2-case-2) |
| 3. a committed word keeps the old band and trim | arithmetic on the VCO bench's gain (36 MHz at 60 to 70 MHz/V is 0.5 to 0.6 V of vctl) | vctl leaves the pump's 0.5 to 1.3 V range | every commit of a changed word drops lock and recalibrates (kutani_regs, _seq, _lockdet) | not built yet (review2-case-3) |
| 4. the DAC pulse follows the modulus | review2_cases.py, word 12.2996 | correction 0.41 step rms, modulus 0.70 rms, width-borne error 0.029 step (24 ps) rms before the loop's filtering | pulse of a fixed number of ck2 cycles beside the mmd; model with the DAC's charge against code and modulus | not built yet (review2-case-4) |
| 5. lock reported 830 ppm off | review2_cases.py, W = 1024, divided clock 830 ppm slow | every window counts 1023 or 1024 (within +-1); the accumulated count error reaches -54 after 64 windows | loss of lock on the accumulated edge difference (kutani_lockdet) | not built yet (review2-case-5) |
| 6. wake alignment omits the locked lag | loop bench, pfd_lag_ns (the divided edge's mean lag in lock) | 1.209 ns mean lag of the divided edge in lock (schematic, `loop` bench in the `.ci/run` of commit 9c33ad3), at typical (word 12.1, trim 16, offset 0.12 Icp); the release must put the first divided edge there, not at zero | release timed to the locked lag; relock at the worst VCO phase (kutani_refside, model) | not built yet (review2-case-6) |
