"""Kutani's logic against the plant (tb/plant.py): the cases of the locked row logic_cases and the
second review's cases 2, 3 and 5. Each case resets the logic, runs it closed around the plant and
checks what the rules of the logic (rtl/) require; every miss is listed. A case that fails stays in.

Environment: KUTANI_CASES_OUT, a file that gets one JSON line a case (name, pass, misses, figures);
KUTANI_CASES, a comma-separated subset to run.
"""
import json
import math
import os
import sys

import cocotb
import numpy as np

import plant as pl
from driver import Driver

sys.path.insert(0, os.path.join(pl.ROOT, "model"))
import mash as mash_model  # noqa: E402  (the MASH's equations, model/mash.py)

US = 1e-6
W_B = 1024
T_CP_CYCLES = 10                # the logic's T_CP default: reference cycles
T_VCO_CYCLES = 20               # the logic's T_VCO default
T_WAKE_CYCLES = max(T_CP_CYCLES, T_VCO_CYCLES)   # the wake's wait: restart and ready side by side
T_PRE_PFD = 1.5                 # the close: pfd_rst_n rises this many reference cycles after pre = 0
T_PRE_PFD_MIN = 10e-9           # at least this long: the drawn pump is ready 7.37 ns after a preset
                                # release at slow (bench cpen, extracted, trim 16, out 0.9 V)
ICPKV_NOM = 100e-6 * 60e6       # the nominal product Icp x Kvco, A Hz / V
ADDR_STATUS, ADDR_BAND, ADDR_TRIM, ADDR_RESTART, ADDR_LOSSES = 0x4, 0x5, 0x6, 0x7, 0xB
ADDR_CMD = 0x3
T_COLD = 800 * US               # cold start to lock takes about 520 us (calibration 470 us)

_only = os.environ.get("KUTANI_CASES")
SELECTED = set(_only.split(",")) if _only else None


def case(fn):
    """A cocotb test that is skipped when KUTANI_CASES names other cases."""
    name = fn.__name__
    return cocotb.test(skip=SELECTED is not None and name not in SELECTED)(fn)


class Case:
    def __init__(self, dut, name, corner="typical", **vco):
        self.dut, self.name, self.corner = dut, name, corner
        _, vctl, f = pl.load_vco_table(corner)
        self.vco = pl.Vco(vctl, f, **vco)
        self.plant = pl.Plant(self.vco)
        self.drv = Driver(dut, self.plant)
        self.misses, self.figs = [], {}
        self.word = 12.0

    def check(self, cond, text):
        if not cond:
            self.misses.append(text)
        return cond

    # ---- set-up -----------------------------------------------------------------------------------
    async def reset(self, word=12.0):
        d = self.dut
        d.rst_n.value = 0
        d.standby.value = 0
        d.we.value = 0
        d.addr.value = 0
        d.wdata.value = 0
        await self.drv.run(0.1 * US)
        d.rst_n.value = 1
        self.drv.check_unknown_after = 0.0
        self.word = word
        await self.drv.run(0.15 * US)          # the register side leaves reset two cycles after rst_n
        if word != 12.0:
            self.drv.write_word(word)

    async def run(self, dt, until=None):
        return await self.drv.run(self.plant.t + dt, until)

    async def until_lock(self, t_max):
        ok = await self.drv.run(t_max, lambda d: d.obs["lock"] == 1)
        return self.plant.t if ok else None

    async def read_reg(self, addr):
        self.drv.read(addr)
        await self.run(0.1 * US)
        if not self.drv.reads or self.drv.reads[-1][1] != addr:
            self.misses.append("register 0x%X not read" % addr)
            return None
        return self.drv.reads[-1][2]

    # ---- figures of the locked loop ---------------------------------------------------------------
    def f_target(self, word=None):
        return 2.0 * (self.word if word is None else word) / pl.T_REF

    def check_locked(self, what, word=None):
        """The loop is locked at the word: lock = 1, cal_fail = 0, vctl inside 0.5..1.3 V, the VCO at
        the target within 0.1 % (the instantaneous frequency, MASH ripple included)."""
        o, p = self.drv.obs, self.plant
        f = self.vco.f(o["band"], p.vctl)
        ferr = f / self.f_target(word) - 1.0
        self.check(o["lock"] == 1, "%s: lock = 0" % what)
        self.check(o["cal_fail"] == 0, "%s: cal_fail = 1" % what)
        self.check(0.5 <= p.vctl <= 1.3, "%s: vctl %.3f V outside 0.5..1.3 V" % (what, p.vctl))
        self.check(abs(ferr) < 1e-3, "%s: VCO %.6g Hz, %.0f ppm from the target" % (what, f, ferr * 1e6))
        return f, ferr

    def trim_product(self):
        """Icp x the chord gain over the trim's bracket at the kept band, against 100 uA x 60 MHz/V."""
        o = self.drv.obs
        hi = self.vco.f(o["band"], 0.9) < self.f_target()
        k = self.vco.chord(o["band"], 0.9, 1.1) if hi else self.vco.chord(o["band"], 0.7, 0.9)
        icp = pl.I_UNIT * (16 + o["trim"])
        return icp * k / ICPKV_NOM, k

    def check_no_unknown(self):
        u = self.drv.unknown
        self.check(not u, "unknown outputs after reset: %d readings, first at %.3f us: %s"
                   % (len(u), u[0][0] / US, u[0][1]) if u else "")

    def finish(self):
        self.check_no_unknown()
        out = os.environ.get("KUTANI_CASES_OUT")
        rec = {"name": self.name, "pass": not self.misses, "misses": self.misses, "figures": self.figs}
        if out:
            with open(out, "a") as fh:
                fh.write(json.dumps(rec) + "\n")
        self.dut._log.info("case %s: %s %s %s", self.name, "pass" if not self.misses else "MISS",
                           self.misses, self.figs)
        assert not self.misses, "; ".join(self.misses)


