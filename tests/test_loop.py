# Behavioural loop: SNR measure, stability and the study file

import numpy as np
import pytest

from bigcopier import loop
from bigcopier.loop.study import Study, load_study
from helpers import run_bigcopier


@pytest.mark.parametrize("window", ["rectangular", "hann"])
def test_snr_measure_in_both_windows(window):
    record, osr, cycles, amplitude, sigma = 2**18, 4, 1021, 0.5, 0.01
    signal = amplitude * np.sin(2 * np.pi * cycles * np.arange(record) / record)
    signal = signal + np.random.default_rng(11).normal(0, sigma, record)

    # the sine puts (A N / 2)^2 into its bins and white noise N sigma^2 into each of the others in the band, both
    # scaled alike by the window; the Hann sine takes 3 bins and its DC 2
    noise_bins = record // (2 * osr) - (1 if window == "rectangular" else 4)
    expected = 10 * np.log10(amplitude**2 * record / (4 * noise_bins * sigma**2))
    measured = loop.snr_db(signal, cycles, osr, window)[0]
    print(f"{window}: {measured:.3f} dB measured, {expected:.3f} dB in closed form")
    assert measured == pytest.approx(expected, abs=0.1)


def test_input_noise_passes_the_loop_at_unity_in_band():
    quantization = loop.run([0.5])[0].snr_db
    noisy = loop.run([0.5], noise_db=-80.0)[0].snr_db

    # in-band input noise adds to the quantization noise, both referred to the sine of -6.02 dBFS
    expected = -10 * np.log10(10 ** (-quantization / 10) + 10 ** (-(20 * np.log10(0.5) + 80.0) / 10))
    print(f"0.5 with -80 dBFS of noise: {noisy:.2f} dB, {expected:.2f} dB from the quantization-only "
          f"{quantization:.2f} dB and the noise power")
    assert noisy == pytest.approx(expected, abs=1.0)


def test_input_noise_power_is_referred_to_a_full_scale_sine():
    record, osr, cycles = 2**18, 4, 1021
    sigma = loop.noise_sigma(-40.0, osr)
    generator = np.random.default_rng(3)
    signal = np.sin(2 * np.pi * cycles * np.arange(record) / record) + generator.normal(0, sigma, record)
    measured = loop.snr_db(signal, cycles, osr)[0]
    print(f"full-scale sine with -40 dBFS of noise in band: {measured:.3f} dB")
    assert measured == pytest.approx(40.0, abs=0.1)


def test_dc_input_sets_the_mean_of_the_bit_stream():
    bits, _, _ = loop.simulate(np.full((1, loop.RECORD), 0.3))
    print(f"bit-stream mean at a DC input of 0.3: {bits.mean():.6f}")
    assert bits.mean() == pytest.approx(0.3, abs=1e-3)


def test_snr_holds_when_the_record_doubles():
    short = loop.run([0.85], record=2**16)[0]
    long = loop.run([0.85], record=2**17)[0]
    print(f"SNR at 0.85: {short.snr_db:.2f} dB in 2^16 samples, {long.snr_db:.2f} dB in 2^17")
    assert short.stable and long.stable
    assert abs(short.snr_db - long.snr_db) < 2


def test_scaled_loop_keeps_the_bits_and_halves_int2():
    inputs = loop.sine([0.85], loop.RECORD, 127)
    basic_bits, basic_first, basic_second = loop.simulate(inputs, "basic")
    scaled_bits, scaled_first, scaled_second = loop.simulate(inputs, "scaled")
    print(f"INT2 peak: basic {np.abs(basic_second).max():.3f}, scaled {np.abs(scaled_second).max():.3f}")
    assert np.array_equal(basic_bits, scaled_bits)
    assert np.array_equal(basic_first, scaled_first)
    assert np.allclose(scaled_second, basic_second / 2)


def test_chapter_loop_at_085():
    point = loop.run([0.85])[0]
    print(f"0.85 at R = 128: SNR {point.snr_db:.2f} dB, INT1 {point.int1_peak:.3f}, INT2 {point.int2_peak:.3f}")
    assert point.stable
    assert 80 < point.snr_db < 90
    assert 2.5 < point.int1_peak < 4


def test_step_into_the_peak():
    states = np.array([[0.0, 1.2, 3.1, 1.0, -1.5, -3.4, -2.9, 2.0]])
    # 1.9 ends at 3.1 and 1.9 ends at -3.4; the change of 4.9 ends at 2.0, below the peak
    print(f"largest step into a state of 3 or more: {loop.step_into_peak(states)[0]}")
    assert loop.step_into_peak(states)[0] == pytest.approx(1.9)
    assert loop.step_into_peak(np.array([[0.0, 1.0, 2.0]]))[0] == 0.0
    point = loop.run([0.85])[0]
    print(f"at 0.85: {point.int1_step_into_peak:.3f}")
    assert 1.5 < point.int1_step_into_peak <= 1.85 + 1e-9


