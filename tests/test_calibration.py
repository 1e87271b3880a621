# ------------------------------------------------------------------------------
# test_calibration.py  Band search and trim rule
# ------------------------------------------------------------------------------

import pytest

from kohlinkclock import calibration


def linear_ring(f_top_hz, step, gain_hz_per_v, vmid=0.8):
    """Band 0 fastest, each band a fixed share slower, the same gain in every band."""
    def frequency(band, vctrl):
        return f_top_hz / (1 + step * band) + gain_hz_per_v * (vctrl - vmid)
    return frequency


def test_trim_for_the_typical_ring():
    # 16 * 2 pi * 2.35 MHz / (564 MHz/V * 20 kOhm) = 20.9 uA, code 16
    assert calibration.trim_from_gain(16, 564e6) == 16


def test_trim_grows_with_n_and_falls_with_gain():
    assert calibration.trim_from_gain(12, 564e6) < calibration.trim_from_gain(16, 564e6)
    assert calibration.trim_from_gain(16, 754e6) < calibration.trim_from_gain(16, 564e6)


def test_trim_from_counts_matches_the_gain_rule():
    # 564 MHz/V at N = 16 gives 54 counts over 256 cycles for 0.3 V
    code, ok = calibration.trim_from_counts(1000, 1054)
    assert ok and code == 16
    code, ok = calibration.trim_from_counts(1054, 1000)
    assert not ok


def test_trim_out_of_table_is_flagged_both_ways():
    assert calibration.trim_from_counts(0, 20) == (31, False)
    assert calibration.trim_from_counts(0, 400) == (0, False)


def test_thresholds_agree_with_the_division():
    table = calibration.trim_thresholds()
    assert all(a > b for a, b in zip(table, table[1:]))
    for delta in range(table[-1], table[0] + 20):
        code, ok = calibration.trim_from_counts(0, delta)
        if ok:
            assert code == min(c for c in range(32) if delta >= table[c])
    assert calibration.trim_from_counts(0, table[-1] - 1)[1] is False


def test_band_search_finds_the_band_nearest_target():
    frequency = linear_ring(1.35e9, 0.075, 500e6)
    result = calibration.calibrate(frequency, 14, 0.8)
    assert not result.failed
    error = abs(frequency(result.band, 0.8) - 700e6)
    assert error <= abs(frequency(result.band - 1, 0.8) - 700e6) + 700e6 / 64
    assert error <= abs(frequency(result.band + 1, 0.8) - 700e6) + 700e6 / 64


def test_band_search_keeps_the_nearer_band_and_counts_only_where_needed():
    # bands up to 'fast' count 64 + above, the rest 64 - below; wanted band and trials' length
    cases = {
        (-1, 3, 3): (0, 6), (0, 3, 3): (1, 6), (0, 1, 3): (0, 6), (1, 3, 3): (2, 6),
        (1, 1, 5): (1, 6), (2, 2, 2): (3, 5), (2, 1, 2): (2, 5), (5, 4, 1): (6, 6),
        (6, 1, 9): (6, 5), (30, 2, 3): (30, 5), (30, 3, 3): (31, 5), (31, 2, 2): (31, 5),
    }
    for (fast, above, below), (wanted, length) in cases.items():
        counts = [64 + above if b <= fast else 64 - below for b in range(32)]
        band, count, trials = calibration.band_search(lambda b: counts[b])
        assert (band, count, len(trials)) == (wanted, counts[wanted], length), (fast, above, below)


def test_band_window_is_four_counts_either_side():
    assert [calibration.band_ok(c) for c in (59, 60, 64, 68, 69)] == [False, True, True, True, False]


def test_band_search_fails_when_no_band_reaches():
    slow = linear_ring(500e6, 0.075, 500e6)
    result = calibration.calibrate(slow, 16, 0.8)
    assert result.failed and "window" in result.reason
    fast = linear_ring(3e9, 0.01, 500e6)
    result = calibration.calibrate(fast, 12, 0.8)
    assert result.failed and result.band == 31


def test_gain_outside_the_table_fails():
    flat = linear_ring(1.35e9, 0.075, 50e6)
    result = calibration.calibrate(flat, 16, 0.8)
    assert result.failed and "trim table" in result.reason


def test_bad_inputs_raise():
    with pytest.raises(calibration.CalibrationError):
        calibration.divider_count(700e6, 13, 64)
    with pytest.raises(calibration.CalibrationError):
        calibration.divider_count(float("nan"), 14, 64)
