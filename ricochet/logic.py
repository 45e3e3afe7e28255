"""Figures and flops of the logic testbenches"""

import re

COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
ASSIGNED = re.compile(r"(?:^|;|\bbegin\b|\belse\b|\))\s*([A-Za-z_]\w*)\s*(?:\[[^\]]*\]\s*)?<=", re.M)


def figure(text, name):
    """The count printed once as 'name = N' in a simulator's output."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise ValueError(f"no line '{name} = N' was printed")
    if len(lines) > 1:
        raise ValueError(f"{name} was printed {len(lines)} times")
    value = lines[0].split("=", 1)[1].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise ValueError(f"{name} is not a count: {value!r}")
    return int(value)


def state_names(rtl):
    """Names that the RTL assigns with <=, in order of their first assignment."""
    names = list(dict.fromkeys(ASSIGNED.findall(COMMENT.sub("", rtl))))
    if not names:
        raise ValueError("the RTL assigns nothing with <=, so it has no flops to fill")
    return names


def state_task(names, instance):
    """A task fill_state(unknown) that sets every flop of the instance to X or to random bits."""
    lines = ["task automatic fill_state(input bit unknown);", "    if (unknown) begin"]
    lines += [f"        {instance}.{name} = 'x;" for name in names]
    lines += ["    end else begin"]
    lines += [f"        {instance}.{name} = $urandom(seed);" for name in names]
    lines += ["    end", "endtask"]
    return "\n".join(lines) + "\n"
