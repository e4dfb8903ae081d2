"""Merge the finger-by-finger MOS devices of a Magic extraction into multi-finger devices.

Magic writes one device per gate finger, so the drawn Gm pair alone becomes 80 PSP instances and a
whole-front-end transient runs several times slower than on the schematic. Fingers that share
gate, bulk, model, length and finger width, and connect the same two diffusion nets, are one kit
device with w summed and ng counted, as the kit's generator draws it. Junction areas and
perimeters add. Floating metal, which Magic ties to ground through 1e15 ohm, is tied through
1 Gohm instead, because the larger value leaves the whole front end's DC matrix so badly
conditioned that its operating point fails. Every other line (resistors, MIMs, wiring
capacitance) is kept as written.

    python3 layout/merge_fingers.py IN.spice OUT.spice
"""

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE = re.compile(r"^([0-9.eE+-]+)([a-zA-Z]*)$")
FLOATING = re.compile(r"^(Rfloat\S*\s+\S+\s+0)\s+1e15\s*$")
FLOATING_OHMS = "1e9"
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class ExtractionError(Exception):
    pass


def value(text):
    match = SIZE.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ExtractionError(f"unreadable size {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise ExtractionError(f"unreadable parameter {item!r} in: {line}")
        key, text = item.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ExtractionError(f"no {key} in: {line}")
    if int(value(params.get("ng", "1"))) != 1:
        raise ExtractionError(f"already multi-finger: {line}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": fields[5], "params": params}


def merge(lines):
    groups = {}
    order = []
    out = []
    for line in lines:
        floating = FLOATING.match(line)
        if floating:
            out.append(f"{floating.group(1)} {FLOATING_OHMS}")
            continue
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue

        # fingers alternate drain and source, so the pair of diffusion nets is unordered
        key = (device["model"], device["gate"], device["bulk"],
               tuple(sorted((device["drain"], device["source"]))),
               round(value(device["params"]["l"]) * 1e9), round(value(device["params"]["w"]) * 1e9))
        if key not in groups:
            groups[key] = []
            order.append((key, len(out)))
            out.append(None)
        groups[key].append(device)

    for key, index in order:
        fingers = groups[key]
        first = fingers[0]
        width = sum(value(f["params"]["w"]) for f in fingers)
        sums = {}
        for name in ("ad", "as", "pd", "ps"):
            sums[name] = sum(value(f["params"].get(name, "0")) for f in fingers)
        extra = " ".join(f"{k}={v}" for k, v in first["params"].items()
                         if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        out[index] = (f"{first['name']} {first['drain']} {first['gate']} {first['source']} {first['bulk']} "
                      f"{first['model']} w={width * 1e6:.6g}u l={first['params']['l']} ng={len(fingers)} "
                      f"ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
                      f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u {extra}").rstrip()
    return out


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py IN.spice OUT.spice")
    with open(argv[1]) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        raise ExtractionError("continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError(f"{argv[1]}: no subcircuit")
    merged = merge(lines)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if is_mos(line))
    after = sum(1 for line in merged if is_mos(line))
    print(f"{argv[2]}: {before} MOS fingers merged into {after} devices")


def is_mos(line):
    fields = line.split()
    return line.startswith(("X", "x")) and len(fields) > 5 and fields[5] in MOS_MODELS


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ExtractionError as error:
        raise SystemExit(f"error: {error}")
