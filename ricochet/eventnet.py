"""XSPICE event netlist of the synthesised sequencer"""

import itertools
import json
import re
import sys

from ricochet.gatenet import PORTS

# Delays are read from the tables at this input transition and load.
SLEW_NS = 0.05
LOAD_PF = 0.003
INPUTS = ("CLKG", "ARSTN", "CMP")
OUTPUT_OHMS = 1000
TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|\\\n|[^\s{}();:,"]+')


def tokens(text):
    """Liberty tokens, with comments and line continuations removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    for token in TOKEN.findall(text):
        if token != "\\\n":
            yield token


def parse_group(stream):
    """Attributes and subgroups up to the closing brace of one group."""
    group = {"attrs": {}, "groups": []}
    for token in stream:
        if token == "}":
            return group
        name = token
        follow = next(stream)
        if follow == ":":
            value = next(stream)
            for rest in stream:
                if rest == ";":
                    break
                value += " " + rest
            group["attrs"][name] = value.strip('"')
        elif follow == "(":
            args = []
            for rest in stream:
                if rest == ")":
                    break
                if rest != ",":
                    args.append(rest.strip('"'))
            after = next(stream)
            if after == "{":
                sub = parse_group(stream)
                sub["kind"], sub["args"] = name, args
                group["groups"].append(sub)
            elif after == ";":
                group["attrs"][name] = args
            else:
                raise ValueError(f"unexpected {after!r} after {name}(...)")
        else:
            raise ValueError(f"unexpected {follow!r} after {name}")
    raise ValueError("Liberty text ends inside a group")


def read_cells(path, wanted):
    """Parsed Liberty groups of the wanted cells."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    for name in wanted:
        found = re.search(r'cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text)
        if not found:
            raise ValueError(f"cell {name} is not in {path}")
        depth, end = 1, found.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, end)
            if brace is None:
                raise ValueError(f"cell {name} is not closed in {path}")
            depth += 1 if brace.group() == "{" else -1
            end = brace.end()
        cells[name] = parse_group(tokens(text[found.end():end]))
    return cells


def subgroups(group, kind):
    return [sub for sub in group["groups"] if sub["kind"] == kind]


def numbers(text):
    return [float(value) for value in str(text).replace('"', "").split(",") if value.strip()]


def table_value(table):
    """Bilinear value of a delay table at SLEW_NS and LOAD_PF."""
    slews = numbers(table["attrs"]["index_1"][0])
    loads = numbers(table["attrs"]["index_2"][0])
    rows = [numbers(row) for row in table["attrs"]["values"]]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise ValueError("delay table does not match its indices")

    def bracket(axis, value):
        upper = next((k for k in range(1, len(axis)) if axis[k] >= value), len(axis) - 1)
        share = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
        return upper - 1, upper, share

    i0, i1, a = bracket(slews, SLEW_NS)
    j0, j1, b = bracket(loads, LOAD_PF)
    low = rows[i0][j0] * (1 - b) + rows[i0][j1] * b
    high = rows[i1][j0] * (1 - b) + rows[i1][j1] * b
    return (low * (1 - a) + high * a) * 1e-9


def arc_delays(pin, kinds=None):
    """Largest rise and fall delay over the pin's timing arcs, in seconds."""
    rise = fall = 0.0
    for timing in subgroups(pin, "timing"):
        kind = timing["attrs"].get("timing_type", "combinational")
        if kinds is not None and kind not in kinds:
            continue
        for table in subgroups(timing, "cell_rise"):
            rise = max(rise, table_value(table))
        for table in subgroups(timing, "cell_fall"):
            fall = max(fall, table_value(table))
    return rise, fall


def boolean(function, names):
    """Python function of a Liberty boolean expression.

    Precedence from low to high: | and +, & and * and juxtaposition, ^,
    then ! and the postfix '."""
    items = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!&|^+*()']|\S", function)
    position = 0

    def peek():
        return items[position] if position < len(items) else None

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def either():
        terms = [both()]
        while peek() in ("|", "+"):
            take()
            terms.append(both())
        return lambda v: any(term(v) for term in terms)

    def both():
        terms = [exclusive()]
        while peek() is not None and peek() not in ("|", "+", ")"):
            if peek() in ("&", "*"):
                take()
            terms.append(exclusive())
        return lambda v: all(term(v) for term in terms)

    def exclusive():
        terms = [unary()]
        while peek() == "^":
            take()
            terms.append(unary())
        return lambda v: sum(bool(term(v)) for term in terms) % 2 == 1

    def unary():
        token = take() if peek() is not None else None
        if token == "!":
            inner = unary()
            result = lambda v: not inner(v)  # noqa: E731
        elif token == "(":
            result = either()
            if take() != ")":
                raise ValueError(f"unbalanced parentheses in {function!r}")
        elif token in ("0", "1"):
            result = lambda v, c=token == "1": c  # noqa: E731
        elif token in names:
            result = lambda v, n=token: bool(v[n])  # noqa: E731
        else:
            raise ValueError(f"cannot read {function!r}")
        while peek() == "'":
            take()
            result = lambda v, inner=result: not inner(v)  # noqa: E731
        return result

    try:
        tree = either()
    except IndexError:
        raise ValueError(f"cannot read {function!r}") from None
    if position != len(items):
        raise ValueError(f"cannot read {function!r}")
    return tree


def pins_of(cell, direction):
    return [pin for pin in subgroups(cell, "pin") if pin["attrs"].get("direction") == direction]


def lut_table(function, inputs):
    """d_lut table string: entry k holds the output for input bits k, first input least significant."""
    evaluate = boolean(function, set(inputs))
    entries = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, reversed(bits)))
        entries.append("1" if evaluate(values) else "0")
    return "".join(entries)


