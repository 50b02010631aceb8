from pathlib import Path

import bench_supply

ROOT = Path(__file__).resolve().parents[1]


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "bench" / "supply.inc").read_text() == bench_supply.deck()


def test_ramp_is_a_straight_line_from_zero_to_vdd():
    points = bench_supply.points()
    assert points[0] == (0.0, 0.0) and points[-1] == (bench_supply.RAMP, 1.0)
    for time, level in points:
        assert abs(level - time / bench_supply.RAMP) < 1e-12


def test_no_segment_is_longer_than_50_ns():
    times = [time for time, _ in bench_supply.points()]
    assert max(later - earlier for earlier, later in zip(times, times[1:])) <= 50e-9 * (1 + 1e-9)
