# Kutani

Kutani is a 2.4 GHz fractional-N clock synthesizer on SKY130 at 1.8 V (plus or minus 5 %, -40 to 125 C),
product IP that supplies the sampling clock of a 10-bit time-interleaved ADC. From a 100 MHz reference it
covers 2.34 to 2.46 GHz: an LC VCO, a TSPC divide-by-2, a three-cell 2/3 multi-modulus divider (8 to 15)
driven by a pipelined second-order MASH, a tri-state PFD, a replica-servoed current-steering charge pump
with an offset current, and a passive third-order filter for a 500 kHz loop. The analog blocks are
hand-written SPICE on the kit's devices; the logic is SystemVerilog.

```
 ref 100 MHz ──┬─> PFD ──up/dn──> CP ──icp──> LF ──vctl──> VCO ══outp/outn══╦═> BUF ──> clk_out (200 fF)
 (kit inverter)│  tri-state,    replica servo, 3rd-order   LC, 4-bit bank,  ║
               │  reset delay,  offset, trim   passive     pfet varactor    ╚═> DIV2 (TSPC /2) ──┐
               │  rst_n                                                         1.17-1.23 GHz    │
               │     ^                                                                           │
               │     └──────── div (retimed by /2) <── MMD 2/3 x3, modulus 8-15 <────────────────┘
               │                                         ^ p[2:0] (MASH 1-1, pipelined, dithered)
               └─> logic (not built yet: registers, sequencer, calibrations, lock detection)
                   BIAS: beta multiplier; pump reference (vdd/6)/R on res_high_po; vctl presets
```

## Results

<!-- results:begin -->
(written by `make datasheet` from the last `signoff run`)
<!-- results:end -->

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

## Set-up and use

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`), ngspice 45
with Icarus Verilog for d_cosim, Icarus Verilog, the sky130A kit under `$PDK_ROOT`, GNU make and Python 3
with numpy and matplotlib (installed by both commands below). On a fresh machine two commands do all the set-up:

```
make loop    # the main job: the closed transistor loop at typical, then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests, the MASH's Icarus
             # test, and `signoff run` on each configuration in signoff/; prints signoff/pending
```

`make test` alone runs the tests on a machine already set up. `make vco-plot` remakes the tuning curves.

## Layout of the repository

| folder | holds |
|---|---|
| blocks/ | the eight cells, one subcircuit a file, and top.spice (the IP) |
| rtl/ | kutani_mash2.sv |
| benches/ | ngspice decks for signoff, their post scripts (measurements), benches/dev (development decks) |
| model/ | the MASH's equations (model/mash.py) and the checks of the second review's cases |
| signoff/ | kutani.toml, the locked limits, pending |
| tests/ | unit tests of every measurement, the MASH's Icarus test (tests/rtl) |
| docs/ | datasheet, review table, design notes, architecture and rules, plots |

References, cited by title and section, not copied: "A 27-mW CMOS Fractional-N Synthesizer Using Digital
Compensation for 2.5-Mb/s GFSK Modulation" (Section IV-B2, the charge pump; Section IV-C, the pipelined
MASH); "A Lower ISM-Band Frequency Synthesizer and GMSK Data Modulator".
