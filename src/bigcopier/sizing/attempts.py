# Measured closure attempts: each attempt's design file on the settling and noise benches

import concurrent.futures
import dataclasses
import json
import math
import os
import sys
from pathlib import Path

from bigcopier.benches import ROOT, run_bench
from bigcopier.compiler import compile_design
from bigcopier.design import load_design
from bigcopier.sizing.int1 import evaluate, model_corner, verdicts
from bigcopier.sizing.report import design_from_file
from bigcopier.spice import SimulationError

COMMAND = "python3 -m bigcopier attempts"
CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_cold_slowpassive", "ff_hot_low")
BENCH_STATE, BENCH_STEP = 3.2, 1.85

# what each attempt's lever becomes on IHP SG13G2, whose kit has no native device
ATTEMPTS = [
    ("A1", "folded_pair", "the chapter's topology, frozen in the first step of release 2",
     "the same topology on sg13_hv devices"),
    ("A7", "native_pair", "native memory pair of 0.9 um fingers in series (lever 1)",
     "no native device: the nearest is a longer sg13_hv NMOS at a larger overdrive, which frees no headroom"),
    ("A8", "native_legs", "A7 with a res_high_po leg resistor under each memory unit, gm R = 1 (levers 1 and 3)",
     "leg resistors of the kit's rhigh poly on sg13_hv pairs, without the native headroom"),
    ("A9", "native_split", "A8's sizes with split tails and the resistor between the sources (levers 1 and 3)",
     "as A8, with split tails"),
    ("A13", "native_sinks_20k", "A7 with its bus sinks on 20 kohm and their bias on the same drop, bias gates set "
     "again (round two, lever 1)", "degenerated sinks of rhigh poly on sg13_hv devices"),
    ("A14", "native_sinks_40k", "A13 with 40 kohm under each common-mode sink (lever 1)", "as A13"),
    ("A15", "native_sinks_60k", "A13 with 60 kohm under each common-mode sink (lever 1)", "as A13"),
    ("A16", "sinks_legs_1", "A15 with a res_leg under each memory unit, gm R = 1, and the storage bus lifted by the "
     "legs' drop through res_leg units under the common-mode reference (round two, lever 3)",
     "leg resistors of rhigh poly on sg13_hv pairs, whose gate voltage leaves no room to lift the storage bus"),
    ("A17", "sinks_legs_2", "A16 with legs of gm R = 2 (lever 3)", "as A16"),
    ("A18", "sinks_split_1", "A15 with split tails and one res_leg between the sources, gm R = 1, the storage bus "
     "lifted by about 0.1 V (lever 3)", "as A16, with split tails"),
    ("A19", "pmos_sinks", "A15 with every polarity turned: a pfet_g5v0d10v5 memory pair on a storage bus near vdd, "
     "NMOS sources on 60 kohm at the summing nodes (round two, lever 6)",
     "sg13_hv_pmos pairs with the same polarity turn, without the native devices"),
    ("A20", "native_sinks_balanced", "A15 with 0.86 pF of MIM in place of 1.069 pF, where the storage sweep's settling "
     "errors at ss_hot and ff_cold pass through zero (lever 5)", "as A13"),
    ("A21", "cascoded_tails", "A15 with casc_n cascodes over every tail, biased from a replica of a tail unit, the "
     "storage bus lifted by res_sink units under the common-mode reference, and 0.72 pF of MIM from its storage sweep",
     "cascoded tails of sg13_hv NMOS, not measured on that kit"),
    ("A22", "native_sinks_096", "A15 with 0.96 pF of MIM in place of 1.069 pF, where the larger of the overshoot at tt "
     "and the undershoot at ss_hot is least on the storage sweep (lever 5)", "as A13"),
]

# each measurement is saved beside its build, so that the table can be written again without the benches
FIGURES = "figures.json"

# Settling error that the storage is projected to (row settling_error)
SETTLED_PCT = 0.1


def _settling(corner, build, netlist):
    """The settling bench's figures, or the reason its post script refused the run and the raw errors."""
    try:
        return run_bench("settling", corner, build, netlist)
    except SimulationError as error:
        folder = ROOT / build / "bench" / "settling" / corner
        sys.path.insert(0, str(ROOT / "benches" / "sky130"))
        import settling_post

        states = {(polarity, case): settling_post.run_states(folder / f"settling_{polarity}_{index}.raw")
                  for polarity in settling_post.POLARITIES for index, case in settling_post.CASES.items()}
        raw = settling_post.errors(states)
        reference = states[("pos", "ref")]
        margins = settling_post.least_saturation(reference, reference["ends"][1] - settling_post.OP_LEAD)
        return {"refused": str(error).split("error: ")[-1], "raw_error_pct": max(abs(value) for value in raw.values()),
                "state_start_pos": reference["before"], "least_saturation_v": min(margins.values()),
                "supply_ua": 1e6 * settling_post.supply_current(reference)}


