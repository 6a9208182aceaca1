"""Merge the parallel fingers of an extracted netlist back into one transistor each.

Magic writes every finger as its own transistor, which makes the whole-loop
transient about a quarter slower. Fingers that share gate, bulk, model, length and
the same pair of drain and source nets are one schematic device: they become one
instance with the summed width, junction areas and perimeters and ng set to
their count, so they also share one mismatch draw, as the schematic's device
does. Transistors with all four terminals on one net (shorted dummies) carry no
current and are left out. Every other line is kept as it is.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+_(?:n|p)mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(text):
    result = {}
    for item in text.split():
        if "=" not in item:
            raise ValueError(f"cannot read the parameter {item!r}")
        name, raw = item.split("=", 1)
        result[name.lower()] = raw
    return result


def merge(lines):
    """The netlist lines with parallel fingers merged, in the order of each device's first finger."""
    output = []
    devices = {}
    for line in lines:
        match = MOS.match(line.strip())
        if not match:
            output.append(line.rstrip("\n"))
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if drain == gate == source == bulk:
            continue
        params = parameters(rest)
        for needed in SUMMED + ("l",):
            if needed not in params:
                raise ValueError(f"{name} has no {needed}")
        flipped = drain > source
        if flipped:
            drain, source = source, drain
            params["as"], params["ad"] = params["ad"], params["as"]
            params["ps"], params["pd"] = params["pd"], params["ps"]
        key = (model, gate, bulk, drain, source, value(params["l"]))
        if key not in devices:
            devices[key] = {"name": name, "params": params, "sums": dict.fromkeys(SUMMED, 0.0), "fingers": 0}
            output.append(key)
        device = devices[key]
        for item in SUMMED:
            device["sums"][item] += value(params[item])
        device["fingers"] += int(params.get("ng", "1"))
    text = []
    for entry in output:
        if isinstance(entry, str):
            text.append(entry)
            continue
        model, gate, bulk, drain, source, _ = entry
        device = devices[entry]
        params = dict(device["params"])
        for item in SUMMED:
            params[item] = f"{device['sums'][item]:.6g}"
        params["ng"] = str(device["fingers"])
        values = " ".join(f"{name}={raw}" for name, raw in params.items())
        text.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} {values}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    with open(args.netlist) as handle:
        lines = handle.readlines()
    if not any(MOS.match(line.strip()) for line in lines):
        raise SystemExit(f"{args.netlist}: no transistor found")
    merged = merge(lines)
    with open(args.output, "w") as handle:
        handle.write(f"* parallel fingers merged by python/merge_fingers.py from {args.netlist}\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    sys.exit(main())
