"""Real-number model and its dynamic range"""

import os

from ricochet import model, spectrum, wrdata
from ricochet.command import environment, run, run_ngspice

V_S = 0.020
CYCLES = 256
NOISE_CYCLES = 1 << 18
SEED = 1
MID_CODE = {"trimc": 8, "trimf": 4}


def write_deck(template, folder, header, netlist, name, params=None):
    """Copy a deck under its title line with the corner's models and cells."""
    with open(os.path.join(model.ROOT, template)) as handle:
        title, body = handle.read().split("\n", 1)
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    text = "\n".join(lines) + "\n" + body.replace("$ROOT", model.ROOT)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def block_runs(folder, header, netlist, vdd, trim=None):
    """Fit the model from the ota1, reference and comparator runs."""
    print("model: ota1 and its input network")
    log = run_ngspice(write_deck("model/ota.sp", folder, header, netlist, "ota"), folder, "ota.log")
    ota = model.figures(log, model.OTA_FIGURES)

    print("model: reference levels and noise")
    deck = write_deck("model/ref.sp", folder, header, netlist, "ref", trim or MID_CODE)
    log = run_ngspice(deck, folder, "ref.log")
    ref = model.figures(log, model.REF_FIGURES)

    print("model: comparator offset")
    deck = write_deck("model/cmp.sp", folder, header, netlist, "cmp", {"cm": f"{ota['x2_cm']:.6g}"})
    run_ngspice(deck, folder, "cmp.log")
    names, data = wrdata.read(os.path.join(folder, "cmp.txt"), names=True)
    wave = {name: data[:, index] for index, name in enumerate(names)}
    offset, band = model.comparator_offset(data[:, 0], wave["v(inp_src)"], wave["v(inn_src)"], wave["v(out)"],
                                     wave["v(strobe)"], vdd)
    print(f"model: comparator threshold {offset * 1e3:.3g} mV, decisions on the ramp inverted up to {band * 1e3:.3g} mV from it")
    return model.fit(ota, ref, offset, vdd)


def main():
    header, netlist, folder, vdd = environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = float(vdd)

    params = block_runs(folder, header, netlist, vdd)
    for name, value in params.items():
        print(f"model: {name} = {value:.6g}")
    full_scale = model.v_ref(params)
    image = model.compile_model(folder)

    # the model at the whole deck's input
    print(f"model: model run at {V_S * 1e3:+.0f} mV")
    model_mean = model.bit_mean(model.run_model(image, params, folder, "main", V_S, CYCLES, SEED))

    # zero input for the in-band noise
    print(f"model: model run at 0 V, {NOISE_CYCLES} cycles")
    bits = model.run_model(image, params, folder, "noise", 0.0, NOISE_CYCLES, SEED)
    v_n, dr_db = spectrum.dynamic_range(bits, model.MODULATOR_HZ, full_scale)

    print(f"v_ref_mv = {full_scale * 1e3:.6g}")
    print(f"ota_density_nv = {params['ota_density'] * 1e9:.6g}")
    print(f"ref_density_nv = {params['ref_density'] * 1e9:.6g}")
    print(f"v_n_uv = {v_n * 1e6:.6g}")
    print(f"dr_db = {dr_db:.6g}")
    print(f"model_mean = {model_mean:.6g}")
    return 0


if __name__ == "__main__":
    run("model", main)
