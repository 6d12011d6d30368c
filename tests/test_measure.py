"""Measurement code against signals with known answers."""
from pathlib import Path

import numpy as np
import pytest

from ragpll import measure

CASES = Path(__file__).parent / "cases"


def sine(freq, stop, step=1e-12, phase=0.0):
    t = np.arange(0.0, stop, step)
    return t, 0.6 + 0.5 * np.sin(2 * np.pi * freq * t + phase)


def test_crossings_give_known_frequency():
    t, v = sine(1.0e9, 20e-9)
    edges = measure.crossings(t, v, 0.6)
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-5)
    assert measure.window_frequency(edges, 2e-9, 18e-9) == pytest.approx(1.0e9, rel=1e-5)


def test_rising_and_falling_edges_differ():
    t, v = sine(1.0e9, 5e-9)
    rise = measure.crossings(t, v, 0.6, rising=True)
    fall = measure.crossings(t, v, 0.6, rising=False)
    # a sine rises through its mean at 0 and falls at half a period
    assert rise[0] == pytest.approx(1e-9, abs=2e-12)
    assert fall[0] == pytest.approx(0.5e-9, abs=2e-12)


def test_window_frequency_counts_fractional_cycles():
    edges = np.arange(0, 41) * 1.025e-9       # 975.6 MHz
    assert measure.window_frequency(edges, 0.3e-9, 40.3e-9) == pytest.approx(1 / 1.025e-9, rel=1e-9)


def piecewise_edges(f1, f2, t_switch, stop):
    """Rising edges of a clock at f1 until t_switch, then f2."""
    edges, t = [], 0.0
    while t < stop:
        edges.append(t)
        t += 1 / (f1 if t < t_switch else f2)
    return np.array(edges)


def test_settle_time_of_a_frequency_step():
    edges = piecewise_edges(0.975e9, 1.0e9, 300e-9, 1.0e-6)
    ref = np.arange(0, 1.0e-6, 40e-9)
    starts, freqs = measure.period_frequencies(edges, ref)
    settle = measure.settle_time(starts, freqs, 1.0e9, 1e-3, origin=0.0)
    # the period holding the step (280 to 320 ns) is outside the band
    assert settle == pytest.approx(320e-9, abs=1e-12)
    # a later step gives a later answer, by whole reference periods
    edges = piecewise_edges(0.975e9, 1.0e9, 610e-9, 1.0e-6)
    starts, freqs = measure.period_frequencies(edges, ref)
    assert measure.settle_time(starts, freqs, 1.0e9, 1e-3, origin=0.0) == pytest.approx(640e-9, abs=1e-12)


def test_settle_time_counts_from_origin():
    starts = np.array([0.0, 40e-9, 80e-9, 120e-9])
    freqs = np.array([0.98e9, 1.0e9, 1.0e9, 1.0e9])
    assert measure.settle_time(starts, freqs, 1.0e9, 1e-3, origin=10e-9) == pytest.approx(30e-9)


def test_settle_time_fails_when_never_settled():
    starts = np.array([0.0, 40e-9])
    freqs = np.array([1.0e9, 0.98e9])
    with pytest.raises(measure.MeasureError):
        measure.settle_time(starts, freqs, 1.0e9, 1e-3, origin=0.0)


def test_settle_band_catches_a_sign_slip():
    # 0.08% high is inside a 0.1% band, 0.12% high is not
    starts = np.array([0.0, 40e-9, 80e-9])
    assert measure.settle_time(starts, np.array([1.0012e9, 1.0008e9, 1.0008e9]), 1.0e9, 1e-3, 0.0) == pytest.approx(40e-9)
    assert measure.settle_time(starts, np.array([0.9988e9, 0.9992e9, 0.9992e9]), 1.0e9, 1e-3, 0.0) == pytest.approx(40e-9)


def test_edge_offsets_keep_their_sign():
    ref = np.arange(10) * 40e-9
    late = measure.edge_offsets(ref + 25e-12, ref, 0, 1e-6)
    early = measure.edge_offsets(ref - 25e-12, ref, 0, 1e-6)
    assert np.allclose(late, 25e-12)
    assert np.allclose(early, -25e-12)


def test_edge_offsets_window():
    ref = np.arange(10) * 40e-9
    fb = ref + np.linspace(0, 90e-12, 10)
    offsets = measure.edge_offsets(fb, ref, 200e-9, 400e-9)
    assert offsets.size == 5
    assert offsets.mean() == pytest.approx(70e-12)


@pytest.mark.parametrize("values, expected", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0),
                                              ([2.0, 7.0], 7.0), ([7.0, 2.0], 7.0)])
def test_worst_in_both_orders(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")])


def test_bad_waveforms_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.window_frequency(np.array([1e-9, 2e-9]), 0.0, 3e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "garbled_wrdata.txt", ["a", "b"])
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["a"])
    time, data = measure.read_wrdata(good, ["a", "b"])
    assert data["b"][1] == 4


def test_counts_between_marks():
    ring = np.arange(0, 200) * 1.0e-9
    fb = np.array([0.5e-9, 39.5e-9, 79.5e-9])
    assert list(measure.counts_between(ring, fb)) == [39, 40]
    # an edge exactly on a mark belongs to the interval that it opens
    assert list(measure.counts_between(ring, np.array([1e-9, 5e-9, 9e-9]))) == [4, 4]


def test_counts_between_needs_increasing_marks():
    with pytest.raises(measure.MeasureError):
        measure.counts_between(np.arange(10.0), np.array([5.0, 2.0]))
    with pytest.raises(measure.MeasureError):
        measure.counts_between(np.arange(10.0), np.array([5.0]))


