#!/usr/bin/env python3
"""Merges the parallel fingers of Magic's flat netlist into one device each, and drops shorted dummies."""
import argparse
import pathlib
import re
import sys

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
GEOMETRY = {"w", "l", "ad", "as", "pd", "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: cannot read the value '{text}'")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def scaled(number, unit, suffix):
    return f"{number / unit:.6g}{suffix}"


def logical_lines(text, source):
    """Joins continuation lines, keeping the number of each line's first piece."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*"):
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_device(tokens, where):
    nodes = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, text = token.partition("=")
            key = key.lower()
            if not key or not text or key in params:
                raise NetlistError(f"{where}: bad parameter '{token}'")
            params[key] = text
        elif params:
            raise NetlistError(f"{where}: node '{token}' after the parameters")
        else:
            nodes.append(token)
    if len(nodes) != 5 or nodes[-1] not in MOS_MODELS:
        raise NetlistError(f"{where}: expected a four-terminal sg13 MOS device, got '{' '.join(tokens)}'")
    if "ng" in params or "m" in params:
        raise NetlistError(f"{where}: device already carries ng or m")
    missing = GEOMETRY - params.keys()
    if missing:
        raise NetlistError(f"{where}: missing {', '.join(sorted(missing))}")
    drain, gate, source, bulk, model = nodes
    sizes = {key: value(params[key], where) for key in GEOMETRY}
    others = tuple(sorted((key, text) for key, text in params.items() if key not in GEOMETRY))
    return {"name": tokens[0], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "sizes": sizes, "others": others}


def merge_devices(devices):
    """Groups parallel fingers, in the order each group first appears."""
    groups = {}
    for device in devices:
        sizes = device["sizes"]
        key = (device["model"], device["gate"], device["bulk"],
               frozenset((device["drain"], device["source"])),
               round(sizes["l"] * 1e12), round(sizes["w"] * 1e12), device["others"])
        group = groups.get(key)
        if group is None:
            group = groups[key] = {"device": device, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        group["ng"] += 1

        # a finger drawn the other way round gives its drain side to the merged source
        if device["drain"] == group["device"]["drain"]:
            drain_side, source_side = "d", "s"
        else:
            drain_side, source_side = "s", "d"
        group["a" + drain_side] += sizes["ad"]
        group["p" + drain_side] += sizes["pd"]
        group["a" + source_side] += sizes["as"]
        group["p" + source_side] += sizes["ps"]
    return list(groups.values())


def device_line(index, group):
    """One finger of the group with its count as m, and each side's areas and perimeters
    shared out evenly. The kit's PSP model gives a device of ng fingers less fringe
    capacitance than ng devices of one finger, so ng would not simulate what Magic wrote,
    while m multiplies one finger exactly."""
    device = group["device"]
    sizes = device["sizes"]
    count = group["ng"]
    fields = [f"X{index}", device["drain"], device["gate"], device["source"], device["bulk"], device["model"],
              "w=" + scaled(sizes["w"], 1e-6, "u"),
              "l=" + scaled(sizes["l"], 1e-6, "u"),
              "ad=" + scaled(group["ad"] / count, 1e-12, "p"),
              "as=" + scaled(group["as"] / count, 1e-12, "p"),
              "pd=" + scaled(group["pd"] / count, 1e-6, "u"),
              "ps=" + scaled(group["ps"] / count, 1e-6, "u"),
              f"m={count}"]
    fields += [f"{key}={text}" for key, text in device["others"]]
    return " ".join(fields)


def merge(text, source, script):
    out = []
    counts = {"fingers": 0, "dummies": 0, "devices": 0, "capacitors": 0}
    subckt = None
    devices = []
    body = []
    for number, line in logical_lines(text, source):
        where = f"{source}:{number}"
        if not line or line.startswith("*"):
            if subckt is None:
                continue
            body.append(line)
            continue
        tokens = line.split()
        first = tokens[0].lower()
        if first == ".subckt":
            if subckt is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: unexpected .subckt")
            subckt = tokens[1]
            out.append(line)
        elif first == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends outside a subcircuit")
            groups = merge_devices(devices)
            counts["devices"] += len(groups)
            out += [device_line(index, group) for index, group in enumerate(groups)]
            out += body
            out.append(line)
            subckt, devices, body = None, [], []
        elif subckt is None:
            raise NetlistError(f"{where}: '{line}' outside a subcircuit")
        elif first.startswith("x"):
            device = parse_device(tokens, where)
            if len({device["drain"], device["gate"], device["source"], device["bulk"]}) == 1:
                counts["dummies"] += 1
            else:
                counts["fingers"] += 1
                devices.append(device)
        elif first.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: expected 'Cname a b value', got '{line}'")
            value(tokens[3], where)
            counts["capacitors"] += 1
            body.append(line)
        else:
            raise NetlistError(f"{where}: cannot read '{line}'")
    if subckt is not None:
        raise NetlistError(f"{source}: .subckt {subckt} has no .ends")
    if not counts["fingers"]:
        raise NetlistError(f"{source}: no devices found")

    header = [f"* Generated by {script} from {source}; do not edit.",
              f"* Devices read: {counts['fingers'] + counts['dummies']}. Shorted dummies dropped: {counts['dummies']}. "
              f"Fingers merged: {counts['fingers']}, into {counts['devices']} devices of one finger times m. "
              f"Capacitors kept: {counts['capacitors']}."]
    return "\n".join(header + out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Magic's flat netlist")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    try:
        text = pathlib.Path(args.netlist).read_text()
        merged = merge(text, args.netlist, "layout/merge_fingers.py")
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    pathlib.Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    pathlib.Path(args.out).write_text(merged)


if __name__ == "__main__":
    main()
