# Kutani

Kutani is a 2.4 GHz fractional-N clock synthesizer on SKY130 at 1.8 V (plus or minus 5 %, -40 to 125 C),
product IP that supplies the sampling clock of a 10-bit time-interleaved ADC. From a 100 MHz reference it
covers 2.34 to 2.46 GHz: an LC VCO, a TSPC divide-by-2, a three-cell 2/3 multi-modulus divider (8 to 15)
driven by a pipelined second-order MASH, a tri-state PFD, a replica-servoed current-steering charge pump
with an offset current, and a passive third-order filter for a 500 kHz loop. The analog blocks are
hand-written SPICE on the kit's devices; the logic (registers, sequencer, band search, pump-current trim,
lock detection, standby and wake) is SystemVerilog; an edge-by-edge Python model, fed at each corner by
block simulations, judges the loop's spurs, dynamics, jitter and relock.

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
Rows that the signoff run of .ci/run on a clean clone of commit 9c33ad3 (2026-12-20, 88 minutes on 8 cores) measured, as signoff judged them (schematic simulations;
docs/datasheet.md has every row, corner and block figure):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| output range (transistors): lowest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at most 2.34 | 2.2703 | GHz | fast | 2.0555 | 2.2703 | met on the schematic |
| output range (transistors): highest frequency that some band reaches with the control voltage anywhere in 0.5 to 1.3 V | at least 2.46 | 2.546 | GHz | slow | 2.546 | 2.6879 | met on the schematic |
| adjacent bands overlap (transistors): the smallest overlap of any two adjacent bands, each tuned over 0.5 to 1.3 V; a gap prints negative | at least 1 | 13.89 | MHz | fast | 13.89 | 21.52 | met on the schematic |
| pump up/down mismatch before trim (transistors): the largest \|Iup - Idn\| over their mean, output held anywhere in 0.5 to 1.3 V, at trim codes 0, 16 and 31, in each fixed-seed mismatch sample | at most 2 | 0.95978 | % | fast sample 11 | 0.016181 | 0.95978 | met on the schematic |
| power in operation (transistors): mean supply power of every analog block in the closed-loop transistor run; the logic's power is the row logic_power, and the goal total_power_mw bounds their sum | at most 50 | 13.188 | mW | typical | 13.188 | 13.188 | met on the schematic |
| closed loop, every analog block as transistors and the MASH running at a fractional modulus, started from preset codes and voltages with a phase error of at least 0.5 ns: mean VCO frequency over the last 200 reference cycles against the commanded one | at most 10 | 3.0143 | ppm | typical | 3.0143 | 3.0143 | met on the schematic |
<!-- results:end -->

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that every failing
item stands on signoff/pending with its reason. The rows and parts not yet built are listed there.

**The closed loop** (bench `loop`, benches/loop.sp; schematic, typical corner; the run above): every analog
cell on transistors, the MASH in Icarus through d_cosim clocked by the transistor divider, its modulus bits
through kit inverters, the 100 MHz reference through 50 ohm and a kit inverter. Word 12 + (104858 + 1/2)/2^20
(2.420000172 GHz), band 9 and trim 16 preset, filter nodes preset at 1.011 V. The divider and the MASH are
released at 100 ns, the PFD and pump at 405 ns with the VCO 0.67 ns ahead of its locked phase
(phase_err_start_ns -0.67: the divided clock early); the run lasts
6.0 us. Over the last 200 reference cycles: lock_ppm 3.01 (limit 10), analog power 13.2 mW (limit 50),
moduli 11 to 13 with 118 changes between successive periods, mean lag of the divided edge
1.209 ns. Cost (DR-14): 406,948 time points, 82 minutes of ngspice transient time, 12.1 ms a
point, 82 minutes of wall time in a CI run of 88 minutes on 8 cores (one ngspice thread a
run). It runs at typical only: at over 30 minutes a corner, the slow and fast corners were not run; the
settling and ten-cycle runs (not built yet) stand in there. The run's time steps make the simulated VCO
about 0.35 % slower than the VCO bench (vctl locks near 1.01 V, not 0.89 V): docs/design-notes.md.

![lock transient](docs/plots/lock_transient.png) ![VCO tuning](docs/plots/vco_tuning.png)

## Set-up and use

The project needs the sign-off command `signoff` (installed on this machine; `signoff help`), ngspice 45
with Icarus Verilog for d_cosim, Icarus Verilog, Yosys (with read_slang), the sky130A kit under
`$PDK_ROOT`, GNU make and Python 3 with numpy, scipy, numba, cocotb and matplotlib (installed by both
commands below). On a fresh machine two commands do all
the set-up:

```
make loop    # the main job: the closed transistor loop at typical (about 80 minutes, one core),
             # then docs/plots/lock_transient.png
.ci/run      # installs the Python packages it uses, then `make test`: unit tests (the model's and the
             # logic's synthesis check among them), the Icarus tests of the MASH and of the logic's
             # reset, and `signoff run` on each configuration in signoff/ (every bench, the logic's
             # cocotb bench and the planted faults); prints signoff/pending
             # (88 minutes on 8 cores, nearly all of it the loop bench)
```

`make test` alone runs the tests on a machine already set up; `make logic` runs the logic's cocotb bench
and reset test alone. `make vco-plot` remakes the tuning curves;
`make datasheet` rewrites docs/datasheet.md and the table above from the last `signoff run`.

## Layout of the repository

| folder | holds |
|---|---|
| blocks/ | the eight cells, one subcircuit a file, and top.spice (the IP) |
| rtl/ | the logic: kutani_logic.sv (top) and its modules, kutani_mash2.sv |
| tb/ | the logic's cocotb bench (Icarus) and the plant model it closes its loops around (tb/plant.py) |
| benches/ | ngspice decks for signoff, their post scripts (measurements), the command benches (model, agree, spur, logic) and their characterisation, benches/dev (development decks) |
| model/ | the edge-by-edge loop model (loop, cal, rows, step, spectrum, transfer), its parameter record (params.py), the MASH's equations (mash.py), the second review's checks and the linear model of the loop's start (loop_linear.py) |
| signoff/ | kutani.toml, the locked limits, pending |
| tests/ | unit tests of every measurement and of the model, the logic's synthesis check, the Icarus tests (tests/rtl), test inputs (tests/cases), planted faults (tests/faults) |
| docs/ | datasheet, review table, design notes, architecture and rules, plots |

References, cited by title and section, not copied: "A 27-mW CMOS Fractional-N Synthesizer Using Digital
Compensation for 2.5-Mb/s GFSK Modulation" (Section IV-B2, the charge pump; Section IV-C, the pipelined
MASH); "A Lower ISM-Band Frequency Synthesizer and GMSK Data Modulator".