def test_hysteresis_edges_of_a_sine():
    t = np.arange(0.0, 10e-9, 1e-12)
    v = 0.3 * np.sin(2 * np.pi * 1.0e9 * t)
    rise = measure.hysteresis_edges(t, v, -0.1, 0.1)
    fall = measure.hysteresis_edges(t, v, -0.1, 0.1, rising=False)
    # the first rise at t = 0 starts inside the band, so it is not an edge
    assert rise.size == 9
    assert np.allclose(rise, np.arange(1, 10) * 1e-9, atol=2e-12)
    assert np.allclose(fall, np.arange(0, 10) * 1e-9 + 0.5e-9, atol=2e-12)


def test_hysteresis_edges_ignore_noise_on_a_dead_ring():
    rng = np.random.default_rng(7)
    t = np.arange(0.0, 100e-9, 5e-12)
    v = 0.4e-3 * rng.standard_normal(t.size)
    assert measure.crossings(t, v, 0.0).size > 1000
    assert measure.hysteresis_edges(t, v, -0.05, 0.05).size == 0


def test_hysteresis_edges_stop_with_the_ring():
    rng = np.random.default_rng(11)
    t = np.arange(0.0, 60e-9, 2e-12)
    v = np.where(t < 20.03e-9, 0.35 * np.sin(2 * np.pi * 0.5e9 * t), 0.0)
    v = v + 0.5e-3 * rng.standard_normal(t.size)
    rise = measure.hysteresis_edges(t, v, -0.05, 0.05)
    assert rise.size == 9
    assert rise[-1] == pytest.approx(18e-9, abs=5e-12)


def test_hysteresis_edges_count_one_edge_through_a_noisy_crossing():
    rng = np.random.default_rng(3)
    t = np.arange(0.0, 40e-9, 5e-12)
    v = 0.2 * np.sin(2 * np.pi * 0.1e9 * t) + 5e-3 * rng.standard_normal(t.size)
    assert measure.crossings(t, v, 0.0).size > 4
    rise = measure.hysteresis_edges(t, v, -0.05, 0.05)
    assert rise.size == 3
    assert np.allclose(rise, [10e-9, 20e-9, 30e-9], atol=0.3e-9)


def test_hysteresis_edges_need_ordered_thresholds():
    t = np.arange(0.0, 2e-9, 1e-12)
    v = np.sin(2 * np.pi * 1e9 * t)
    with pytest.raises(measure.MeasureError):
        measure.hysteresis_edges(t, v, 0.1, -0.1)
    with pytest.raises(measure.MeasureError):
        measure.hysteresis_edges(t[::-1], v, -0.1, 0.1)


def test_cycle_swings_are_half_the_peak_to_peak():
    t = np.arange(0.0, 4e-9, 1e-12)
    v = 0.6 + np.where(t < 2e-9, 0.4, 0.2) * np.sin(2 * np.pi * 1e9 * t)
    swings = measure.cycle_swings(t, v, [0.0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(swings, [0.4, 0.4, 0.2], atol=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.cycle_swings(t, v, [1e-9])
    with pytest.raises(measure.MeasureError):
        measure.cycle_swings(t, v, [2e-9, 1e-9])


def test_phase_counts_follow_a_drifting_delay():
    ring = np.arange(0, 400) * 1.0e-9
    # fb lags the ring edge that made it by a delay that grows from 0.2 to 0.6 ns
    fb = np.array([10, 49, 88, 127, 166]) * 1.0e-9 + np.linspace(0.2e-9, 0.6e-9, 5)
    counts, residue = measure.phase_counts(ring, fb)
    assert list(counts) == [39, 39, 39, 39]
    assert residue == pytest.approx(0.1, abs=1e-9)
    assert list(measure.counts_between(ring, fb + np.array([0, 0, 0.85e-9, 0, 0]))) == [39, 40, 38, 39]


def test_phase_counts_see_a_lost_cycle():
    ring = np.delete(np.arange(0, 200) * 1.0e-9, 60)
    counts, residue = measure.phase_counts(ring, np.array([10.5, 49.5, 88.5, 127.5]) * 1e-9)
    assert list(counts) == [39, 38, 39]
    # one mark halfway between whole counts gives the worst residue, in either order
    _, worst_late = measure.phase_counts(ring, np.array([10.5, 49.5, 89.0]) * 1e-9)
    _, worst_early = measure.phase_counts(ring, np.array([10.0, 49.5, 88.5]) * 1e-9)
    assert worst_late == pytest.approx(0.5, abs=1e-9)
    assert worst_early == pytest.approx(0.5, abs=1e-9)


def test_phase_counts_need_marks_inside_the_edges():
    ring = np.arange(0, 100) * 1.0e-9
    with pytest.raises(measure.MeasureError):
        measure.phase_counts(ring, np.array([50e-9, 120e-9]))
    with pytest.raises(measure.MeasureError):
        measure.phase_counts(ring, np.array([50e-9]))
    with pytest.raises(measure.MeasureError):
        measure.phase_counts(ring[::-1], np.array([10e-9, 50e-9]))


def test_preceding_finds_the_edge_before_each_mark():
    edges = np.array([1.0, 2.0, 3.0, 4.0])
    assert list(measure.preceding(edges, [1.5, 2.0, 3.99, 7.0])) == [0, 1, 2, 3]
    with pytest.raises(measure.MeasureError):
        measure.preceding(edges, [0.5, 2.5])
    with pytest.raises(measure.MeasureError):
        measure.preceding(edges[::-1], [2.5])
