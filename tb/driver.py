"""Drives kutani_logic (through tb/kutani_tb.sv) from the plant of tb/plant.py, edge by edge.

One coroutine owns both clocks: it advances the plant to the next edge (reference rising or falling,
divided rising or falling), drives that edge into the simulator and, after each rising edge, reads the
logic's outputs (obs) once they have settled and hands them to the plant; likewise after each
reference falling edge, on which pfd_rst_n changes. Bus writes and pin changes are
queued as actions and applied at the next reference falling edge, half a period before the edge that
takes them.
"""
import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

import plant as pl

# obs bit fields (tb/kutani_tb.sv), least significant first
FIELDS = (("lock", 1), ("cal_fail", 1), ("cp_en", 1), ("pre", 1), ("psel", 2), ("bias_en", 1),
          ("vco_en", 1), ("div_rst_n", 1), ("pfd_rst_n", 1), ("p", 3), ("band", 4), ("trim", 5),
          ("mash_en", 1))
OBS_BITS = sum(w for _, w in FIELDS)


def decode(word):
    out, pos = {}, 0
    for name, w in FIELDS:
        out[name] = (word >> pos) & ((1 << w) - 1)
        pos += w
    return out


class Driver:
    def __init__(self, dut, plant):
        self.dut = dut
        self.p = plant
        self.ps0 = get_sim_time("ps")            # simulator time at plant time 0
        self.p.t = 0.0
        self.ref_high = False
        self.t_ref_fall = None
        self.actions = []                        # callables run at the next reference falling edge
        self.clear_bus = False
        self.obs = decode(0)
        self.obs_raw = 0
        self.unknown = []                        # (time, obs string) of unresolved readings
        self.history = []                        # (time, obs dict) at each change of obs
        self.reads = []                          # (time, addr, value) of bus reads
        self.read_req = None
        self.watch = []                          # predicates checked after each rising edge
        self.last_ps = self.ps0
        self.check_unknown_after = 0.0           # unknowns counted from this plant time on
        self.mash_edges = 0                      # divided edges with the MASH enabled
        dut.clk_ref.value = 0
        dut.clk_div.value = 0

    # ---- inputs ---------------------------------------------------------------------------------------
    def set_pin(self, name, value):
        self.actions.append(lambda: setattr(getattr(self.dut, name), "value", value))

    def deposit(self, handle, value):
        """A value forced once into a register of the logic (at the next reference falling edge)."""
        self.actions.append(lambda: setattr(handle, "value", value))

    def write(self, addr, data):
        def act():
            self.dut.we.value = 1
            self.dut.addr.value = addr
            self.dut.wdata.value = data
            self.clear_bus = True
        self.actions.append(act)

    def read(self, addr):
        def act():
            self.dut.addr.value = addr
            self.read_req = addr
        self.actions.append(act)

    def write_word(self, m):
        """Shadow registers and a commit for the word m (nint + frac / 2^20)."""
        nint = int(m)
        frac = int(round((m - nint) * (1 << 20)))
        if frac == 1 << 20:
            nint, frac = nint + 1, 0
        self.write(0x0, frac & 0xFF)
        self.write(0x1, (frac >> 8) & 0xFF)
        self.write(0x2, ((nint & 0xF) << 4) | ((frac >> 16) & 0xF))
        self.write(0x3, 0x01)
        return nint, frac

    # ---- the loop -------------------------------------------------------------------------------------
    async def _goto(self, t):
        ps = self.ps0 + int(round(t / pl.PS))
        if ps <= self.last_ps:
            ps = self.last_ps + 1                # one picosecond on: a new time step for the write
        await Timer(ps - get_sim_time("ps"), unit="ps")
        self.last_ps = ps

    async def _sample(self, t):
        await ReadOnly()
        v = self.dut.obs.value
        if not v.is_resolvable:
            if t >= self.check_unknown_after:
                self.unknown.append((t, str(v)))
            return
        w = int(v)
        if self.read_req is not None:
            self.reads.append((t, self.read_req, int(self.dut.rdata.value)
                               if self.dut.rdata.value.is_resolvable else None))
            self.read_req = None
        if w != self.obs_raw or not self.history:
            self.obs_raw = w
            self.obs = decode(w)
            self.history.append((t, dict(self.obs)))
            self.p.apply_controls(t, pl.Controls(**{k: self.obs[k] for k in pl.Controls.__slots__}))
            if self.obs["div_rst_n"] == 0 and self.p.div_high:
                self.p.div_fall_at = t + 0.2e-9  # the divider's output drops with its reset

    async def run(self, t_end, until=None):
        """Run to plant time t_end, or until until(self) is true after a rising edge. True if until
        ended the run."""
        p = self.p
        while True:
            t_rise = p.next_ref_rise()
            cands = [t_end]
            if t_rise is not None:
                cands.append(t_rise)
            if self.ref_high:
                cands.append(self.t_ref_fall)
            if p.div_fall_at is not None:
                cands.append(p.div_fall_at)
            limit = min(cands)
            t_div = p.next_div_rise(limit)
            if t_div is not None and t_div <= limit:
                t_ev, kind = t_div, "div_rise"
            elif limit == t_end:
                p.advance_to(t_end)
                await self._goto(t_end)
                return False
            elif t_rise is not None and limit == t_rise:
                t_ev, kind = t_rise, "ref_rise"
            elif self.ref_high and limit == self.t_ref_fall:
                t_ev, kind = self.t_ref_fall, "ref_fall"
            else:
                t_ev, kind = p.div_fall_at, "div_fall"

            p.advance_to(t_ev)
            await self._goto(t_ev)
            if kind == "ref_rise":
                p.on_ref_rise(t_ev)
                self.dut.clk_ref.value = 1
                self.ref_high = True
                self.t_ref_fall = t_ev + pl.T_REF / 2
                await self._sample(t_ev)
            elif kind == "ref_fall":
                self.dut.clk_ref.value = 0
                self.ref_high = False
                if self.clear_bus:
                    self.dut.we.value = 0
                    self.clear_bus = False
                if self.actions:
                    self.actions.pop(0)()
                await self._sample(t_ev)         # pfd_rst_n changes on this edge
                continue
            elif kind == "div_fall":
                self.dut.clk_div.value = 0
                p.div_high = False
                p.div_fall_at = None
                continue
            else:
                pv = self.obs["p"]
                if p.div_suppressed(t_ev):
                    p.on_div_suppressed(pv)
                    continue
                if self.obs["mash_en"]:
                    self.mash_edges += 1
                p.on_div_rise(t_ev, pv)
                self.dut.clk_div.value = 1
                p.div_high = True
                p.div_fall_at = t_ev + pl.DIV_HIGH
                await self._sample(t_ev)
            if until is not None and until(self):
                return True

    # ---- helpers for the cases -----------------------------------------------------------------------
    def first_change(self, name, value, after=0.0):
        """Plant time of the first reading at or after `after` where obs[name] == value, or None."""
        for t, o in self.history:
            if t >= after and o[name] == value:
                return t
        return None

    def changes(self, name, after=0.0):
        out, last = [], None
        for t, o in self.history:
            if o[name] != last:
                if t >= after:
                    out.append((t, o[name]))
                last = o[name]
        return out
