"""ngspice runs for the command benches (model, agree, spur): one deck a run, in its own folder.

A command bench runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's models, temperature and vdd) and
$SIGNOFF_NETLIST (the cells). Sim writes each deck as
    title / .include header / .include netlist / [kit standard cells] / body / .end
into SIGNOFF_DIR/NAME/NAME.sp, runs `ngspice -b` there (one thread: the body's control block says so),
and raises SimError when ngspice fails, prints an error, or leaves an expected output file missing, so a
bench never prints a figure from a run that did not happen.
"""
import os
import re
import subprocess
from pathlib import Path

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
_ERROR = re.compile(r"^\s*(error|fatal)\b|doAnalyses: |simulation\(s\) aborted|Timestep too small",
                    re.IGNORECASE | re.MULTILINE)


class SimError(Exception):
    """A simulation failed, or its environment is missing."""


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise SimError(f"{name} is not set: run this through signoff")
    return value


class Sim:
    def __init__(self, workdir=None, header=None, netlist=None):
        self.workdir = Path(workdir or _env("SIGNOFF_DIR")).resolve()
        self.header = Path(header or _env("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(netlist or _env("SIGNOFF_NETLIST")).resolve()
        for f in (self.header, self.netlist):
            if not f.is_file():
                raise SimError(f"missing {f}")
        self.corner = os.environ.get("SIGNOFF_CORNER", "")

    def run(self, name, body, outputs=(), timeout_s=3600):
        """Run one deck; return its folder. outputs: files the deck must leave there."""
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        cells = ""
        if "sky130_fd_sc_hd__" in body:
            cells = f".include {os.path.expandvars(KIT_CELLS)}\n"
        deck = (f"{name} (Kutani, {self.corner or 'corner from the header'})\n"
                f".include {self.header}\n.include {self.netlist}\n{cells}{body}\n.end\n")
        (folder / f"{name}.sp").write_text(deck)
        try:
            proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                  text=True, timeout=timeout_s)
        except subprocess.TimeoutExpired as e:
            raise SimError(f"{name}: ngspice ran past {timeout_s} s") from e
        log = proc.stdout + proc.stderr
        (folder / f"{name}.log").write_text(log)
        if proc.returncode != 0 or _ERROR.search(log):
            tail = "\n".join(log.splitlines()[-15:])
            raise SimError(f"{name}: ngspice failed (exit {proc.returncode}); see {folder}/{name}.log\n{tail}")
        for out in outputs:
            if not (folder / out).is_file():
                raise SimError(f"{name}: ngspice left no {out}")
        return folder
