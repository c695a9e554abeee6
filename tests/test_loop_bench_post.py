# Post scripts of the bench-loop benches on synthetic raw files

import numpy as np
import pytest

from bigcopier import loopbench
from test_bench_post import damage, load_script, parse, run_main, write_raw

supply = load_script("supply_post")
mirror = load_script("mirror_post")
startup = load_script("startup_post")

# bench loop clock, in seconds and volts
HALF = 244.140625e-9
PERIOD = 2 * HALF
GAP = 10e-9
EDGE = 1e-9
SUPPLY = 3.3
UNIT_CURRENT = 5e-6
COMMON_CURRENT = 20e-6
SUPPLY_CURRENT = 82e-6
GATES = {"vbp": 1.6, "vcp": 0.87, "vcn": 2.85, "vcc": 0.36, "vcm": 0.80, "vcmr": 1.03}
SUMMING = 2.02


def loop_run(left, data, start=0.0, changes=None, extra=None):
    """Vectors of a bench-loop transient. Period k starts as phi1 rises, runs with data[k] (+1 sets dn), and
    leaves the state left[k], which OTA3 shows from phi2's fall through the next phi1. changes maps a period to
    a fraction of its phi1 at which its data flip; extra maps a vector name to a function of time."""
    count = len(data)
    rises = GAP + PERIOD * np.arange(count)
    time = np.union1d(np.linspace(0, rises[-1] + PERIOD, 60 * count + 1),
                      np.concatenate([rises + offset for offset in (0, EDGE, HALF - GAP, HALF - GAP + EDGE, HALF,
                                                                    HALF + EDGE, PERIOD - GAP, PERIOD - GAP + EDGE)]))
    offset = (time - GAP) % PERIOD
    inside = time >= GAP
    phi1 = inside & (offset < HALF - GAP)
    phi2 = inside & (offset >= HALF) & (offset < PERIOD - GAP)
    index = np.clip(((time - GAP) // PERIOD).astype(int), 0, count - 1)

    # the state moves over phi2 of each period to what the period leaves
    entering = np.array([start, *left[:-1]])
    moving = np.clip((offset - HALF) / (HALF - GAP), 0, 1) * inside
    state = entering[index] + (np.array(left)[index] - entering[index]) * moving

    bits = np.array(data, dtype=float)[index]
    for period, fraction in (changes or {}).items():
        flip = (index == period) & (offset >= fraction * (HALF - GAP))
        bits = np.where(flip, -bits, bits)
    half = 0.25 * UNIT_CURRENT * state
    vectors = {"time": time, "v(phi1)": SUPPLY * phi1, "v(phi2)": SUPPLY * phi2,
               "v(dp)": SUPPLY * (bits < 0), "v(dn)": SUPPLY * (bits > 0),
               "i(vop)": COMMON_CURRENT + half, "i(von)": COMMON_CURRENT - half,
               "i(vdd)": np.full(len(time), -SUPPLY_CURRENT)}
    for name, function in (extra or {}).items():
        vectors[name] = function(time)
    return vectors


def loop_states(count, dc_input, ratio=1.0, swap=False, start=0.05):
    """States and data of an ideal first-order loop whose growth, over the output ratio, is dc_input - data."""
    state, left, data = start, [], []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        data.append(-bit if swap else bit)
        state = state + ratio * (dc_input - bit)
        left.append(state)
    return left, data


# mirror


def pulse_runs(before=-0.04, ratio=0.99, offset=0.0):
    """Both mirror runs: the loop at zero input to period 6, one period of +I or -I, and the read after it."""
    left, data = loop_states(9, 0.0, start=before)
    runs = {}
    for name, sign in (("pos", 1), ("neg", -1)):
        states = list(left)
        states[6] = left[6] + sign * ratio + offset
        states[7] = states[6]
        runs[name] = loop_run(states, data, start=before)
    return runs


def write_pulses(folder, prefix, runs):
    for name, vectors in runs.items():
        write_raw(folder / f"{prefix}_{name}.raw", vectors)


@pytest.mark.parametrize("ratio", [0.99, 1.02])
def test_mirror_scale_against_hand_calculation(tmp_path, ratio):
    print(f"checking the mirror scale of two runs that leave the pulse period {2 * ratio:.2f} I apart")
    write_pulses(tmp_path, "mirror", pulse_runs(ratio=ratio))
    values = parse(mirror.figures(tmp_path))
    print(f"  scale {values['scale']}, scale_error_pct {values['scale_error_pct']}")
    assert float(values["scale"]) == pytest.approx(0.5 * ratio, abs=1e-6)
    assert float(values["scale_error_pct"]) == pytest.approx(100 * abs(ratio - 1), abs=5e-3)


@pytest.mark.parametrize("ratio, passes", [(1.0199, True), (1.0201, False), (0.9801, True), (0.9799, False)])
def test_mirror_scale_error_at_the_limit(tmp_path, ratio, passes):
    print(f"checking that a ratio of {ratio} reads {'within' if passes else 'past'} the 2 % of row output_scale")
    write_pulses(tmp_path, "mirror", pulse_runs(ratio=ratio))
    error = float(parse(mirror.figures(tmp_path))["scale_error_pct"])
    print(f"  scale_error_pct {error}")
    assert (error <= 2) == passes


@pytest.mark.parametrize("offset", [0.0, 0.3])
def test_mirror_offset_is_not_scale(tmp_path, offset):
    print(f"checking that an offset of {offset} I on both held states leaves the scale alone")
    write_pulses(tmp_path, "mirror", pulse_runs(ratio=0.99, offset=offset))
    assert float(parse(mirror.figures(tmp_path))["scale"]) == pytest.approx(0.495, abs=1e-6)


@pytest.mark.parametrize("difference, passes", [(0.9e-3, True), (1.1e-3, False)])
def test_mirror_runs_must_share_the_loop(tmp_path, difference, passes):
    print(f"checking two runs that enter the pulse period {difference} I apart")
    runs = pulse_runs()
    left, data = loop_states(9, 0.0, start=-0.04)
    states = list(left)
    states[5] += difference
    states[6] = states[5] - data[6] - 0.99
    states[7] = states[6]
    runs["neg"] = loop_run(states, data, start=-0.04)
    write_pulses(tmp_path, "mirror", runs)
    if passes:
        mirror.figures(tmp_path)
    else:
        with pytest.raises(loopbench.BenchError, match="not the same loop"):
            mirror.figures(tmp_path)


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled count", "garbled variable", "truncated"])
def test_mirror_bad_input(tmp_path, monkeypatch, kind):
    print(f"checking that a {kind} raw file makes the mirror post script fail")
    write_pulses(tmp_path, "mirror", pulse_runs())
    damage(tmp_path / "mirror_neg.raw", kind)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(mirror)
    print(f"  exit {code}: {errors.strip()}")
    assert code == 1 and "scale_error_pct" not in output


def test_mirror_short_record(tmp_path):
    print("checking that a record that ends before the read period fails")
    runs = pulse_runs()
    left, data = loop_states(7, 0.0, start=-0.04)
    runs["pos"] = loop_run(left, data, start=-0.04)
    write_pulses(tmp_path, "mirror", runs)
    with pytest.raises(loopbench.BenchError, match="whole periods"):
        mirror.figures(tmp_path)


# growth


def write_growth(folder, ratio=0.99, swap=False, changes=None, dc_input=0.1, error=None):
    """The growth bench's three raw files; error maps a period to an extra growth in I."""
    write_pulses(folder, "growth", pulse_runs(ratio=ratio))
    left, data = loop_states(13, dc_input, ratio=ratio, swap=swap)
    for period, extra in (error or {}).items():
        left = [value + extra if index >= period else value for index, value in enumerate(left)]
    write_raw(folder / "growth_dc.raw", loop_run(left, data, start=0.05, changes=changes))


def test_growth_of_an_ideal_loop(tmp_path):
    print("checking that an ideal loop whose growth scales with the mirror's reads no error")
    write_growth(tmp_path, ratio=0.985)
    values = parse(loopbench.growth_figures(tmp_path)[0])
    print(f"  error_pct {values['growth_error_pct']}, mean_data {values['growth_mean_data']}")
    assert float(values["growth_error_pct"]) == pytest.approx(0, abs=5e-3)
    for period in range(1, 11):
        expected = 0.1 - int(values[f"growth_data_{period}"])
        assert float(values[f"growth_{period}"]) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("extra, passes", [(0.0179, True), (0.0181, False), (-0.0179, True), (-0.0181, False)])
def test_growth_error_at_the_limit(tmp_path, extra, passes):
    print(f"checking an extra growth of {extra} I in period 4, where -0.9 I is expected")
    write_growth(tmp_path, ratio=1.0, error={4: extra})
    values = parse(loopbench.growth_figures(tmp_path)[0])
    print(f"  worst_period {values['growth_worst_period']}, error_pct {values['growth_error_pct']}")
    assert values["growth_data_4"] == "1"
    assert values["growth_worst_period"] == "4"
    assert (float(values["growth_error_pct"]) <= 2) == passes


@pytest.mark.parametrize("errors, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([1.0, 2.0, 3.0], 2)])
def test_growth_worst_period(errors, index):
    print(f"checking that the worst of {errors} is period {index}")
    assert loopbench.worst_period(errors) == index


def test_growth_with_no_periods_fails():
    print("checking that an empty list of periods fails")
    with pytest.raises(loopbench.BenchError, match="no periods"):
        loopbench.worst_period([])


def test_growth_with_swapped_data(tmp_path):
    print("checking that data of the wrong sense, as from dp and dn swapped, fail the growth check")
    write_growth(tmp_path, swap=True)
    values = parse(loopbench.growth_figures(tmp_path)[0])
    print(f"  error_pct {values['growth_error_pct']}")
    assert float(values["growth_error_pct"]) > 100


def test_growth_with_data_changed_in_phi1(tmp_path):
    print("checking that data changed halfway through phi1 fail the growth check")
    write_growth(tmp_path, swap=True, changes={period: 0.5 for period in range(2, 12)})
    values = parse(loopbench.growth_figures(tmp_path)[0])
    print(f"  data_not_held {values['growth_data_not_held']}, error_pct {values['growth_error_pct']}")
    assert values["growth_data_not_held"] == "9"
    assert float(values["growth_error_pct"]) > 100


@pytest.mark.parametrize("ratio", [0.0, -0.5])
def test_growth_ratio_not_positive(ratio):
    print(f"checking that a scale ratio of {ratio} fails")
    with pytest.raises(loopbench.BenchError, match="not positive"):
        loopbench.growth_errors([(1.1, -1, True)], ratio)


@pytest.mark.parametrize("name", ["growth_pos.raw", "growth_dc.raw"])
@pytest.mark.parametrize("kind", ["missing", "empty", "garbled count"])
def test_growth_bad_input(tmp_path, name, kind):
    print(f"checking that a {kind} {name} makes the growth check fail")
    write_growth(tmp_path)
    damage(tmp_path / name, kind)
    with pytest.raises(loopbench.BenchError) as raised:
        loopbench.growth_figures(tmp_path)
    print(f"  {raised.value}")


@pytest.mark.parametrize("extra, passes", [(0.0179, True), (0.0181, False)])
def test_settling_refuses_a_failed_growth_check(tmp_path, monkeypatch, extra, passes):
    print(f"checking that the settling post script {'prints' if passes else 'refuses'} its figure with an extra "
          f"growth of {extra} I in period 4")
    from test_bench_post import settling, settling_states, write_settling

    write_settling(tmp_path, settling_states())
    write_growth(tmp_path, ratio=1.0, error={4: extra})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(settling)
    print(f"  exit {code}: {errors.strip()}")
    assert code == (0 if passes else 1)
    assert ("error_pct = " in output) == passes
    if not passes:
        assert "growth check reads 2.01" in errors


def test_growth_data_of_neither_side(tmp_path):
    print("checking that DAC1 data with dp and dn both low, DAC1 split, fail the growth check")
    write_growth(tmp_path)
    path = tmp_path / "growth_dc.raw"
    vectors = loopbench.Record(path).vectors
    vectors["v(dn)"] = np.zeros(len(vectors["time"]))
    vectors["v(dp)"] = np.zeros(len(vectors["time"]))
    write_raw(path, vectors)
    values = parse(loopbench.growth_figures(tmp_path)[0])
    print(f"  data_1 {values['growth_data_1']}, error_pct {values['growth_error_pct']}")
    assert values["growth_data_1"] == "0" and float(values["growth_error_pct"]) > 100


# supply


def write_supply(folder, left=None, data=None, current=None):
    if left is None:
        left, data = loop_states(26, 0.85)
    extra = {"i(vdd)": current} if current else None
    write_raw(folder / "supply.raw", loop_run(left, data, extra=extra))


def test_supply_current_against_hand_calculation(tmp_path):
    print("checking idd_ua against the mean of a supply current that steps from 80 uA to 84 uA")
    # 80 uA before period 8 and 84 uA from period 16 on: the 16 measured periods average 82 uA
    def current(time):
        return -np.where(time < GAP + 16 * PERIOD, 80e-6, 84e-6)
    write_supply(tmp_path, current=current)
    values = parse(supply.figures(tmp_path))
    print(f"  idd_ua {values['idd_ua']}, peak_state {values['peak_state']}, mean_data {values['mean_data']}")
    assert float(values["idd_ua"]) == pytest.approx(82.0, abs=0.05)


@pytest.mark.parametrize("peaks", [(1.9, -1.2), (1.2, -1.9)])
def test_supply_peak_state_of_either_sign(tmp_path, peaks):
    print(f"checking that the peak state of a loop that reaches {peaks[0]} I and {peaks[1]} I is 1.9 I")
    left, data = loop_states(26, 0.85)
    left[10], left[14] = peaks
    write_supply(tmp_path, left, data)
    assert float(parse(supply.figures(tmp_path))["peak_state"]) == pytest.approx(1.9, abs=1e-4)


def test_supply_short_record(tmp_path):
    print("checking that a record of 20 periods, short of 8 + 16, fails")
    left, data = loop_states(20, 0.85)
    write_supply(tmp_path, left, data)
    with pytest.raises(supply.BenchError, match="whole periods"):
        supply.figures(tmp_path)


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled variable", "truncated"])
def test_supply_bad_input(tmp_path, monkeypatch, kind):
    print(f"checking that a {kind} supply.raw makes the supply post script fail")
    write_supply(tmp_path)
    damage(tmp_path / "supply.raw", kind)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(supply)
    print(f"  exit {code}: {errors.strip()}")
    assert code == 1 and "idd_ua" not in output


# start-up


def startup_vectors(settle, late=None, count=64):
    """A start-up run at zero input whose supply current and bias gates reach their final values at the start
    of period settle; late = (name, period, fraction) moves one quantity off by fraction in that period."""
    left, data = loop_states(count, 0.0, start=0.3)
    starts = GAP + PERIOD * np.arange(count + 1)

    def level(final, name):
        def value(time):
            shape = np.where(time < starts[settle], 0.5 * final, final)
            if late and late[0] == name:
                inside = (time >= starts[late[1]]) & (time < starts[late[1] + 1])
                shape = np.where(inside, final * (1 + late[2]), shape)
            return shape
        return value

    extra = {"i(vdd)": lambda time: -level(SUPPLY_CURRENT, "idd")(time)}
    extra.update({f"v(xdut.{gate})": level(value, gate) for gate, value in GATES.items()})
    extra["v(xdut.xp)"] = level(SUMMING, "common_mode")
    extra["v(xdut.xn)"] = level(SUMMING, "common_mode")
    return left, data, extra


def write_startup(folder, settles=(5, 9), late=None, data_change=None):
    for run, settle in zip(("low", "high"), settles):
        left, data, extra = startup_vectors(settle, late if run == "high" else None)
        if data_change and run == data_change[0]:
            data[data_change[1]] = -data[data_change[1]]
        write_raw(folder / f"startup_{run}.raw", loop_run(left, data, start=0.3, extra=extra))


@pytest.mark.parametrize("settles, run", [((5, 9), "high"), ((9, 5), "low")])
def test_startup_reports_the_later_run(tmp_path, settles, run):
    print(f"checking that runs settling in periods {settles} (low, high) report the {run} run")
    write_startup(tmp_path, settles)
    values = parse(startup.figures(tmp_path))
    expected = (GAP + PERIOD * max(settles)) * 1e6
    print(f"  settle_us {values['settle_us']}, written out {expected:.4f}")
    assert float(values["settle_us"]) == pytest.approx(expected, abs=5e-3)
    assert float(values["settle_us"]) == float(values[f"settle_us_{run}"])


@pytest.mark.parametrize("fraction, moves", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
@pytest.mark.parametrize("name", ["idd", "vcmr", "common_mode"])
def test_startup_tolerance(tmp_path, name, fraction, moves):
    print(f"checking {name} off by {100 * fraction:+.2f} % in period 30, after both runs have settled")
    write_startup(tmp_path, late=(name, 30, fraction))
    values = parse(startup.figures(tmp_path))
    expected = (GAP + PERIOD * (31 if moves else 9)) * 1e6
    print(f"  settle_us {values['settle_us']}, expected {expected:.4f}")
    assert float(values["settle_us"]) == pytest.approx(expected, abs=5e-3)


def test_startup_bit_stream_window(tmp_path):
    print("checking that one doubled bit in period 40 holds start-up back until the window has passed it")
    write_startup(tmp_path, data_change=("low", 40))
    values = parse(startup.figures(tmp_path))
    expected = (GAP + PERIOD * 41) * 1e6
    print(f"  settle_us {values['settle_us']}, expected {expected:.4f}")
    assert float(values["settle_us"]) == pytest.approx(expected, abs=5e-3)


def test_startup_that_never_settles(tmp_path):
    print("checking that a run whose supply current is still off in the last period reports its whole record")
    write_startup(tmp_path, late=("idd", 62, 0.05))
    values = parse(startup.figures(tmp_path))
    print(f"  settled_high {values['settled_high']}, settle_us {values['settle_us']}")
    assert values["settled_high"] == "0"
    assert float(values["settle_us"]) == pytest.approx((GAP + PERIOD * 62) * 1e6, abs=5e-3)
    assert float(values["settle_us"]) > 20


@pytest.mark.parametrize("results, run", [
    ({"low": {"settle_us": None}, "high": {"settle_us": 3.0}}, "low"),
    ({"low": {"settle_us": 3.0}, "high": {"settle_us": None}}, "high"),
    ({"low": {"settle_us": 2.0}, "high": {"settle_us": 3.0}}, "high"),
    ({"low": {"settle_us": 3.0}, "high": {"settle_us": 2.0}}, "low"),
])
def test_startup_later_run(results, run):
    print(f"checking that {results} picks {run}")
    assert startup.later(results) == run


def test_startup_short_record(tmp_path):
    print("checking that a record shorter than two windows fails")
    left, data, extra = startup_vectors(5, count=20)
    for run in ("low", "high"):
        write_raw(tmp_path / f"startup_{run}.raw", loop_run(left, data, start=0.3, extra=extra))
    with pytest.raises(startup.BenchError, match="whole periods"):
        startup.figures(tmp_path)


@pytest.mark.parametrize("kind", ["missing", "empty", "garbled count", "no bias gate"])
def test_startup_bad_input(tmp_path, monkeypatch, kind):
    print(f"checking that a {kind} startup_low.raw makes the start-up post script fail")
    write_startup(tmp_path)
    path = tmp_path / "startup_low.raw"
    if kind == "no bias gate":
        vectors = startup.Record(path).vectors
        del vectors["v(xdut.vcmr)"]
        write_raw(path, vectors)
    else:
        damage(path, kind)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, output, errors = run_main(startup)
    print(f"  exit {code}: {errors.strip()}")
    assert code == 1 and "settle_us" not in output
