import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "records"))
import output_filter as of  # noqa: E402


def test_former_pair_is_butterworth_at_20_khz():
    # |H(fn)| = Q R2 for a second-order low-pass; the former pair had Q 0.70
    b = of.BUTTERWORTH
    fn = 1 / (2 * np.pi * np.sqrt(b["c1"] * b["c2"] * of.R2 * b["r3"]))
    assert abs(fn - 20e3) < 0.5e3
    assert abs(abs(of.pair(fn, **b)) / of.R2 - 0.70) < 0.02


def test_nodal_reduces_to_the_pair_without_r4():
    b = of.BUTTERWORTH
    for f in (1e3, 20e3, 500e3):
        assert abs(of.nodal(f, r4=1.0, c4=1e-15, **b) - of.pair(f, **b)) < 1e-3 * abs(of.pair(f, **b))


def test_dc_transimpedance_is_r2_with_the_sign_of_an_inverter():
    assert abs(of.nodal(1.0, **of.NETWORK) + of.R2) < 1e-3 * of.R2


def test_recovery_grows_with_the_time_constants():
    fast, slow = of.recovery(of.NETWORK, 0.85), of.recovery(of.NETWORK, 1.19)
    assert 40e-6 < fast < slow < 100e-6
