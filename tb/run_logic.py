"""Builds kutani_logic with the bench's top in Icarus and runs the cocotb cases of tb/test_logic.py.

    python3 tb/run_logic.py BUILD_DIR [CASE ...]

Writes BUILD_DIR/results.xml (cocotb's) and BUILD_DIR/cases.jsonl (one line a case: name, pass, misses,
figures). Exit status 0 when the simulation ran to its end, whatever the cases found; 1 when it could not
be built or run.
"""
import glob
import os
import sys

from cocotb_tools.runner import get_runner

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)


def main(argv):
    if len(argv) < 2:
        print("usage: run_logic.py BUILD_DIR [CASE ...]")
        return 1
    build = os.path.abspath(argv[1])
    os.makedirs(build, exist_ok=True)
    sources = sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))) + [os.path.join(HERE, "kutani_tb.sv")]
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="kutani_tb", build_dir=build, always=True,
                 build_args=["-g2012"], timescale=("1ns", "1ps"))
    jsonl = os.path.join(build, "cases.jsonl")
    if os.path.exists(jsonl):
        os.remove(jsonl)
    env = {"KUTANI_CASES_OUT": jsonl, "PYTHONPATH": HERE}
    if len(argv) > 2:
        env["KUTANI_CASES"] = ",".join(argv[2:])
    os.environ.update(env)
    results = runner.test(hdl_toplevel="kutani_tb", test_module="test_logic", build_dir=build,
                          test_dir=build, results_xml=os.path.join(build, "results.xml"))
    print("results:", results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
