"""ngspice runs for the command benches (model, agree, spur): one deck a run, in its own folder.

A command bench runs in $SIGNOFF_DIR with $SIGNOFF_HEADER (the corner's models, temperature and vdd) and
$SIGNOFF_NETLIST (the cells). Sim writes each deck as
    title / .include header / .include netlist / [kit standard cells] / body / .end
into SIGNOFF_DIR/NAME/NAME.sp, runs `ngspice -b` there (one thread: the body's control block says so),
and raises SimError when ngspice fails, prints an error, or leaves an expected output file missing, so a
bench never prints a figure from a run that did not happen.

Several threads may call run() on one Sim at once (benches/model_bench.py runs independent steps side by
side): each run is its own ngspice process in its own folder, and a second run under a name that is
running raises SimError (two runs never write one folder). abort() stops the Sim: every ngspice it has
running is killed, and any run started after it raises SimError, so a failed step leaves no simulation
running behind it.
"""
import os
import re
import subprocess
import threading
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
        self.command = ["ngspice", "-b"]       # the deck's file name is appended
        self._lock = threading.Lock()
        self._running = {}                     # name -> its ngspice process (None while starting)
        self._aborted = None                   # the reason abort() was given

    def abort(self, reason="aborted"):
        """Kill every ngspice this Sim has running; later runs raise SimError."""
        with self._lock:
            if self._aborted is None:
                self._aborted = str(reason)
            procs = [p for p in self._running.values() if p is not None]
        for p in procs:
            try:
                p.kill()
            except OSError:
                pass

    def running(self):
        """Names of the runs under way."""
        with self._lock:
            return sorted(self._running)

    def run(self, name, body, outputs=(), timeout_s=3600):
        """Run one deck; return its folder. outputs: files the deck must leave there."""
        with self._lock:
            if self._aborted is not None:
                raise SimError(f"{name}: not started, the runs were stopped ({self._aborted})")
            if name in self._running:
                raise SimError(f"{name}: another run is using its folder")
            self._running[name] = None
        try:
            return self._run(name, body, outputs, timeout_s)
        finally:
            with self._lock:
                del self._running[name]

    def _run(self, name, body, outputs, timeout_s):
        folder = self.workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        cells = ""
        if "sky130_fd_sc_hd__" in body:
            cells = f".include {os.path.expandvars(KIT_CELLS)}\n"
        deck = (f"{name} (Kutani, {self.corner or 'corner from the header'})\n"
                f".include {self.header}\n.include {self.netlist}\n{cells}{body}\n.end\n")
        (folder / f"{name}.sp").write_text(deck)
        with self._lock:
            if self._aborted is not None:
                raise SimError(f"{name}: not started, the runs were stopped ({self._aborted})")
            try:
                proc = subprocess.Popen(self.command + [f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE,
                                        stderr=subprocess.PIPE, text=True)
            except OSError as e:
                raise SimError(f"{name}: cannot start {self.command[0]}: {e}") from e
            self._running[name] = proc
        try:
            out, err = proc.communicate(timeout=timeout_s)
        except subprocess.TimeoutExpired as e:
            proc.kill()
            proc.communicate()
            raise SimError(f"{name}: ngspice ran past {timeout_s} s") from e
        except BaseException:          # the waiting thread interrupted: never leave ngspice behind
            proc.kill()
            proc.communicate()
            raise
        log = out + err
        (folder / f"{name}.log").write_text(log)
        with self._lock:
            stopped = self._aborted
        if stopped is not None:
            raise SimError(f"{name}: stopped ({stopped}); exit {proc.returncode}")
        if proc.returncode != 0 or _ERROR.search(log):
            tail = "\n".join(log.splitlines()[-15:])
            raise SimError(f"{name}: ngspice failed (exit {proc.returncode}); see {folder}/{name}.log\n{tail}")
        for f in outputs:
            if not (folder / f).is_file():
                raise SimError(f"{name}: ngspice left no {f}")
        return folder
