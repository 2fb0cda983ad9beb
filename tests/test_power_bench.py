import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("power_bench", ROOT / "bench" / "power.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the first sweep from -12 dBm stops at the reach, its last step, and the full sweep follows
def test_short_sweep_ends_at_its_reach(bench):
    assert bench.lengths(-12.0, 0.0) == (13, bench.STEPS)
    assert bench.lengths(-12.0, -1.0) == (12, bench.STEPS)
    assert -12.0 + bench.lengths(-12.0, 0.0)[0] - 1 == 0.0


def test_full_sweep_where_no_reach_or_none_shorter(bench):
    assert bench.lengths(-12.0, None) == (bench.STEPS,)
    # a reach at or past the full sweep's last step, or before the start, leaves the full sweep alone
    assert bench.lengths(-12.0, -12.0 + bench.STEPS - 1) == (bench.STEPS,)
    assert bench.lengths(8.0, 0.0) == (bench.STEPS,)


# every reach lies inside the full sweep from the first start, so a short sweep is a prefix of it
def test_reaches_lie_inside_the_full_sweep(bench):
    first, last = bench.STARTS[0], bench.STARTS[0] + bench.STEPS - 1
    for reach in bench.REACH_DBM.values():
        assert first < reach < last
