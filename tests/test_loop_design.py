# ==============================================================================
# test_loop_design.py : loop filter arithmetic and ideal loop
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import loop_design  # noqa: E402


def test_values_give_the_coefficients():
    k0, k1, k2 = loop_design.coefficients(loop_design.values())
    assert k0 == pytest.approx(loop_design.K0, rel=1e-9)
    assert k1 == pytest.approx(loop_design.K1, rel=1e-9)
    assert k2 == pytest.approx(loop_design.K2, rel=1e-9)


def test_full_scale_resistor_ratio():
    parts = loop_design.values()
    assert parts["rin"] == pytest.approx(2 * parts["rd1"])


@pytest.mark.parametrize("level", [-0.5, 0.25])
def test_ideal_loop_density(level):
    bits, _, _ = loop_design.ideal_loop(np.full(4096, level), loop_design.values())
    assert 2 * bits[64:].mean() - 1 == pytest.approx(level, abs=0.003)


def test_resonator_leaves_a_dead_zone():
    parts = loop_design.values()
    share = loop_design.resonator_share(parts)
    assert loop_design.dead_zone(parts, share, step=0.0004, count=2, slots=16384) >= 0.0004
    assert loop_design.dead_zone(parts, 0.0, step=0.0004, count=2, slots=16384) == 0.0


def test_longer_windows_read_closer():
    short = loop_design.window_error(16, levels=5, slots=600)
    long = loop_design.window_error(24, levels=5, slots=600)
    assert 0.0 < long < short < 0.02