def pin_literal(expression, inputs):
    """Pin name and inversion of a clock, clear or preset expression."""
    found = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", expression)
    if not found or found.group(2) not in inputs:
        raise ValueError(f"only a pin or its inverse is supported, not {expression!r}")
    return found.group(2), bool(found.group(1))


def seconds(value):
    return f"{max(value, 1e-12):.4g}"


def cell_model(name, cell):
    """One XSPICE .model per cell kind and the way to place it."""
    inputs = [pin["args"][0] for pin in pins_of(cell, "input")]
    outputs = pins_of(cell, "output")
    flops = subgroups(cell, "ff")
    if subgroups(cell, "latch") or subgroups(cell, "statetable"):
        raise ValueError(f"{name}: latches are not supported")
    if flops:
        flop = flops[0]
        state, state_inverse = flop["args"][0], flop["args"][1]
        if len(outputs) != 1:
            raise ValueError(f"{name}: one flop output expected")
        out = outputs[0]
        function = out["attrs"].get("function", "").strip()
        if function not in (state, state_inverse):
            raise ValueError(f"{name}: output {function!r} is not the flop state")
        data, data_inverse = pin_literal(flop["attrs"]["next_state"], inputs)
        clock, clock_inverse = pin_literal(flop["attrs"]["clocked_on"], inputs)
        clear = pin_literal(flop["attrs"]["clear"], inputs) if "clear" in flop["attrs"] else None
        preset = pin_literal(flop["attrs"]["preset"], inputs) if "preset" in flop["attrs"] else None
        edge = ("rising_edge", "falling_edge")
        rise, fall = arc_delays(out, edge)
        clear_rise, clear_fall = arc_delays(out, ("clear",))
        preset_rise, preset_fall = arc_delays(out, ("preset",))
        if not rise or not fall:
            raise ValueError(f"{name}: no clock-to-output arc")
        # the reset and set delays add to the fall and rise delays inside d_dff
        model = (f"d_dff(clk_delay=1e-12 rise_delay={seconds(rise)} fall_delay={seconds(fall)}"
                 f" reset_delay={seconds(max(clear_fall, clear_rise) - fall)}"
                 f" set_delay={seconds(max(preset_rise, preset_fall) - rise)}"
                 f" data_load=0 clk_load=0 set_load=0 reset_load=0 ic=0)")
        inverted = function == state_inverse

        def place(instance, net):
            def literal(entry):
                if entry is None:
                    return "null"
                pin, invert = entry
                return ("~" if invert else "") + net(pin)
            ports = [literal((data, data_inverse)), literal((clock, clock_inverse)),
                     literal(preset), literal(clear)]
            outs = ["null", net(out["args"][0])] if inverted else [net(out["args"][0]), "null"]
            return f"{instance} " + " ".join(ports + outs)
        return model, place

    if len(outputs) != 1:
        raise ValueError(f"{name}: one output expected")
    out = outputs[0]
    function = out["attrs"].get("function")
    if function is None:
        raise ValueError(f"{name}: output has no function")
    rise, fall = arc_delays(out)
    if not rise or not fall:
        raise ValueError(f"{name}: no delay arc")
    table = lut_table(function, inputs)
    # A d_lut keeps its pending output when an input glitch shorter than the
    # difference of its rise and fall delays is withdrawn, and then holds the
    # wrong level. One delay, the larger of the two, keeps every output's
    # events in time order.
    delay = seconds(max(rise, fall))
    model = f'd_lut(rise_delay={delay} fall_delay={delay} input_load=0 table_values="{table}")'

    def place(instance, net):
        return f"{instance} [" + " ".join(net(pin) for pin in inputs) + f"] {net(out['args'][0])}"
    return model, place


