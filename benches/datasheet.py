#!/usr/bin/env python3
"""Write docs/datasheet.md from a `signoff run` (or `signoff sim`) output folder.

Usage: datasheet.py RUN_DIR OUT.md "RUN NAME" [README.md] [--drawn DIR ...] [--top TOP.spice]
                    [--limits LIMITS.toml]
Reads RUN_DIR/spec/values.csv (each row's figure at each corner and sample, as signoff judged it, with the
netlist it simulated: "layout" is an extracted netlist), RUN_DIR/spec/table.md (signoff's own table of the
rows, with its status for each, copied as it stands) and the figures that each bench printed in
RUN_DIR/spec/BENCH/CORNER/run.log, command.log and post.log ("name = value" lines, nominal runs only:
mismatch samples are the rows' business; post.log, the post script's output, wins). A bench that no
corner bears on (flow, logic) has one folder under spec/BENCH, whatever its name.
Each --drawn DIR is a drawn block's own run (signoff/kutani_CELL.toml): its spec/table.md and
spec/values.csv, and from DIR/report.json the figures CELL.area_um2 and CELL.wiring_fF of each cell.
--top (default blocks/top.spice) gives the pin table: its "* Ports" comment block against its
".subckt kutani" line; a port without a line there, or a line naming no port, fails. --limits (default
signoff/kutani.limits.toml when it exists) maps each row to its figure's bench, to name the benches that
simulated an extracted netlist. With README.md, the lines between its markers "<!-- results:begin -->"
and "<!-- results:end -->" are rewritten with the rows that signoff measured (its tables' lines whose
status is not "not measured"), the drawn blocks' runs included. A missing folder, table, report.json or
figure, a row with no value or missing markers fails (exit 1).
"""
import csv
import json
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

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
    ("model", "jitter_dac_ps", "ps", "model: the cancellation DAC's device noise share (estimate)"),
    ("model", "jitter_dac_off_ps", "ps", "model: integrated jitter with the cancellation DAC off (estimate)"),
    ("model", "relock_us", "us", "model: relock within 1 ppm after 100 us of standby"),
    ("agree", "lock_ppm", "ppm", "settling run: mean VCO frequency error, last 200 cycles"),
    ("agree", "phase_step_pct", "%", "settling run against the model: phase step"),
    ("agree", "freq_step_pct", "%", "settling run against the model: frequency step"),
]

# Figures of benches that no corner bears on (no_corners in the configuration): one folder each.
FLAT_FIGURES = [
    ("logic", "failures", "", "logic bench: failed cases (RTL in Icarus)"),
    ("logic", "cases", "", "logic bench: cases run"),
    ("logic", "reset_unknowns", "", "logic bench: output bits ever unknown after reset (RTL)"),
    ("flow", "setup_slack_ns", "ns", "routed logic: worst setup slack, slow and fast Liberty"),
    ("flow", "hold_slack_ns", "ns", "routed logic: worst hold slack, slow and fast Liberty"),
    ("flow", "route_violations", "", "routed logic: routing DRC and antenna violations"),
    ("flow", "period_ns", "ns", "routed logic: the divided clock's period as constrained"),
    ("flow", "power_mw", "mW", "routed logic: power at typical Liberty, 100 MHz"),
    ("flow", "gl_reset_unknowns", "", "routed logic: output bits ever unknown after reset (gate level)"),
]

# Power by block: bench, figure, words. Each bench's own load and operating point (see FIGURES).
POWER = [
    ("vco", "power_mw", "VCO core, band 8, vctl 0.9 V"),
    ("vco", "buf_power_mw", "clock buffer into the 200 fF tree"),
    ("cp", "power_mw", "charge pump at trim 16"),
    ("cp", "bias_power_mw", "bias cell"),
    ("pfd", "power_mw", "PFD at 100 MHz"),
    ("div", "power_mw", "div2 and mmd at 2.4 GHz"),
]

