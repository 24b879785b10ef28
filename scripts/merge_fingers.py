#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py : parallel transistor fingers of an extraction merged
# ==============================================================================
"""Merge the parallel fingers of Magic's flat extraction into one device each.

Magic writes every finger of an interdigitated pair as its own transistor, so
the drawn array simulates about four times as many PSP devices as its
schematic. Fingers with the same model, width, length, gate, bulk and pair of
source and drain nets become one instance with m copies. Each copy carries
the mean junction area and perimeter of the fingers on its drain and on its
source net, so a finger drawn the other way round gives its drain area to the
source side. PSP's junction model is linear in area and perimeter, so the
copies hold exactly the fingers' total. An ng of the fingers' total would not:
PSP then takes the gate-edge length of W/ng once per side and loses about
12 % of a drain's junction capacitance. Capacitors and every other line pass
through unchanged.
"""

import argparse
import re
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unreadable device line: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"device without {key}: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return {"name": fields[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": fields[5], "params": params}


def merge(lines):
    groups = {}
    order = []
    passed = []
    for line in lines:
        if line.strip() == "" or line.lstrip().startswith("*"):
            passed.append(line)
            continue
        if line.startswith("+"):
            raise ValueError("continuation lines are not read")
        found = device(line)
        if found is None:
            passed.append(line)
            continue
        key = (found["model"], found["params"]["w"], found["params"]["l"], found["gate"],
               found["bulk"], frozenset((found["drain"], found["source"])))
        if key not in groups:
            groups[key] = []
            order.append(key)
            passed.append(key)
        groups[key].append(found)

    merged = []
    for item in passed:
        if isinstance(item, str):
            merged.append(item)
            continue
        merged.append(combine(groups[item]))
    return merged, sum(len(groups[k]) for k in order), len(order)


def combine(fingers):
    first = fingers[0]
    drain, source = first["drain"], first["source"]
    copies = 0
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for finger in fingers:
        params = finger["params"]
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise ValueError(f"finger {finger['name']} already has ng or m")
        copies += 1
        area[finger["drain"]] += value(params.get("ad", "0"))
        area[finger["source"]] += value(params.get("as", "0"))
        perimeter[finger["drain"]] += value(params.get("pd", "0"))
        perimeter[finger["source"]] += value(params.get("ps", "0"))

    # Shorted fingers (drain on source) put both sides on the one net.
    sides = 1 if drain != source else 2
    area_drain = area[drain] / copies / sides
    area_source = area[source] / copies / sides
    perimeter_drain = perimeter[drain] / copies / sides
    perimeter_source = perimeter[source] / copies / sides

    extra = " ".join(f"{k}={v}" for k, v in first["params"].items()
                     if k not in ("w", "l", "ng", "ad", "as", "pd", "ps", "m"))
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} "
            f"{first['model']} w={first['params']['w']} l={first['params']['l']} m={copies} "
            f"ad={area_drain:.6g} pd={perimeter_drain:.6g} "
            f"as={area_source:.6g} ps={perimeter_source:.6g} {extra}".rstrip() + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    try:
        with open(args.extraction) as handle:
            lines = handle.readlines()
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not any(line.lower().startswith(".subckt") for line in lines):
        print(f"error: no .subckt in {args.extraction}", file=sys.stderr)
        return 2

    try:
        merged, before, after = merge(lines)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if before == 0:
        print(f"error: no transistor in {args.extraction}", file=sys.stderr)
        return 2

    with open(args.output, "w") as handle:
        handle.write(f"* generated by scripts/merge_fingers.py from {args.extraction}\n")
        handle.writelines(merged)
    print(f"{args.output}: {before} fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