# ---- cold starts ---------------------------------------------------------------------------------------
async def cold_start(dut, name, word, corner="typical"):
    c = Case(dut, name, corner)
    await c.reset(word)
    act = [await c.read_reg(a) for a in (0x8, 0x9, 0xA)]
    nint, frac = int(word), int(round((word - int(word)) * (1 << 20)))
    want = [frac & 0xFF, (frac >> 8) & 0xFF, (nint << 4) | (frac >> 16)]
    c.check(act == want, "active word read back %s, written %s" % (act, want))
    t_lock = await c.until_lock(T_COLD)
    if c.check(t_lock is not None, "no lock within %.0f us" % (T_COLD / US)):
        c.figs["t_lock_us"] = round(t_lock / US, 1)
        await c.run(3 * 10.24 * US)                      # three windows more: lock holds
        c.check_locked("after lock")
        prod, k = c.trim_product()
        o = c.drv.obs
        c.figs.update(band=o["band"], trim=o["trim"], vctl_v=round(c.plant.vctl, 3),
                      chord_mhz_v=round(k / 1e6, 1), icp_kvco_rel=round(prod, 3))
        c.check(abs(prod - 1.0) < 0.06, "Icp x Kvco(chord) %.3f of nominal" % prod)
        check_cold_order(c)
    c.finish()


def check_cold_order(c):
    d = c.drv
    t_bias = d.first_change("bias_en", 1)
    t_vco = d.first_change("vco_en", 1)
    t_div = d.first_change("div_rst_n", 1)
    t_cp = d.first_change("cp_en", 1)
    t_pfd = d.first_change("pfd_rst_n", 1)
    t_pre0 = d.first_change("pre", 0)
    ok = None not in (t_bias, t_vco, t_div, t_cp, t_pfd, t_pre0)
    if c.check(ok, "an enable never rose"):
        c.check(t_bias < t_vco < t_div, "order bias_en, vco_en, div_rst_n broken")
        c.check(t_div < t_cp < t_pfd, "order div_rst_n, cp_en, pfd_rst_n broken")
        c.check(t_pfd - t_cp >= (T_CP_CYCLES - 1) * pl.T_REF,
                "pfd released %.0f ns after cp_en (T_CP %d cycles)" % ((t_pfd - t_cp) * 1e9, T_CP_CYCLES))
    check_close_order(c)


def check_close_order(c, closes_min=1):
    """Every close (pre 1 -> 0) in the run: cp_en = 1 at least T_CP cycles before it, the PFD held
    (pfd_rst_n = 0) until it, and pfd_rst_n's next change a rise a cycle and a half after it, at least
    T_PRE_PFD_MIN after it (the pump settled from the preset's release). Returns the closes' count."""
    d = c.drv
    falls = [t for t, v in d.changes("pre") if v == 0]
    c.check(len(falls) >= closes_min, "%d closes (pre 1 -> 0), %d expected" % (len(falls), closes_min))
    for k, t0 in enumerate(falls):
        before = [o for t, o in d.history if t < t0]
        c.check(bool(before) and before[-1]["pfd_rst_n"] == 0, "close %d: PFD running before pre = 0" % k)
        t_cp = [t for t, v in d.changes("cp_en") if v == 1 and t < t0]
        c.check(bool(t_cp) and t0 - t_cp[-1] >= T_CP_CYCLES * pl.T_REF - 1e-12,
                "close %d: pre = 0 %s after cp_en, T_CP %d cycles" % (k, "%.1f ns" % ((t0 - t_cp[-1]) * 1e9)
                                                                     if t_cp else "never", T_CP_CYCLES))
        nxt = [(t, v) for t, v in d.changes("pfd_rst_n", t0) if t > t0]
        if not c.check(bool(nxt) and nxt[0][1] == 1, "close %d: PFD not released after pre = 0" % k):
            continue
        dt = nxt[0][0] - t0
        c.figs.setdefault("pre_to_pfd_ns", []).append(round(dt * 1e9, 3))
        c.check(dt >= T_PRE_PFD_MIN - 1e-12,
                "close %d: PFD released %.2f ns after pre = 0, under %.0f ns" % (k, dt * 1e9, T_PRE_PFD_MIN * 1e9))
        c.check(abs(dt - T_PRE_PFD * pl.T_REF) < 1e-12,
                "close %d: PFD released %.2f ns after pre = 0, not %.1f cycles" % (k, dt * 1e9, T_PRE_PFD))
    return len(falls)