def test_largest_state_in_both_orders():
    for peaks, name in [({"int1": 3.2, "int2": 3.9}, "int2"), ({"int2": 3.9, "int1": 3.2}, "int2"),
                        ({"int1": 3.9, "int2": 3.2}, "int1"), ({"int2": 3.2, "int1": 3.9}, "int1")]:
        print(f"{peaks} -> {name}")
        assert loop.largest_state(peaks) == (name, 3.9)
    with pytest.raises(loop.LoopError):
        loop.largest_state({})


def test_state_bound_edges():
    print(f"states just inside and just past {loop.STATE_BOUND} full scale")
    assert loop.bounded(3.0, loop.STATE_BOUND - 0.01)
    assert not loop.bounded(loop.STATE_BOUND + 0.01, 3.0)
    assert not loop.bounded(3.0, np.inf)
    assert not loop.bounded(np.nan, 3.0)


def points(*rows):
    return [loop.Point(amplitude, stable, snr, 3.0, 3.0, 3.0, 3.0, 1.5) for amplitude, stable, snr in rows]


def test_max_stable_finds_the_first_failure_in_either_order():
    rows = [(0.5, True, 80.0), (0.7, True, 84.0), (0.8, True, 85.0), (0.9, True, 78.99), (0.95, False, 0.0)]
    for order in (rows, rows[::-1]):
        print(f"points in {'rising' if order is rows else 'falling'} order -> {loop.max_stable(points(*order))}")
        assert loop.max_stable(points(*order)) == 0.8
    # just inside the 6 dB drop the next amplitude still counts
    assert loop.max_stable(points((0.8, True, 85.0), (0.9, True, 79.01), (0.95, False, 0.0))) == 0.9
    assert loop.max_stable(points((0.8, True, 85.0), (0.9, False, 85.0))) == 0.8
    with pytest.raises(loop.LoopError, match="no stable amplitude"):
        loop.max_stable(points((0.9, False, 0.0)))


def test_bad_requests_give_an_error_or_an_unstable_result():
    with pytest.raises(loop.LoopError, match="not a positive whole oversampling ratio"):
        loop.run([0.5], osr=-4)
    for record in (1000, 3 * 2**14):
        with pytest.raises(loop.LoopError, match="not a power of two"):
            loop.run([0.5], record=record)
    with pytest.raises(loop.LoopError, match="not prime"):
        loop.coherent_cycles(loop.RECORD, 128, cycles=128)
    with pytest.raises(loop.LoopError, match="outside the band"):
        loop.coherent_cycles(loop.RECORD, 128, cycles=257)
    with pytest.raises(loop.LoopError, match="amplitudes must be positive"):
        loop.run([0.0])
    overload = loop.run([2.0])[0]
    print(f"amplitude 2: stable {overload.stable}, SNR {overload.figure('snr_db')}")
    assert not overload.stable
    assert overload.figure("snr_db") == "unstable"


def test_loop_command_prints_its_figures(tmp_path):
    result = run_bigcopier("loop", "--noise-db", "-80", "--out", tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["snr_db"]) < float(printed["snr_quantization_db"])
    assert 0.85 < float(printed["max_stable"]) < 1.05
    assert float(printed["max_stable"]) <= float(printed["max_within_n"])
    study = load_study(tmp_path / "loop_study.toml")
    assert study["int1_peak"] == pytest.approx(float(printed["int1_peak"]))


def test_loop_command_refuses_bad_input():
    for arguments, message in [(["--osr", "-4"], "not a positive whole oversampling ratio"),
                               (["--record", "1000"], "not a power of two")]:
        result = run_bigcopier("loop", *arguments)
        print(f"{arguments}: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0 and message in result.stderr
    result = run_bigcopier("loop", "--amplitude", "2")
    print(result.stdout)
    assert "snr_db = unstable" in result.stdout and "int1_peak = unstable" in result.stdout


def test_paper_row_is_printed_beside_the_own_loop():
    result = run_bigcopier("loop", "--paper")
    print(result.stdout)
    assert "Design of High-Order Single-Bit Sigma-Delta Modulators, section 3, Table 1" in result.stdout
    assert "paper_snr_max_db = 70.6" in result.stdout and "own_snr_max_db = " in result.stdout


def test_study_file_errors(tmp_path):
    with pytest.raises(loop.LoopError, match="no loop study"):
        load_study(tmp_path / "loop_study.toml")
    (tmp_path / "garbled.toml").write_text("int1_peak = = 3\n")
    with pytest.raises(loop.LoopError, match="not valid TOML"):
        load_study(tmp_path / "garbled.toml")
    (tmp_path / "short.toml").write_text("osr = 128\namplitude = 0.85\nint2_peak = 3.9\nint1_step_into_peak = 1.8\n")
    with pytest.raises(loop.LoopError, match="int1_peak: missing or not a number"):
        load_study(tmp_path / "short.toml")
    with pytest.raises(loop.LoopError, match="unstable"):
        Study(amplitude=2.0).write(tmp_path)
