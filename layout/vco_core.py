#!/usr/bin/env python3
"""VCO core layout: four delay_cell stages in a row, with dummies at both ends."""
import argparse
import math
import os
import pathlib
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

# GDS layers of SG13G2 (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0)}
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25)}
VIA = {1: (19, 0), 2: (29, 0)}

# device cells from the kit's PCells (tail 8u/0.5u, pair 8u/0.13u, load 10u/0.3u, ng = 4)
TAIL_W, PAIR_W, LOAD_W = 3.82, 2.34, 3.02
NMOS_H, PMOS_H = 2.0, 2.5
TAIL_PITCH, PAIR_PITCH, LOAD_PITCH = 0.88, 0.51, 0.68
TAIL_L, PAIR_L, LOAD_L = 0.5, 0.13, 0.3
STRIPE = 0.16
STRIPE_X0 = 0.07
END_CAP = 0.18

# stage floor plan, in um from the stage's centre line and the vss rail's bottom
STAGE_PITCH = 7.6
PAIR_GAP = 0.5
LOAD_GAP = 0.5
Y_TAIL = 1.3
Y_PAIR = 4.2

# bar under or over the fingers, 0.3 um high so that a contact fits
BAR = 0.30
PAD_H = 0.36
PAD_IN, PAD_OUT = 0.14, 0.40

# ring bus: eight phase tracks, mirrored so that each polarity of a phase sees
# the same neighbours. The tracks are spaced at four times their width, because
# neighbour coupling was the largest part of the phase nets' wiring at minimum
# pitch. An empty slot keeps p3 and n3, which swing in opposite directions,
# apart; a grounded shield there cost them 2 fF more than the other phases.
TRACKS = ["p0", "p1", "p2", "p3", None, "n3", "n2", "n1", "n0"]
TRACK_Y0 = 7.0
TRACK_PITCH = 0.8
TRACK_W = 0.2
WIRE = 0.26
BUS_TOP = TRACK_Y0 + TRACK_PITCH * (len(TRACKS) - 1) + TRACK_W

# Load rows face each other across one drain strap, with the vdd rails and
# well ties outside them, so that the output wire stops at the lower row.
Y_ROW1 = BUS_TOP + 0.9
Y_ROW2 = Y_ROW1 + 3.34
LOAD_STRAP = (Y_ROW1 + 2.71, Y_ROW1 + 2.95)
LOWER_NTAP = (Y_ROW1 - 0.73, Y_ROW1 - 0.33)
LOWER_RAIL = (Y_ROW1 - 0.84, Y_ROW1 - 0.22)
UPPER_NTAP = (Y_ROW2 + 3.10, Y_ROW2 + 3.50)
UPPER_RAIL = (Y_ROW2 + 3.20, Y_ROW2 + 3.60)
NWELL_Y = (Y_ROW1 - 1.0, Y_ROW2 + 3.8)
LOAD_PSD = (Y_ROW1 - 0.3, Y_ROW2 + PMOS_H + 0.3)

VSS_RAIL = (0.0, 0.6)
PTAP = (0.1, 0.5)
DUMMY_MARGIN = 4.4
TAP_PITCH = 0.6


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, CONT, x, y, 0.16)


def via(cell, level, x, y):
    square(cell, VIA[level], x, y, 0.19)


def label(cell, level, name, x0, y0, x1, y1):
    rect(cell, PIN[level], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2),
                         layer=TEXT[level][0], texttype=TEXT[level][1]))


def stripes(x0, pitch):
    """Centres of the five source and drain stripes of a device at x0."""
    return [x0 + STRIPE_X0 + STRIPE / 2 + k * pitch for k in range(5)]


def fingers(x0, pitch, length):
    first = x0 + STRIPE_X0 + STRIPE + (pitch - STRIPE - length) / 2
    return [(first + k * pitch, first + k * pitch + length) for k in range(4)]