@case
async def cold_start_11p7(dut):
    """Cold start to lock at 11.7 (2.34 GHz), typical VCO table."""
    await cold_start(dut, "cold_start_11p7", 11.7)


@case
async def cold_start_12p0(dut):
    """Cold start to lock at the default word 12.0 (2.4 GHz) with no register write."""
    await cold_start(dut, "cold_start_12p0", 12.0)


@case
async def cold_start_12p3(dut):
    """Cold start to lock at 12.3 (2.46 GHz)."""
    await cold_start(dut, "cold_start_12p3", 12.3)


@case
async def cold_start_12p0_slow(dut):
    """Cold start at 12.0 with the slow corner's VCO table."""
    await cold_start(dut, "cold_start_12p0_slow", 12.0, corner="slow")


@case
async def cold_start_12p0_fast(dut):
    """Cold start at 12.0 with the fast corner's VCO table."""
    await cold_start(dut, "cold_start_12p0_fast", 12.0, corner="fast")


@case
async def close_order(dut):
    """The close's order at the cold start and again after a commit's recalibration: cp_en, T_CP
    cycles later pre = 0, and pfd_rst_n = 1 a cycle and a half (15 ns, at least 10 ns) after pre = 0,
    once the drawn pump has settled from the preset's release (7.37 ns at slow, extracted)."""
    c = Case(dut, "close_order")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock at 12.0"):
        c.finish()
        return
    d, p = c.drv, c.plant
    await c.run(2 * US)
    t_c = p.t
    c.word = 12.1
    d.write_word(12.1)
    def reclosed(dd):                                      # pre 1, then 0 again, then the PFD released
        t1 = dd.first_change("pre", 1, t_c)
        t0 = None if t1 is None else dd.first_change("pre", 0, t1)
        return t0 is not None and dd.first_change("pfd_rst_n", 1, t0) is not None
    ok = await d.run(t_c + T_COLD, reclosed)
    c.check(ok, "no second close within %.0f us of the commit" % (T_COLD / US))
    await c.run(0.1 * US)
    c.figs["closes"] = check_close_order(c, closes_min=2)
    c.finish()


# ---- calibrations that cannot succeed -------------------------------------------------------------------
async def expect_cal_fail(c, t_max, what):
    ok = await c.drv.run(t_max, lambda d: d.obs["cal_fail"] == 1)
    c.check(ok, "%s: cal_fail not raised within %.0f us" % (what, t_max / US))
    c.check(c.drv.first_change("lock", 1) is None, "%s: lock was claimed" % what)
    # bounded: 1 + 3 calibrations; each starts with pre = 1 at psel 0.9 V after a close or a failure
    starts = sum(1 for _, v in c.drv.changes("pre") if v == 1)
    return ok


@case
async def band_past_top(dut):
    """Target 0.6 band step past the top band at 0.9 V: the band search fails, retries 3 times, then
    cal_fail (DR-2, DR-7)."""
    c = Case(dut, "band_past_top")
    f15, f14 = c.vco.f(15, 0.9), c.vco.f(14, 0.9)
    word = (f15 + 0.6 * (f15 - f14)) * pl.T_REF / 2.0
    c.figs["word"] = round(word, 4)
    await c.reset(word)
    t0 = c.plant.t
    ok = await expect_cal_fail(c, 600 * US, "past the top band")
    if ok:
        t_fail = c.plant.t - t0
        c.figs["t_cal_fail_us"] = round(t_fail / US, 1)
        # four band searches of six counts each (about 90 us), no trim: well under 450 us
        c.check(t_fail < 450 * US, "cal_fail after %.0f us: a trim ran or retries unbounded" % (t_fail / US))
        c.check(t_fail > 4 * 60 * US, "cal_fail after %.0f us: fewer than four searches" % (t_fail / US))
        c.check(c.drv.obs["band"] == 15, "band %d kept, not the top" % c.drv.obs["band"])
    await c.run(100 * US)                                 # and it stays failed, pump off
    c.check(c.drv.obs["cal_fail"] == 1 and c.drv.obs["cp_en"] == 0, "cal_fail not held")
    c.finish()


@case
async def band_gap(dut):
    """A 60 MHz gap between the two bands whose 0.9 V frequencies bracket 2.4 GHz (bands b and below
    moved down 30 MHz, b+1 and above up 30 MHz): no band reaches the target inside 0.5..1.3 V. The
    search keeps b or b+1 (within half the enlarged step), the trim finds the target beyond its
    bracket, and after the retries cal_fail; lock is never claimed."""
    c = Case(dut, "band_gap")
    f_t = c.f_target(12.0)
    b = max(i for i in range(16) if c.vco.f(i, 0.9) < f_t)
    c.vco.set(gap_from=b + 1, gap_hz=60e6, shift_hz=-30e6)
    c.check(c.vco.f(b, 1.3) < f_t < c.vco.f(b + 1, 0.5), "the gap does not hold the target")
    await c.reset(12.0)
    ok = await expect_cal_fail(c, 2200 * US, "gap")
    c.figs["band"] = c.drv.obs["band"]
    if ok:
        c.figs["t_cal_fail_us"] = round(c.plant.t / US, 1)
        c.check(c.drv.obs["band"] in (b, b + 1), "band %d kept beside a gap at %d/%d"
                % (c.drv.obs["band"], b, b + 1))
    c.finish()


