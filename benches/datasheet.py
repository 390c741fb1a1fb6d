#!/usr/bin/env python3
"""Write docs/datasheet.md from a `signoff run` (or `signoff sim`) output folder.

Usage: datasheet.py RUN_DIR OUT.md "RUN NAME" [README.md]
Reads RUN_DIR/spec/values.csv (each row's figure at each corner and sample, as signoff judged it),
RUN_DIR/spec/table.md (signoff's own table of the rows, with its status for each, copied as it stands) and
the figures that each bench printed in RUN_DIR/spec/BENCH/CORNER/run.log and post.log ("name = value"
lines, nominal runs only: mismatch samples are the rows' business; post.log, the post script's output,
wins). Every figure is a schematic simulation unless values.csv says otherwise. With README.md, the lines
between its markers "<!-- results:begin -->" and "<!-- results:end -->" are rewritten with the rows that
signoff measured (its table's lines whose status is not "not measured"). A missing folder or table, a row
with no value or missing markers fails.
"""
import csv
import os
import re
import sys

CORNERS = ("typical", "slow", "fast")

# Block figures worth a datasheet line: bench, figure, unit, words.
FIGURES = [
    ("vco", "fmin_ghz", "GHz", "VCO lowest frequency, any band, vctl 0.5 to 1.3 V"),
    ("vco", "fmax_ghz", "GHz", "VCO highest frequency, any band, vctl 0.5 to 1.3 V"),
    ("vco", "overlap_min_mhz", "MHz", "smallest overlap of adjacent bands"),
    ("vco", "kvco_min_mhz_v", "MHz/V", "local Kvco, lowest"),
    ("vco", "kvco_max_mhz_v", "MHz/V", "local Kvco, highest"),
    ("vco", "vctl_leak_na", "nA", "largest DC current into vctl while oscillating"),
    ("vco", "power_mw", "mW", "VCO power, band 8, vctl 0.9 V"),
    ("cp", "icp16_ua", "uA", "pump current at trim 16, out at 0.9 V"),
    ("cp", "offset_pct", "%", "offset (bleed) current over Icp"),
    ("cp", "mismatch_pct", "%", "up/down mismatch, nominal (rows: 20 samples)"),
    ("cp", "power_mw", "mW", "pump power at trim 16"),
    ("cp", "ibcp_ua", "uA", "pump reference from the bias cell"),
    ("cp", "ibvco_ua", "uA", "VCO tail reference from the bias cell"),
    ("pfd", "reset_ps", "ps", "PFD reset pulse"),
    ("pfd", "linearity_ps", "ps", "PFD up-minus-down linearity within 1 ns, loaded by the pump"),
    ("pfd", "power_mw", "mW", "PFD power at 100 MHz"),
    ("pfd", "fc_khz", "kHz", "open-loop unity gain at 100 uA x 60 MHz/V / 24, filter as simulated"),
    ("pfd", "pm_deg", "deg", "phase margin, same"),
    ("div", "count_errors", "", "divided periods with a wrong VCO count (2.4 and 3.4 GHz)"),
    ("div", "delay_spread_ps", "ps", "delay spread of div over moduli 8 to 15"),
    ("div", "power_mw", "mW", "div2 and mmd power at 2.4 GHz"),
    ("loop", "lock_ppm", "ppm", "closed loop: mean VCO frequency error, last 200 reference cycles"),
    ("loop", "power_mw", "mW", "closed loop: analog supply power"),
    ("loop", "pfd_lag_ns", "ns", "closed loop: mean lag of the divided edge in lock"),
    ("loop", "phase_err_start_ns", "ns", "closed loop: phase error at the start"),
    ("loop", "mod_min", "", "closed loop: least modulus in the window"),
    ("loop", "mod_max", "", "closed loop: greatest modulus in the window"),
    ("loop", "time_steps", "", "closed loop: accepted time points"),
    ("loop", "sim_minutes", "min", "closed loop: ngspice transient time"),
    ("loop", "ms_per_step", "ms", "closed loop: cost of one time point"),
    ("loop", "preset_offset_mv", "mV", "closed loop: filter preset against the settled vctl"),
    ("cycles", "count_errors", "", "ten cycles on transistors: periods with a wrong VCO count"),
    ("cycles", "correction_fc", "fC", "ten cycles: correcting charge, smaller of lead and lag"),
    ("spur", "ref_spur_dbc", "dBc", "reference spur (PFD, pump, filter on transistors; measured Kvco)"),
    ("standby", "power_mw", "mW", "standby power of the IP"),
    ("standby", "droop_mv_100us", "mV", "vctl droop over 100 us of standby"),
    ("model", "frac_spur_dbc", "dBc", "model: worst fractional spur, +-2 % mismatch"),
    ("model", "bandwidth_min_khz", "kHz", "model: least bandwidth after trim over the words"),
    ("model", "bandwidth_max_khz", "kHz", "model: greatest bandwidth after trim over the words"),
    ("model", "phase_margin_deg", "deg", "model: least phase margin after trim"),
    ("model", "jitter_ps", "ps", "model: integrated jitter 10 kHz to 50 MHz (estimate)"),
    ("model", "jitter_mash_ps", "ps", "model: the MASH's quantization alone"),
    ("model", "jitter_vco_ps", "ps", "model: the VCO's share (estimate from kicks and .noise)"),
    ("model", "jitter_pump_ps", "ps", "model: the pump's share (estimate from .noise)"),
    ("model", "jitter_bias_ps", "ps", "model: the bias's share (estimate from .noise)"),
    ("model", "jitter_filter_ps", "ps", "model: the filter's share (estimate from .noise)"),
    ("model", "relock_us", "us", "model: relock within 1 ppm after 100 us of standby"),
    ("agree", "lock_ppm", "ppm", "settling run: mean VCO frequency error, last 200 cycles"),
    ("agree", "phase_step_pct", "%", "settling run against the model: phase step"),
    ("agree", "freq_step_pct", "%", "settling run against the model: frequency step"),
    ("logic", "failures", "", "logic bench: failed cases (RTL in Icarus, no corner)"),
    ("logic", "cases", "", "logic bench: cases run"),
]

