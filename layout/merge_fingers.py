#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into multi-finger devices"""

import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    """Number of a SPICE value with an SI prefix (0.17p, 95f, 2u)."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SI[match.group(2)]


def parse_device(line):
    """Name, nets, model and parameters of one MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        parameters[key] = text
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Lines of the merged netlist, and counts of devices in, out and dropped.

    Magic writes every gate stripe of a multi-finger PCell as a device of its own, which
    costs ngspice 2.5 times the schematic's time on an ota. Fingers of one W and L on the
    same four nets become one device with ng fingers, their summed width and their summed
    diffusion areas and perimeters, which the kit's model takes as given for the whole
    device; its mismatch scales with the total W times L as the fingers' does. Dummies with
    every terminal on one net are left out."""
    groups = {}
    order = []
    kept_in = dropped = 0
    out = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            out.append(("line", line))
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == gate == source == bulk:
            dropped += 1
            continue
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise ValueError(f"{name}: no {key} in {line.strip()}")
        if value(parameters["ad"]) == 0 or value(parameters["as"]) == 0:
            raise ValueError(f"{name}: a zero diffusion area makes the model compute its own; not handled")
        if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
            raise ValueError(f"{name}: already a multi-finger or multiplied device")
        kept_in += 1

        # Diffusions are interchangeable, so order them by name
        if source < drain:
            drain, source = source, drain
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        key = (drain, gate, source, bulk, model, parameters["l"], parameters["w"],
               tuple(sorted((k, v) for k, v in parameters.items()
                            if k not in ("w", "ad", "as", "pd", "ps"))))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            out.append(("device", key))
        group = groups[key]
        group["fingers"] += 1
        for area in ("ad", "as", "pd", "ps"):
            group[area] += value(parameters[area])

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
            continue
        drain, gate, source, bulk, model, length, width, others = item
        group = groups[item]
        fingers = group["fingers"]
        total_width = value(width) * fingers
        extra = " ".join(f"{k}={v}" for k, v in others if k not in ("l", "ng", "m"))
        text.append(
            f"{group['name']} {drain} {gate} {source} {bulk} {model} "
            f"w={total_width:.6g} l={length} ng={fingers} "
            f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
            + (f" {extra}" if extra else "") + "\n")
    return text, kept_in, len(order), dropped


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUT_NETLIST")
    source, target = sys.argv[1:]
    with open(source) as handle:
        lines = handle.readlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not read")
    text, fingers, devices, dropped = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* merged by layout/merge_fingers.py from {source}\n")
        handle.writelines(text)
    print(f"{source}: {fingers} fingers into {devices} devices, {dropped} dummies left out -> {target}")


if __name__ == "__main__":
    main()
