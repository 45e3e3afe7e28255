"""Shared steps of the command benches"""

import pytest

from ricochet.command import environment, run_ngspice


def test_environment_reads_and_fails(monkeypatch):
    print("reading two variables, then one that is not set")
    monkeypatch.setenv("SIGNOFF_DIR", "/run")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert environment("SIGNOFF_VDD", "SIGNOFF_DIR") == ["1.8", "/run"]
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(ValueError):
        environment("SIGNOFF_VDD", "SIGNOFF_DIR")


def test_run_ngspice_good_and_bad_deck(tmp_path):
    print("running a divider deck, then one with an unknown model")
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    out = run_ngspice(str(good), str(tmp_path), "good.log")
    assert "v(b) = 1.000000e+00" in out
    assert (tmp_path / "good.log").read_text()
    bad = tmp_path / "bad.sp"
    bad.write_text("broken\nv1 a 0 2\nm1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ValueError):
        run_ngspice(str(bad), str(tmp_path), "bad.log")
    assert (tmp_path / "bad.log").exists()


def test_failed_reads_exit_and_error_lines():
    from ricochet.command import failed
    assert not failed(0, "Note: Simulation executed from .control section\n")
    assert failed(1, "")
    assert failed(0, "Error: no such vector v(x)\n")
    assert failed(0, "error: time reversal in Icarus Shim VPI\n")
    assert not failed(0, "mean_error = -0.0034\n")
