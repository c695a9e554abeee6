# Headroom post script and device list on synthetic records

import numpy as np
import pytest

from bigcopier.benches import headroom_devices, headroom_lines, stage_group
from bigcopier.spice import SimulationError
from test_bench_post import NFET, PFET, damage, load_script, parse, run_main, write_raw

headroom = load_script("headroom_post")
FAILURES = (headroom.BenchError, SimulationError)
NVT = "msky130_fd_pr__nfet_03v3_nvt"
UNIT_CURRENT = 5e-6

# margins |vds| - |vdsat| in V of the pos run, by instance and device; the neg run is its mirror image
MARGINS = {
    ("xtail1_0", "xm1"): 0.31, ("xtail2_0", "xm1"): 0.29,
    ("xpair1_p0", "xm1_8"): 0.12, ("xpair1_n0", "xm1_8"): 0.70,
    ("xpair2_p0", "xm1_8"): 0.11, ("xpair2_n0", "xm1_8"): 0.72,
    ("xcsn1_p0", "xm1"): 0.09, ("xcsn2_n0", "xm1"): 0.17,
    ("xcsp_ota1_p0", "xm1"): 0.20, ("xcsp_ota2_n1", "xm1"): 0.22,
    ("xsrc_ota1_p0", "xm1"): 0.18, ("xsrc_conv_n0", "xm2"): 0.19,
    ("xconv_p0", "xm1"): 0.14, ("xconv_n0", "xm1"): 0.60,
    ("xsink_trim_p0", "xm1"): 0.64, ("xcmsink_n0", "xm1"): 0.66,
    ("xdac_csp0", "xm1"): 0.25, ("xtwin_csp_p", "xm1"): 0.26, ("xdump0", "xm1"): 0.40,
    ("xbias_vbp_c", "xm1"): 0.35, ("xref0", "xm1"): 0.36,
    ("xcmr_in_p", "xm1"): 0.27, ("xcmr_mirror0", "xm1"): 0.28,
    ("xcsp3_p0", "xm1"): 0.23, ("xpair3_n0", "xm1_8"): 0.24,
}
PMOS_PREFIXES = ("xcsp", "xsrc", "xconv", "xdac", "xtwin", "xdump", "xbias_vbp_c", "xcmr_mirror")
RUNS = {"pos": 1, "neg": -1}


def mirror(instance):
    """The instance of the other side, for the neg run."""
    for side, other in (("_p", "_n"), ("_n", "_p")):
        stem = instance.rstrip("0123456789")
        if stem.endswith(side):
            return stem[:-2] + other + instance[len(stem):]
    return instance


def device_path(instance, device):
    model = NVT if instance.startswith("xpair") else PFET if instance.startswith(PMOS_PREFIXES) else NFET
    return f"@m.xdut.{instance}.{device}.{model}"


def run_vectors(sign, margins=None, states=(3.5, 3.5), converged=1, pairsign=1):
    """One run's operating point: each saved device's vds and vdsat, the pair currents for the states and the
    solve's record. PMOS devices read negative, so the script's magnitudes are exercised on both signs. A
    pairsign of -1 puts the larger current on the n side, as PMOS pairs carry it."""
    margins = MARGINS if margins is None else margins
    vectors = {}
    for (instance, device), margin in margins.items():
        name = instance if sign > 0 else mirror(instance)
        negative = -1 if name.startswith(PMOS_PREFIXES) else 1
        path = device_path(name, device)
        vectors[f"{path}[vds]"] = np.array([negative * 1.0])
        vectors[f"{path}[vdsat]"] = np.array([negative * (1.0 - margin)])

    # one unit a side carries the copier's tail of 4 I
    for copier, state in zip((1, 2), states):
        for side, share in (("p", 2 + pairsign * sign * state / 2), ("n", 2 - pairsign * sign * state / 2)):
            vectors[f"i({device_path(f'xpair{copier}_{side}0', 'xm1_8')}[id])"] = np.array([share * UNIT_CURRENT])
    record = {"converged": converged, "count": 7, "devices": len(margins), "pin": sign * 0.56,
              "input": sign * 15.1e-6, "common": 0.97, "pairsign": pairsign}
    vectors.update({name: np.array([float(value)]) for name, value in record.items()})
    return vectors


