#!/usr/bin/env python3
import json
import math
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tb" / "cocotb"
FIGURES = ("failures", "calfail_flagged", "reset_unknowns")
OPTIONAL = ("band_hop_excursion_ps",)       # nan where no ramp got through its hops


class BenchError(RuntimeError):
    pass


def read_figures(path):
    """The figures that the cocotb run wrote, each a finite number."""
    if not path.exists():
        raise BenchError(f"the cocotb run wrote no results to {path}")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"the results in {path} are not JSON: {error}") from None
    figures = {}
    for name in FIGURES:
        value = data.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise BenchError(f"the results hold no finite {name}: {value!r}")
        figures[name] = value
    for name in OPTIONAL:
        value = data.get(name)
        figures[name] = value if isinstance(value, (int, float)) and not isinstance(value, bool) else float("nan")
    return figures, data.get("failed", [])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)

    # The runner hands its own sys.path to the simulator's Python as PYTHONPATH.
    sys.path.insert(0, str(TESTS))
    runner = get_runner("icarus")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [TESTS / "plevane_ctrl_bench.sv"]
    runner.build(sources=sources, hdl_toplevel="plevane_ctrl_bench",
                 build_dir=folder / "sim_build", timescale=("1ps", "1ps"), always=True,
                 log_file=folder / "build.log")
    xml = runner.test(test_module="test_plevane_ctrl", hdl_toplevel="plevane_ctrl_bench", test_dir=folder,
                      build_dir=folder / "sim_build", results_xml=str(folder / "results.xml"),
                      extra_env=dict(PLEVANE_RESULTS=str(results)),
                      log_file=folder / "run.log")
    tests, failed_tests = get_results(Path(xml))
    if tests == 0:
        raise BenchError("the cocotb run found no test")

    figures, failed = read_figures(results)
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    if failed_tests and not figures["failures"]:
        raise BenchError("the cocotb test failed with no failed check recorded")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, RuntimeError, SystemExit) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
