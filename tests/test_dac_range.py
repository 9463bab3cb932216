import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("dac_range", ROOT / "benches" / "dac_range.py")
dac_range = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_range)


def drawn_quantiles(bias_count, replica_count, draws=2_000_000, seed=1):
    """Empirical 3 sigma points of the ratio of summed areas, each area drawn as the kit does."""
    rng = np.random.default_rng(seed)
    bias = rng.normal(1, dac_range.AREA_SIGMA, (draws, bias_count)).sum(axis=1) / bias_count
    replica = rng.normal(1, dac_range.AREA_SIGMA, (draws, replica_count)).sum(axis=1) / replica_count
    return np.quantile(bias / replica, [dac_range.TAIL, 1 - dac_range.TAIL])


@pytest.mark.parametrize("bias_count, replica_count", [(2, 2), (1, 1), (2, 4)])
def test_quantiles_match_a_draw(bias_count, replica_count):
    low, high = drawn_quantiles(bias_count, replica_count)
    assert dac_range.ratio_quantile(dac_range.TAIL, bias_count, replica_count) == pytest.approx(low, abs=0.003)
    assert dac_range.ratio_quantile(1 - dac_range.TAIL, bias_count, replica_count) == pytest.approx(high, abs=0.003)


def test_two_instances_each():
    low = dac_range.ratio_quantile(dac_range.TAIL, 2, 2)
    high = dac_range.ratio_quantile(1 - dac_range.TAIL, 2, 2)
    assert low == pytest.approx(0.7365, abs=1e-4)
    assert high == pytest.approx(1.3577, abs=1e-4)

    # the ratio of equal sums is as likely to be r as 1/r
    assert low * high == pytest.approx(1, abs=1e-9)


def test_skewed_upward():
    sigma = dac_range.AREA_SIGMA * np.sqrt(1 / 2 + 1 / 2)
    assert dac_range.ratio_quantile(1 - dac_range.TAIL, 2, 2) > 1 + 3 * sigma
    assert dac_range.ratio_quantile(dac_range.TAIL, 2, 2) > 1 - 3 * sigma
