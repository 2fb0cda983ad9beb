import importlib.util
from pathlib import Path

import pytest

from measure.power import Step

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


# the reach lies inside the full sweep from the first start, so a short sweep is a prefix of it
def test_reach_lies_inside_the_full_sweep(bench):
    first, last = bench.STARTS[0], bench.STARTS[0] + bench.STEPS - 1
    assert first < bench.REACH_DBM < last


# a made-up amplifier that loses 1 dB per dB of drive above knee_dbm, swept as the testbench sweeps
def fake_sweep(bench, knee_dbm, tried):
    def run(start, count):
        tried.append((start, count))
        drives = [bench.SMALL] + [start + k for k in range(count)]
        return [Step(pavs_dbm=p, pout_dbm=p + 10 - max(0.0, p - knee_dbm), gain_db=10 - max(0.0, p - knee_dbm),
                     pdc_w=0.1, pae_pct=1.0, icc_a=0.03) for p in drives]
    return run


def test_short_sweep_kept_where_it_passes(bench):
    tried = []
    steps = bench.reaching(fake_sweep(bench, -5.0, tried), 0.0, 1.0)
    assert tried == [(-12.0, 13)]
    assert steps[-1].pavs_dbm == 0.0


def test_full_sweep_follows_a_short_one_that_falls_short(bench):
    tried = []
    steps = bench.reaching(fake_sweep(bench, 0.5, tried), 0.0, 1.0)
    assert tried == [(-12.0, 13), (-12.0, bench.STEPS)]
    assert steps[-1].pavs_dbm == -12.0 + bench.STEPS - 1


def test_later_start_where_the_full_sweep_falls_short(bench):
    tried = []
    bench.reaching(fake_sweep(bench, 7.0, tried), None, 2.0)
    assert tried == [(-12.0, bench.STEPS), (-2.0, bench.STEPS)]
