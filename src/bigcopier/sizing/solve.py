# Minimum-C sizing of INT1 at every corner and crossing

import dataclasses
import functools
import itertools
import math

import numpy as np

from bigcopier.corners import CORNERS
from bigcopier.sizing import chapter
from bigcopier.sizing.int1 import (I, N, PASSIVES, ROLES, SETTLING_LIMIT_PCT, SNR_LIMIT_DB, SNR_MARGIN_DB,
                                   STATE_MARGIN, WINDOW_GAP, Corner, Design, Size, Variant, binding, evaluate,
                                   settling_db, verdicts)

# Overdrives of the roles that the search leaves at the chapter's Table 9.1
FIXED = {"tail": 0.2, "ncascode": 0.1, "pcascode": 0.3}
SEARCH = {
    "dv_s": np.round(np.arange(0.20, 1.20 + 1e-9, 0.05), 3),
    "dv_b": np.round(np.arange(0.20, 1.20 + 1e-9, 0.1), 3),
    "dv_c": np.round(np.arange(0.20, 1.20 + 1e-9, 0.1), 3),
}
MOST_FINGERS = 64

# A size is accepted within this much of its overdrive; among those the smallest gate area wins
OVERDRIVE_TOLERANCE = 0.01


class CachedCorner(Corner):
    @functools.lru_cache(maxsize=None)
    def point(self, role, size, current_units):
        return Corner.point(self, role, size, current_units)

    @functools.lru_cache(maxsize=None)
    def point_at(self, role, size, current_units, vds):
        return Corner.point_at(self, role, size, current_units, vds)


# OTA3 takes half of OTA2's memory units, so the memory device has an even number of fingers, and each of
# the two bias_p units of a PMOS source has an even number, so that a ref_p finger is half of I or less
FINGER_MULTIPLE = {"memory": 2, "psource": 4}


def size_role(corner, role, target, multiple=None):
    """Length and finger count at which the role's device has the target overdrive at its current at tt, with
    fingers in multiples of multiple (the role's FINGER_MULTIPLE unless given)."""
    multiple = multiple or FINGER_MULTIPLE.get(role, 1)
    spec = ROLES[role]
    model = corner.models[role]
    grid = model.overdrive_grid(spec.current * I, MOST_FINGERS)
    lengths = model.lengths
    error = np.abs(grid - target)
    error[lengths < spec.least_length - 1e-12] = np.nan
    error[:, np.arange(1, MOST_FINGERS + 1) % multiple != 0] = np.nan
    if np.all(np.isnan(error)):
        return None
    area = lengths[:, None] * np.arange(1, MOST_FINGERS + 1)[None, :]
    close = error <= OVERDRIVE_TOLERANCE
    if close.any():
        index = np.unravel_index(np.nanargmin(np.where(close, area, np.nan)), error.shape)
    else:
        index = np.unravel_index(np.nanargmin(error), error.shape)
        if error[index] > 0.05:
            return None
    return Size(float(lengths[index[0]]), int(index[1] + 1))


def storage_bounds(sizes, corner, reference, state, gap, degeneration=0.0, step=1.0, variant=Variant()):
    """Least and largest MIM storage per copier input that meets noise and settling at one corner."""
    figures = evaluate(Design(sizes, 0.0, 0.0, state, step, gap, degeneration, variant), corner)
    passives = PASSIVES[corner.corner.passives]

    # the SNR is proportional to the smaller storage; OTA2's MIM is cut by OTA3's gate capacitance at tt
    c_gate = figures["storage"]["OTA1"]
    offset = figures["storage"]["OTA2"] - c_gate - reference * passives
    least_storage = min(figures["storage"].values()) * 10 ** ((SNR_LIMIT_DB + SNR_MARGIN_DB - figures["snr_db"]) / 10)
    largest_storage = figures["settling_storage"]
    least = (least_storage - c_gate - min(0.0, offset)) / passives
    largest = (largest_storage - c_gate - max(0.0, offset)) / passives
    return least, largest


def solve(study, kit="sky130", tables="build/tables", gap=WINDOW_GAP, search=SEARCH, corners=tuple(CORNERS),
          loop_gain=0.0, swap=False, headroom=True, variant=Variant(), progress=print):
    """Sizes and MIM storage of the smallest storage that closes noise, settling, headroom and supply at every
    corner; where none closes, the point whose worst margin is best."""
    if swap:
        variant = dataclasses.replace(variant, pairs="pmos")
    state = min(study["int1_peak"] + STATE_MARGIN, N)
    step = study["int1_step_into_peak"]
    models = {name: CachedCorner(name, kit, tables, swap, variant.memory) for name in corners}
    typical = models["tt"] if "tt" in models else CachedCorner("tt", kit, tables, swap, variant.memory)

    fixed = {role: size_role(typical, role, value) for role, value in FIXED.items()}
    sized = {key: {value: size_role(typical, role, value) for value in search[key]}
             for key, role in (("dv_s", "memory"), ("dv_b", "psource"), ("dv_c", "conveyor"))}
    ota3 = {}
    best = None
    tried = 0
    for dv_s, dv_b, dv_c in itertools.product(search["dv_s"], search["dv_b"], search["dv_c"]):
        memory, source, conveyor = sized["dv_s"][dv_s], sized["dv_b"][dv_b], sized["dv_c"][dv_c]
        if None in (memory, source, conveyor) or None in fixed.values():
            continue
        tried += 1
        sizes = dict(fixed, memory=memory, psource=source, conveyor=conveyor)
        if memory not in ota3:
            half = Size(memory.length, max(1, memory.fingers // 2))
            ota3[memory] = float(typical.point("memory", half, ROLES["memory"].current / 2)["cgg"])
        # the source resistors are set for gm R = loop_gain at tt
        resistor = loop_gain / float(typical.point("memory", memory, ROLES["memory"].current)["gm"])
        bounds = [storage_bounds(sizes, model, ota3[memory], state, gap, resistor, step, variant)
                  for model in models.values()]
        least = max(0.0, max(bound[0] for bound in bounds))
        largest = min(bound[1] for bound in bounds)

        # inside the window take the least storage; outside it balance noise against settling in dB
        c_mim = least if least <= largest else math.sqrt(max(least, 1e-18) * max(largest, 1e-18))
        design = Design(sizes, c_mim, max(0.0, c_mim - ota3[memory]), state, step, gap, resistor, variant)
        figures = {name: evaluate(design, model) for name, model in models.items()}
        checks = {name: verdicts(values) for name, values in figures.items()}
        closed = all(check[name]["pass"] for check in checks.values() for name in check
                     if headroom or name != "headroom")
        least_headroom = min(check["headroom"]["margin"] for check in checks.values()) if headroom else 0.0
        balance = min(min(check["noise"]["margin"], settling_db(SETTLING_LIMIT_PCT - check["settling"]["margin"]))
                      for check in checks.values())
        if closed:
            key = (2, -c_mim)
        elif least_headroom >= 0:
            key = (1, balance)
        else:
            key = (0, least_headroom)
        if best is None or key > best[0]:
            best = (key, design, checks, {"dv_s": dv_s, "dv_b": dv_b, "dv_c": dv_c}, figures)
    if best is None:
        raise ValueError("no candidate could be sized from the tables")
    _, design, checks, targets, figures = best
    name, corner = binding(checks, figures)
    closed = best[0][0] == 2
    progress(f"size: {tried} candidates tried, {'closed' if closed else 'none closes'}; binding {name} at {corner}")
    return {"design": design, "checks": checks, "figures": figures, "targets": targets, "closed": closed,
            "binding": (name, corner), "tried": tried}