# What made each bench's figures: the datasheet and the README say it beside them.
SOURCES = [
    ("vco, cp, div, pfd, loop, cycles, spur, standby", "schematic: transistor simulations of the blocks"),
    ("model", "model: the edge-by-edge loop model, its parameters from block simulations (schematic) "
              "at the same corner in the same command; jitter and phase noise are estimates from "
              "sensitivities and device noise"),
    ("agree", "the settling run (transistor PFD, pump, filter and bias; behavioural VCO and dividers fitted "
              "to the corner's VCO table) and the model from the same corner's block simulations"),
    ("logic", "the RTL in Icarus (cocotb bench around the plant model; reset test)"),
]

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def bench_figures(*paths):
    """Every 'name = number' line of the logs that exist, in order; the last value of a name wins."""
    out = {}
    for path in paths:
        if not os.path.exists(path):
            continue
        with open(path, encoding="utf-8", errors="replace") as f:
            for line in f:
                m = LINE.match(line)
                if m:
                    try:
                        out[m.group(1)] = float(m.group(2))
                    except ValueError:
                        continue
    return out


BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def read_table(path):
    """signoff's spec/table.md: its header and its rows, as lines."""
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    with open(path, encoding="utf-8") as f:
        lines = [ln.rstrip("\n") for ln in f if ln.startswith("|")]
    if len(lines) < 3 or "Status" not in lines[0]:
        raise DatasheetError(f"{path}: no table with a Status column")
    return lines[:2], lines[2:]


def measured_rows(rows):
    """Rows of signoff's table that it measured: the last cell (Status) is not 'not measured...'."""
    out = []
    for ln in rows:
        status = ln.rstrip().rstrip("|").rsplit("|", 1)[-1].strip()
        if not status.startswith("not measured"):
            out.append(ln)
    return out