# What made each bench's figures: the datasheet and the README say it beside them.
SOURCES = [
    ("vco, cp, div, pfd, loop, cycles, spur, standby, bias", "schematic: transistor simulations of the blocks"),
    ("model", "model: the edge-by-edge loop model, its parameters from block simulations (schematic) "
              "at the same corner in the same command; jitter and phase noise are estimates from "
              "sensitivities and device noise"),
    ("agree", "the settling run (transistor PFD, pump, filter and bias; behavioural VCO and dividers fitted "
              "to the corner's VCO table) and the model from the same corner's block simulations"),
    ("logic", "the RTL in Icarus (cocotb bench around the plant model; reset test)"),
    ("flow", "the routed logic (the kit's stock OpenROAD flow, sky130hd; timing at the kit's slow and "
             "fast Liberty with a 5 % derate; power at typical Liberty, 100 MHz)"),
]

# values.csv's netlist column, in the datasheet's words.
NETLIST_WORDS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted",
                 "configured": "configured (command bench)"}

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


def netlist_words(value):
    """values.csv's netlist column in the datasheet's words: 'layout' is an extracted netlist."""
    return NETLIST_WORDS.get(value, value)


def corner_figures(run, benches):
    """{(bench, corner): figures} for the corner folders that exist under RUN/spec/BENCH."""
    figs = {}
    for bench in benches:
        for corner in CORNERS:
            folder = os.path.join(run, "spec", bench, corner)
            if os.path.isdir(folder):
                figs[(bench, corner)] = bench_figures(os.path.join(folder, "run.log"),
                                                      os.path.join(folder, "command.log"),
                                                      os.path.join(folder, "post.log"))
    return figs


def flat_figures(run, bench):
    """Figures of a bench that no corner bears on: its one folder under RUN/spec/BENCH (signoff names it
    after the first corner; any single name is taken). None when the bench did not run; two folders fail."""
    top = os.path.join(run, "spec", bench)
    if not os.path.isdir(top):
        return None
    subs = sorted(d for d in os.listdir(top) if os.path.isdir(os.path.join(top, d)))
    if len(subs) != 1:
        raise DatasheetError(f"{top}: a bench with no corners should have one folder, found {subs}")
    folder = os.path.join(top, subs[0])
    return bench_figures(*(os.path.join(folder, n) for n in ("run.log", "command.log", "post.log")))


def row_benches(path):
    """{row: bench} from a limits file's [[spec]] tables (figure = "BENCH.NAME")."""
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: {e}") from None
    out = {}
    for spec in data.get("spec", []):
        if "name" in spec and "." in spec.get("figure", ""):
            out[spec["name"]] = spec["figure"].split(".", 1)[0]
    return out


def extracted_benches(rows, benches):
    """(benches, rows) that signoff simulated with an extracted netlist (values.csv netlist 'layout');
    a row that the limits do not map is named by itself."""
    rows_x = [row for row, entries in rows.items() if any(netlist_words(r.get("netlist")) == "extracted" for r in entries)]
    names = sorted({benches.get(row, f"row {row}") for row in rows_x})
    return names, rows_x


def deck_extracted(run):
    """{bench: sorted cells} whose netlist signoff took from its extraction in this run: the cells.spice
    that signoff writes for each bench and corner names such a cell "* NAME, extracted by ..."."""
    out = {}
    spec = os.path.join(run, "spec")
    if not os.path.isdir(spec):
        raise DatasheetError(f"{spec}: no such folder")
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        for corner in sorted(os.listdir(folder)):
            path = os.path.join(folder, corner, "cells.spice")
            if not os.path.isfile(path):
                continue
            with open(path, errors="replace") as f:
                for line in f:
                    m = re.match(r"^\*\s+(\S+), extracted by\b", line)
                    if m:
                        out.setdefault(bench, set()).add(m.group(1))
    return {b: sorted(c) for b, c in out.items()}


