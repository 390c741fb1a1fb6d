# Kutani architecture: what is built, and the rules for the parts still to come

The IP's plan (blocks, ports, budgets) is summarised here in the project's own terms. Parts marked
*not built* stand in signoff/pending; the rules given for them are part of their description and bind
whoever builds them.

## Built

| part | file | what it is |
|---|---|---|
| bias | blocks/bias.spice | beta multiplier with start-up; ib_vco 50 uA; pump reference ib_cp = (vdd/6) / R on res_high_po w = 1 um (R1's width, DR-9); vctl presets 0.7 / 0.9 / 1.1 V as ratios of vdd through a transmission-gate mux |
| pfd | blocks/pfd.spice, layout/pfd.tcl | tri-state PFD of static flip-flops, reset delay an RC on res_high_po (193 to 269 ps over corners, extracted), rst_n clears and holds both flip-flops (DR-1); drawn in Magic, its own configuration signoff/kutani_pfd.toml |
| cp | blocks/cp.spice | replica-servoed current-steering pump with low-swing level-shifted switch drives; Icp = 3.125 uA x (16 + trim); offset (bleed) Icp/8, released by a latch at the PFD's first up pulse after en = 1 and pre = 0 (DR-11, R-1); en = 0 tri-states the output switches only, the pump staying biased so it is ready within 2 ns of en (R-2); pre ties out to vpre and clears the offset latch |
| lf | blocks/lf.spice | passive third-order filter of res_high_po and cap_mim_m3_1: C1 120 pF, R1 13.4 kOhm, C2 4 pF, R3 10.7 kOhm, C3 0.97 pF plus the VCO's load (1.03 pF at 0.9 V, typical) |
| vco | blocks/vco.spice | complementary cross-coupled LC, pi-model coil (2 nH, Q 10 at 2.4 GHz), pfet MOS varactors in four sections a side, each AC-coupled and biased from its own ladder tap so the tuning no longer follows the tank's common mode (R-3), 4-bit MIM bank; frequency rises with vctl and band code |
| div2 | blocks/div2.spice | the common AC-coupled self-biased input stage from outp, TSPC /2 on nfet_01v8_lvt |
| mmd | blocks/mmd.spice | three 2/3 cells of TSPC flip-flops with merged logic (147 transistors; in cells 2 and 3 the inner node of stage 1's two-high branch is held at vss while the cell's mod input is low), modulus 8 + p; rst_n taken on a falling ck2 edge and passed to the reset flip-flop on the next rising one, first divided edge 2 ck2 periods after the falling edge (DR-8); output retimed by ck2 |
| buf | blocks/buf.spice | the common input stage from outn, a replica stage and a five-stage taper into the 200 fF clock tree |
| cdac | blocks/cdac.spice | the MASH-error cancellation DAC beside the pump: 7 row segments of 8 units and 7 column units of Icp/128 (mirrored from the pump's tref) against a 32-unit mid-scale source, steered between out and a dummy node held at out, for 4 ck2 periods timed by a Johnson chain of kit flip-flops on ck2; its row and column thermometers come registered from the logic (no register or decode in the cell) |
| top | blocks/top.spice | the IP: the nine cells and the wires between them |
| MASH | rtl/kutani_mash2.sv | MASH 1-1, 20-bit accumulators pipelined every 2 bits (pipe shift, align shift), zero-mean LSB dither (d = 2b - 1, 0 in the LFSR's all-ones state), p = modulus - 8, latency 12 divided edges; q[5:0], the cancellation DAC's noise-shaped code, registered with p |
| logic | rtl/kutani_logic.sv and its modules | kutani_regs (bus on clk_ref, shadow words, commit), kutani_refside (reset, enables, window ticks, divider and PFD release, watchdog), kutani_seq (start-up, band search, trim, close, lock, standby, wake, retries, cal_fail), kutani_bandcal, kutani_trim, kutani_lockdet, kutani_sync2, kutani_rstsync; the MASH's `ok` flag for the standby freeze; register map at the head of kutani_regs |
| model | model/*.py | edge-by-edge loop (model/loop.py), the logic's calibration (model/cal.py), rows (model/rows.py), step responses (model/step.py); parameters only from model/params.py's record, filled at each corner by bench `model` |
| benches | benches/ | vco, cp, cpen, div, pfd, loop, cycles, spur, standby (transistors); model and agree (characterisation, model, settling run); logic (cocotb and the reset test); flow (flow/run: the stock OpenROAD flow, timing, power, the gate-level reset test) |

The p contract between the MASH and the divider: the MASH changes p right after a rising edge of div;
a p set after div edge k sets the period that starts at edge k+1. p may change from edge k until one
period of `in` plus 0.35 ns before edge k+1 (1.2 ns at 2.4 GHz); the flow times p[2:0] to settle 2.0 ns
before the next rising edge of div, which keeps a margin (DR-15). div is high for 7 + p periods of `in`
and low for one; the PFD and the logic use its rising edge only.

## Ports

The IP (blocks/top.spice, subckt kutani), in order:

    vdd vss ref pfd_rst_n div_rst_n bias_en vco_en cp_en pre psel0 psel1 b0 b1 b2 b3
    trim0 trim1 trim2 trim3 trim4 p0 p1 p2 dac_en dr0 dr1 dr2 dr3 dr4 dr5 dr6
    dc0 dc1 dc2 dc3 dc4 dc5 dc6 clk_out div vctl

dac_en is the cancellation DAC's enable (the logic drives it with cp_en); dr0..dr6 and dc0..dc6 are the
DAC's row and column thermometers, kutani_logic's dac_row[6:0] and dac_col[6:0]. Every logic output
reaches the IP through kit cells.

The DAC cell (blocks/cdac.spice, subckt cdac), in order:

    vdd vss tref en r0 r1 r2 r3 r4 r5 r6 c0 c1 c2 c3 c4 c5 c6 div ck2 out

In the IP: `xcdac vdd vss cp_tref dac_en dr0..dr6 dc0..dc6 div ck2 cpout cdac` (tref the pump's trim
line, out the pump's output node). The code is q = -32..31 (kutani_mash2's q, q > 0 sinks),
u = q + 32 = 8 m + l; the row line r_i = (m > i) and the column line c_j = (l > j), i, j = 0..6, each a
flip-flop output of the logic registered on div's rising edge with p, with no logic between the
register and the cell; settled 1.2 ns after div's rising edge k and held until after edge k + 1, that
code's pulse runs F3 to F7 after edge k: m row segments and l column units sink from out and the
mid-scale source sources into it, Q = -q x Icp T_ck2 / 32 a divided cycle.

## Rules the built logic keeps (and the analog blocks rely on)

- The PFD is held clear (pfd_rst_n = 0) from half a reference cycle after cp_en falls until cp_en is
  back, and released at least 2 ns after cp_en rises (the pump's ready time: bench cpen, and the model
  bench's ready run in the wake's own order, 19.7 ns at slow): cp_en first, then pre = 0 on a rising
  reference edge, then pfd_rst_n on the falling edge a cycle and a half later (15 ns: the drawn pump is
  ready 5.29 / 7.37 / 3.46 ns after a preset release at typical / slow / fast, bench cpen, extracted).
- Standby: cp_en = 0, the PFD held clear half a cycle later, the MASH frozen holding the sample after
  the first whose accumulated error is at most half a step (case 2), the divider stopped on the
  acknowledgement and the VCO one cycle after; the bias stays on. Wake: vco_en and cp_en together, the
  longer of the VCO's restart (T_VCO = 20 cycles) and the pump's ready time (T_CP = 10 cycles), the
  divider released on rising reference edge k with its first two periods one modulus step short each
  (case 6), the PFD at k + 3/2; the first pair is (k+2, third divided edge).
- lock falls when the standby request reaches the divided side and stays 0 through standby and the
  wake; it rises again only at the end of the first full lock window after the wake. The calibration's
  retries clear only after 16 windows of lock in a row, so a loop that keeps locking and losing lock
  ends in cal_fail; STATUS bit 7 (lock_lost, sticky) and LOSSES (0xB, saturating at 15) count losses of
  lock, and CMD bit 1 clears both.
- Every commit of a changed word drops lock and reruns band search and trim; one written in standby takes
  effect on wake (case 3). Loss of lock accumulates divided minus reference edges after lock (case 5).
- Band and trim are held from calibration while the loop is locked; a temperature change after
  calibration can take the frequency out of the held band's tuning range, and the loss of lock that
  follows restarts band search and trim (RETRY in kutani_seq).
- Counting windows are whole ticks of 64 reference cycles; model/cal.py mirrors kutani_bandcal and
  kutani_trim to the integer (its docstring has the equations).

## The cancellation DAC, and what is not built yet

- **kutani_mash2's q[5:0] (built)**: two's complement, -31..+31; q/32 is the accumulated error E of the
  divided edge that ends the period of modulus 8 + p, within 1/32 step (one step = one ck2 period, two
  VCO periods); q = T(previous sample) - T(this sample), T = s2[19:15], the first difference of acc2's
  truncated residue, which shapes the truncation error out of band (plain 6-bit truncation of E gives a
  -24 dBc line at 12 + 2^-14, model/review2_cases.py). q > 0: the divided edge is late and the pump has
  given extra up charge, so the DAC sinks. q is registered with p on the same rising edge of div;
  dac_en = cp_en.
- **The model's DAC (built, model/loop.py)**: charge per reference cycle -q x Icp x T_ck2 / 32, a pulse of
  4 ck2 periods after the divided edge (never one divided period, whose length follows the modulus: 24 ps
  rms unshaped), as offset-binary thermometer-coded steered units of Icp/128 (0.48 % each, seeded draw)
  against a fixed 32-unit source; the jitter and frac_spur rows are computed with it on.
- **The DAC cell (built, in the IP; blocks/cdac.spice, bench cdac)**: mirrored from the pump's port tref;
  the model's sign and unit: 7 row segments of 8 units and 7 column units of Icp/128 steered between out
  and a dummy node held at out's voltage, a 32-unit mid-scale source, q > 0 sinking, a Johnson counter
  of kit flip-flops on ck2 timing a 4-period pulse; its thermometers come from the logic's register
  (ports above). The ten-cycle deck (benches/cycles.sp) judges it in the IP on transistors (row
  cycles_dac); signoff/pending holds what remains.
- **The pump in the loop's configuration**: drawn and checked alone (signoff/kutani_cp.toml); every bench
  of the loop's configuration simulates its merged extraction (signoff/kutani.toml, `make extracted`).