def write_runs(folder, changes=None):
    """Both runs' raw files; changes maps a run to keyword arguments of run_vectors."""
    for run, sign in RUNS.items():
        write_raw(folder / f"headroom_{run}.raw", run_vectors(sign, **(changes or {}).get(run, {})))


def changed(updates, drop=()):
    margins = {key: value for key, value in MARGINS.items() if key not in drop}
    margins.update(updates)
    return margins


def test_groups_and_least_margin(tmp_path):
    print("checking every group's least margin and the least overall on the synthetic runs")
    write_runs(tmp_path)
    values = parse(headroom.figures(tmp_path))
    expected = {"tail": 290, "pair_on": 110, "pair_off": 700, "nmos_cascode": 90, "pmos_cascode": 200,
                "pmos_source": 180, "conveyor": 140, "bus_sinks": 640, "dac1": 250, "bias": 350, "common_mode": 270,
                "ota3": 230}
    for group, margin in expected.items():
        print(f"  {group}: {values[f'{group}_mv']} mV, {margin} mV expected")
        for suffix in ("", "_pos", "_neg"):
            assert float(values[f"{group}_mv{suffix}"]) == pytest.approx(margin, abs=0.01)
    assert float(values["least_margin_mv"]) == pytest.approx(90, abs=0.01)
    assert values["stages_below_50mv"] == "0"
    for copier in (1, 2):
        assert float(values[f"state{copier}_pos"]) == pytest.approx(3.5, abs=1e-5)
        assert float(values[f"state{copier}_neg"]) == pytest.approx(-3.5, abs=1e-5)


def test_text_lines_name_the_device(tmp_path):
    print("checking the text line that names the least device")
    write_runs(tmp_path)
    lines = headroom.figures(tmp_path)
    print(f"  {[line for line in lines if line.startswith('least margin')]}")
    assert "least margin at xcsn1_p0.xm1 in run pos" in lines
    assert "least margin of run neg at xcsn1_n0.xm1" in lines


@pytest.mark.parametrize("first, second", [(0.12, 0.08), (0.08, 0.12), (-0.03, 0.2), (0.2, -0.03)])
def test_least_of_a_group_in_both_orders(tmp_path, first, second):
    print(f"checking that the tail reads the lesser of {first} V and {second} V")
    margins = changed({("xtail1_0", "xm1"): first, ("xtail2_0", "xm1"): second})
    write_runs(tmp_path, {run: {"margins": margins} for run in RUNS})
    lines = headroom.figures(tmp_path)
    values = parse(lines)
    print(f"  tail_mv = {values['tail_mv']}")
    assert float(values["tail_mv"]) == pytest.approx(1e3 * min(first, second), abs=0.01)
    if min(first, second) < 0.09:
        device = "xtail1_0" if first < second else "xtail2_0"
        assert f"least margin at {device}.xm1 in run pos" in lines


@pytest.mark.parametrize("tail, cascode", [(0.12, 0.06), (0.06, 0.12)])
def test_tail_cascodes_join_the_tail_group_in_both_orders(tmp_path, tail, cascode):
    print(f"checking that a tail of {tail} V and its cascode of {cascode} V give the tail group the lesser")
    margins = changed({("xtail1_0", "xm1"): tail, ("xtail2_0", "xm1"): tail, ("xtail_casc2_5", "xm1"): cascode,
                       ("xtail_casc3_0", "xm1"): 0.055})
    write_runs(tmp_path, {run: {"margins": margins} for run in RUNS})
    lines = headroom.figures(tmp_path)
    values = parse(lines)
    print(f"  tail_mv = {values['tail_mv']}, ota3_mv = {values['ota3_mv']}")
    assert float(values["tail_mv"]) == pytest.approx(1e3 * min(tail, cascode), abs=0.01)
    assert float(values["ota3_mv"]) == pytest.approx(55.0, abs=0.01)


@pytest.mark.parametrize("instance, group", [("xtail_casc1_0", "tail"), ("xtail_casc2_15", "tail"),
                                             ("xtail_casc3_7", "ota3"), ("xtail_casc4_0", None),
                                             ("xtail_cas1_0", None)])