def read_drawn(folder):
    """A drawn block's run: its name, {cell: (area_um2, wiring_fF)}, table head and rows, values.csv rows."""
    path = os.path.join(folder, "report.json")
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    try:
        with open(path, encoding="utf-8") as f:
            figures = json.load(f)["figures"]
    except (ValueError, KeyError, TypeError) as e:
        raise DatasheetError(f"{path}: no figures ({e})") from None
    cells = {}
    for key in figures:
        if key.endswith(".area_um2"):
            cell = key[: -len(".area_um2")]
            try:
                area = float(figures[key])
                wiring = float(figures[f"{cell}.wiring_fF"])
            except KeyError:
                raise DatasheetError(f"{path}: {cell}.area_um2 but no {cell}.wiring_fF") from None
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: {cell}'s area or wiring is not a number") from None
            cells[cell] = (area, wiring)
    if not cells:
        raise DatasheetError(f"{path}: no CELL.area_um2 figure")
    head, table = read_table(os.path.join(folder, "spec", "table.md"))
    rows = read_rows(os.path.join(folder, "spec", "values.csv"))
    return os.path.basename(os.path.normpath(folder)), cells, head, table, rows


PORT_NAMES = re.compile(r"^([A-Za-z_]\w*?)(\d+)\.\.\1(\d+)$")


def expand_names(text):
    """'b0..b3 vdd' -> ['b0', 'b1', 'b2', 'b3', 'vdd']."""
    out = []
    for word in text.split():
        m = PORT_NAMES.match(word)
        if m:
            lo, hi = int(m.group(2)), int(m.group(3))
            if lo > hi:
                raise DatasheetError(f"port range {word} runs backwards")
            out += [f"{m.group(1)}{k}" for k in range(lo, hi + 1)]
        else:
            out.append(word)
    return out


def read_pins(path, subckt="kutani"):
    """[(positions, pins, words)]: each line of the '* Ports' comment block with its pins' places in the
    .subckt line (1 = first), in the order of its first pin. Every port needs a line and every name a port."""
    if not os.path.exists(path):
        raise DatasheetError(f"no {path}")
    with open(path, encoding="utf-8") as f:
        lines = f.read().splitlines()
    groups, ports = [], None
    in_ports = False
    for k, ln in enumerate(lines):
        if ln.strip().lower() == "* ports":
            in_ports = True
            continue
        if in_ports:
            m = re.match(r"^\*\s{2,}(\S.*?)\s{2,}(\S.*)$", ln)
            if m:
                groups.append((expand_names(m.group(1)), m.group(2).strip()))
                continue
            in_ports = False
        toks = ln.split()
        if len(toks) >= 2 and toks[0].lower() == ".subckt" and toks[1] == subckt:
            ports = toks[2:]
            for cont in lines[k + 1:]:
                if not cont.startswith("+"):
                    break
                ports += cont[1:].split()
    if ports is None:
        raise DatasheetError(f"{path}: no .subckt {subckt} line")
    if not groups:
        raise DatasheetError(f"{path}: no '* Ports' comment block")
    ports = [p for p in ports if "=" not in p]
    named = [n for names, _ in groups for n in names]
    twice = sorted({n for n in named if named.count(n) > 1})
    missing = [p for p in ports if p not in named]
    extra = [n for n in named if n not in ports]
    if twice or missing or extra:
        raise DatasheetError(f"{path}: ports without a comment line: {missing}; comment lines naming no "
                             f"port: {extra}; described twice: {twice}")
    out = [([ports.index(n) + 1 for n in names], names, words) for names, words in groups]
    return sorted(out, key=lambda g: min(g[0]))


def power_table(figs):
    """Lines of the power-by-block table: each block figure by corner, their sum, the loop's total."""
    lines = ["| block | bench.figure | typical | slow | fast |", "|---|---|---|---|---|"]
    sums = [0.0] * len(CORNERS)
    for bench, fig, words in POWER:
        vals = [figs.get((bench, c), {}).get(fig) for c in CORNERS]
        for k, v in enumerate(vals):
            sums[k] = None if v is None or sums[k] is None else sums[k] + v
        lines.append(f"| {words} | {bench}.{fig} | " + " | ".join(fmt(v) for v in vals) + " |")
    lines.append("| sum of the blocks above, each at its own bench's operating point | | "
                 + " | ".join(fmt(v) for v in sums) + " |")
    loop = [figs.get(("loop", c), {}).get("power_mw") for c in CORNERS]
    lines.append("| the closed loop's analog supply, in lock | loop.power_mw | "
                 + " | ".join(fmt(v) for v in loop) + " |")
    return lines


