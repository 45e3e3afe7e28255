"""Phase margin"""

import numpy as np
import pytest

from ricochet import stability


def two_pole(freq, gain, pole1, pole2):
    s = 1j * freq
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def analytic_margin(gain, pole1, pole2):
    freq = np.logspace(0, 12, 2000001)
    magnitude = np.abs(two_pole(freq, gain, pole1, pole2))
    cross = freq[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(cross / pole1) + np.arctan(cross / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e6, 1e7])
def test_two_pole_margin(pole2):
    freq = np.logspace(1, 10, 901)
    margin = stability.phase_margin(freq, two_pole(freq, 1000, 1e3, pole2))
    assert margin == pytest.approx(analytic_margin(1000, 1e3, pole2), abs=0.5)


def test_single_pole_is_near_ninety():
    freq = np.logspace(1, 9, 801)
    margin = stability.phase_margin(freq, two_pole(freq, 100, 1e3, 1e12))
    assert margin == pytest.approx(180 - np.degrees(np.arctan(np.sqrt(100**2 - 1))), abs=0.2)


def test_positive_feedback_is_refused():
    freq = np.logspace(1, 9, 801)
    with pytest.raises(ValueError):
        stability.phase_margin(freq, -two_pole(freq, 100, 1e3, 1e6))


def test_no_crossing_is_refused():
    freq = np.logspace(1, 3, 11)
    with pytest.raises(ValueError):
        stability.phase_margin(freq, two_pole(freq, 100, 1e6, 1e7))


def test_crossover_of_single_pole():
    print("checking the crossover of a single-pole loop")
    freq = np.logspace(1, 10, 901)
    margin, crossover = stability.loop_figures(freq, two_pole(freq, 1000, 1e3, 1e12))
    assert crossover == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90.0, abs=0.5)


def test_garbled_series_is_refused():
    print("checking that a series with a gap or a short length fails")
    freq = np.logspace(1, 9, 801)
    gain = two_pole(freq, 100, 1e3, 1e6)
    gain[400] = np.nan
    with pytest.raises(ValueError):
        stability.loop_figures(freq, gain)
    with pytest.raises(ValueError):
        stability.loop_figures(freq[:1], gain[:1])


def write(path, freq, gain):
    with open(path, "w") as handle:
        for f, g in zip(freq, gain):
            handle.write(f" {f:.8e} {g.real:.8e} {g.imag:.8e}\n")


def test_cli_prints_worst_in_either_order(tmp_path, monkeypatch, capsys):
    freq = np.logspace(1, 10, 901)
    write(tmp_path / "a.txt", freq, two_pole(freq, 1000, 1e3, 1e6))
    write(tmp_path / "b.txt", freq, two_pole(freq, 1000, 1e3, 1e7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    worst = analytic_margin(1000, 1e3, 1e6)
    slower = stability.loop_figures(freq, two_pole(freq, 1000, 1e3, 1e6))[1]
    for order in ("a.txt,b.txt", "b.txt,a.txt"):
        assert stability.main([f"pm={order}"]) == 0
        lines = capsys.readouterr().out.strip().splitlines()
        assert lines[-2].startswith("pm = ")
        assert float(lines[-2].split("=")[1]) == pytest.approx(worst, abs=0.5)
        assert lines[-1].startswith("pm_crossover_mhz = ")
        assert float(lines[-1].split("=")[1]) == pytest.approx(slower / 1e6, rel=1e-3)


def test_cli_fails_on_missing_or_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert stability.main(["pm=none.txt"]) != 0
    (tmp_path / "bad.txt").write_text("1e3 1.0\n2e3 x 0.1\n")
    assert stability.main(["pm=bad.txt"]) != 0
    assert stability.main(["nothing"]) != 0
