# Kutani: the model's long sweeps

Three make targets run the edge-by-edge model (model/loop.py, model/rows.py) over more cases than the
locked rows do. Each is a command bench of benches/sweeps.toml (run by `signoff sim`) that characterises
the corner's blocks on transistors in the same run (benches/model_bench.py characterise) and then sweeps
(benches/sweeps.py). Results go to build/sweeps/NAME/ (a CSV of every case and a summary);
`python3 benches/sweeps.py summary NAME` prints the summary from the CSVs. Not part of `make test`.
All figures here are the model's. The sweeps recorded below ran with the pump's schematic (its cw_*
estimates) in benches/sweeps.toml; that configuration now simulates the drawn pump (its merged
extraction), as signoff/kutani.toml does, and the sweeps have not been run again on it.

| target | corners | cases | seed |
|---|---|---|---|
| `make sweep-words` | typical, slow, fast | 637 words: 11.7 to 12.3 in 2^-10 steps (615), and 12 +- k 2^-11 (k = 1..16) and 12 +- 2^-n (n = 5..14) not already on that grid (22); 12 is the only integer in range. frac_spur at m = +2 % and -2 %, jitter (DAC on, as the chip runs it) at each | none (deterministic) |
| `make sweep-mismatch` | typical | 200 samples of the pump's up/down mismatch m and its offset current's error, each sample's frac_spur over model/rows.py SPUR_WORDS | 20261221 |
| `make sweep-wake` | typical, slow, fast | 100 standby/wake cycles a corner: word RELOCK_WORDS[i mod 4], the freeze searched from a settled run of N_SETTLE + r cycles (r uniform in 0..4095: another MASH state at each freeze), the first divided edge's error uniform over the wake run's measured span (another VCO restart phase); relock as model/rows.py relock_one | 0xC0FFEE |
| `make sweeps` | | all three | |

Mismatch sigmas (benches/sweeps.py pump_sigmas), from Pelgrom's law on blocks/cp.spice's sizes with the
kit's coefficients (sky130A/libs.tech/ngspice/parameters/invariant.spice: `vth0_slope` and `toxe_slope`
of nfet_01v8, 3.356 mV um and 0.3443 % um, and of pfet_01v8, 5.856 mV um and 0.4443 % um) and gm/I
estimated by the square law at Icp = 100 uA:
- m: xpup against its replica copy xprp (900 um^2 each) and xndn against xnrp (360 um^2 each), a pair's
  difference: sigma 0.35 %. The servo OTA's offset (acting through the sinks' output conductance) is
  left out.
- offset current: xbl (one 32 um^2 unit) against the diode xn0 (two units), relative to Icp, which
  follows xn1 against xn0 and xp1 against xpup: sigma 0.98 %.

## The target runs

`make -j3 sweeps` on a clone of commit ae616cb (the pump before this state's driver-stack and decoupling
change; the PFD drawn, its outputs on opposite edges), 2026-12-21 11:14 to 13:20 UTC, the three targets
side by side on a machine shared with other runs (each run's characterisation and sweep times below).
Every figure is the model's, on the corner's block simulations made in the same run (schematic blocks,
the PFD extracted). Nothing failed: no word failed calibration and no case passed a row's limit.

| sweep | corner | cases | result (model) | characterisation / sweep |
|---|---|---|---|---|
| words | typical | 637 words | none failing calibration; strongest fractional spur -53.46 dBc at 12 + 2^-9 + 2^-11 (12.00244); none over -40 dBc; jitter worst 1.617 ps at 12.2275 (limit 2.0) | 1319 / 1865 s |
| words | slow | 637 words | none failing calibration; strongest spur -42.02 dBc at 12 + 2^-9 (12.00195); none over -40 dBc; jitter worst 1.435 ps at 11.9985 | 1656 / 862 s |
| words | fast | 637 words | none failing calibration; strongest spur -45.50 dBc at 12.00244; none over -40 dBc; jitter worst 1.814 ps at 12.2090 | 1317 / 960 s |
| mismatch | typical | 200 samples (seed 20261221) | none failing calibration; frac_spur median -54.91 dBc, worst -51.73 dBc (m +0.38 %, offset current -2.60 %); none over -40 dBc | 1340 / 2941 s |
| wake | typical | 100 cycles | relock median 6.44 us, worst 7.94 us; none over 10 us; all settled | 1372 / 9 s |
| wake | slow | 100 cycles | relock median 7.09 us, worst 9.20 us; none over 10 us; all settled | 2142 / 7 s |
| wake | fast | 100 cycles | relock median 5.61 us, worst 6.41 us; none over 10 us; all settled | 1669 / 9 s |

The development runs below found the offset current's error setting the spur at 12 - 2^-9 (4 of 25
samples over -40 dBc); on the characterisation of commit ae616cb (the up-switch pull-downs at w 8, the
pump table at reltol 1e-5) the whole mismatch sweep's worst sample reads -51.73 dBc, with the offset
current 2.6 % low: the finding does not stand on the built pump. The sweeps were not run again on this
state's pump (its model rows: docs/datasheet.md).

## Development runs (timing and first figures; not the targets' runs)

Run 2026-12-21 06:12 to 06:33 UTC on the tree at 238f33f-dirty (other work in progress in the tree:
model/rows.py, model/loop.py, the pump and the logic were being edited), with the cancellation DAC as
the chip runs it (model/loop.py DAC_CHIP). Unlike the targets, these read a characterisation recorded by an
earlier model bench run (named in each line), so they time the sweep and show its first figures; they
are not the sweeps' record. One core each.

| sweep | parameters (characterisation) | result (model) | sweep time |
|---|---|---|---|
| words, fast | build/fs/model-fast (06:10) | 637 words, none failing calibration. Strongest spur -48.16 dBc at 12 + 5 x 2^-11 (244 kHz, m = +2 %); no word over -40 dBc; 12 - 2^-9 reads -48.19 dBc, against the design review's -39.80 dBc there (an earlier model and characterisation). 2 of 1274 records were bounds (no line stood out). Jitter (DAC on): median 2.09 ps, worst 2.19 ps at 12.15625; 615 of 637 words over 2.0 ps (the jitter row is judged at typical only) | 948 s |
| wake, typical | build/dac/model-typ2 (05:58) | 100 cycles: relock median 6.44 us, worst 7.96 us, none over 10 us, all settled | 10 s |
| wake, slow | build/fs/model-slow3 (05:48) | median 7.18 us, worst 9.25 us, none over 10 us, all settled | 8 s |
| wake, fast | build/fs/model-fast (06:10) | median 5.63 us, worst 6.42 us, none over 10 us, all settled | 8 s |
| mismatch, typical, first 25 of the 200 samples | build/dac/model-typ2 (05:58) | median -40.30 dBc, worst -39.80 dBc (m -0.40 %, offset current -2.47 %), **4 of 25 over -40 dBc**, every worst at word 12 - 2^-9 | 194 s (200 samples: about 26 min) |

Failure found: at typical, a pump whose offset current comes out 1.6 % or more below nominal reads a
fractional spur above -40 dBc at 12 - 2^-9 (the spur tracks the offset current's error: correlation
-0.99 over the 25 samples; the up/down mismatch hardly matters at 0.35 % sigma). With the offset current's
sigma of 0.98 %, that is about one sample in twenty (4 of these 25). On the same parameters the row's
own case (m = +2 %, nominal offset current) reads -40.05 dBc at this word: 0.05 dB to spare.
