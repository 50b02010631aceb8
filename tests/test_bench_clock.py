from pathlib import Path

import bench_clock

ROOT = Path(__file__).resolve().parent.parent


def test_committed_clock_is_generated():
    assert (ROOT / "bench" / "clock.inc").read_text() == bench_clock.deck()


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    raise AssertionError(f"{time} outside the period")


def test_waveform_is_the_plain_trapezoid():
    points = bench_clock.points()
    edge, high = bench_clock.EDGE, bench_clock.HIGH
    assert points[0] == (0.0, 0.0) and points[-1] == (bench_clock.PERIOD, 0.0)
    assert abs(level_at(points, edge / 4) - 0.25) < 1e-9
    assert level_at(points, edge + 1e-6) == 1.0
    assert abs(level_at(points, edge + high + 0.75 * edge) - 0.25) < 1e-9
    assert level_at(points, 2 * edge + high + 1e-6) == 0.0


def test_breakpoints_cover_the_switching_windows():
    times = [time for time, _ in bench_clock.points()]
    rise_window = [t for t in times if 0 <= t <= 180e-9]
    assert max(b - a for a, b in zip(rise_window, rise_window[1:])) <= 20e-9 + 1e-15
    fall = bench_clock.EDGE + bench_clock.HIGH
    fall_window = [t for t in times if fall <= t <= fall + 60e-9]
    assert max(b - a for a, b in zip(fall_window, fall_window[1:])) <= 8e-9 + 1e-15


def test_quiet_step_ends_before_each_edge():
    times = [time for time, _ in bench_clock.points()]
    fall = bench_clock.EDGE + bench_clock.HIGH
    for edge in (fall, bench_clock.PERIOD):
        before = [t for t in times if edge - 1e-6 <= t < edge]
        assert before and edge - max(before) <= 20e-9 + 1e-15
        assert len(before) >= 2
