# Projection of a measured attempt to the storage that settles ss_hot to 0.1 %

import json
import math

import pytest

from bigcopier.sizing import attempts
from bigcopier.sizing.attempts import projected_snr, settled_storage


def test_settled_storage_against_a_hand_figure():
    # a single pole at 1 % needs ln(100) / ln(1000) = 2 / 3 of the storage for 0.1 %
    value = settled_storage(1.2e-12, 1.0)
    print(f"1.2 pF at 1 %: {value * 1e12:.4f} pF for 0.1 %, hand 0.8000 pF")
    assert value == pytest.approx(0.8e-12, rel=1e-12)
    assert settled_storage(1.2e-12, 0.1) == pytest.approx(1.2e-12, rel=1e-12)
    assert settled_storage(1.0e-12, 0.05) > 1.0e-12


def test_settled_storage_orders_by_error():
    worse, better = settled_storage(1e-12, 0.6), settled_storage(1e-12, 0.4)
    print(f"0.6 % gives {worse * 1e12:.4f} pF, 0.4 % gives {better * 1e12:.4f} pF")
    assert worse < better


@pytest.mark.parametrize("storage, error", [(1e-12, 0.0), (1e-12, 100.0), (1e-12, -0.1), (0.0, 0.5), (-1e-12, 0.5),
                                            (1e-12, math.nan)])
def test_settled_storage_refuses_what_it_cannot_project(storage, error):
    with pytest.raises(ValueError):
        settled_storage(storage, error)


def test_projected_snr_follows_the_storage():
    # the sampled noise goes as 1 / C_s, so two thirds of the storage costs 1.76 dB
    value = projected_snr(70.0, 1.2e-12, 0.8e-12)
    print(f"70 dB at 1.2 pF is {value:.4f} dB at 0.8 pF, hand {70 + 10 * math.log10(2 / 3):.4f} dB")
    assert value == pytest.approx(70 + 10 * math.log10(2 / 3), abs=1e-9)
    assert projected_snr(70.0, 1e-12, 2e-12) > 70.0


def measured_figures(ss_hot, ff_cold):
    corners = {corner: {"noise": {}, "settling": {}} for corner in attempts.CORNERS}
    corners["ss_hot"]["noise"]["transconductance1_us"] = ss_hot
    corners["ff_cold"]["noise"]["transconductance1_us"] = ff_cold
    return corners


@pytest.mark.parametrize("ss_hot, ff_cold, text", [(37.0, 55.8, "37.0 / 55.8, 1.508"),
                                                    (55.8, 37.0, "55.8 / 37.0, 0.663")])
def test_slope_columns_keep_their_corners(ss_hot, ff_cold, text):
    value = attempts._slopes(measured_figures(ss_hot, ff_cold))
    print(f"G {ss_hot} uS at ss_hot and {ff_cold} uS at ff_cold read as {value}")
    assert value == text


def test_slope_columns_without_a_figure():
    corners = measured_figures(37.0, 55.8)
    del corners["ff_cold"]["noise"]["transconductance1_us"]
    assert attempts._slopes(corners) == "not read"


def test_saved_figures_must_exist_and_be_whole(tmp_path, monkeypatch):
    monkeypatch.setattr(attempts, "ROOT", tmp_path)
    print("reading saved figures that are missing, garbled and short of a corner")
    with pytest.raises(FileNotFoundError):
        attempts.saved("native_pair", "A7", "attempts")
    folder = tmp_path / "attempts" / "native_pair"
    folder.mkdir(parents=True)
    (folder / attempts.FIGURES).write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        attempts.saved("native_pair", "A7", "attempts")
    whole = {"name": "native_pair", "measured": measured_figures(37.0, 55.8),
             "predicted": {corner: {} for corner in attempts.CORNERS}}
    (folder / attempts.FIGURES).write_text(json.dumps(whole))
    assert attempts.saved("native_pair", "A7", "attempts")["name"] == "native_pair"
    del whole["predicted"]["ff_hot_low"]
    (folder / attempts.FIGURES).write_text(json.dumps(whole))
    with pytest.raises(ValueError):
        attempts.saved("native_pair", "A7", "attempts")
    (folder / attempts.FIGURES).write_text(json.dumps(dict(whole, name="native_legs")))
    with pytest.raises(ValueError):
        attempts.saved("native_pair", "A7", "attempts")


def test_only_refuses_an_unknown_attempt(tmp_path):
    with pytest.raises(ValueError, match="A99"):
        attempts.run(out=tmp_path, only=["A99"], progress=lambda text: None)