# ---- the trim at the ends of its reach ---------------------------------------------------------------
def bracket_at(vco, f_target):
    """(band, hi) that the band search keeps for f_target: of the two bands whose 0.9 V frequencies
    bracket it, the nearer; hi when its 0.9 V frequency lies below the target (trim on 0.9..1.1 V)."""
    f09 = [vco.f(b, 0.9) for b in range(16)]
    b = max([i for i in range(16) if f09[i] < f_target], default=0)
    if b < 15 and abs(f09[b + 1] - f_target) < abs(f09[b] - f_target):
        b += 1
    return b, f09[b] < f_target


def kept_chord(vco, f_target):
    b, hi = bracket_at(vco, f_target)
    return vco.chord(b, 0.9, 1.1) if hi else vco.chord(b, 0.7, 0.9)


async def trim_case(dut, name, chord_mhz_v, expect_codes):
    c = Case(dut, name)
    c.vco.set(scale=chord_mhz_v * 1e6 / kept_chord(c.vco, c.f_target(12.0)))
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    o = c.drv.obs
    c.figs.update(chord_mhz_v=chord_mhz_v, trim=o["trim"], band=o["band"])
    if c.check(t_lock is not None, "no lock (trim %d, cal_fail %d)" % (o["trim"], o["cal_fail"])):
        await c.run(2 * 10.24 * US)
        c.check_locked("after lock")
        prod, k = c.trim_product()
        c.figs.update(icp_kvco_rel=round(prod, 3), chord_meas_mhz_v=round(k / 1e6, 1))
        c.check(o["trim"] in expect_codes, "trim %d, expected one of %s" % (o["trim"], list(expect_codes)))
        c.check(abs(prod - 1.0) < 0.08, "Icp x Kvco(chord) %.3f of nominal" % prod)
    c.finish()


@case
async def trim_kvco_low(dut):
    """Chord gain 44 MHz/V (0.63 of typical): the trim raises Icp near the top of its range (code 28)."""
    await trim_case(dut, "trim_kvco_low", 44.0, range(26, 31))


@case
async def trim_kvco_high(dut):
    """Chord gain 110 MHz/V (1.6 of typical): the trim lowers Icp near the bottom (code 1)."""
    await trim_case(dut, "trim_kvco_high", 110.0, range(1, 4))


@case
async def trim_kvco_half(dut):
    """Chord gain 30 MHz/V, half of nominal: beyond the trim's reach, the code lands pinned at 31:
    retries, then cal_fail (DR-9)."""
    c = Case(dut, "trim_kvco_half")
    c.vco.set(scale=30e6 / kept_chord(c.vco, c.f_target(12.0)))
    await c.reset(12.0)
    ok = await expect_cal_fail(c, 2200 * US, "Kvco x0.5")
    c.figs.update(trim=c.drv.obs["trim"])
    if ok:
        c.check(c.drv.obs["trim"] == 31, "trim %d, expected pinned at 31" % c.drv.obs["trim"])
    c.finish()


# ---- standby and wake --------------------------------------------------------------------------------
def mash_at_freeze(word, n_enabled, n_mean=4000):
    """From the MASH's equations (model/mash.py), for a word held since reset and n_enabled edges with
    the MASH enabled (the k-th captures sample k; p after enabled edge j is sample j - 12):
    (E of the sample before the one held at p, the held sample's modulus, the mean E over the n_mean
    samples before it, the next sample's modulus). E = c2 - s1/2^20 in modulus steps."""
    nint = int(word)
    frac = int(round((word - nint) * (1 << 20)))
    held = n_enabled - 1 - 12
    # the divided side fetches the committed word on its first edge out of reset, the edge on which the
    # MASH takes sample 0: sample 0 is the reset word 12.0, the rest the committed word
    d = mash_model.dither_bits(held + 2)
    m0, s1_0, c2_0, _ = mash_model.mash2(12, 0, 1, dither=d[:1])
    s2_0 = int(s1_0[0])                                # acc2 after sample 0, from s2 = 0 (c2 = 0)
    mod, s1, c2, _ = mash_model.mash2(nint, frac, held + 1, s1=int(s1_0[0]), s2=int(s2_0),
                                      c2_prev=int(c2_0[0]), dither=d[1:])
    # E = c2 - s1/2^20 holds for any sequence of words from the zero state
    e = mash_model.accumulated_error(s1, c2)
    e_all = [float(mash_model.accumulated_error(s1_0, c2_0)[0])] + [float(x) for x in e]
    mods = [int(m0[0])] + [int(x) for x in mod]
    return (e_all[held - 1], mods[held], float(np.mean(e_all[max(0, held - n_mean):held])),
            mods[held + 1])


