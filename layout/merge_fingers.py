#!/usr/bin/env python3
# Magic's netlist of a drawn block with the fingers of each MOS merged into one device, as in the schematic,
# and its shorted dummies left out
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def shorted(line):
    """A device all of whose terminals are on one net, such as a dummy: it carries nothing, and LVS drops it too."""
    fields = line.split()
    if not (fields and fields[0][0] in "Xx"):
        return False
    params = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    nodes = fields[1:params - 1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


def merge(lines):
    """Lines of the netlist with parallel MOS fingers (same gate, bulk, length and pair of diffusions) as one device."""
    devices, order = {}, []
    for line in lines:
        fields = line.split()
        if not (fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5].startswith("sg13_")):
            order.append(line)
            continue
        name, drain, gate, source, bulk, model = fields[:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        if not {"w", "l", "ad", "as", "pd", "ps"} <= params.keys() or params.get("ng", "1") != "1":
            sys.exit(f"unexpected MOS line: {line}")
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        if key not in devices:
            devices[key] = {"name": name, "drain": drain, "source": source, "params": params, "fingers": 0,
                            "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        device = devices[key]
        flipped = drain != device["drain"] and drain != source
        device["fingers"] += 1
        device["w"] += number(params["w"])
        device["ad"] += number(params["as" if flipped else "ad"])
        device["as"] += number(params["ad" if flipped else "as"])
        device["pd"] += number(params["ps" if flipped else "pd"])
        device["ps"] += number(params["pd" if flipped else "ps"])

    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, length = item
        device = devices[item]
        rest = " ".join(f"{key}={value}" for key, value in device["params"].items() if key not in ("w", "l", "ad", "as", "pd", "ps"))
        merged.append(f"{device['name']} {device['drain']} {gate} {device['source']} {bulk} {model} "
                      f"w={device['w'] * 1e6:.6g}u l={length} ng={device['fingers']} "
                      f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                      f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u {rest}".rstrip())
    return merged


if __name__ == "__main__":
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not read")
    dummies = [line for line in lines if shorted(line)]
    merged = merge([line for line in lines if not shorted(line)])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(merged) + "\n")
    count = sum(1 for line in lines if " sg13_" in line)
    devices = sum(1 for line in merged if " sg13_" in line)
    print(f"{target}: {count} MOS fingers into {devices} devices, {len(dummies)} shorted dummies left out")
