import numpy as np
import pytest

from apafrac.measure import MeasureError, crossings, frequency, mean_power, ppm, read_table


def sine(freq, stop, steps_per_cycle=50, phase=0.0):
    t = np.arange(0, stop, 1 / (freq * steps_per_cycle))
    return t, 0.6 + 0.4 * np.sin(2 * np.pi * freq * t + phase)


def test_rising_and_falling_crossings_of_a_sine():
    t, v = sine(1e9, 5e-9)
    rise = crossings(t, v, 0.6, "rise")
    fall = crossings(t, v, 0.6, "fall")
    assert rise[0] == pytest.approx(1e-9, abs=1e-13)
    assert fall[0] == pytest.approx(0.5e-9, abs=1e-13)


def test_frequency_of_a_known_sine():
    t, v = sine(6.15e9, 20e-9, phase=0.3)
    assert frequency(t, v, 0.6) == pytest.approx(6.15e9, rel=1e-6)


def test_frequency_window_excludes_the_slow_start():
    t1, v1 = sine(1e9, 10e-9)
    t2, v2 = sine(2e9, 10e-9)
    t = np.concatenate((t1, t2[1:] + 10e-9))
    v = np.concatenate((v1, v2[1:]))
    assert frequency(t, v, 0.6, start=10.1e-9) == pytest.approx(2e9, rel=1e-5)
    assert frequency(t, v, 0.6, stop=9.9e-9) == pytest.approx(1e9, rel=1e-5)


def test_ppm_sign_and_size():
    assert ppm(3.075e9 * (1 + 5e-6), 3.075e9) == pytest.approx(5.0)
    assert ppm(3.075e9 * (1 - 5e-6), 3.075e9) == pytest.approx(-5.0)
    with pytest.raises(MeasureError):
        ppm(float("nan"), 3e9)
    with pytest.raises(MeasureError):
        ppm(3e9, 0)


def test_mean_power_of_a_square_current():
    t = np.linspace(0, 2e-9, 2001)
    current = np.where(t % 1e-9 < 0.25e-9, 4e-3, 0.0)
    assert mean_power(t, current, 1.2, 0, 2e-9) == pytest.approx(1.2e-3, rel=5e-3)
    with pytest.raises(MeasureError):
        mean_power(t, current, 1.2, 1e-9, 3e-9)


def test_too_few_crossings_fail():
    t, v = sine(1e9, 1.5e-9)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.6)
    with pytest.raises(MeasureError):
        frequency(t, v, 2.0 + 0 * v[0])


def test_garbled_inputs_fail(tmp_path):
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, float("nan"), 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1], [0, 1], 0.5, edge="up")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1\n1e-9 oops\n")
    with pytest.raises(MeasureError):
        read_table(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        read_table(empty)


def test_read_table_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0.5 0 1.0\n 1e-9 0.7 1e-9 1.1\n")
    t, v, _, w = read_table(path, columns=4)
    assert v[1] == pytest.approx(0.7)
    assert w[0] == pytest.approx(1.0)


def test_record_cut_short_of_the_planned_stop_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    assert read_table(path, 2, stop=2e-9)[0][-1] == 2e-9
    with pytest.raises(MeasureError, match="planned stop"):
        read_table(path, 2, stop=3e-9)


def test_record_cut_inside_a_line_fails(tmp_path):
    path = tmp_path / "cut.txt"
    path.write_text("0 0.1 0 1.0\n1e-9 0.2 1e-9 1.1\n2e-9 0.3 2e-9\n")
    with pytest.raises(MeasureError, match="garbled"):
        read_table(path, 4, stop=2e-9)