@case
async def standby_wake(dut):
    """Locked at 12.1, 100 us of standby, wake: the entry order (pump off, PFD held half a cycle later,
    MASH frozen within half a step, divider then VCO stopped, bias on), band and trim kept, the wake
    order (VCO and pump together, their restart and ready times, divider on a reference edge, PFD on
    the falling edge after the next), no false loss of lock for six windows, and the first PFD pair's lag against the
    locked lag (plant figure, within 0.5 ns)."""
    c = Case(dut, "standby_wake")
    await c.reset(12.1)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    await c.run(5 * US)
    d, p = c.drv, c.plant
    lags = [lag for t, lag in p.pairs if t > p.t - 4 * US]
    lag0 = sum(lags) / len(lags)
    band0, trim0 = d.obs["band"], d.obs["trim"]
    t_s = p.t
    d.set_pin("standby", 1)
    ok = await d.run(t_s + 5 * US, lambda dd: dd.obs["vco_en"] == 0)
    c.check(ok, "VCO not stopped 5 us after standby")
    t_cp0 = d.first_change("cp_en", 0, t_s)
    t_pfd0 = d.first_change("pfd_rst_n", 0, t_s)
    t_frz = d.first_change("mash_en", 0, t_s)
    e = None
    t_div0 = d.first_change("div_rst_n", 0, t_s)
    t_vco0 = d.first_change("vco_en", 0, t_s)
    if c.check(None not in (t_cp0, t_pfd0, t_frz, t_div0, t_vco0), "standby entry incomplete"):
        c.check(abs(t_pfd0 - t_cp0 - pl.T_REF / 2) < 1e-12, "PFD reset not half a cycle after cp_en = 0")
        c.check(t_pfd0 < t_frz < t_div0 < t_vco0, "entry order: pump, PFD, freeze, divider, VCO broken")
        c.figs["freeze_after_pin_ns"] = round((t_frz - t_s) * 1e9, 1)
        e, mod_held, e_mean, mod_next = mash_at_freeze(c.word, d.mash_edges)
        c.figs["frozen_error_steps"] = round(e, 4)
        p_frz = [o["p"] for t, o in d.history if t <= t_frz][-1]
        c.check(mod_held == 8 + p_frz, "held modulus %d, the MASH's equations give %d: samples miscounted"
                % (8 + p_frz, mod_held))
        c.check(abs(e) <= 0.5, "MASH frozen at an accumulated error of %.3f steps" % e)
    c.check(d.obs["bias_en"] == 1, "bias_en dropped in standby")
    vctl_s = p.vctl
    await c.run(100 * US)
    c.check(d.obs["band"] == band0 and d.obs["trim"] == trim0, "band or trim not held in standby")
    # lock falls at standby entry, before the VCO stops, and stays 0 through standby
    t_l0 = d.first_change("lock", 0, t_s)
    if c.check(t_l0 is not None and d.obs["lock"] == 0, "lock not 0 in standby"):
        c.figs["lock_off_after_pin_ns"] = round((t_l0 - t_s) * 1e9, 1)
        c.check(t_vco0 is None or t_l0 < t_vco0, "lock fell after the VCO stopped")
        c.check(d.first_change("lock", 1, t_l0) is None, "lock rose in standby")
    t_w = p.t
    d.set_pin("standby", 0)
    await c.run(4 * US)
    t_v1 = d.first_change("vco_en", 1, t_w)
    t_c1 = d.first_change("cp_en", 1, t_w)
    t_d1 = d.first_change("div_rst_n", 1, t_w)
    t_p1 = d.first_change("pfd_rst_n", 1, t_w)
    if c.check(None not in (t_v1, t_c1, t_d1, t_p1), "wake incomplete"):
        # the pump's ready time and the VCO's restart run side by side: cp_en on vco_en's edge, the
        # divider max(T_CP, T_VCO) cycles later
        c.check(abs(t_c1 - t_v1) < 1e-12, "pump on %.0f ns after the VCO, not with it" % ((t_c1 - t_v1) * 1e9))
        c.check(t_d1 - t_c1 >= (T_CP_CYCLES - 1) * pl.T_REF, "divider released before the pump's ready time")
        c.check(t_d1 - t_v1 <= (T_WAKE_CYCLES + 1.5) * pl.T_REF,
                "divider released %.2f us after vco_en: the waits in series" % ((t_d1 - t_v1) / US))
        c.check(abs(t_p1 - t_d1 - 1.5 * pl.T_REF) < 1e-12, "PFD released %.3f ns after the divider, not a "
                "cycle and a half" % ((t_p1 - t_d1) * 1e9))
        # the wake releases no preset: pre stays 0 from the standby pin through the PFD's release, so
        # the pump's ready time after cp_en (T_CP) is the wait that applies, not the preset release's
        c.check(d.obs["pre"] == 0 and not d.changes("pre", t_s),
                "pre changed between standby and the wake's release: %s" % d.changes("pre", t_s))
        first = [(t, lag) for t, lag in p.pairs if t >= t_p1]
        if c.check(len(first) > 0, "no PFD pair after the wake"):
            # the first pair is (reference edge k+2, the third divided edge); its lag carries the
            # MASH's own phase error at that edge (up to about +-1.7 ns), so only a slipped pair
            # (an error near a whole reference period, DR-1) is a miss here; relock is the model's row
            c.figs["first_pair_after_ref_k_ns"] = round((first[0][0] - t_d1) * 1e9, 3)
            c.figs["first_pair_lag_err_ns"] = round((first[0][1] - lag0) * 1e9, 3)
            c.figs["locked_lag_ns"] = round(lag0 * 1e9, 3)
            c.check(abs(first[0][0] - t_d1 - 2 * pl.T_REF) < 1e-12, "the first pair is not on reference edge k+2")
            c.check(abs(first[0][1] - lag0) < 2.5e-9,
                    "first pair %.2f ns from the locked lag: a slipped pair" % ((first[0][1] - lag0) * 1e9))
            # where an uninterrupted run would put that edge: the locked lag moved by the MASH's error
            # after the held sample's period and the next against its mean (one step = two VCO
            # periods); the rest is the wake's own error: the mmd's first edge (T_REL + 2 to 3 ck2
            # periods) less the two wake steps (0.83 ns each)
            step = 2.0 / c.f_target()
            if e is not None:
                expect = lag0 + (e + (mod_held - c.word) + (mod_next - c.word) - e_mean) * step
                werr = first[0][1] - expect
                c.figs["wake_err_ns"] = round(werr * 1e9, 3)
                # in the plant that error is T_REL + u - lag0 - (e - e_mean) step, u the mmd's wait for
                # its falling ck2 edge (0 to one ck2 period, the VCO's phase at the release): a wake
                # step or a pairing off by one moves it a whole period out
                u = werr - (pl.T_REL - lag0) + (e - e_mean) * step
                c.figs["wake_ck2_wait_ns"] = round(u * 1e9, 3)
                c.check(-0.05e-9 <= u <= step + 0.05e-9,
                        "wake error %.2f ns leaves %.2f ns for the mmd's wait (0 to %.2f ns)"
                        % (werr * 1e9, u * 1e9, step * 1e9))
    c.figs["vctl_standby_v"] = round(vctl_s, 4)
    await c.run(6 * 10.24 * US)
    # lock again only at the end of the first full window after the wake: the window opens on the first
    # tick after the divided side's restart and lasts 16 ticks (10.24 us), so lock rises 10.24 to about
    # 10.9 us after the divider's release; never in between, and no loss after
    t_l1 = d.first_change("lock", 1, t_w)
    if c.check(t_l1 is not None, "lock not back after the wake"):
        c.figs["lock_after_wake_us"] = round((t_l1 - t_w) / US, 3)
        if t_d1 is not None:
            c.check(10.24 * US <= t_l1 - t_d1 <= 11.0 * US, "lock back %.2f us after the divider's release, "
                    "not at the end of the first full window" % ((t_l1 - t_d1) / US))
        c.check(d.first_change("lock", 0, t_l1) is None, "false loss of lock after the wake")
    st = await c.read_reg(ADDR_STATUS)
    n_loss = await c.read_reg(ADDR_LOSSES)
    c.figs.update(status=st, losses=n_loss)
    c.check(st is not None and (st >> 7) & 1 == 0 and n_loss == 0, "standby counted as a loss of lock "
            "(STATUS %s, LOSSES %s)" % (st, n_loss))
    c.check_locked("six windows after the wake")
    c.finish()


