"""Model fit, its readers and the model itself"""

import math
import os
import shutil
import subprocess

import numpy as np
import pytest

from ricochet import model, spectrum

PARAMS = {
    "vbeh": 0.40284, "vbel": 0.332224, "vctp": 0.0588532, "vctn": 0.0252228,
    "c_in": 2.0e-12, "c_ptat": 4.0e-12, "c_c": 0.4e-12, "c_f": 0.05e-12,
    "share": 0.1785, "w_unity": 9.54e6, "tau": 7.1e-4, "ota_offset": 0.0,
    "k2": 0.25, "k_dac": 0.02675, "cmp_offset": 0.0, "x1_limit": 1.1, "x2_limit": 1.1,
    "ota_density": 0.0, "ref_density": 0.0,
}


# log readers

def test_figures_reads_each_name_once():
    text = "noise\nc_in = 2e-12\n share = 0.18 \nvos = 1\n"
    assert model.figures(text, ["c_in", "share"]) == {"c_in": 2e-12, "share": 0.18}


@pytest.mark.parametrize("text", ["c_in = 2e-12\n", "c_in = 2e-12\nshare = 0.18\nshare = 0.19\n",
                                  "c_in = 2e-12\nshare = abc\n", "c_in = 2e-12\nshare = nan\n", ""])
def test_figures_refuses_missing_twice_garbled(text):
    with pytest.raises(ValueError):
        model.figures(text, ["c_in", "share"])


def ramp(threshold, band=0.0, strobes=100, step=0.5e-3, start=-24e-3):
    """Comparator run with ideal decisions at a known threshold of INP - INN, inverted within band of it."""
    period = 195.3125e-9
    time = np.arange(0, strobes * period, 1e-9)
    strobe = np.where((time % period) < period / 4, 1.8, 0.0)
    strobe[time < 5e-9] = 0.0
    # the input steps mid-period, away from the strobes
    difference = start + step * np.floor(time / period + 0.5)
    out = np.zeros_like(time)
    for index in range(strobes):
        level = difference[np.searchsorted(time, index * period)]
        decision = (level > threshold) != (abs(level - threshold) < band)
        out[time >= index * period + 2e-9] = 1.8 if decision else 0.0
    return time, 0.9 + difference / 2, 0.9 - difference / 2, out, strobe


@pytest.mark.parametrize("threshold", [1.3e-3, -2.7e-3])
def test_comparator_offset_keeps_its_sign(threshold):
    offset, band = model.comparator_offset(*ramp(threshold), 1.8)
    assert abs(offset - threshold) <= 0.3e-3
    assert band == 0.0


@pytest.mark.parametrize("threshold", [1.3e-3, -2.7e-3])
def test_comparator_band_is_found_about_its_threshold(threshold):
    offset, band = model.comparator_offset(*ramp(threshold, band=8e-3), 1.8)
    assert abs(offset - threshold) <= 0.3e-3
    assert band == pytest.approx(8e-3, abs=0.6e-3)


def test_comparator_offset_refuses_a_ramp_that_never_crosses():
    with pytest.raises(ValueError):
        model.comparator_offset(*ramp(30e-3), 1.8)
    time, inp, inn, out, strobe = ramp(0.0)
    with pytest.raises(ValueError):
        model.comparator_offset(time, inn, inp, out, strobe, 1.8)
    with pytest.raises(ValueError):
        model.comparator_offset(*ramp(0.0, band=30e-3), 1.8)


def stepped(differences, decisions):
    """Comparator run that holds each INP - INN over one strobe period and makes the given decisions."""
    period = 195.3125e-9
    strobes = len(differences)
    time = np.arange(0, strobes * period, 1e-9)
    strobe = np.where((time % period) < period / 4, 1.8, 0.0)
    strobe[time < 5e-9] = 0.0
    index = np.minimum((time / period + 0.5).astype(int), strobes - 1)
    difference = np.asarray(differences)[index]
    out = np.zeros_like(time)
    for number, decision in enumerate(decisions):
        out[time >= number * period + 2e-9] = 1.8 if decision else 0.0
    return time, 0.9 + difference / 2, 0.9 - difference / 2, out, strobe


def up_and_down(threshold=0.0, step=0.5e-3, top=24.25e-3):
    """INP - INN from -top to +top and back, decided about threshold."""
    rising = np.arange(-top, top + step / 2, step)
    differences = np.concatenate([rising, rising[::-1]])
    return differences, differences > threshold


def test_inverted_input_is_zero_for_a_clean_comparator():
    print("ideal decisions on a ramp up and down")
    assert model.inverted_input(*stepped(*up_and_down()), 1.8) == 0.0


@pytest.mark.parametrize("threshold", [0.7e-3, -0.7e-3])
def test_inverted_input_ignores_an_offset_inside_the_margin(threshold):
    print(f"threshold at {threshold * 1e3:+.1f} mV, inside +-1 mV")
    assert model.inverted_input(*stepped(*up_and_down(threshold)), 1.8) == 0.0


@pytest.mark.parametrize("threshold", [3.1e-3, -3.1e-3])
def test_inverted_input_reads_an_offset_beyond_the_margin(threshold):
    print(f"threshold at {threshold * 1e3:+.1f} mV")
    figure = model.inverted_input(*stepped(*up_and_down(threshold)), 1.8)
    assert figure == pytest.approx(2.75e-3, abs=1e-6)


