# Timing cases of design review S1, R13 and R17, each run on its bench in a patched copy of the project

import concurrent.futures
import os
import shutil
import subprocess
import sys

import pytest

from bigcopier import loopbench
from bigcopier.benches import figures_of
from helpers import CASES, ROOT

GROWTH_LIMIT = 2.0
START_UP_LIMIT_US = 20.0

# case: the bench that must fail on it
SETTLING_CASES = ("input_both_phases", "dac_both_phases", "dac_phi2_only", "data_swapped", "data_in_phi1")
STARTUP_CASES = ("latch_in_phi2", "vbp_cascode_on_vcn")
SUPPLY_CASES = ("latch_in_phi2_supply",)
PEAK_LIMIT = 2.2

# vbp_cascode_on_vcn puts back the gate of design review W1, which hung vcn from vbp; in native_sinks vcn comes
# from a ref_pw mirror fed at vbn, so the block starts with it and the start-up bench cannot see the case
MISSES = {"vbp_cascode_on_vcn": "seen: start-up at 2.94 us at tt on A22 (native_sinks), whose vcn no longer hangs "
                                "from vbp, so the old gate does not stop the start",
          "latch_in_phi2": "seen: start-up at 2.45 us at tt on A22 (0.96 pF of MIM), which starts with DAC1 a "
                           "period late where A15 (1.069 pF) did not; the supply bench still shows the delay "
                           "(peak state 3.24 I)"}


def run_case(root, name):
    """Copy the project, apply the case's patch, compile and run its bench at tt in the copy."""
    copy = root / name
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__",
                                                              ".pytest_cache"))
    applied = subprocess.run(["patch", "-p1", "-i", str(CASES / f"{name}.patch")], cwd=copy, capture_output=True,
                             text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy / "src"))
    compiled = subprocess.run([sys.executable, "-m", "bigcopier", "compile", "designs/int1_sky130.toml", "--build",
                               "build"], cwd=copy, env=environment, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    bench = "settling" if name in SETTLING_CASES else "supply" if name in SUPPLY_CASES else "startup"
    result = subprocess.run([sys.executable, "-m", "bigcopier", "bench", bench, "--corner", "tt"], cwd=copy,
                            env=environment, capture_output=True, text=True)
    return result, copy / "build" / "bench" / bench / "tt"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    root = tmp_path_factory.mktemp("cases")
    names = SETTLING_CASES + STARTUP_CASES + SUPPLY_CASES
    print(f"running {len(names)} timing cases in {root}")
    workers = min(len(names), len(os.sched_getaffinity(0)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run_case, root, name) for name in names}
        return {name: future.result() for name, future in futures.items()}


@pytest.mark.parametrize("name", SETTLING_CASES)
def test_settling_bench_refuses_the_case(cases, name):
    result, folder = cases[name]
    message = result.stderr.strip().splitlines()[-1] if result.stderr.strip() else "no message"
    print(f"checking that the settling bench refuses case {name}")
    print(f"  bench: {message}")

    # the growth check fails, or cannot read a positive scale or one loop from its runs
    try:
        _, error = loopbench.growth_figures(folder)
        print(f"  growth check: {error:.3f} % against {GROWTH_LIMIT} %")
        assert error > GROWTH_LIMIT
    except loopbench.BenchError as failure:
        print(f"  growth check: {failure}")
    assert result.returncode != 0
    assert "settling.error_pct" not in result.stdout


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True))
                                  if name in MISSES else name for name in STARTUP_CASES])
def test_startup_bench_fails_the_case(cases, name):
    result, _ = cases[name]
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"checking that case {name} misses start-up: settle_us {figures['startup.settle_us']} against "
          f"{START_UP_LIMIT_US} us, settled {figures['startup.settled_low']:g} and "
          f"{figures['startup.settled_high']:g}")
    assert figures["startup.settle_us"] > START_UP_LIMIT_US


@pytest.mark.parametrize("name", SUPPLY_CASES)
def test_supply_bench_shows_the_delay(cases, name):
    result, _ = cases[name]
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    print(f"checking that case {name} drives the loop's peak state at 0.85 I DC past {PEAK_LIMIT} I: "
          f"{figures['supply.peak_state']:.3f} I")
    assert figures["supply.peak_state"] > PEAK_LIMIT