def write_readme(path, block):
    with open(path, encoding="utf-8") as f:
        text = f.read()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{path}: the markers {BEGIN} and {END} are missing or out of order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    with open(path, "w", encoding="utf-8") as f:
        f.write(head + BEGIN + "\n" + "\n".join(block) + "\n" + END + tail)


def read_rows(path):
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    rows = {}
    with open(path, newline="") as f:
        for r in csv.DictReader(f):
            if not r.get("row") or r.get("value") in (None, ""):
                raise DatasheetError(f"{path}: a row without a value: {r}")
            rows.setdefault(r["row"], []).append(r)
    return rows


def fmt(v):
    if v is None:
        return "not run"
    if float(v).is_integer() and abs(v) < 1e9:
        return f"{int(v)}"
    return f"{v:.4g}"


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__, file=sys.stderr)
        return 2
    run, out, name = argv[1:4]
    readme = argv[4] if len(argv) == 5 else None
    try:
        rows = read_rows(os.path.join(run, "spec", "values.csv"))
        table_head, table_rows = read_table(os.path.join(run, "spec", "table.md"))
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    figs = {}
    for bench in {b for b, _, _, _ in FIGURES}:
        for corner in CORNERS:
            folder = os.path.join(run, "spec", bench, corner)
            if os.path.isdir(folder):
                figs[(bench, corner)] = bench_figures(os.path.join(folder, "run.log"),
                                                      os.path.join(folder, "command.log"),
                                                      os.path.join(folder, "post.log"))
    lines = [
        "# Kutani datasheet",
        "",
        f"Generated by benches/datasheet.py from {name}; do not edit by hand. No block is drawn yet,",
        "so nothing here is extracted. Corners: typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, 125 C,",
        "resistors and capacitors high) and fast (ff, 1.89 V, -40 C, low). Rows not yet met or not yet",
        "measured stand in signoff/pending. A row's figure comes from the bench named before the dot of its",
        "figure, made as follows:",
        "",
        "| benches | figures are |",
        "|---|---|",
    ] + [f"| {b} | {s} |" for b, s in SOURCES] + [
        "",
        "![VCO tuning](plots/vco_tuning.png) ![lock transient](plots/lock_transient.png)",
        "![phase noise by source](plots/phase_noise.png)",
        "",
        "## The specification's rows, as signoff judged them (its spec/table.md)",
        "",
    ] + table_head + table_rows + [
        "",
        "## Each measured row at each corner and sample (signoff's spec/values.csv)",
        "",
        "| row | where | value | unit | netlist |",
        "|---|---|---|---|---|",
    ]
    for row, entries in rows.items():
        for r in entries:
            lines.append(f"| {row} | {r['where']} | {r['value']} | {r['unit']} | {r['netlist']} |")
    lines += ["", "## Block and loop figures (nominal runs, no mismatch)", "",
              "| bench | figure | typical | slow | fast | unit | what |", "|---|---|---|---|---|---|---|"]
    for bench, fig, unit, words in FIGURES:
        vals = [figs.get((bench, c), {}).get(fig) for c in CORNERS]
        if all(v is None for v in vals):
            continue
        lines.append(f"| {bench} | {fig} | " + " | ".join(fmt(v) for v in vals) + f" | {unit} | {words} |")
    lines += ["", "Area is not reported yet: no block is drawn.", ""]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    if readme:
        block = [f"Rows that {name} measured, as signoff judged them. Rows of figures model.* are the",
                 "model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from",
                 "sensitivities and device noise), agree.* the settling run's against the model, logic.* the",
                 "RTL's in Icarus, the others schematic simulations; docs/datasheet.md has every row, corner",
                 "and block figure:", ""]
        block += table_head + measured_rows(table_rows)
        try:
            write_readme(readme, block)
        except DatasheetError as e:
            print(f"datasheet: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