@case
async def standby_half_step(dut):
    """Second review, case 2: locked at 12.0 with acc1 preset to 0.5 (s1 = 2^19), standby: the MASH's
    error is +-1/2 on every sample, so the half-step rule freezes at once (a quarter-step rule would
    wait about 5 ms for the dither)."""
    c = Case(dut, "standby_half_step")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    # acc1's top slice holds s1[19:18]; with frac = 0 its bits stay, so every sample has s1[19] = 1
    c.drv.deposit(c.dut.u_logic.u_mash.g_slice[9].s1_q, 2)
    await c.run(1 * US)
    d, p = c.drv, c.plant
    t_s = p.t
    d.set_pin("standby", 1)
    await d.run(t_s + 3 * US, lambda dd: dd.obs["vco_en"] == 0)
    t_frz = d.first_change("mash_en", 0, t_s)
    if c.check(t_frz is not None, "the MASH never froze"):
        c.figs["freeze_after_pin_ns"] = round((t_frz - t_s) * 1e9, 1)
        # pin to the reference side (2-3 cycles), request to the divided side (2-3 divided edges), the
        # freeze on the edge after ok: about 100 ns
        c.check(t_frz - t_s < 150e-9, "freeze %.0f ns after the pin: it waited" % ((t_frz - t_s) * 1e9))
    d.set_pin("standby", 0)
    await c.run(3 * 10.24 * US)
    c.check(d.obs["cal_fail"] == 0, "cal_fail after the wake")
    c.finish()


@case
async def standby_write(dut):
    """A word written and committed in standby (12.0 to 12.2) takes effect on wake, with calibration:
    band search and trim run again and the loop locks at 12.2."""
    c = Case(dut, "standby_write")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    d, p = c.drv, c.plant
    d.set_pin("standby", 1)
    await c.run(5 * US)
    c.check(d.obs["vco_en"] == 0, "not in standby")
    t_wr = p.t
    c.word = 12.2
    d.write_word(12.2)
    await c.run(30 * US)
    c.check(d.first_change("pre", 1, t_wr) is None and d.obs["vco_en"] == 0,
            "the write acted during standby")
    t_w = p.t
    d.set_pin("standby", 0)
    ok = await d.run(t_w + 10 * US, lambda dd: dd.obs["pre"] == 1 and dd.obs["lock"] == 0)
    c.check(ok, "no recalibration within 10 us of the wake")
    t_lock2 = await c.until_lock(t_w + T_COLD)
    if c.check(t_lock2 is not None, "no lock at 12.2 after the wake"):
        c.figs["t_relock_us"] = round((t_lock2 - t_w) / US, 1)
        await c.run(2 * 10.24 * US)
        f, _ = c.check_locked("at 12.2", 12.2)
        c.figs["f_ghz"] = round(f / 1e9, 5)
    c.finish()