def test_tail_cascode_prefixes(instance, group):
    print(f"checking that {instance} is placed in {group}")
    assert stage_group(instance) == group


@pytest.mark.parametrize("pos, neg", [(0.07, 0.095), (0.095, 0.07)])
def test_worse_of_the_two_runs_in_both_orders(tmp_path, pos, neg):
    print(f"checking that the conveyor reads the worse of {pos} V (pos) and {neg} V (neg)")
    changes = {"pos": {"margins": changed({("xconv_p0", "xm1"): pos})},
               "neg": {"margins": changed({("xconv_p0", "xm1"): neg})}}
    write_runs(tmp_path, changes)
    lines = headroom.figures(tmp_path)
    values = parse(lines)
    print(f"  conveyor_mv = {values['conveyor_mv']}, least_margin_mv = {values['least_margin_mv']}")
    assert float(values["conveyor_mv_pos"]) == pytest.approx(1e3 * pos, abs=0.01)
    assert float(values["conveyor_mv_neg"]) == pytest.approx(1e3 * neg, abs=0.01)
    assert float(values["conveyor_mv"]) == pytest.approx(1e3 * min(pos, neg), abs=0.01)
    worse = "pos" if pos < neg else "neg"
    assert f"least margin at {'xconv_p0' if worse == 'pos' else 'xconv_n0'}.xm1 in run {worse}" in lines


def test_pair_sides_follow_the_state(tmp_path):
    print("checking that the on side of each pair is p in the pos run and n in the neg run")
    write_runs(tmp_path)
    lines = headroom.figures(tmp_path)
    values = parse(lines)
    for run in RUNS:
        print(f"  {run}: pair_on_mv {values[f'pair_on_mv_{run}']}, pair_off_mv {values[f'pair_off_mv_{run}']}")
        assert float(values[f"pair_on_mv_{run}"]) == pytest.approx(110, abs=0.01)
        assert float(values[f"pair_off_mv_{run}"]) == pytest.approx(700, abs=0.01)


def test_pmos_pair_sides_follow_the_state(tmp_path):
    print("checking that a PMOS pair (pairsign -1) holds the state on its n side and names that side on")
    write_runs(tmp_path, {run: {"pairsign": -1} for run in RUNS})
    values = parse(headroom.figures(tmp_path))
    for run, sign in RUNS.items():
        print(f"  {run}: state1 {values[f'state1_{run}']}, pair_on_mv {values[f'pair_on_mv_{run}']}")
        assert float(values[f"state1_{run}"]) == pytest.approx(sign * 3.5)
    # the pos run's n side carries the state, and MARGINS gives the n units 0.70 and 0.72 V
    assert float(values["pair_on_mv_pos"]) == pytest.approx(700, abs=0.01)
    assert float(values["pair_off_mv_pos"]) == pytest.approx(110, abs=0.01)


def test_pmos_currents_read_with_the_nmos_sign_fail(tmp_path):
    print("checking that PMOS pair currents read with pairsign 1 give states of the wrong sign and fail")
    write_runs(tmp_path, {run: {"pairsign": -1} for run in RUNS})
    for run in RUNS:
        vectors = headroom.read_raw(tmp_path / f"headroom_{run}.raw")
        vectors["pairsign"][:] = 1.0
        write_raw(tmp_path / f"headroom_{run}.raw", vectors)
    with pytest.raises(FAILURES, match="not within"):
        headroom.figures(tmp_path)


@pytest.mark.parametrize("value", [0.0, 0.5, -2.0])
def test_pairsign_other_than_one_fails(tmp_path, value):
    print(f"checking that pairsign = {value} fails")
    write_runs(tmp_path)
    vectors = headroom.read_raw(tmp_path / "headroom_pos.raw")
    vectors["pairsign"][:] = value
    write_raw(tmp_path / "headroom_pos.raw", vectors)
    with pytest.raises(FAILURES, match="neither 1 nor -1"):
        headroom.figures(tmp_path)


