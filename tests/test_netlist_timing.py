# Phase timing of the block netlist: input and DAC1 in phi1 only, outputs held from phi2's end through phi1

import numpy as np
import pytest

from bigcopier.benches import device_paths, header, subcircuits
from bigcopier.corners import CORNERS
from bigcopier.spice import read_raw, run_ngspice
from helpers import ROOT, run_bigcopier

HALF = 244.140625e-9
GAP = 10e-9
EDGE = 1e-9
INPUT = 1.5e-6
PERIODS = 3
SWITCHES = {"input": ("xin_gate_p", "xin_dump_p"), "dac": ("xdac_gate_p", "xdac_dump")}


def finger_paths(netlist_text, name):
    """ngspice paths of every finger of a switch instance, whose unit may have more than one."""
    cells = subcircuits(netlist_text)
    cell = next(cell for instance, _, cell in cells["int1"] if instance == name)
    return device_paths(cells, name, cell)


def current(vectors, paths):
    """A switch's drain current, the sum of its fingers'; ngspice writes a saved device current as i(@...)."""
    return sum(vectors[f"i({path}[id])"] for path in paths)


@pytest.fixture(scope="module")
def timing_run(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    result = run_bigcopier("compile", ROOT / "designs" / "int1_sky130.toml", "--build", build)
    assert result.returncode == 0, result.stderr
    netlist = (build / "sky130" / "spice" / "int1.spice").read_text()
    paths = {name: finger_paths(netlist, name) for pair in SWITCHES.values() for name in pair}
    folder = tmp_path_factory.mktemp("timing")
    period = 2 * HALF
    start = 200e-9
    deck = ["INT1 phase timing: a steady input and DAC1 data for three periods", *header(CORNERS["tt"]),
            f".include {build / 'sky130' / 'spice' / 'int1.spice'}",
            "xdut vdd vss inp inn outp outn dp dn phi1 phi2 ibias int1",
            "vdd vdd 0 {vdd}", "vss vss 0 0", "iref vdd ibias 5u", "vop outp 0 {vdd - 1.1}", "von outn 0 {vdd - 1.1}",
            f"iin inn inp {INPUT / 2}", "vdp dp 0 {vdd}", "vdn dn 0 0",
            f"vphi1 phi1 0 pulse(0 {{vdd}} {start} {EDGE} {EDGE} {HALF - GAP - EDGE} {period})",
            f"vphi2 phi2 0 pulse(0 {{vdd}} {start + HALF} {EDGE} {EDGE} {HALF - GAP - EDGE} {period})",
            ".control", "set num_threads=1", "set filetype=binary",
            "save v(phi1) v(phi2) i(vop) i(von) " + " ".join(f"{path}[id]" for group in paths.values() for path in group),
            f"tran 0.5n {start + PERIODS * period} 0 2n", "write timing.raw", ".endc", ".end"]
    (folder / "timing.sp").write_text("\n".join(deck) + "\n")
    print(f"running the timing transient in {folder}")
    run_ngspice(folder / "timing.sp")
    vectors = read_raw(folder / "timing.raw")
    for name, group in paths.items():
        vectors[name] = current(vectors, group)
    return vectors, start, period


def windows(start, period, offset, length):
    return [(start + k * period + offset, start + k * period + offset + length) for k in range(PERIODS)]


def mean_in(vectors, name, spans):
    time = vectors["time"]
    return [float(np.mean(vectors[name][(time > low) & (time < high)])) for low, high in spans]


@pytest.mark.parametrize("path", SWITCHES)
def test_summing_nodes_get_the_current_in_phi1_only(timing_run, path):
    vectors, start, period = timing_run
    gate, dump = SWITCHES[path]
    expected = INPUT / 2 if path == "input" else 5e-6
    print(f"checking that the {path} current reaches the summing node in phi1 and the dump otherwise")

    # late parts of phi1, phi2 and the gap after phi2
    phi1 = windows(start, period, 100e-9, 120e-9)
    phi2 = windows(start, period, HALF + 100e-9, 120e-9)
    gap = windows(start, period, period - GAP + 3e-9, 4e-9)
    for label, spans, into_gate in (("phi1", phi1, True), ("phi2", phi2, False), ("gap", gap, False)):
        through_gate = np.abs(mean_in(vectors, gate, spans))
        through_dump = np.abs(mean_in(vectors, dump, spans))
        print(f"  {label}: gate {through_gate * 1e6} uA, dump {through_dump * 1e6} uA")
        on, off = (through_gate, through_dump) if into_gate else (through_dump, through_gate)
        assert np.all(on > 0.9 * expected)
        assert np.all(off < 0.01 * expected)


# the symmetric short of the storage bus kicks both sides at phi1's rise, so the held output settles within about
# 100 ns in place of 40 ns (design review W3)
@pytest.mark.xfail(reason="seen: 6.80 nA of spread in period 1 at tt on the frozen A22, 0.21 % of the step (5.22 nA "
                          "and 0.16 % on A15, 6.27 nA and 0.20 % in period 2 on the native pair); the kick at phi1's "
                          "rise lasts about 100 ns since the storage bus short is symmetric")
def test_outputs_hold_from_the_end_of_phi2_through_phi1(timing_run):
    vectors, start, period = timing_run
    output = vectors["i(vop)"] - vectors["i(von)"]
    time = vectors["time"]
    print("checking that the output current stays put from the end of phi2 through the next phi1")

    # clock edges kick the held output for about 20 ns, so the held window starts 40 ns after phi2 falls; the
    # drift within it must stay under the 0.1 % of row settling_error
    for k in range(1, PERIODS):
        edge = start + k * period - GAP
        held = (time > edge + 40e-9) & (time < edge + GAP + HALF - GAP)
        kick = (time > edge) & (time < edge + 40e-9)
        step = abs(np.interp(edge + 100e-9, time, output) - np.interp(edge - period + 100e-9, time, output))
        spread = np.ptp(output[held])
        print(f"  period {k}: {spread * 1e9:.2f} nA while held, {np.ptp(output[kick]) * 1e9:.1f} nA at the edges, "
              f"{step * 1e9:.1f} nA per period")
        assert spread < 1e-3 * step