def parse_args(argv):
    """(positional, {'drawn': [...], 'top': path, 'limits': path}); None when the form is wrong."""
    pos, opts = [], {"drawn": [], "top": os.path.join(ROOT, "blocks", "top.spice"), "limits": None}
    args = list(argv[1:])
    while args:
        a = args.pop(0)
        if a in ("--drawn", "--top", "--limits"):
            if not args or args[0].startswith("--"):
                return None
            v = args.pop(0)
            if a == "--drawn":
                opts["drawn"].append(v)
            else:
                opts[a[2:]] = v
        elif a.startswith("--"):
            return None
        else:
            pos.append(a)
    if len(pos) not in (3, 4):
        return None
    if opts["limits"] is None:
        default = os.path.join(ROOT, "signoff", "kutani.limits.toml")
        opts["limits"] = default if os.path.exists(default) else ""
    return pos, opts


def main(argv):
    parsed = parse_args(argv)
    if parsed is None:
        print(__doc__, file=sys.stderr)
        return 2
    pos, opts = parsed
    run, out, name = pos[:3]
    readme = pos[3] if len(pos) == 4 else None
    try:
        rows = read_rows(os.path.join(run, "spec", "values.csv"))
        table_head, table_rows = read_table(os.path.join(run, "spec", "table.md"))
        drawn = [read_drawn(d) for d in opts["drawn"]]
        pins = read_pins(opts["top"])
        benches = row_benches(opts["limits"]) if opts["limits"] else {}
        x_benches, x_rows = extracted_benches(rows, benches)
        x_cells = deck_extracted(run)
        figs = corner_figures(run, {b for b, _, _, _ in FIGURES} | {b for b, _, _ in POWER})
        flat = {b: flat_figures(run, b) for b in {b for b, _, _, _ in FLAT_FIGURES}}
    except DatasheetError as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    # the drawn blocks named where signoff wrote their extracted netlists (cells.spice); values.csv
    # alone marks a row extracted without naming the block
    x_names = ", ".join(sorted({c for cs in x_cells.values() for c in cs})) or "drawn blocks"
    if x_benches:
        extracted = ("extracted where signoff simulated a drawn block's extracted netlist (values.csv: "
                     f"layout): {', '.join(x_benches)}; schematic otherwise")
    else:
        extracted = "no row of this run is marked extracted in values.csv"
    if x_cells:
        by_cells = {}
        for b, cells in x_cells.items():
            by_cells.setdefault(", ".join(cells), []).append(b)
        extracted += "; " + "; ".join(
            f"the extracted {c} (signoff's extraction in this run, its cells.spice) in {', '.join(bs)}"
            for c, bs in sorted(by_cells.items()))
    lines = [
        "# Kutani datasheet",
        "",
        f"Generated by benches/datasheet.py from {name}; do not edit by hand. Corners: typical (tt, 1.8 V,",
        "27 C), slow (ss, 1.71 V, 125 C, resistors and capacitors high) and fast (ff, 1.89 V, -40 C, low).",
        "Rows not yet met or not yet measured stand in signoff/pending. A row's figure comes from the bench",
        "named before the dot of its figure, made as follows; each row's netlist column says schematic or",
        "extracted as signoff simulated it:",
        "",
        "| benches | figures are |",
        "|---|---|",
        f"| vco, cp, div, pfd, loop, cycles, spur, standby, bias | schematic transistor simulations of the blocks; "
        f"{extracted} |",
    ] + [f"| {b} | {s} |" for b, s in SOURCES[1:]] + [
        "",
        "![VCO tuning](plots/vco_tuning.png) ![lock transient](plots/lock_transient.png)",
        "![phase noise by source](plots/phase_noise.png)",
        "",
        "## Pins (from blocks/top.spice: its port comments and its .subckt kutani line)",
        "",
        "| pins | place in .subckt | what |",
        "|---|---|---|",
    ] + [f"| {' '.join(names)} | {', '.join(map(str, places))} | {w} |" for places, names, w in pins] + [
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
            lines.append(f"| {row} | {r['where']} | {r['value']} | {r['unit']} | {netlist_words(r['netlist'])} |")
    lines += ["", "## Block and loop figures (nominal runs, no mismatch)", "",
              "| bench | figure | typical | slow | fast | unit | netlist | what |",
              "|---|---|---|---|---|---|---|---|"]
    for bench, fig, unit, words in FIGURES:
        vals = [figs.get((bench, c), {}).get(fig) for c in CORNERS]
        if all(v is None for v in vals):
            continue
        made = ("model" if bench == "model" else "settling run and model" if bench == "agree" else
                f"extracted {', '.join(x_cells[bench])}, schematic otherwise" if bench in x_cells else
                f"extracted {x_names}, schematic otherwise" if bench in x_benches else "schematic")
        lines.append(f"| {bench} | {fig} | " + " | ".join(fmt(v) for v in vals)
                     + f" | {unit} | {made} | {words} |")
    lines += ["", "## Logic figures (no corner: the RTL, and the routed logic at its own Liberty corners)", "",
              "| bench | figure | value | unit | what |", "|---|---|---|---|---|"]
    for bench, fig, unit, words in FLAT_FIGURES:
        v = (flat[bench] or {}).get(fig)
        if flat[bench] is None:
            continue
        lines.append(f"| {bench} | {fig} | {fmt(v)} | {unit} | {words} |")
    lines += ["", "## Power by block (mW, nominal runs; each block at its own bench's operating point, its netlist",
              "as in the table of block figures; the loop's total beside them)", ""]
    lines += power_table(figs)
    lines += ["", "## Drawn blocks (extracted: each block's own signoff run)", ""]
    if not drawn:
        lines += ["No drawn block's run was given.", ""]
    else:
        lines += ["| block | run | area | extracted wiring capacitance |", "|---|---|---|---|"]
        for run_name, cells, _, _, _ in drawn:
            for cell, (area, wiring) in cells.items():
                lines.append(f"| {cell} | {run_name} | {area:.0f} um2 ({area / 1e6:.4f} mm2) | {wiring:.1f} fF |")
        lines += [""]
        for run_name, cells, head, table, d_rows in drawn:
            lines += [f"### {', '.join(cells)} ({run_name}: extracted netlist)", ""]
            lines += [" ".join(f"![layout of {c}](plots/layout_{c}.png)" for c in cells), ""]
            lines += head + table + ["", "| row | where | value | unit | netlist |", "|---|---|---|---|---|"]
            for row, entries in d_rows.items():
                for r in entries:
                    lines.append(f"| {row} | {r['where']} | {r['value']} | {r['unit']} | "
                                 f"{netlist_words(r['netlist'])} |")
            lines += [""]
    with open(out, "w") as f:
        f.write("\n".join(lines))
    if readme:
        block = [f"Rows that {name} measured, as signoff judged them. Rows of figures model.* are the",
                 "model's (the edge-by-edge model on the corner's block simulations; jitter an estimate from",
                 "sensitivities and device noise), agree.* the settling run's against the model, logic.* the",
                 "RTL's in Icarus, flow.* the routed logic's, the others transistor simulations "
                 + (f"(extracted {x_names} in {', '.join(x_benches)}; schematic otherwise)" if x_benches
                    else "(schematic)") + ";",
                 ] + ([f"in {', '.join(sorted(x_cells))} signoff simulated the extracted "
                       f"{', '.join(sorted({c for cs in x_cells.values() for c in cs}))} (its cells.spice), "
                       "though the Status column says schematic;"] if x_cells else []) + [
                 "docs/datasheet.md has every row, corner and block figure:", ""]
        block += table_head + measured_rows(table_rows)
        for run_name, cells, head, table, _ in drawn:
            block += ["", f"The drawn {', '.join(cells)}'s own run ({run_name}, extracted):", ""]
            block += head + measured_rows(table)
        try:
            write_readme(readme, block)
        except DatasheetError as e:
            print(f"datasheet: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