def pcells(path):
    """Writes the kit's device PCells through KLayout, one at a time."""
    env = dict(os.environ)
    env.setdefault("KLAYOUT_PATH", os.path.join(env["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"), "-rd", f"out={path}"],
                   check=True, env=env)
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}

    # The wiring below assumes the PCells' active areas, so a kit that draws
    # them differently must stop the build rather than give a broken layout.
    for name, size in (("tail", (TAIL_W, NMOS_H)), ("pair", (PAIR_W, NMOS_H)), ("load", (LOAD_W, PMOS_H))):
        active = [polygon.bounding_box() for polygon in cells[name].polygons
                  if (polygon.layer, polygon.datatype) == ACTIV]
        (x0, y0), (x1, y1) = max(active, key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        if abs(x0) > 1e-6 or abs(y0) > 1e-6 or abs(x1 - size[0]) > 1e-6 or abs(y1 - size[1]) > 1e-6:
            raise SystemExit(f"PCell {name}: active area {x1 - x0:.3f} x {y1 - y0:.3f} um, "
                             f"expected {size[0]} x {size[1]}")
        cells[name].remove(*cells[name].labels)
    return cells


def place(cell, device, x, y, mirror=False):
    """Places a device with its active area's lower left corner at (x, y);
    a mirrored device keeps its active area to the right of x."""
    if mirror:
        width = {"tail": TAIL_W, "pair": PAIR_W, "load": LOAD_W}[device.name]
        cell.add(gdstk.Reference(device, (x + width, y), rotation=math.pi, x_reflection=True))
    else:
        cell.add(gdstk.Reference(device, (x, y)))


class Half:
    """Draws one half of a stage from left-half coordinates; the right half
    is the exact mirror image about the stage's centre line."""

    def __init__(self, cell, mirror):
        self.cell = cell
        self.sign = -1 if mirror else 1

    def rect(self, layer, x0, y0, x1, y1):
        rect(self.cell, layer, self.sign * x0, y0, self.sign * x1, y1)

    def contact(self, x, y):
        contact(self.cell, self.sign * x, y)

    def via(self, level, x, y):
        via(self.cell, level, self.sign * x, y)


def gate_bar(half, x0, pitch, length, y0, pad):
    """Poly bar joining the four fingers, with a contact pad beyond the
    device's outer edge (x0 is the outer edge, devices grow inward)."""
    spans = fingers(x0, pitch, length)
    left = x0 - PAD_OUT - 0.02 if pad else spans[0][0]
    half.rect(GATPOLY, left, y0, spans[-1][1], y0 + BAR)
    if pad:
        xc = x0 - (PAD_IN + PAD_OUT) / 2
        yc = y0 + BAR / 2
        half.contact(xc, yc)
        half.rect(METAL[1], x0 - PAD_OUT, yc - PAD_H / 2, x0 - PAD_IN, yc + PAD_H / 2)
        return xc, yc
    return None


def stage_cell(devices):
    cell = gdstk.Cell("delay_stage")

    # tail, centred, on vbn at both ends of its bar
    tail_x = -TAIL_W / 2
    place(cell, devices["tail"], tail_x, Y_TAIL)
    tail_stripes = stripes(tail_x, TAIL_PITCH)
    for k in (0, 2, 4):
        rect(cell, METAL[1], tail_stripes[k] - STRIPE / 2, VSS_RAIL[1] - 0.2,
             tail_stripes[k] + STRIPE / 2, Y_TAIL)
    for k in (1, 3):
        rect(cell, METAL[1], tail_stripes[k] - STRIPE / 2, Y_TAIL + NMOS_H,
             tail_stripes[k] + STRIPE / 2, Y_TAIL + NMOS_H + 0.35)
    tail_strap = (Y_TAIL + NMOS_H + 0.2, Y_TAIL + NMOS_H + 0.5)

    pair_x = -PAIR_W - PAIR_GAP / 2
    pair_stripes = stripes(pair_x, PAIR_PITCH)
    rect(cell, METAL[1], pair_stripes[0] - STRIPE / 2, tail_strap[0],
         -pair_stripes[0] + STRIPE / 2, tail_strap[1])

    load_x = -LOAD_W - LOAD_GAP / 2
    load_stripes = stripes(load_x, LOAD_PITCH)
    out_x = pair_stripes[2]

    for mirror in (False, True):
        half = Half(cell, mirror)

        # tail gate contact
        xc, yc = gate_bar(half, tail_x, TAIL_PITCH, TAIL_L, Y_TAIL - END_CAP - BAR, pad=True)
        half.via(1, xc, yc)

        # switching pair: sources down to the tail strap, drains up
        place(cell, devices["pair"], pair_x if not mirror else PAIR_GAP / 2, Y_PAIR, mirror)
        for k in (0, 2, 4):
            half.rect(METAL[1], pair_stripes[k] - STRIPE / 2, tail_strap[0] + 0.15,
                      pair_stripes[k] + STRIPE / 2, Y_PAIR)
        for k in (1, 3):
            half.rect(METAL[1], pair_stripes[k] - STRIPE / 2, Y_PAIR + NMOS_H,
                      pair_stripes[k] + STRIPE / 2, Y_PAIR + NMOS_H + 0.35)
        drain_strap = (Y_PAIR + NMOS_H + 0.2, Y_PAIR + NMOS_H + 0.5)
        half.rect(METAL[1], pair_stripes[1] - STRIPE / 2, drain_strap[0],
                  pair_stripes[3] + STRIPE / 2, drain_strap[1])
        half.via(1, out_x, sum(drain_strap) / 2)
        in_x, in_y = gate_bar(half, pair_x, PAIR_PITCH, PAIR_L, Y_PAIR - END_CAP - BAR, pad=True)
        half.via(1, in_x, in_y)

        # Every vertical spans the whole bus, so that each phase net carries
        # the same wire whichever track it lands on.
        half.rect(METAL[2], in_x - WIRE / 2, in_y - 0.145, in_x + WIRE / 2,
                  BUS_TOP - TRACK_W / 2 + 0.145)
        out_top = sum(LOAD_STRAP) / 2 + 0.145
        half.rect(METAL[2], out_x - WIRE / 2, sum(drain_strap) / 2 - 0.145,
                  out_x + WIRE / 2, out_top)

        # diode loads: sources down to the lower rail, drains and gate on the
        # strap above
        place(cell, devices["load"], load_x if not mirror else LOAD_GAP / 2, Y_ROW1, mirror)
        bar_y = Y_ROW1 + PMOS_H + END_CAP
        gate_bar(half, load_x, LOAD_PITCH, LOAD_L, bar_y, pad=False)
        spans = fingers(load_x, LOAD_PITCH, LOAD_L)
        for x0, x1 in spans:
            half.contact((x0 + x1) / 2, bar_y + BAR / 2)
        half.rect(METAL[1], spans[0][0] + LOAD_L / 2 - 0.13, LOAD_STRAP[0],
                  spans[-1][1] - LOAD_L / 2 + 0.13, LOAD_STRAP[1])
        for k in (0, 2, 4):
            half.rect(METAL[1], load_stripes[k] - STRIPE / 2, LOWER_RAIL[1] - 0.1,
                      load_stripes[k] + STRIPE / 2, Y_ROW1)
        for k in (1, 3):
            half.rect(METAL[1], load_stripes[k] - STRIPE / 2, Y_ROW1 + PMOS_H,
                      load_stripes[k] + STRIPE / 2, sum(LOAD_STRAP) / 2)
        half.via(1, out_x, sum(LOAD_STRAP) / 2)

        # vbp loads: drains down to the same strap, sources up over the gate bar
        place(cell, devices["load"], load_x if not mirror else LOAD_GAP / 2, Y_ROW2, mirror)
        bar_y = Y_ROW2 + PMOS_H + END_CAP
        xc, yc = gate_bar(half, load_x, LOAD_PITCH, LOAD_L, bar_y, pad=True)
        half.via(1, xc, yc)
        half.via(2, xc, yc)
        half.rect(METAL[2], xc - 0.15, yc - 0.25, xc + 0.15, yc + 0.25)
        for k in (1, 3):
            half.rect(METAL[1], load_stripes[k] - STRIPE / 2, sum(LOAD_STRAP) / 2,
                      load_stripes[k] + STRIPE / 2, Y_ROW2)
        for k in (0, 2, 4):
            half.rect(METAL[1], load_stripes[k] - STRIPE / 2, Y_ROW2 + PMOS_H,
                      load_stripes[k] + STRIPE / 2, UPPER_RAIL[0] + 0.1)

    return cell, {"in": abs(in_x), "out": abs(out_x)}


def dummy_cell(devices):
    """Dummies left of stage 0, where a stage before it would have its right
    half; every terminal sits on its rail, so LVS drops them."""
    cell = gdstk.Cell("dummy_column")
    base = -STAGE_PITCH
    load_x = base + LOAD_GAP / 2
    pair_x = base + PAIR_GAP / 2
    tail_x = load_x + LOAD_W / 2 - TAIL_W / 2

    # tail dummy on vss
    place(cell, devices["tail"], tail_x, Y_TAIL)
    strap = (Y_TAIL + NMOS_H + 0.2, Y_TAIL + NMOS_H + 0.5)
    bar_y = Y_TAIL - END_CAP - BAR
    gate_bar(Half(cell, False), tail_x, TAIL_PITCH, TAIL_L, bar_y, pad=False)
    tail_stripes = stripes(tail_x, TAIL_PITCH)
    for k, x in enumerate(tail_stripes):
        rect(cell, METAL[1], x - STRIPE / 2, VSS_RAIL[1] - 0.2, x + STRIPE / 2, strap[0] + 0.15)
        if 0 < k < 4:
            contact(cell, x, bar_y + BAR / 2)

    # pair dummy on the same strap
    place(cell, devices["pair"], pair_x, Y_PAIR)
    bar_y = Y_PAIR - END_CAP - BAR
    gate_bar(Half(cell, False), pair_x, PAIR_PITCH, PAIR_L, bar_y, pad=False)
    pair_stripes = stripes(pair_x, PAIR_PITCH)
    for k, x in enumerate(pair_stripes):
        rect(cell, METAL[1], x - STRIPE / 2, strap[0] + 0.15, x + STRIPE / 2, Y_PAIR)
        if 0 < k < 4:
            contact(cell, x, bar_y + BAR / 2)
    rect(cell, METAL[1], min(tail_stripes[0], pair_stripes[0]) - STRIPE / 2, strap[0],
         max(tail_stripes[-1], pair_stripes[-1]) + STRIPE / 2, strap[1])

    # load dummies on vdd
    load_stripes = stripes(load_x, LOAD_PITCH)
    # Their stripes also join the two vdd rails in Metal1, which the well
    # ties alone would only do through the well.
    place(cell, devices["load"], load_x, Y_ROW1)
    bar_y = Y_ROW1 + PMOS_H + END_CAP
    gate_bar(Half(cell, False), load_x, LOAD_PITCH, LOAD_L, bar_y, pad=False)
    spans = fingers(load_x, LOAD_PITCH, LOAD_L)
    for x0, x1 in spans:
        contact(cell, (x0 + x1) / 2, bar_y + BAR / 2)
    rect(cell, METAL[1], load_stripes[0] - STRIPE / 2, LOAD_STRAP[0],
         load_stripes[-1] + STRIPE / 2, LOAD_STRAP[1])
    for x in load_stripes:
        rect(cell, METAL[1], x - STRIPE / 2, LOWER_RAIL[1] - 0.1, x + STRIPE / 2, LOAD_STRAP[1])

    place(cell, devices["load"], load_x, Y_ROW2)
    bar_y = Y_ROW2 + PMOS_H + END_CAP
    gate_bar(Half(cell, False), load_x, LOAD_PITCH, LOAD_L, bar_y, pad=False)
    for k, x in enumerate(load_stripes):
        rect(cell, METAL[1], x - STRIPE / 2, LOAD_STRAP[0], x + STRIPE / 2, UPPER_RAIL[0] + 0.1)
        if 0 < k < 4:
            contact(cell, x, bar_y + BAR / 2)
    return cell


def ring_nets(stage):
    """Bus tracks of a stage's inputs and outputs; stage 0 takes the crossing."""
    previous = (stage - 1) % 4
    if stage == 0:
        inputs = {"inp": f"n{previous}", "inn": f"p{previous}"}
    else:
        inputs = {"inp": f"p{previous}", "inn": f"n{previous}"}
    return {**inputs, "outn": f"n{stage}", "outp": f"p{stage}"}


def build(out):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    devices = pcells(out.with_name("vco_pcells.gds"))
    stage, tap = stage_cell(devices)
    dummy = dummy_cell(devices)

    top = gdstk.Cell("vco_core")
    span = 3 * STAGE_PITCH
    left = -STAGE_PITCH / 2 - DUMMY_MARGIN
    right = span - left
    for k in range(4):
        top.add(gdstk.Reference(stage, (k * STAGE_PITCH, 0)))
    top.add(gdstk.Reference(dummy, (0, 0)))
    top.add(gdstk.Reference(dummy, (span, 0), rotation=math.pi, x_reflection=True))

    # substrate ties and vss rail
    rect(top, METAL[1], left, VSS_RAIL[0], right, VSS_RAIL[1])
    rect(top, ACTIV, left + 0.1, PTAP[0], right - 0.1, PTAP[1])
    rect(top, PSD, left + 0.07, PTAP[0] - 0.03, right - 0.07, PTAP[1] + 0.03)
    count = int((right - left - 0.6) / TAP_PITCH) + 1
    start = (left + right) / 2 - (count - 1) * TAP_PITCH / 2
    for k in range(count):
        contact(top, start + k * TAP_PITCH, sum(PTAP) / 2)

    # n-well, p+ implant over both load rows, well ties and vdd rails
    rect(top, NWELL, left, NWELL_Y[0], right, NWELL_Y[1])
    rect(top, PSD, left + 0.1, LOAD_PSD[0], right - 0.1, LOAD_PSD[1])
    count = int((right - left - 1.0) / TAP_PITCH) + 1
    start = (left + right) / 2 - (count - 1) * TAP_PITCH / 2
    for ntap, rail in ((LOWER_NTAP, LOWER_RAIL), (UPPER_NTAP, UPPER_RAIL)):
        rect(top, ACTIV, left + 0.3, ntap[0], right - 0.3, ntap[1])
        rect(top, METAL[1], left, rail[0], right, rail[1])
        for k in range(count):
            contact(top, start + k * TAP_PITCH, sum(ntap) / 2)

    # bias rails
    vbn_y = Y_TAIL - END_CAP - BAR / 2
    vbp_y = Y_ROW2 + PMOS_H + END_CAP + BAR / 2
    rect(top, METAL[2], left, vbn_y - 0.15, right, vbn_y + 0.15)
    rect(top, METAL[3], left, vbp_y - 0.15, right, vbp_y + 0.15)

    # ring bus, tapped by every stage's verticals
    bus_left = -tap["in"] - 0.35
    for index, net in enumerate(TRACKS):
        y0 = TRACK_Y0 + index * TRACK_PITCH
        if net:
            rect(top, METAL[3], bus_left, y0, span - bus_left, y0 + TRACK_W)
    for k in range(4):
        nets = ring_nets(k)
        centre = k * STAGE_PITCH
        for name, x in (("inp", -tap["in"]), ("outn", -tap["out"]),
                        ("outp", tap["out"]), ("inn", tap["in"])):
            y = TRACK_Y0 + TRACKS.index(nets[name]) * TRACK_PITCH + TRACK_W / 2
            via(top, 2, centre + x, y)

    # ports
    label(top, 1, "vss", left, VSS_RAIL[0], left + 1.0, VSS_RAIL[1])
    label(top, 1, "vdd", left, LOWER_RAIL[0], left + 1.0, LOWER_RAIL[1])
    label(top, 2, "vbn", left, vbn_y - 0.15, left + 1.0, vbn_y + 0.15)
    label(top, 3, "vbp", left, vbp_y - 0.15, left + 1.0, vbp_y + 0.15)
    for index, net in enumerate(TRACKS):
        if net:
            y0 = TRACK_Y0 + index * TRACK_PITCH
            label(top, 3, net, bus_left, y0, bus_left + 0.5, y0 + TRACK_W)

    library = gdstk.Library("vco_core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(out))
    return top


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build/layout/vco_core.gds"))
    args = parser.parse_args()
    top = build(args.out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{args.out}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
