# Projection of a measured attempt to the storage that settles ss_hot to 0.1 %

import math

import pytest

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
