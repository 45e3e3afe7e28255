"""Replay of recorded DOUT through the model, and the weights fitted to x1"""

import numpy as np
import pytest

from ricochet import model, replay
from test_model import PARAMS


def loop_bits(u, cycles=256):
    """DOUT of an ideal second-order loop from rest."""
    x1 = x2 = 0.0
    feedback = 1.0
    bits = []
    for _ in range(cycles):
        x1 += u - feedback
        x2 += x1 - feedback
        feedback = 1.0 if x2 > 0 else -1.0
        bits.append(int(feedback > 0))
    return np.array(bits)


def responses(bits, u=0.19):
    """Open-loop x1 of a unit-step integrator for the input, the DAC and an offset chopped every 128 cycles."""
    cycles = np.arange(bits.size)
    chop = np.where((cycles // 128) % 2, -1.0, 1.0)
    return {"input": u * (cycles + 1.0), "dac": -np.cumsum(2.0 * bits - 1), "offset": np.cumsum(chop)}


def test_fit_recovers_known_weights():
    bits = loop_bits(0.19)
    parts = responses(bits)
    x1 = 0.98 * parts["input"] + 1.01 * parts["dac"] + 0.4 * parts["offset"] + 0.003
    weights = replay.fit(x1, parts, bits)
    print(f"input {weights['input']:.5f}, DAC {weights['dac']:.5f}, offset {weights['offset']:.5f}")
    assert weights["input"] == pytest.approx(0.98, abs=1e-9)
    assert weights["dac"] == pytest.approx(1.01, abs=1e-9)
    assert weights["offset"] == pytest.approx(0.4, abs=1e-9)
    assert weights["residual"] == pytest.approx(0.0, abs=1e-9)

    # gain is input over DAC, offset at V_S through the share
    params = dict(PARAMS, ota_offset=0.0)
    figures = replay.figures(weights, params)
    assert figures["model_gain_pct"] == pytest.approx((0.98 / 1.01 - 1) * 100, abs=1e-6)
    assert figures["model_offset_uv"] == pytest.approx(0.4e-3 / params["share"] * 1e6, rel=1e-6)


def test_fit_takes_the_model_offset_off():
    bits = loop_bits(-0.3)
    parts = responses(bits)
    x1 = parts["input"] + parts["dac"] + 0.5 * parts["offset"]
    params = dict(PARAMS, ota_offset=0.5 * replay.UNIT_OFFSET)
    figures = replay.figures(replay.fit(x1, parts, bits), params)
    assert figures["model_gain_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["model_offset_uv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ota_offset_fit_uv"] == pytest.approx(0.5e-3 / params["share"] * 1e6, rel=1e-6)


@pytest.mark.parametrize("signs", [(-1, -1), (1, -1), (-1, 1)])
def test_fit_catches_a_turned_sign(signs):
    bits = loop_bits(0.19)
    parts = responses(bits)
    x1 = signs[0] * parts["input"] + signs[1] * parts["dac"]
    print(f"x1 with the input sign {signs[0]:+d} and the DAC sign {signs[1]:+d}")
    with pytest.raises(ValueError, match="positive"):
        replay.fit(x1, parts, bits)


def test_fit_sets_the_cycle_terms_apart():
    print("a DOUT-sign term of 1.5 mV and a chopped level of 1 mV on x1")
    bits = loop_bits(0.19)
    parts = responses(bits)
    chop = np.where((np.arange(bits.size) // 128) % 2, -1.0, 1.0)
    x1 = 0.99 * parts["input"] + parts["dac"] + 1.5e-3 * (2.0 * bits - 1) + 1e-3 * chop
    weights = replay.fit(x1, parts, bits)
    assert weights["input"] == pytest.approx(0.99, abs=1e-9)
    assert weights["dac"] == pytest.approx(1.0, abs=1e-9)
    assert weights["offset"] == pytest.approx(0.0, abs=1e-9)


def test_fit_of_a_truncated_or_bad_record_fails():
    bits = loop_bits(0.19)
    parts = responses(bits)
    x1 = parts["input"] + parts["dac"]
    with pytest.raises(ValueError):
        replay.fit(x1[:-1], parts, bits)
    with pytest.raises(ValueError):
        replay.fit(x1, parts, bits[:-1])
    with pytest.raises(ValueError):
        replay.fit(x1[:8], {name: value[:8] for name, value in parts.items()}, bits[:8])
    with pytest.raises(ValueError):
        replay.fit(np.where(np.arange(x1.size) == 7, np.nan, x1), parts, bits)
    with pytest.raises(ValueError):
        replay.fit(x1, parts, np.where(np.arange(x1.size) == 7, 2, bits))

    # no chop edge leaves the offset tied to the input
    short = {name: value[:100] for name, value in parts.items()}
    with pytest.raises(ValueError, match="apart"):
        replay.fit(short["input"] + short["dac"], short, bits[:100])


def test_int2_steps_recover_known_weights():
    print("x2 stepping by 0.245 x1 - 0.0263 y")
    bits = loop_bits(0.19)
    rng = np.random.default_rng(3)
    x1 = rng.normal(0.0, 0.02, bits.size)
    x2 = np.cumsum(0.245 * x1 - 0.0263 * (2.0 * bits - 1))
    steps = replay.int2_steps(x1, x2, bits, dict(PARAMS, k2=0.25, k_dac=0.0263))
    assert steps["int2_gain_pct"] == pytest.approx(-2.0, abs=1e-6)
    assert steps["int2_dac_pct"] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        replay.int2_steps(x1[:-1], x2, bits, PARAMS)


# the replay in Icarus

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("replay")
    return str(folder), model.compile_model(str(folder))


def test_replay_repeats_the_loop_it_came_from(image):
    folder, path = image
    bits = model.run_model(path, PARAMS, folder, "own", 0.02, 256)
    x1, x2 = model.replay(path, PARAMS, folder, "again", 0.02, bits)
    print(f"{bits.size} cycles replayed, x2 at the strobe against the next decision")
    assert x1.size == x2.size == bits.size
    assert np.array_equal((x2[:-1] > PARAMS["cmp_offset"]).astype(int), bits[1:])


def test_replay_refuses_a_bad_record(image):
    folder, path = image
    with pytest.raises(ValueError):
        model.replay(path, PARAMS, folder, "bad", 0.02, np.array([1, 0, 2]))
    with pytest.raises(ValueError):
        model.replay(path, PARAMS, folder, "bad", 0.02, np.array([], dtype=int))


@pytest.mark.parametrize("scale, offset", [(1.0, 0.4e-3), (0.98, 0.4e-3), (1.0, -0.2e-3)])
def test_split_runs_fit_the_model_itself(image, scale, offset):
    folder, path = image
    params = dict(PARAMS, ota_offset=0.4e-3)
    bits = model.run_model(path, params, folder, "own", 0.02, 256)

    # a model with its input scaled and its offset moved stands in for the transistors
    x1, _ = model.replay(path, dict(params, ota_offset=offset), folder, "scaled", 0.02 * scale, bits)
    parts = replay.split_runs(path, params, folder, 0.02, bits)
    figures = replay.figures(replay.fit(x1, parts, bits), params)
    print(f"input scaled by {scale}, offset {offset * 1e3} mV: gain error {figures['model_gain_pct']:.4f} %, "
          f"offset error {figures['model_offset_uv']:.3f} uV")
    assert figures["model_gain_pct"] == pytest.approx((scale - 1) * 100, abs=0.01)
    assert figures["model_offset_uv"] == pytest.approx((offset - 0.4e-3) / params["share"] * 1e6, abs=1.0)
    if scale == 1.0 and offset == 0.4e-3:
        model_x1, _ = model.replay(path, params, folder, "whole_model", 0.02, bits)
        assert np.allclose(parts["input"] + parts["dac"] + 0.4 * parts["offset"], model_x1, atol=1e-9)