def convert(design, cells, top="ricochet_seq", liberty="liberty"):
    """SPICE text of the top module as XSPICE event models with bridges."""
    try:
        module = design["modules"][top]
    except (KeyError, TypeError):
        raise ValueError(f"module {top} is not in the netlist") from None
    names = {}
    for rtl_name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {rtl_name} is not a single bit")
        names[port["bits"][0]] = rtl_name
    spice_of = {rtl: spice for spice, rtl in PORTS if rtl}
    missing = set(spice_of) - set(names.values())
    if missing:
        raise ValueError(f"ports missing from the netlist: {sorted(missing)}")

    def bit_net(bit):
        if bit in ("0", "1", "x", "z"):
            raise ValueError(f"constant {bit} reaches a cell; map constants to tie cells")
        if bit in names:
            return "d_" + spice_of[names[bit]].lower()
        return f"d{bit}"

    lines = [f".subckt {top} " + " ".join(spice for spice, _ in PORTS)]
    lines += ["", "* input bridges at half the supply",
              "ain [" + " ".join(INPUTS) + "] [" + " ".join("d_" + n.lower() for n in INPUTS) + "] seq_in",
              ".model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)"]

    models = {}
    body = []
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind.endswith("conb_1"):
            for pin, model in (("HI", "d_pullup"), ("LO", "d_pulldown")):
                if pin in cell["connections"]:
                    body.append(f"a{index}{pin.lower()} {bit_net(cell['connections'][pin][0])} seq_{model[2:]}")
                    models[f"seq_{model[2:]}"] = f"{model}(load=0)"
            continue
        if kind not in cells:
            raise ValueError(f"cell {kind} is not in the {liberty}")
        model_name = "seq_" + kind.replace("sky130_fd_sc_hd__", "")
        model, place = cell_model(kind, cells[kind])
        models[model_name] = model

        def net(pin, cell=cell, name=name):
            bits = cell["connections"].get(pin)
            if bits is None:
                raise ValueError(f"{name}.{pin} is not connected")
            if len(bits) != 1:
                raise ValueError(f"{name}.{pin} is not a single bit")
            return bit_net(bits[0])
        body.append(place(f"a{index}", net) + f" {model_name}")

    lines += ["", f"* cells, delays from {liberty}"] + body
    lines += [""] + [f".model {name} {text}" for name, text in sorted(models.items())]

    outputs = [spice for spice, rtl in PORTS if rtl and spice not in INPUTS]
    lines += ["", "* output bridges, kit-cell edges behind an estimated output resistance",
              "aout [" + " ".join("d_" + n.lower() for n in outputs) + "] ["
              + " ".join("o_" + n.lower() for n in outputs) + "] seq_out",
              ".model seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)"]
    lines += [f"r{n.lower()} o_{n.lower()} {n} {OUTPUT_OHMS}" for n in outputs]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m ricochet.eventnet NETLIST.json CELLS.lib OUT.sp", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            design = json.load(handle)
        kinds = {cell["type"] for module in design["modules"].values()
                 for cell in module["cells"].values() if not cell["type"].endswith("conb_1")}
        liberty = argv[1].rsplit("/", 1)[-1]
        text = convert(design, read_cells(argv[1], sorted(kinds)), liberty=liberty)
    except (OSError, ValueError, KeyError, StopIteration, json.JSONDecodeError) as error:
        print(f"eventnet: {error}", file=sys.stderr)
        return 1
    count = len(re.findall(r"^a\d", text, re.M))
    with open(argv[2], "w") as handle:
        handle.write("* ricochet_seq as XSPICE event models, generated by ricochet.eventnet from the Yosys netlist\n")
        handle.write(text)
    print(f"eventnet: {count} event models written to {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
