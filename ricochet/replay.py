"""Replay of the whole deck's DOUT through the model"""

import math

import numpy as np

from ricochet import model

# ota1 offset of the model's offset run, at its input
UNIT_OFFSET = 1e-3


def split_runs(image, params, folder, v_s, bits):
    """x1 of the open-loop model for the input, the DAC and a unit offset alone."""
    # Each part alone drifts far past the swing that the loop keeps, so the
    # parts run without the output limits that would bend their sum.
    linear = dict(params, x1_limit=1e6, x2_limit=1e6)
    silent_dac = {"c_ptat": 0.0, "c_c": 0.0, "c_f": 0.0}
    runs = {
        "input": (dict(linear, ota_offset=0.0, **silent_dac), v_s),
        "dac": (dict(linear, ota_offset=0.0), 0.0),
        "offset": (dict(linear, ota_offset=UNIT_OFFSET, **silent_dac), 0.0),
    }
    x1 = {}
    for name, (setting, level) in runs.items():
        print(f"replay: model with the loop open, {name}")
        x1[name], _ = model.replay(image, setting, folder, f"replay_{name}", level, bits)
    return x1


def fit(x1, parts, bits):
    """Least-squares weights of the input, DAC and offset responses to x1 of the transistors.

    The weights are 1 where the transistors' x1 follows the model. Three
    more columns take up what is no weight error: a constant, the cycle's
    own DOUT sign (the share of the cycle's DAC charge that has reached x1
    when phi1 ends) and the chopper's sign (a level of x1 that turns with
    the chopper). Both the input and the DAC weight must come out positive,
    because a sign turned round in the deck's x1 or in the model would
    otherwise pass as a fit."""
    target = np.asarray(x1, dtype=float)
    record = np.asarray(bits)
    columns = [np.asarray(parts[name], dtype=float) for name in ("input", "dac", "offset")]
    if target.ndim != 1 or target.size < 16:
        raise ValueError(f"x1 holds {target.size} cycles, too few to fit")
    for name, column in [*zip(("input", "dac", "offset"), columns), ("DOUT", record)]:
        if column.shape != target.shape:
            raise ValueError(f"the {name} record holds {column.size} cycles against {target.size} of x1")
    if not np.all((record == 0) | (record == 1)):
        raise ValueError("DOUT holds a value other than 0 and 1")

    # the chopper's sign from the slope of the offset response
    chop = np.sign(np.diff(columns[2], prepend=0.0))
    matrix = np.column_stack(columns + [np.ones_like(target), 2.0 * record - 1, chop])
    if not np.all(np.isfinite(matrix)) or not np.all(np.isfinite(target)):
        raise ValueError("x1 or a model response is not finite")
    if np.any(chop == 0) or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the input, DAC and offset responses cannot be told apart")

    # solve, then judge the signs
    weights, _, _, _ = np.linalg.lstsq(matrix, target, rcond=None)
    input_weight, dac_weight, offset_weight = (float(value) for value in weights[:3])
    if input_weight <= 0 or dac_weight <= 0:
        raise ValueError(f"the fitted weights (input {input_weight:.4g}, DAC {dac_weight:.4g}) are not both positive")
    return {"input": input_weight, "dac": dac_weight, "offset": offset_weight,
            "residual": rms(target - matrix @ weights)}


def int2_steps(x1, x2, bits, params):
    """int2's weights from the transistors' own x1 and x2, against the model's k2 and k_dac.

    Each cycle x2 steps by k2 x1 - k_dac y, with x1 as held at the end of
    phi1 and y = +1 for a 1. The open loop's x2 drifts away from the
    transistors' within a few cycles, so the steps are compared, not x2."""
    held, state, record = (np.asarray(value, dtype=float) for value in (x1, x2, bits))
    if not held.shape == state.shape == record.shape or held.size < 16:
        raise ValueError("x1, x2 and DOUT must hold the same number of cycles, at least 16")
    matrix = np.column_stack([held[1:], -(2.0 * record[1:] - 1), np.ones(held.size - 1)])
    weights, _, _, _ = np.linalg.lstsq(matrix, np.diff(state), rcond=None)
    return {"int2_gain_pct": (weights[0] / params["k2"] - 1) * 100,
            "int2_dac_pct": (weights[1] / params["k_dac"] - 1) * 100,
            "x2_residual_mv": rms(np.diff(state) - matrix @ weights) * 1e3}


def figures(weights, params):
    """Gain and offset errors of the model against the transistors.

    The loop's gain is the input weight over the DAC weight, so the gain
    error takes the DAC weight as its unit and a Gm that differs alike in
    both paths does not count. The offset is ota1's, at its input, referred
    to V_S through the model's input share."""
    for name in ("input", "dac", "offset", "residual"):
        if not math.isfinite(weights[name]):
            raise ValueError(f"the {name} weight is not finite")
    fitted = weights["offset"] * UNIT_OFFSET / params["share"]
    modelled = params["ota_offset"] / params["share"]
    return {
        "model_gain_pct": (weights["input"] / weights["dac"] - 1) * 100,
        "input_weight_pct": (weights["input"] - 1) * 100,
        "dac_weight_pct": (weights["dac"] - 1) * 100,
        "model_offset_uv": (fitted - modelled) * 1e6,
        "ota_offset_fit_uv": fitted * 1e6,
        "x1_residual_mv": weights["residual"] * 1e3,
    }


def rms(values):
    """Root mean square of a record."""
    data = np.asarray(values, dtype=float)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise ValueError("the record is empty or not finite")
    return float(np.sqrt(np.mean(data ** 2)))
