import math

import numpy as np
import pytest

from measure.stages import NODES, shares_db, source, stages

F0 = 60e9
W = 2 * math.pi * F0
T = 1 / F0


# two drive steps of 10 periods; the CB stage clips its second step to half
def record():
    t = np.linspace(0, 20 * T, 20 * 200 + 1)
    second = t >= 10 * T
    drive = np.where(second, 2.0, 1.0)
    carrier = np.cos(W * t)
    cb = np.where(second, 0.5, 1.0)
    data = {"time": t,
            "emf": drive * carrier,
            "base": 0.85 + 0.01 * drive * carrier,
            "feed": np.full_like(t, 0.85),
            "mid": 0.74 + 0.02 * drive * carrier,
            "vb2": np.full_like(t, 1.57),
            "coll": 2.8 - 0.6 * drive * cb * carrier,
            "out": 0.3 * drive * cb * carrier}
    windows = [(1 * T, 9 * T), (11 * T, 19 * T)]
    return data, windows


def test_amplitudes_levels_and_headroom():
    data, windows = record()
    small, large = stages(data, windows, F0)

    assert small.amplitude["coll"] == pytest.approx(0.6, rel=1e-3)
    assert small.mean["mid"] == pytest.approx(0.74, abs=1e-4)
    assert small.ratio_db["CE stage"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert small.ratio_db["CB stage"] == pytest.approx(20 * math.log10(30.0), abs=1e-3)
    assert small.cb_vcb_min == pytest.approx(2.8 - 0.6 - 1.57, abs=1e-3)
    # base and mid swing in phase here, so the largest base-collector voltage is at the trough
    assert large.ce_vbc_max == pytest.approx(0.85 - 0.74 + (0.04 - 0.02), abs=1e-3)
    assert large.coll_min == pytest.approx(2.8 - 0.6, abs=1e-3)


def test_clipped_stage_is_named():
    data, windows = record()
    found = stages(data, windows, F0)
    shares = shares_db(found, [-10.0, -4.0], -4.0)

    assert shares["CB stage"] == pytest.approx(20 * math.log10(2.0), abs=1e-3)
    assert shares["CE stage"] == pytest.approx(0.0, abs=1e-3)
    assert source(shares) == "CB stage"


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_source_picks_the_largest_fall_in_either_order(order):
    shares = {"CE stage": order[0], "CB stage": order[1]}
    assert source(shares) == ("CB stage" if order[1] > order[0] else "CE stage")


def test_missing_node_fails():
    data, windows = record()
    for name in NODES:
        broken = dict(data)
        del broken[name]
        with pytest.raises(ValueError, match=name):
            stages(broken, windows, F0)


def test_bad_shares_input_fails():
    data, windows = record()
    found = stages(data, windows, F0)
    with pytest.raises(ValueError):
        shares_db(found, [-10.0], -4.0)
    with pytest.raises(ValueError):
        shares_db(found, [-10.0, -4.0], 3.0)
    with pytest.raises(ValueError):
        source({})