def test_missing_pairsign_fails(tmp_path):
    print("checking that a record without pairsign fails")
    write_runs(tmp_path)
    vectors = headroom.read_raw(tmp_path / "headroom_neg.raw")
    del vectors["pairsign"]
    write_raw(tmp_path / "headroom_neg.raw", vectors)
    with pytest.raises(FAILURES, match="no single finite value of pairsign"):
        headroom.figures(tmp_path)


@pytest.mark.parametrize("margin, below", [(0.04999, 1), (0.05001, 0)])
def test_stages_below_50mv(tmp_path, margin, below):
    print(f"checking that a stage at {1e3 * margin:.2f} mV {'is' if below else 'is not'} below 50 mV")
    write_runs(tmp_path, {"pos": {"margins": changed({("xcsn1_p0", "xm1"): margin})}})
    lines = headroom.figures(tmp_path)
    values = parse(lines)
    print(f"  stages_below_50mv = {values['stages_below_50mv']}")
    assert int(values["stages_below_50mv"]) == below
    assert int(values["stages_below_50mv_pos"]) == below
    assert values["stages_below_50mv_neg"] == "0"
    assert (f"below 50 mV: xcsn1_p at {1e3 * margin:.2f} mV" in lines) == bool(below)


def test_stage_count_joins_parallel_units_and_both_runs(tmp_path):
    print("checking that two units of one stage count once and that each run's stages are counted")
    margins = changed({("xsrc_ota1_p0", "xm1"): 0.02, ("xsrc_ota1_p1", "xm1"): 0.03})
    write_runs(tmp_path, {"pos": {"margins": margins}, "neg": {"margins": margins}})
    values = parse(headroom.figures(tmp_path))
    print(f"  pos {values['stages_below_50mv_pos']}, neg {values['stages_below_50mv_neg']}, "
          f"both {values['stages_below_50mv']}")
    assert values["stages_below_50mv_pos"] == "1" and values["stages_below_50mv_neg"] == "1"

    # xsrc_ota1_p in the pos run and its mirror xsrc_ota1_n in the neg run
    assert values["stages_below_50mv"] == "2"


@pytest.mark.parametrize("copier", [1, 2])
@pytest.mark.parametrize("run", ["pos", "neg"])
@pytest.mark.parametrize("error, passes", [(0.004, True), (-0.004, True), (0.006, False), (-0.006, False)])
def test_state_tolerance(tmp_path, copier, run, error, passes):
    state = 3.5 * (1 + error)
    print(f"checking that OTA{copier} at {state:.4f} I in the {run} run {'passes' if passes else 'fails'}")
    states = (state, 3.5) if copier == 1 else (3.5, state)
    write_runs(tmp_path, {run: {"states": states}})
    if passes:
        values = parse(headroom.figures(tmp_path))
        assert float(values[f"state{copier}_{run}"]) == pytest.approx(RUNS[run] * state, abs=1e-5)
        return
    with pytest.raises(headroom.BenchError, match="not within 0.5 %") as raised:
        headroom.figures(tmp_path)
    print(f"  {raised.value}")


def test_wrong_sign_state_fails(tmp_path):
    print("checking that a pos run whose OTA1 holds -3.5 I fails")
    write_runs(tmp_path, {"pos": {"states": (-3.5, 3.5)}})
    with pytest.raises(headroom.BenchError, match="not within"):
        headroom.figures(tmp_path)


def unplaced(folder):
    write_runs(folder, {"neg": {"margins": changed({("xmystery0", "xm1"): 0.3})}})


