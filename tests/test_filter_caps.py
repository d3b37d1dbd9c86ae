"""Tests of the filter capacitor calculator."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import filter_caps  # noqa: E402


def response(c1, c2, gain):
    # w0 and Q of the lossy biquad's denominator
    gm = filter_caps.GM
    loss = 1 / gain
    w0 = gm * math.sqrt((1 + loss + loss**2) / (c1 * c2))
    damping = gm * ((1 + loss) / c2 + loss / c1)
    return w0 / (2 * math.pi), w0 / damping


@pytest.mark.parametrize("gain", [math.inf, 100.0, 32.0, 20.0])
@pytest.mark.parametrize("section", ["biquad 1", "biquad 2"])
def test_sections_hit_f0_and_q(section, gain):
    f0, q = filter_caps.SECTIONS[section]
    c1, c2 = filter_caps.section_caps(f0, q, gain)
    if math.isinf(gain):
        f_check, q_check = filter_caps.GM / (2 * math.pi * math.sqrt(c1 * c2)), math.sqrt(c2 / c1)
    else:
        f_check, q_check = response(c1, c2, gain)
    assert f_check == pytest.approx(f0, rel=1e-9)
    assert q_check == pytest.approx(q, rel=1e-9)


def test_finite_gain_raises_the_capacitor_ratio():
    ideal = filter_caps.section_caps(57.2e6, 0.5219, math.inf)
    lossy = filter_caps.section_caps(57.2e6, 0.5219, 32.0)
    assert lossy[1] / lossy[0] > 1.03 * ideal[1] / ideal[0]


def test_plan_values_at_infinite_gain():
    c1, c2 = filter_caps.section_caps(57.2e6, 0.5219, math.inf)
    assert c1 == pytest.approx(2.66e-12, rel=0.01)
    assert c2 == pytest.approx(0.73e-12, rel=0.01)


def test_parasitics_larger_than_the_node_fail():
    with pytest.raises(ValueError):
        filter_caps.node_caps(0.2e-12, 3, 45e-15, 49e-15, 10e-15)


def test_cmim_side():
    assert filter_caps.cmim_side_um(1.5e-12) == pytest.approx(31.62, rel=1e-3)


def test_least_ground_raises_a_light_node():
    floating, ground = filter_caps.node_caps(1.6e-12, 1, 45e-15, 49e-15, 10e-15, min_ground=0.9e-12)
    assert ground == pytest.approx(0.9e-12)
    # the differential total is kept: floating plus half of each side's ground plus parasitics
    assert floating + ground / 2 + 45e-15 + 2 * 49e-15 + 10e-15 == pytest.approx(1.6e-12)


def test_least_ground_leaves_a_heavy_node():
    _, ground = filter_caps.node_caps(4.0e-12, 1, 45e-15, 49e-15, 10e-15, min_ground=0.9e-12)
    assert ground == pytest.approx(filter_caps.GROUND_SHARE * 4.0e-12)