def test_inverted_input_takes_the_widest_of_either_sign():
    print("wrong decisions at -5.25 and +3.25 mV, in both orders")
    differences, decisions = up_and_down()
    for first, second in ((-5.25e-3, 3.25e-3), (3.25e-3, -5.25e-3)):
        wrong = decisions.copy()
        for level in (first, second):
            wrong[np.argmin(np.abs(differences - level))] ^= True
        assert model.inverted_input(*stepped(differences, wrong), 1.8) == pytest.approx(5.25e-3, abs=1e-6)


def test_inverted_input_reads_a_swapped_comparator():
    print("every decision against the input")
    differences, decisions = up_and_down()
    figure = model.inverted_input(*stepped(differences, ~decisions), 1.8)
    assert figure == pytest.approx(24.25e-3, abs=1e-6)


def test_inverted_input_refuses_short_garbled_or_one_sided_runs():
    print("a ramp inside +-2 mV, a ramp of one sign, three strobes, a NaN")
    differences, decisions = up_and_down(top=1.75e-3, step=0.25e-3)
    with pytest.raises(ValueError):
        model.inverted_input(*stepped(differences, decisions), 1.8)
    differences, decisions = up_and_down()
    with pytest.raises(ValueError):
        model.inverted_input(*stepped(np.abs(differences) + 1e-3, np.ones(len(differences), bool)), 1.8)
    with pytest.raises(ValueError):
        model.inverted_input(*stepped(differences[:3], decisions[:3]), 1.8)
    time, inp, inn, out, strobe = stepped(differences, decisions)
    out[len(out) // 2] = np.nan
    with pytest.raises(ValueError):
        model.inverted_input(time, inp, inn, out, strobe, 1.8)


# fit

def block_figures(a_dc, tau, w_unity):
    omega = 2 * math.pi * model.CHOP_HZ
    a_20k = a_dc / math.sqrt(1 + (omega * tau) ** 2)
    ota = {"c_in": 2e-12, "c_ptat": 4e-12, "c_c": 0.4e-12, "c_f": 0.05e-12, "c_s": 0.206e-12,
           "c_i": 0.824e-12, "c_d": 6.125e-15, "ota_offset": 1e-4, "a_dc": a_dc, "a_20k": a_20k,
           "share": 0.18, "ota_density": 12e-9}
    ref = {"vbeh": 0.40, "vbel": 0.33, "vctp": 0.06, "vctn": 0.025, "ref_density": 16e-9}
    return ota, ref


def test_fit_recovers_the_integrator():
    ota, ref = block_figures(6000.0, 7e-4, 6000.0 / 7e-4)
    params = model.fit(ota, ref, 5e-5, 1.8)
    assert params["tau"] == pytest.approx(7e-4, rel=1e-9)
    assert params["w_unity"] == pytest.approx(6000.0 / 7e-4, rel=1e-9)
    assert params["k2"] == pytest.approx(0.25, rel=1e-3)
    assert params["k_dac"] == pytest.approx(2 * 6.125e-15 * 1.8 / 0.824e-12)
    assert params["cmp_offset"] == 5e-5


def test_fit_refuses_a_gain_that_does_not_fall():
    ota, ref = block_figures(6000.0, 7e-4, 1.0)
    ota["a_20k"] = ota["a_dc"]
    with pytest.raises(ValueError):
        model.fit(ota, ref, 0.0, 1.8)


def test_v_ref_subtracts_the_ctat_term():
    params = {"c_in": 2e-12, "c_ptat": 4e-12, "c_c": 0.4e-12, "c_f": 0.05e-12,
              "vbeh": 0.40, "vbel": 0.33, "vctp": 0.06, "vctn": 0.02}
    assert model.v_ref(params) == pytest.approx(2 * 0.07 - 0.2 * 0.06 - 0.025 * 0.02)


# bit files

def test_read_bits_and_mean(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n1\n1\n0\n")
    assert model.bit_mean(model.read_bits(str(path))) == pytest.approx(0.5)


@pytest.mark.parametrize("text", ["", "1\n2\n", "1\nx\n"])
def test_read_bits_refuses_bad_files(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.read_bits(str(path))


# the model in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    return str(folder), model.compile_model(str(folder))


@pytest.mark.parametrize("v_s", [0.030, -0.045])
def test_model_mean_follows_the_input(image, v_s):
    folder, path = image
    bits = model.run_model(path, PARAMS, folder, "mean", v_s, 4096)
    expected = v_s / model.v_ref(PARAMS)
    print(f"mean {model.bit_mean(bits):.5f} against {expected:.5f}")
    assert model.bit_mean(bits) == pytest.approx(expected, abs=2e-3)


def test_model_noise_sets_the_floor(image):
    folder, path = image
    params = dict(PARAMS, ota_density=20e-9, ref_density=10e-9)
    bits = model.run_model(path, params, folder, "noise", 0.0, 1 << 16)
    v_n, dr_db = spectrum.dynamic_range(bits, model.MODULATOR_HZ, model.v_ref(params))
    expected = math.hypot(20e-9 / params["share"], params["c_ptat"] / params["c_in"] * 10e-9) * math.sqrt(10e3)
    print(f"v_n {v_n * 1e6:.3f} uV against {expected * 1e6:.3f} uV, {dr_db:.2f} dB")
    assert 20 * math.log10(v_n / expected) == pytest.approx(0.0, abs=1.0)


def test_model_compiles_in_verilator(tmp_path):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    sources = [os.path.join(model.ROOT, path) for path in model.SOURCES]
    result = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "model_bench",
                             "-Mdir", str(tmp_path / "obj"), *sources], capture_output=True, text=True)
    print(result.stdout[-2000:], result.stderr[-2000:])
    assert result.returncode == 0