def _noise(corner, build, netlist, design):
    """The noise bench's figures, or the reason its post script refused the run."""
    try:
        return run_bench("noise", corner, build, netlist, design)
    except SimulationError as error:
        return {"refused": str(error).split("error: ")[-1]}


def predict(design):
    """The sizing tool's figures of a design file at every corner of CORNERS, settling at the bench's step."""
    sized = design_from_file(design)
    bench = dataclasses.replace(sized, state=BENCH_STATE, step=BENCH_STEP)
    predicted = {}
    for corner in CORNERS:
        model = model_corner(corner, sized.variant, "sky130", str(ROOT / "build" / "tables"))
        figures = evaluate(bench, model)
        predicted[corner] = {"snr_db": figures["snr_db"], "settling_pct": max(figures["settling_pct"].values()),
                             "storage": max(figures["storage"].values()),
                             "headroom_v": verdicts(evaluate(sized, model))["headroom"]["margin"],
                             "idd_ua": figures["idd_ua"]}
    return predicted


def measure(name, label, jobs, build_root="build/attempts"):
    """Compile an attempt's design file and run both benches at every corner of CORNERS."""
    design_path = ROOT / "designs" / "attempts" / f"{name}.toml"
    design = load_design(design_path)
    build = f"{build_root}/{name}"
    compile_design(design, ROOT / build, COMMAND)
    netlist = ROOT / build / "sky130" / "spice" / "int1.spice"
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        settling = {corner: pool.submit(_settling, corner, build, netlist) for corner in CORNERS}
        noise = {corner: pool.submit(_noise, corner, build, netlist, design_path) for corner in CORNERS}
        measured = {corner: {"settling": settling[corner].result(), "noise": noise[corner].result()}
                    for corner in CORNERS}
    result = {"name": name, "label": label, "measured": measured, "predicted": predict(design)}
    (ROOT / build / FIGURES).write_text(json.dumps(result, indent=1))
    return result


def saved(name, label, build_root="build/attempts"):
    """An attempt's figures as its last measurement wrote them."""
    path = ROOT / build_root / name / FIGURES
    if not path.is_file():
        raise FileNotFoundError(f"{path}: {label} ({name}) has no saved figures; measure it first")
    result = json.loads(path.read_text())
    missing = [corner for corner in CORNERS if corner not in result.get("measured", {})
               or corner not in result.get("predicted", {})]
    if result.get("name") != name or missing:
        raise ValueError(f"{path}: not the figures of {name} at {', '.join(CORNERS)}")
    return result


def remeasured(name, label, build_root="build/attempts"):
    """An attempt's saved bench figures beside the sizing tool's figures as the model gives them now."""
    result = saved(name, label, build_root)
    result["predicted"] = predict(load_design(ROOT / "designs" / "attempts" / f"{name}.toml"))
    return result


def settled_storage(storage, error_pct, target_pct=SETTLED_PCT):
    """Storage that would settle a single pole of error_pct at storage to target_pct in the same window: the
    error is exp(-T G / C), so ln(100 / error) goes as 1 / C."""
    if not 0 < error_pct < 100 or not 0 < target_pct < 100 or storage <= 0:
        raise ValueError(f"cannot project a storage of {storage} F from a settling error of {error_pct} %")
    return storage * math.log(100 / error_pct) / math.log(100 / target_pct)


def projected_snr(snr_db, storage, settled):
    """SNR at the settled storage: the sampled noise goes as 1 / C_s."""
    return snr_db + 10 * math.log10(settled / storage)


def _settling_text(figures):
    if "refused" in figures:
        return f"refused ({figures['state_start_pos']:.3f} I preloaded); raw {figures['raw_error_pct']:.3f} %"
    return f"{figures['error_pct']:.3f} %"


def _snr_text(value):
    return f"{value:.2f}" if math.isfinite(value) else "refused"


def _slopes(measured):
    """The noise bench's G at ss_hot and at ff_cold (phase 1) and their ratio."""
    values = [measured[corner]["noise"].get("transconductance1_us", math.nan) for corner in ("ss_hot", "ff_cold")]
    if not all(math.isfinite(value) for value in values):
        return "not read"
    return f"{values[0]:.1f} / {values[1]:.1f}, {values[1] / values[0]:.3f}"