def no_vdsat(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_pos.raw")
    del vectors[f"{device_path('xconv_p0', 'xm1')}[vdsat]"]
    write_raw(folder / "headroom_pos.raw", vectors)


def no_device(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_neg.raw")
    for quantity in ("vds", "vdsat"):
        del vectors[f"{device_path('xtail2_0', 'xm1')}[{quantity}]"]
    write_raw(folder / "headroom_neg.raw", vectors)


def no_pair_current(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_pos.raw")
    del vectors[f"i({device_path('xpair2_n0', 'xm1_8')}[id])"]
    write_raw(folder / "headroom_pos.raw", vectors)


def no_record(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_neg.raw")
    del vectors["devices"]
    write_raw(folder / "headroom_neg.raw", vectors)


def empty_group(folder):
    margins = changed({}, drop=[key for key in MARGINS if stage_group(key[0]) == "dac1"])
    write_runs(folder, {run: {"margins": margins} for run in RUNS})


def absent_device(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_pos.raw")
    for quantity in ("vds", "vdsat"):
        vectors[f"{device_path('xcsn1_p0', 'xm1')}[{quantity}]"][:] = 0.0
    write_raw(folder / "headroom_pos.raw", vectors)


def nan_margin(folder):
    write_runs(folder)
    vectors = headroom.read_raw(folder / "headroom_neg.raw")
    vectors[f"{device_path('xconv_n0', 'xm1')}[vds]"][:] = np.nan
    write_raw(folder / "headroom_neg.raw", vectors)


def not_converged(folder):
    write_runs(folder, {"neg": {"converged": 0}})


@pytest.mark.parametrize("spoil, message", [
    (unplaced, "xmystery0 is in no stage group"),
    (no_vdsat, "not both vds and vdsat"),
    (no_device, "devices saved, the deck wrote"),
    (no_pair_current, "no drain current of xpair2_n"),
    (no_record, "no single finite value of devices"),
    (empty_group, "no saved device in the stage groups dac1"),
    (absent_device, "not in the netlist"),
    (nan_margin, "no single finite value"),
    (not_converged, "did not converge"),
    (lambda folder: (write_runs(folder), damage(folder / "headroom_neg.raw", "missing")), "no raw file"),
    (lambda folder: (write_runs(folder), damage(folder / "headroom_pos.raw", "empty")), "not a binary raw file"),
    (lambda folder: (write_runs(folder), damage(folder / "headroom_pos.raw", "garbled count")), "point count"),
    (lambda folder: (write_runs(folder), damage(folder / "headroom_neg.raw", "truncated")), "data bytes"),
], ids=["unplaced instance", "no vdsat", "no device", "no pair current", "no device count", "empty group",
        "absent device", "nan margin", "not converged", "missing", "empty", "garbled count", "truncated"])
def test_bad_input_fails(tmp_path, monkeypatch, spoil, message):
    print(f"checking that a spoiled record fails with '{message}' in figures() and in main()")
    spoil(tmp_path)
    with pytest.raises(FAILURES, match=message) as raised:
        headroom.figures(tmp_path)
    print(f"  figures: {raised.value}")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(headroom)
    print(f"  main: exit {code}")
    assert code == 1
    assert errors.startswith("headroom_post: error: ")
    assert output == ""


def test_main_prints_the_figures(tmp_path, monkeypatch):
    print("checking that main() prints the figures and returns 0 on a good pair of runs")
    write_runs(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(headroom)
    print(f"  exit {code}, {len(output.splitlines())} lines")
    assert code == 0, errors
    assert parse(output.splitlines())["least_margin_mv"] == "90.00"


# A block of every kind of device the list must judge: a two-device native stack, a two-finger unit, a
# block-level stack of two-finger units, a diode, a switch, a leg resistor and a MIM
NETLIST = f"""* headroom device list
.subckt blk_mem d g s b
XM1_1 n1_1 g s b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
XM1_2 d g n1_1 b sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9
.ends blk_mem
.subckt blk_bias_n d g s b
XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
XM2 d g s b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2
.ends blk_bias_n
.subckt blk_sw_p d g s b
XM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends blk_sw_p
.subckt blk_res_leg p n b
XR1 p mid1 b sky130_fd_pr__res_high_po_0p35 l=8.5
XR2 mid1 n b sky130_fd_pr__res_high_po_0p35 l=8.5
.ends blk_res_leg
.subckt blk vdd vss g1p g1n g2p g2n phi1b zp
Xref0 vbn vbn vss vss blk_bias_n
Xtail1_0 tail1 vbn vss vss blk_bias_n
Xpair1_p0 d1p g1p s1p0 vss blk_mem
Xleg1_p0 s1p0 tail1 vss blk_res_leg
Xpair1_n0 d1n g1n tail1 vss blk_mem
Xpair2_p0 d2p g2p tail2 vss blk_mem
Xpair2_n0 d2n g2n tail2 vss blk_mem
Xbias_vcp_n0 vcp vbn bias_vcp_n_1 vss blk_bias_n
Xbias_vcp_n1 bias_vcp_n_1 vbn vss vss blk_bias_n
Xsw1_p0 g1p phi1b zp vdd blk_sw_p
Xcs1_p g1p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends blk
"""


def test_device_list_leaves_out_what_need_not_be_saturated():
    print("checking which devices of the synthetic block the headroom list keeps")
    kept = [path for _, path in headroom_devices(NETLIST, "blk")]
    for path in kept:
        print(f"  {path}")
    assert kept == [f"@m.xdut.xtail1_0.xm1.{NFET}", f"@m.xdut.xtail1_0.xm2.{NFET}",
                    f"@m.xdut.xpair1_p0.xm1_2.{NVT}", f"@m.xdut.xpair1_n0.xm1_2.{NVT}",
                    f"@m.xdut.xpair2_p0.xm1_2.{NVT}", f"@m.xdut.xpair2_n0.xm1_2.{NVT}",
                    f"@m.xdut.xbias_vcp_n0.xm1.{NFET}", f"@m.xdut.xbias_vcp_n0.xm2.{NFET}"]


def test_device_lines_for_the_synthetic_block():
    print("checking the pair current lists and the device count written for the synthetic block")
    lines = headroom_lines(NETLIST, "blk")
    for line in lines:
        print(f"  {line[:110]}")
    assert lines[1] == f"set pair1p = ( @m.xdut.xpair1_p0.xm1_2.{NVT}[id] )"
    assert "set devices = 8" in lines
    assert "set pairsign = 1" in lines
    assert sum(line.startswith("save ") for line in lines) == 6


def pmos_pairs(text, copiers=(1, 2)):
    """The synthetic block with the pairs of the given copiers on a pfet memory cell."""
    text = text.replace(".subckt blk vdd", ".subckt blk_mem_p d g s b\nXM1 d g s b sky130_fd_pr__pfet_g5v0d10v5 w=2 "
                                            "l=6\n.ends blk_mem_p\n.subckt blk vdd")
    for copier in copiers:
        for side in "pn":
            text = text.replace(f"Xpair{copier}_{side}0 d{copier}{side} g{copier}{side} tail{copier} vss blk_mem",
                                f"Xpair{copier}_{side}0 d{copier}{side} g{copier}{side} tail{copier} vdd blk_mem_p")
    text = text.replace("Xpair1_p0 d1p g1p s1p0 vss blk_mem" if 1 in copiers else "\0",
                        "Xpair1_p0 d1p g1p s1p0 vdd blk_mem_p")
    return text


def test_pmos_pairs_write_the_other_sign():
    print("checking that PMOS pairs write pairsign -1 and a block of mixed pairs stops")
    lines = headroom_lines(pmos_pairs(NETLIST), "blk")
    print(f"  {[line for line in lines if 'pairsign' in line]}")
    assert "set pairsign = -1" in lines
    with pytest.raises(SimulationError, match="mix device polarities"):
        headroom_lines(pmos_pairs(NETLIST, copiers=(2,)), "blk")


@pytest.mark.parametrize("drop, message", [("Xpair2_n0", "no pair instances xpair2_n"),
                                           (".subckt blk ", "no .subckt blk"),
                                           (".subckt blk_mem", "does not define")])
def test_device_lines_refuse_a_block_without_the_devices(drop, message):
    print(f"checking that the headroom lines stop on a block without {drop.strip()}")
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(drop))
    with pytest.raises(SimulationError, match=message):
        headroom_lines(text, "blk")


def test_every_prefix_places_one_group():
    from bigcopier.benches import STAGE_GROUPS

    print("checking that no instance prefix of the stage table is the start of another")
    prefixes = [prefix for _, group in STAGE_GROUPS for prefix in group]
    for prefix in prefixes:
        others = [other for other in prefixes if other != prefix and other.startswith(prefix)]
        assert not others, f"{prefix} also starts {others}"
