"""Tests of benches/rawfile.py's read_in and vector_or: a post script's own exception on every fault."""
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rawfile import RawError, read_in, vector_or  # noqa: E402
from test_loop_post import put, write_raw  # noqa: E402


class OwnError(Exception):
    pass


class ReadIn(unittest.TestCase):
    def test_reads_known_vectors(self):
        with tempfile.TemporaryDirectory() as d:
            write_raw(os.path.join(d, "x.raw"), {"time": np.array([0.0, 1.0, 2.0]),
                                                 "v(a)": np.array([0.5, -1.0, 2.0])})
            v = read_in(d, "x.raw", OwnError)
            np.testing.assert_array_equal(vector_or(v, "a", OwnError), [0.5, -1.0, 2.0])
            np.testing.assert_array_equal(vector_or(v, "time", OwnError), [0.0, 1.0, 2.0])

    def test_missing_file_raises_own_error(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaises(OwnError):
                read_in(d, "none.raw", OwnError)
            with self.assertRaises(RawError):        # the default
                read_in(d, "none.raw")

    def test_garbled_file_raises_own_error(self):
        with tempfile.TemporaryDirectory() as d:
            put(os.path.join(d, "bad.raw"), "Title: x\nNo. Variables: two\n")
            with self.assertRaises(OwnError):
                read_in(d, "bad.raw", OwnError)

    def test_missing_vector_raises_own_error(self):
        with tempfile.TemporaryDirectory() as d:
            write_raw(os.path.join(d, "x.raw"), {"time": np.array([0.0, 1.0]), "v(a)": np.array([1.0, 2.0])})
            v = read_in(d, "x.raw", OwnError)
            with self.assertRaises(OwnError):
                vector_or(v, "b", OwnError)


if __name__ == "__main__":
    unittest.main()