def _projection(result):
    """The storage that settles ss_hot to SETTLED_PCT, from the measured error at the tool's storage, and the
    measured SNR moved to it; a refused settling run projects nothing."""
    measured, predicted = result["measured"], result["predicted"]
    figures = measured["ss_hot"]["settling"]
    if "error_pct" not in figures:
        return ["not projected (settling refused)", "not projected"]
    storage = predicted["ss_hot"]["storage"]
    settled = settled_storage(storage, figures["error_pct"])
    snr = [projected_snr(measured[corner]["noise"].get("snr_db", math.nan), storage, settled)
           for corner in ("ff_cold", "ss_hot")]
    return [f"{settled * 1e12:.3f} (from {storage * 1e12:.3f})", f"{_snr_text(snr[0])} / {_snr_text(snr[1])}"]


def table_lines(results):
    """The measured attempts table, bench figure first and the tool's beside it."""
    header = ["Attempt", "Change", "SNR at ff_cold, bench / tool (dB)", "SNR at ss_hot and tt, bench / tool (dB)",
              "Least SNR, bench (dB)",
              "Settling at ss_hot, bench / tool", "Largest settling, bench",
              "Least saturation, bench (V), ss_hot / ss_cold", "Headroom, tool (V), ss_hot / ss_cold",
              "Supply at ff_cold, bench / tool (uA)", "G, bench (uS), ss_hot / ff_cold, ratio",
              "C_s for 0.1 % at ss_hot (pF)",
              "SNR at that C_s, ff_cold / ss_hot (dB)", "On sg13_hv"]
    rows = []
    for result in results:
        measured, predicted = result["measured"], result["predicted"]
        snr = {corner: measured[corner]["noise"].get("snr_db", math.nan) for corner in CORNERS}
        read = {corner: value for corner, value in snr.items() if math.isfinite(value)}
        least = min(read, key=read.get)
        settled = {corner: values["settling"] for corner, values in measured.items()}
        numbers = {corner: (figures.get("error_pct", figures.get("raw_error_pct"))) for corner, figures in settled.items()}
        largest = max(numbers, key=numbers.get)

        def saturation(corner):
            figures = settled[corner]
            return f"{figures['least_saturation_v']:+.3f}" if "least_saturation_v" in figures else "not read"

        def supply(corner):
            figures = settled[corner]
            return f"{figures['supply_ua']:.1f}" if "supply_ua" in figures else "not read"

        rows.append([result["label"], result["change"],
                     f"{_snr_text(snr['ff_cold'])} / {predicted['ff_cold']['snr_db']:.2f}",
                     ", ".join(f"{_snr_text(snr[corner])} / {predicted[corner]['snr_db']:.2f}" for corner in ("ss_hot", "tt")),
                     f"{snr[least]:.2f} at {least}",
                     f"{_settling_text(settled['ss_hot'])} / {predicted['ss_hot']['settling_pct']:.3f} %",
                     f"{numbers[largest]:.3f} % at {largest}", f"{saturation('ss_hot')} / {saturation('ss_cold')}",
                     f"{predicted['ss_hot']['headroom_v']:+.3f} / {predicted['ss_cold']['headroom_v']:+.3f}",
                     f"{supply('ff_cold')} / {predicted['ff_cold']['idd_ua']:.1f}", _slopes(measured),
                     *_projection(result),
                     result["sg13"]])
    lines = [f".. Generated by {COMMAND}; do not edit", "", ".. list-table:: Measured attempts", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def run(out="doc", jobs=None, build_root="build/attempts", progress=print, only=None):
    """Measure every attempt, or only the labels given and the others from their saved figures."""
    jobs = jobs or max(1, len(os.sched_getaffinity(0)))
    known = [label for label, *_ in ATTEMPTS]
    unknown = sorted(set(only or ()) - set(known))
    if unknown:
        raise ValueError(f"unknown attempts {', '.join(unknown)} (known: {', '.join(known)})")
    results = []
    for label, name, change, sg13 in ATTEMPTS:
        if only is not None and label not in only:
            progress(f"attempts: {label} ({name}) from its saved figures")
            result = remeasured(name, label, build_root)
        else:
            progress(f"attempts: {label} ({name}) on the settling and noise benches at {', '.join(CORNERS)}")
            result = measure(name, label, jobs, build_root)
        result.update(change=change, sg13=sg13)
        results.append(result)
    path = Path(out) / "sizing_measured.inc"
    path.write_text("\n".join(table_lines(results)) + "\n")
    return path, results
