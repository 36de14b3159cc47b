import shutil
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "rtl_tests"

# modules that a toplevel instantiates
SUBMODULES = {"trainer": ["passing_run"]}


def simulate(toplevel, case):
    """Run one cocotb case of tests/rtl/cocotb_TOPLEVEL.py on rtl/TOPLEVEL.sv in Icarus."""
    assert shutil.which("iverilog"), "iverilog is not on PATH, so the RTL cannot be simulated"

    build_dir = BUILD / toplevel
    runner = get_runner("icarus")
    modules = [toplevel, *SUBMODULES.get(toplevel, [])]
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in modules], hdl_toplevel=toplevel,
                 build_dir=build_dir, timescale=("1ps", "1ps"))
    results = runner.test(test_module=f"tests.rtl.cocotb_{toplevel}", hdl_toplevel=toplevel,
                          test_filter=rf"\.{case}$", build_dir=build_dir, test_dir=build_dir / case)

    # a filter that matches nothing would otherwise pass
    tests, failed = get_results(results)
    assert (tests, failed) == (1, 0), f"{toplevel} {case}: {failed} of {tests} cases failed"
