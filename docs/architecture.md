# Kutani architecture: what is built, and the rules for the parts still to come

The IP's plan (blocks, ports, budgets) is summarised here in the project's own terms. Parts marked
*not built* stand in signoff/pending; the rules given for them are part of their description and bind
whoever builds them.

## Built

| part | file | what it is |
|---|---|---|
| bias | blocks/bias.spice | beta multiplier with start-up; ib_vco 50 uA; pump reference ib_cp = (vdd/6) / R on res_high_po w = 1 um (R1's width, DR-9); vctl presets 0.7 / 0.9 / 1.1 V as ratios of vdd through a transmission-gate mux |
| pfd | blocks/pfd.spice | tri-state PFD of static flip-flops, reset delay an RC on res_high_po (182 to 254 ps over corners), rst_n clears and holds both flip-flops (DR-1) |
| cp | blocks/cp.spice | replica-servoed current-steering pump with low-swing level-shifted switch drives; Icp = 3.125 uA x (16 + trim); offset (bleed) Icp/8 sinking while en = 1 and pre = 0 (DR-11); en = 0 tri-states; pre ties out to vpre |
| lf | blocks/lf.spice | passive third-order filter of res_high_po and cap_mim_m3_1: C1 120 pF, R1 13.4 kOhm, C2 4 pF, R3 10.7 kOhm, C3 1.5 pF plus the VCO's load |
| vco | blocks/vco.spice | complementary cross-coupled LC, pi-model coil (2 nH, Q 10 at 2.4 GHz), pfet MOS varactor, 4-bit MIM bank; frequency rises with vctl and band code |
| div2 | blocks/div2.spice | the common AC-coupled self-biased input stage from outp, TSPC /2 on nfet_01v8_lvt |
| mmd | blocks/mmd.spice | three 2/3 cells of 9-transistor TSPC flip-flops (132 transistors), modulus 8 + p; rst_n released through a flip-flop on ck2, first divided edge 1.5 ck2 periods later (DR-8); output retimed by ck2 |
| buf | blocks/buf.spice | the common input stage from outn, a replica stage and a five-stage taper into the 200 fF clock tree |
| top | blocks/top.spice | the IP: the eight cells and the wires between them |
| MASH | rtl/kutani_mash2.sv | MASH 1-1, 20-bit accumulators pipelined every 2 bits (pipe shift, align shift), LSB dither, p = modulus - 8, latency 12 divided edges |

The p contract between the MASH and the divider: the MASH changes p right after a rising edge of div;
a p set after div edge k sets the period that starts at edge k+1. p may change from edge k until one
period of `in` plus 0.35 ns before edge k+1 (1.2 ns at 2.4 GHz); the flow times p[2:0] to settle 2.0 ns
before the next rising edge of div, which keeps a margin (DR-15). div is high for 7 + p periods of `in`
and low for one; the PFD and the logic use its rising edge only.

## Not built yet, and the rules they carry

- **Cancellation DAC in cp (q0..q5, qen) and kutani_mash2's q[5:0].** The code is the MASH's
  accumulated error E = c2 - s1 / 2^20 (one step = two VCO periods). It must not be plain 6-bit
  truncation of E: at 12 + 2^-14 the truncation error is a 1/32-step sawtooth at about 195 kHz, inside
  the loop's bandwidth, a -24 dBc spur (model/review2_cases.py). The code is the first difference of
  acc2's residue truncated to 5 bits, which shapes the truncation error out of band and fits six bits.
  The DAC's pulse lasts a fixed number of ck2 cycles, generated beside the mmd, never one divided period
  (whose length follows the modulus and multiplies each correction by modulus / 12, about 20 to 24 ps rms
  unshaped). The model takes the DAC's charge measured against code and modulus, with mismatch.
- **kutani_seq (standby, DR-8).** Standby freezes the MASH at the first cycle whose accumulated error
  is at most half a step (a quarter-step rule can wait 5 ms at 12.0, where only the dither moves e1);
  relock is budgeted from that error; a logic case requests standby at 12.0 with e1 preset to 0.5.
- **kutani_regs, kutani_seq, kutani_lockdet (commit).** Every commit of a changed frequency word drops
  lock and reruns band search and trim; a word written in standby takes effect, with calibration, on
  wake. A logic case commits a 36 MHz change while locked and checks the final vctl stays inside
  0.5 to 1.3 V.
- **kutani_lockdet.** Loss of lock accumulates divided edges minus reference edges across windows and
  trips when the total moves by more than 2; a per-window count within +-1 hides an 830 ppm miss.
- **kutani_refside (wake, DR-1, DR-8).** The divider's release is timed so that its first divided edge
  lands at the locked lag of the divided edge behind the reference (about 1.2 ns with the 0.12 Icp
  offset: the loop bench's pfd_lag_ns), counting the logic's routed delay. Relock is judged at the worst
  VCO phase across one ck2 period.
- **The model, the settling and ten-cycle runs, the spur, standby, logic and flow benches, the layouts of
  pfd and cp, and the four faults**: as listed in signoff/pending.
