"""Margin bench's loop against the linear model"""

import math

import pytest

import margin

FILTERS = {"r1": 6.0e3, "c1": 100e-12, "c2": 4.2e-12, "ccl": 17e-12}


def point(ratio=26, icp=60e-6, gain=550e6):
    return {"ratio": ratio, "icp": icp, "icomp": icp / 4, "gain": gain, "gcl": 10e-6}


def test_margins_are_the_model_s_at_the_point():
    found = margin.loop_margins(point(), FILTERS)
    terms = margin.model_loop.loop_terms(60e-6, 550e6, 6.0e3, 100e-12, 4.2e-12, 10e-6, 4.0, 17e-12, 26, 25e6)
    fc, phase = margin.model_loop.stability(terms, 25e6)
    assert found["fc"] == pytest.approx(fc, rel=1e-12)
    assert found["margin"] == pytest.approx(phase, abs=1e-12)
    assert found["fz"] == pytest.approx(10e-6 / (4.0 * 17e-12) / (2 * math.pi), rel=1e-12)


def test_the_point_s_ratio_divides_the_gain():
    # at fc well above the filter's zero the crossover follows Icp Kvco R1 / N
    low, high = (margin.loop_margins(point(ratio=ratio), FILTERS)["fc"] for ratio in (20, 28))
    assert 1.2 < low / high < 1.45


def test_crossover_rises_with_gain_and_current():
    base = margin.loop_margins(point(), FILTERS)["fc"]
    assert margin.loop_margins(point(gain=1100e6), FILTERS)["fc"] > 1.6 * base
    assert margin.loop_margins(point(icp=120e-6), FILTERS)["fc"] > 1.6 * base


def test_a_dead_pump_fails():
    with pytest.raises(margin.model_loop.LoopError):
        margin.loop_margins(point(icp=0.0) | {"icomp": 1e-6}, FILTERS)
