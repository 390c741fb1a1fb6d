"""Tests of the measurements in benches/spur_bench.py on signals with known answers."""
import math
import os
import subprocess
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spur_bench as sb  # noqa: E402

FREF = 100e6


def ripple(t, amps, phases=None, drift=0.0, dc=0.9):
    """dc + drift t + sum of tones a_n cos(2 pi n fref t + phi_n)."""
    v = dc + drift * t
    for n, a in enumerate(amps, start=1):
        v = v + a * np.cos(2 * np.pi * n * FREF * t + (phases[n - 1] if phases else 0.3 * n))
    return v


class TestHarmonics(unittest.TestCase):
    def setUp(self):
        # unequal steps, as the simulator's
        rng = np.random.default_rng(1)
        self.t = np.cumsum(rng.uniform(2e-12, 30e-12, 40000))

    def test_known_amplitudes(self):
        a = sb.harmonics(self.t, ripple(self.t, [500e-6, 120e-6, 0, 40e-6]), FREF, 400e-9, 20, 5)
        self.assertAlmostEqual(a[0], 500e-6, delta=2e-6)
        self.assertAlmostEqual(a[1], 120e-6, delta=2e-6)
        self.assertLess(a[2], 2e-6)
        self.assertAlmostEqual(a[3], 40e-6, delta=2e-6)

    def test_drift_taken_out(self):
        # 1 mV over the 200 ns window of drift must not read as a 100 MHz line
        a = sb.harmonics(self.t, ripple(self.t, [50e-6], drift=1e-3 / 200e-9), FREF, 400e-9, 20, 3)
        self.assertAlmostEqual(a[0], 50e-6, delta=2e-6)

    def test_window_outside_fails(self):
        with self.assertRaises(sb.MeasureError):
            sb.harmonics(self.t, ripple(self.t, [1e-3]), FREF, self.t[-1] + 1e-9, 20, 3)


class TestLevels(unittest.TestCase):
    def test_spur_known(self):
        # Kvco 80 MHz/V, 0.5 mV at 100 MHz: beta/2 = 80e6 * 0.5e-3 / 2e8 = 2e-4: -73.98 dBc
        self.assertAlmostEqual(sb.spur_dbc(80e6, 0.5e-3, 100e6), 20 * math.log10(2e-4), places=6)
        # twice the ripple is 6.02 dB more, twice the frequency 6.02 dB less
        self.assertAlmostEqual(sb.spur_dbc(80e6, 1e-3, 100e6) - sb.spur_dbc(80e6, 0.5e-3, 100e6), 6.0206, places=3)
        self.assertAlmostEqual(sb.spur_dbc(80e6, 0.5e-3, 200e6) - sb.spur_dbc(80e6, 0.5e-3, 100e6), -6.0206, places=3)
        # the gain's sign does not change a level
        self.assertEqual(sb.spur_dbc(-80e6, 0.5e-3, 100e6), sb.spur_dbc(80e6, 0.5e-3, 100e6))
        with self.assertRaises(sb.MeasureError):
            sb.spur_dbc(80e6, 0.0, 100e6)

    def test_kvco_and_lock_both_orders(self):
        k, v = sb.kvco_and_lock(0.85, 2.416e9, 0.95, 2.424e9)
        self.assertAlmostEqual(k, 80e6, delta=1)
        self.assertAlmostEqual(v, 0.90, places=9)
        k2, v2 = sb.kvco_and_lock(0.95, 2.424e9, 0.85, 2.416e9)
        self.assertAlmostEqual(k2, 80e6, delta=1)
        self.assertAlmostEqual(v2, 0.90, places=9)
        with self.assertRaises(sb.MeasureError):
            sb.kvco_and_lock(0.9, 2.42e9, 0.9, 2.43e9)

    def test_frequency_known(self):
        t = np.arange(0, 40e-9, 3e-12)
        self.assertAlmostEqual(sb.frequency(t, np.sin(2 * np.pi * 2.42e9 * t), 18e-9, 40e-9) / 2.42e9, 1, places=5)
        with self.assertRaises(sb.MeasureError):
            sb.frequency(t, np.sin(2 * np.pi * 2.42e9 * t), 39e-9, 40e-9)

    def test_balance(self):
        # 10 fC a cycle too much charge at 100 uA: the lag is 0.1 ns too long
        self.assertAlmostEqual(sb.balanced_lag(1.25e-9, 10e-15, 100e-6), 1.15e-9, delta=1e-15)
        self.assertAlmostEqual(sb.balanced_lag(1.25e-9, -10e-15, 100e-6), 1.35e-9, delta=1e-15)
        t = np.linspace(0, 400e-9, 4001)
        q = sb.net_charge_per_cycle(t, 0.9 + 1e-3 * t / 400e-9, 120e-12, 100e-9, 300e-9)
        self.assertAlmostEqual(q, 120e-12 * 0.5e-3 / 20, delta=1e-20)

    def test_worst_harmonic_both_orders(self):
        # 300 uV at 200 MHz is 3.5 dB above 100 uV at 100 MHz; at 100 MHz it is 9.5 dB above
        n, lv = sb.worst_harmonic(80e6, [100e-6, 300e-6], FREF)
        self.assertEqual(n, 2)
        self.assertAlmostEqual(lv, sb.spur_dbc(80e6, 300e-6, 200e6))
        n, lv = sb.worst_harmonic(80e6, [300e-6, 100e-6], FREF)
        self.assertEqual(n, 1)
        self.assertAlmostEqual(lv, sb.spur_dbc(80e6, 300e-6, 100e6))


class TestCommand(unittest.TestCase):
    def test_fails_without_signoff(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run([sys.executable, str(ROOT / "benches" / "spur_bench.py")], env=env,
                           capture_output=True, text=True, timeout=60)
        self.assertNotEqual(r.returncode, 0)
        self.assertNotIn("ref_spur_dbc", r.stdout)


if __name__ == "__main__":
    unittest.main()
