"""Renamed copies of a subcircuit with chosen devices resized, for trial runs beside the committed cell."""

import re

from karif.errors import MeasurementError

SCALED = ("w", "ng", "ad", "as", "pd", "ps")


def subcircuit(text, name):
    """The lines of one .subckt in a netlist, from its header to its .ends."""
    lines = text.splitlines()
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.IGNORECASE)]
    if len(start) != 1:
        raise MeasurementError(f"{len(start)} subcircuits named {name} in the netlist, one expected")
    for index in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[index], re.IGNORECASE):
            return lines[start[0]:index + 1]
    raise MeasurementError(f"subcircuit {name} has no .ends")


def scaled_value(value, factor):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", value)
    if not match:
        raise MeasurementError(f"cannot scale the value {value!r}")
    number = float(match.group(1)) * factor
    if match.group(2) == "" and number != round(number):
        raise MeasurementError(f"a finger count of {value} times {factor} is not whole")
    return f"{number:.6g}{match.group(2)}"


def resized_copy(text, name, new_name, gates, factor, model="sg13_lv_nmos"):
    """A copy of subcircuit name as new_name, where every model device whose gate is one of gates
    has its width, fingers and junctions multiplied by factor. Returns the copy and the count resized."""
    lines = subcircuit(text, name)
    header = re.sub(rf"(\.subckt\s+){re.escape(name)}\b", rf"\g<1>{new_name}", lines[0], count=1, flags=re.IGNORECASE)
    copy, resized = [header], 0
    wanted = {gate.lower() for gate in gates}
    for line in lines[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0].lower() == "x" and words[5] == model and words[2].lower() in wanted:
            words = [f"{key}={scaled_value(value, factor)}" if key in SCALED else word
                     for word in words for key, _, value in [word.partition("=")]]
            line = " ".join(words)
            resized += 1
        copy.append(line)
    copy[-1] = f".ends {new_name}"
    if resized == 0:
        raise MeasurementError(f"no {model} in {name} has its gate on {', '.join(gates)}")
    return "\n".join(copy) + "\n", resized
