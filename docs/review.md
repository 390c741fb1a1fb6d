# Kutani review table

Each fault found in the plan (DR-1 to DR-15), the part that carries its fix, the test or run that shows
the fix, and its state here. "Shown" means the named run was made and its figure is in the table of
results; "built, not yet shown" means the fix is in a circuit or in logic but the run that judges it is
not built; "not yet built" means the part itself is still to come (each such part stands in
signoff/pending with its reason).

| DR | fault (short) | fix carried by | shown by | state |
|---|---|---|---|---|
| DR-1 | PFD never reset on wake; first pair one cycle apart | `pfd` rst_n clears both flip-flops; ref side releases divider then PFD | transistor wake run in the model command; cocotb wake case | PFD rst_n built and checked by the `pfd` bench (rst_ok); wake run and logic not yet built |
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
| DR-14 | whole-transistor loop too slow for CI; no time budget | loop at typical only, filter preset; settling and ten-cycle runs stand in at every corner; cost of a step recorded | the loop bench's recorded run time; CI's wall time | shown: docs/datasheet.md records the loop run's time steps, wall time and cost of one step |
| DR-15 | MASH-to-divider timing only through ideal bridges; correction sign tied to names | ten-cycle deck with modulus bits through kit cells; sign from measured Kvco; flow times p | rows cycles_count, cycles_sign; flow_setup | the `loop` bench drives p through kit inverters; the ten-cycle deck and flow not yet built |