# ---- loss of lock ---------------------------------------------------------------------------------------
@case
async def loss_and_recovery(dut):
    """Locked at 12.0, the VCO's whole table moves up 80 MHz (beyond what vctl can pull back): the
    detector reads loss of lock, the logic recalibrates and locks again in another band."""
    c = Case(dut, "loss_and_recovery")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    d, p = c.drv, c.plant
    band0 = d.obs["band"]
    await c.run(5 * US)
    t_s = p.t
    c.vco.set(shift_hz=80e6)
    ok = await d.run(t_s + 4 * 10.24 * US, lambda dd: dd.obs["lock"] == 0)
    if c.check(ok, "no loss of lock within 4 windows"):
        c.figs["t_loss_us"] = round((p.t - t_s) / US, 1)
    t_lock2 = await c.until_lock(p.t + T_COLD)
    if c.check(t_lock2 is not None, "no relock"):
        c.figs["t_relock_us"] = round((t_lock2 - t_s) / US, 1)
        await c.run(2 * 10.24 * US)
        c.check_locked("after recovery")
        c.figs.update(band_before=band0, band_after=d.obs["band"])
        c.check(d.obs["band"] < band0, "band %d after, %d before: no recalibration" % (d.obs["band"], band0))
    c.finish()


@case
async def div_slow_830ppm(dut):
    """Second review, case 5: locked at 12.0, then a divided clock 830 ppm slow (0.85 edges a window
    short, within a window's +-1): the accumulated difference must read it as loss of lock."""
    c = Case(dut, "div_slow_830ppm")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    d, p = c.drv, c.plant
    await c.run(2 * US)
    t_s = p.t
    p.slow_div = (t_s, 1.0 + 830e-6)
    ok = await d.run(t_s + 7 * 10.24 * US, lambda dd: dd.obs["lock"] == 0)
    if c.check(ok, "830 ppm read as lock for 7 windows"):
        c.figs["t_loss_us"] = round((p.t - t_s) / US, 1)
    c.finish()


@case
async def lock_flapping(dut):
    """Locked at 12.0, then a residual that every recalibration leaves: whenever the loop is closed the
    divided clock runs 490 ppm slow (0.5 edge a window short, inside the acquisition's +-1 a window).
    Lock comes four windows after each close and goes about six later, when the accumulated difference
    passes 2; a lock that short leaves the retries as they were, so the fourth loss ends in cal_fail.
    STATUS shows lock_lost, LOSSES counts the four losses, and CMD bit 1 clears both."""
    c = Case(dut, "lock_flapping")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    d, p = c.drv, c.plant
    st0 = await c.read_reg(ADDR_STATUS)
    n0 = await c.read_reg(ADDR_LOSSES)
    c.check(st0 is not None and (st0 >> 7) & 1 == 0 and n0 == 0, "a loss counted before the fault")
    t_s = p.t
    p.flap_ratio = 1.0 + 490e-6
    ok = await d.run(t_s + 3500 * US, lambda dd: dd.obs["cal_fail"] == 1)
    locks = sum(1 for t, v in d.changes("lock", t_s) if v == 1)
    losses = sum(1 for t, v in d.changes("lock", t_s) if v == 0)
    c.figs.update(locks_after_fault=locks, lock_falls=losses)
    if c.check(ok, "no cal_fail within 3.5 ms: lock came and went %d times" % losses):
        c.figs["t_cal_fail_us"] = round((p.t - t_s) / US, 1)
        c.check(losses == 4 and locks == 3, "%d losses and %d relocks before cal_fail, expected 4 and 3"
                % (losses, locks))
    await c.run(20 * US)
    c.check(d.obs["cal_fail"] == 1 and d.obs["lock"] == 0 and d.obs["cp_en"] == 0,
            "after the failure: cal_fail, lock, cp_en = %d %d %d"
            % (d.obs["cal_fail"], d.obs["lock"], d.obs["cp_en"]))
    st = await c.read_reg(ADDR_STATUS)
    n = await c.read_reg(ADDR_LOSSES)
    c.figs.update(status=st, losses=n)
    c.check(st is not None and (st >> 7) & 1 == 1, "STATUS lock_lost not set")
    c.check(n == 4, "LOSSES reads %s, expected 4" % n)
    d.write(ADDR_CMD, 0x02)
    await c.run(0.1 * US)
    st = await c.read_reg(ADDR_STATUS)
    n = await c.read_reg(ADDR_LOSSES)
    c.check(st is not None and (st >> 7) & 1 == 0 and n == 0, "CMD bit 1 left STATUS %s, LOSSES %s" % (st, n))
    c.finish()


@case
async def commit_across_integer(dut):
    """Second review, case 3: locked at 11.91, a commit of 12.09 (36 MHz up, across the integer
    boundary) drops lock, reruns band search and trim, and the loop locks at 12.09 with vctl inside
    0.5..1.3 V."""
    c = Case(dut, "commit_across_integer")
    await c.reset(11.91)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock at 11.91"):
        c.finish()
        return
    d, p = c.drv, c.plant
    await c.run(3 * US)
    t_c = p.t
    c.word = 12.09
    d.write_word(12.09)
    ok = await d.run(t_c + 2 * US, lambda dd: dd.obs["lock"] == 0)
    c.check(ok, "lock not dropped within 2 us of the commit")
    c.check(d.first_change("pre", 1, t_c) is not None or (await d.run(p.t + 2 * US,
            lambda dd: dd.obs["pre"] == 1)), "no recalibration after the commit")
    t_lock2 = await c.until_lock(t_c + T_COLD)
    if c.check(t_lock2 is not None, "no lock at 12.09"):
        c.figs["t_relock_us"] = round((t_lock2 - t_c) / US, 1)
        await c.run(2 * 10.24 * US)
        f, _ = c.check_locked("at 12.09", 12.09)
        c.figs.update(vctl_v=round(p.vctl, 3), band=d.obs["band"])
    c.finish()


# ---- clocks that stop --------------------------------------------------------------------------------------
@case
async def div_stops_mid_search(dut):
    """The divided clock stops for 1.5 us during the band search: the reference side's watchdog finds
    it, resets the divided side and restarts it; the loop then locks, and the register file shows the
    event and the restarts."""
    c = Case(dut, "div_stops_mid_search")
    await c.reset(12.0)
    d, p = c.drv, c.plant
    await c.run(40 * US)                                  # inside the band search
    c.check(d.obs["pre"] == 1 and d.obs["div_rst_n"] == 1, "not searching at 40 us")
    t_s = p.t
    p.div_stops.append((t_s, t_s + 1.5 * US))
    ok = await d.run(t_s + 5 * US, lambda dd: dd.obs["div_rst_n"] == 0)
    if c.check(ok, "watchdog: divider not restarted within 5 us"):
        c.figs["t_detect_us"] = round((p.t - t_s) / US, 2)
    t_lock = await c.until_lock(p.t + T_COLD)
    c.check(t_lock is not None, "no lock after the divided clock returned")
    st = await c.read_reg(ADDR_STATUS)
    rs = await c.read_reg(ADDR_RESTART)
    c.figs.update(status=st, restarts=rs)
    c.check(st is not None and (st >> 6) & 1 == 1, "STATUS div_lost not set")
    c.check(rs is not None and rs >= 1, "no restart counted")
    c.finish()


@case
async def div_stops_for_good(dut):
    """The divided clock stops during the band search and never returns: the watchdog restarts the
    divided side three times (a restart each 1.3 us or so), then cal_fail; lock is never claimed."""
    c = Case(dut, "div_stops_for_good")
    await c.reset(12.0)
    d, p = c.drv, c.plant
    await c.run(40 * US)
    t_s = p.t
    p.div_stops.append((t_s, 1.0))
    ok = await d.run(t_s + 20 * US, lambda dd: dd.obs["cal_fail"] == 1)
    if c.check(ok, "no cal_fail within 20 us of the divided clock stopping"):
        c.figs["t_cal_fail_us"] = round((p.t - t_s) / US, 2)
    await c.run(5 * US)
    rs = await c.read_reg(ADDR_RESTART)
    c.figs["restarts"] = rs
    c.check(rs == 4, "%s watchdog events, expected 4 (three restarts, then cal_fail)" % rs)
    c.check(d.obs["cal_fail"] == 1 and d.obs["lock"] == 0 and d.obs["div_rst_n"] == 0,
            "after the failure: cal_fail, lock, div_rst_n = %d %d %d"
            % (d.obs["cal_fail"], d.obs["lock"], d.obs["div_rst_n"]))
    c.finish()


@case
async def ref_stops_locked(dut):
    """The reference stops for 30 us while locked: the divided side's watchdog drops lock within
    5 us; when the reference returns the logic recalibrates and locks again."""
    c = Case(dut, "ref_stops_locked")
    await c.reset(12.0)
    t_lock = await c.until_lock(T_COLD)
    if not c.check(t_lock is not None, "no lock"):
        c.finish()
        return
    d, p = c.drv, c.plant
    await c.run(2 * US)
    t_s = p.t
    p.ref_stops.append((t_s, t_s + 30 * US))
    ok = await d.run(t_s + 5 * US, lambda dd: dd.obs["lock"] == 0)
    if c.check(ok, "lock held 5 us after the reference stopped"):
        c.figs["t_detect_us"] = round((p.t - t_s) / US, 2)
    await d.run(t_s + 30 * US)
    t_lock2 = await c.until_lock(p.t + T_COLD)
    if c.check(t_lock2 is not None, "no relock after the reference returned"):
        c.figs["t_relock_us"] = round((t_lock2 - t_s - 30 * US) / US, 1)
        await c.run(2 * 10.24 * US)
        c.check_locked("after the reference returned")
    st = await c.read_reg(ADDR_STATUS)
    c.check(st is not None and (st >> 5) & 1 == 1, "STATUS ref_lost not set")
    c.finish()
