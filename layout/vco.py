#!/usr/bin/env python3
# ==============================================================================
# vco.py  -  banded CML ring oscillator layout in SKY130
# ==============================================================================

import math
import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from incleva.lane_plan import BANDS  # noqa: E402
from incleva.spice import logical_lines  # noqa: E402

GRID = 0.005
SEGMENTS = BANDS - 1           # band lines, each with its own capacitor segment and driver

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "polyres": (66, 13),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


# ------------------------------------------------------------------------------
# Drawing surface with offset and mirror
# ------------------------------------------------------------------------------

MIRROR_X = (-1, 0, 0, 1)
FLIP_Y = (1, 0, 0, -1)
TURN = (0, -1, 1, 0)


class Canvas:
    def __init__(self, cell, dx=0.0, dy=0.0, matrix=(1, 0, 0, 1)):
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.matrix = matrix

    def at(self, x, y):
        a, b, c, d = self.matrix
        return self.dx + a * x + b * y, self.dy + c * x + d * y

    def sub(self, dx, dy, matrix=(1, 0, 0, 1)):
        a, b, c, d = self.matrix
        e, f, g, h = matrix
        ox, oy = self.at(dx, dy)
        return Canvas(self.cell, ox, oy, (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h))

    def box(self, layer, x0, y0, x1, y1):
        ax, ay = self.at(x0, y0)
        bx, by = self.at(x1, y1)
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(min(ax, bx)), snap(min(ay, by))),
                                      (snap(max(ax, bx)), snap(max(ay, by))),
                                      layer=layer_number, datatype=datatype))

    def square(self, layer, cx, cy, half):
        self.box(layer, cx - half, cy - half, cx + half, cy + half)

    def label(self, layer, text, x, y):
        ax, ay = self.at(x, y)
        layer_number, datatype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(ax), snap(ay)), layer=layer_number, texttype=datatype))


# ------------------------------------------------------------------------------
# Wires and vias
# ------------------------------------------------------------------------------

WIDTH = {"li": 0.17, "met1": 0.29, "met2": 0.26, "met3": 0.4, "met4": 0.4}


def hwire(cv, layer, y, x0, x1, width=None):
    half = (width or WIDTH[layer]) / 2
    cv.box(layer, min(x0, x1), y - half, max(x0, x1), y + half)


def vwire(cv, layer, x, y0, y1, width=None):
    half = (width or WIDTH[layer]) / 2
    cv.box(layer, x - half, min(y0, y1), x + half, max(y0, y1))


def via1(cv, x, y, pad=True):
    cv.square("via1", x, y, 0.075)
    if pad:
        cv.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    cv.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cv, x, y):
    cv.square("via2", x, y, 0.1)
    cv.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    cv.square("met3", x, y, 0.25)


def via2_wide(cv, x, y):
    cv.square("via2", x, y, 0.1)
    cv.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    cv.square("met3", x, y, 0.25)


def via3(cv, x, y):
    cv.square("via3", x, y, 0.1)
    cv.box("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    cv.square("met4", x, y, 0.25)


def stack(cv, x, y, low, high):
    order = ["met1", "met2", "met3", "met4"]
    makers = {"met1": via1, "met2": via2, "met3": via3}
    for layer in order[order.index(low):order.index(high)]:
        makers[layer](cv, x, y)


def column(span, size, pitch, margin):
    """Centres of cuts of `size` at `pitch` inside a span, `margin` from both ends."""
    start, end = span
    count = int(math.floor((end - start - 2 * margin - size) / pitch + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"no room for a cut in {span}")
    used = (count - 1) * pitch + size
    first = snap(start + (end - start - used) / 2 + size / 2)
    return [snap(first + k * pitch) for k in range(count)]


# ------------------------------------------------------------------------------
# MOSFET row
# ------------------------------------------------------------------------------

class Fet:
    """Where a drawn MOSFET row's strips, gates and heads lie."""


def mosfet(cv, x, y, w, l, gates, nmos=True, sd=None, merge=True):
    """Fingers left to right, diffusion from (x, y), gate heads above it.

    Every source and drain strip gets met1 over its contacts, and strip() and
    gate() take them on to the caller's tracks. The caller draws lvtn.
    """
    count = len(gates)
    merged = merge and count > 1 and len(set(gates)) == 1
    head = max(l, 0.27)
    if sd is None:
        sd = 0.29 if merged or count == 1 else max(0.29, snap_up(head + 0.21 - l))
    pitch = snap(l + sd)
    width = snap(count * pitch + sd)
    top = snap(y + w)

    # diffusion and implant
    cv.box("diff", x, y, x + width, top)
    cv.box("nsdm" if nmos else "psdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)

    # source and drain contacts
    fet = Fet()
    fet.sd_x = []
    licons = column((y, top), 0.17, 0.34, 0.06)
    mcons = column((licons[0] - 0.085, licons[-1] + 0.085), 0.17, 0.36, 0.0)
    fet.strip = (snap(mcons[0] - 0.145), snap(mcons[-1] + 0.145))
    for k in range(count + 1):
        cx = snap(x + k * pitch + sd / 2)
        fet.sd_x.append(cx)
        for cy in licons:
            cv.square("licon", cx, cy, 0.085)
        cv.box("li", cx - 0.085, licons[0] - 0.165, cx + 0.085, licons[-1] + 0.165)
        for cy in mcons:
            cv.square("mcon", cx, cy, 0.085)
        cv.box("met1", cx - 0.145, fet.strip[0], cx + 0.145, fet.strip[1])

    # gates and their heads
    fet.gate_x = []
    for k in range(count):
        gx = snap(x + sd + k * pitch)
        fet.gate_x.append(snap(gx + l / 2))
        cv.box("poly", gx, y - 0.13, gx + l, top + 0.2)
    head_y = (top + 0.28, top + 0.45)
    fet.head = (snap(top + 0.22), snap(top + 0.51))
    if merged:
        first, last = fet.gate_x[0], fet.gate_x[-1]
        cv.box("poly", x + sd - 0.06, top + 0.2, x + width - sd + 0.06, top + 0.53)
        cv.box("li", first - 0.165, head_y[0], last + 0.165, head_y[1])
        cv.box("met1", first - 0.145, fet.head[0], last + 0.145, fet.head[1])
    for gx in fet.gate_x:
        cv.box("licon", gx - 0.085, head_y[0], gx + 0.085, head_y[1])
        cv.box("mcon", gx - 0.085, head_y[0], gx + 0.085, head_y[1])
        if not merged:
            cv.box("poly", gx - head / 2, top + 0.2, gx + head / 2, top + 0.53)
            cv.box("li", gx - 0.085, top + 0.19, gx + 0.085, top + 0.54)
            cv.box("met1", gx - 0.145, fet.head[0], gx + 0.145, fet.head[1])
    cv.box("npc", fet.gate_x[0] - 0.185, top + 0.18, fet.gate_x[-1] + 0.185, top + 0.55)

    fet.x0, fet.x1, fet.y0, fet.y1 = x, snap(x + width), y, top
    fet.pitch = pitch
    return fet


def strip(cv, fet, k, y_track, via=True):
    """Extend source/drain strip k to a met2 track, with its via1."""
    cx = fet.sd_x[k]
    low = min(y_track - 0.16, fet.strip[0])
    high = max(y_track + 0.16, fet.strip[1])
    cv.box("met1", cx - 0.145, low, cx + 0.145, high)
    if via:
        via1(cv, cx, y_track)


def gate(cv, fet, k, y_track, via=True):
    """Extend gate head k upward to a met2 track, with its via1."""
    cx = fet.gate_x[k]
    cv.box("met1", cx - 0.145, fet.head[0], cx + 0.145, max(y_track + 0.16, fet.head[1]))
    if via:
        via1(cv, cx, y_track)


# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

def tap(cv, x0, y0, x1, y1, ptap=True):
    """A contacted tap strip with li and met1 over its contacts."""
    cv.box("tap", x0, y0, x1, y1)
    cv.box("psdm" if ptap else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        cy = snap((y0 + y1) / 2)
        xs = column((x0, x1), 0.17, 0.34, 0.12)
        for cx in xs:
            cv.square("licon", cx, cy, 0.085)
        cv.box("li", xs[0] - 0.165, cy - 0.085, xs[-1] + 0.165, cy + 0.085)
        ms = column((xs[0] - 0.085, xs[-1] + 0.085), 0.17, 0.36, 0.0)
        for cx in ms:
            cv.square("mcon", cx, cy, 0.085)
        cv.box("met1", ms[0] - 0.145, cy - 0.145, ms[-1] + 0.145, cy + 0.145)
    else:
        cx = snap((x0 + x1) / 2)
        ys = column((y0, y1), 0.17, 0.34, 0.12)
        for cy in ys:
            cv.square("licon", cx, cy, 0.085)
        cv.box("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        ms = column((ys[0] - 0.085, ys[-1] + 0.085), 0.17, 0.36, 0.0)
        for cy in ms:
            cv.square("mcon", cx, cy, 0.085)
        cv.box("met1", cx - 0.145, ms[0] - 0.145, cx + 0.145, ms[-1] + 0.145)


# ------------------------------------------------------------------------------
# MIM capacitor and poly resistor
# ------------------------------------------------------------------------------

def mim(cv, x, y, side, tab_x=None):
    """cap_mim_m3_1 with its top plate on met4 and a met3 tab below for the bottom plate.

    Returns the centre of the bottom plate's via2 landing.
    """
    side = snap(side)
    cv.box("capm", x, y, x + side, y + side)
    cv.box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    cv.box("met4", x, y, x + side, y + side)
    for cx in column((x, x + side), 0.2, 0.8, 0.14):
        for cy in column((y, y + side), 0.2, 0.8, 0.14):
            cv.square("via3", cx, cy, 0.1)
    tab_x = snap(x + side / 2) if tab_x is None else tab_x
    cv.box("met3", tab_x - 0.3, y - 0.8, tab_x + 0.3, y)
    return tab_x, snap(y - 0.5)


def polyres(cv, x, y, w, l):
    """res_generic_po along x with contacted heads at both ends.

    Returns the met1 head strips as (x centre, y0, y1) for the left and right ends.
    """
    reach = 0.575
    head = snap(reach + 0.17 + 0.08)
    cv.box("poly", x - head, y, x + l + head, y + w)
    cv.box("polyres", x, y, x + l, y + w)
    ends = []
    for cx in (snap(x - reach - 0.085), snap(x + l + reach + 0.085)):
        ys = column((y, y + w), 0.17, 0.34, 0.08)
        for cy in ys:
            cv.square("licon", cx, cy, 0.085)
        cv.box("npc", cx - 0.185, ys[0] - 0.185, cx + 0.185, ys[-1] + 0.185)
        cv.box("li", cx - 0.085, ys[0] - 0.165, cx + 0.085, ys[-1] + 0.165)
        ms = column((ys[0] - 0.085, ys[-1] + 0.085), 0.17, 0.36, 0.0)
        for cy in ms:
            cv.square("mcon", cx, cy, 0.085)
        low, high = snap(ms[0] - 0.145), snap(ms[-1] + 0.145)
        cv.box("met1", cx - 0.145, low, cx + 0.145, high)
        ends.append((cx, low, high))
    return ends


# ------------------------------------------------------------------------------
# Schematic sizes
# ------------------------------------------------------------------------------

def read_schematic(path):
    devices = {}
    for line in logical_lines(Path(path).read_text()):
        if not line.startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nodes": nodes[:-1], "model": nodes[-1], "params": params}
    return devices


def number(device, key, default=None):
    value = device["params"].get(key)
    return default if value is None else float(value)


# ------------------------------------------------------------------------------
# Stage: centre band, two mirrored halves
# ------------------------------------------------------------------------------

BAND = 5.4           # half width of the centre band
STAGE_H = 21.5       # stage pitch in y
ROW_Y0 = 13.4        # first met3 row across the band
ROW_PITCH = 0.8
TRACK_X = [snap(-4.9 + 1.4 * k) for k in range(8)]    # ring tracks on met4
VBT_X, VBA_X, VSS_X = -2.6, -3.05, 2.895
TM_X, TA_X = 1.4, -0.6
ROW = {"tm": 0, "ta": 1}


def row_y(index):
    return snap(ROW_Y0 + ROW_PITCH * index)


def unit_row(cv, y, w, l, gates, drains, drain_track):
    """Units of a current mirror in one row turned along y, in the frame of the band.

    Sources go to the substrate tap beside the row, gates to the vbt and vba
    lines, drains to their own lines over the diffusion.
    """
    local = cv.sub(2.4, y, TURN)
    fet = mosfet(local, 0, 0, w, l, gates, merge=False)
    tap(local, 0, -0.7, fet.x1, -0.29)
    track = {"vbt": 2.4 - VBT_X, "vba": 2.4 - VBA_X}
    for k, net in enumerate(gates):
        gate(local, fet, k, track[net])
    for k in range(len(gates) + 1):
        if k % 2 == 0:
            strip(local, fet, k, -0.495, via=False)
        else:
            strip(local, fet, k, snap(2.4 - drain_track[drains[k // 2]]))
    for k in range(0, int((fet.x1 - 1.2) / 2) + 1):
        via1(local, snap(0.6 + 2.0 * k), -0.495, pad=False)
    return fet


def tail_row(cv, stage):
    """The 21 tail units of one stage, interdigitated."""
    units = [int(number(stage[name], "m", 1)) for name in ("tm", "ta", "tv")]
    if units != [13, 1, 7]:
        raise ValueError(f"tail units {units} do not fit the drawn pattern of 13, 1 and 7")
    gates = []
    drains = []
    first_aux = True
    for kind in ["M", "A", "M", "A", "M", "M", "A", "M", "A", "M"]:
        if kind == "M":
            gates += ["vbt", "vbt"]
            drains.append("tm")
        else:
            gates += ["vbt", "vba"] if first_aux else ["vba", "vba"]
            first_aux = False
            drains.append("ta")
    gates.append("vbt")
    drains.append("tm")
    w = number(stage["tm"], "w")
    l = number(stage["tm"], "l")
    return unit_row(cv, 1.0, w, l, gates, drains, {"tm": TM_X, "ta": TA_X})


def band(cv, stage):
    fet = tail_row(cv, stage)
    for x in (VBT_X, VBA_X, VSS_X):
        vwire(cv, "met2", x, 0, STAGE_H)
    vwire(cv, "met2", TM_X, 1.0, 1.0 + fet.x1, width=0.3)
    vwire(cv, "met2", TA_X, 1.0, 1.0 + fet.x1, width=0.3)
    via2(cv, TM_X, row_y(ROW["tm"]))
    via2(cv, TA_X, row_y(ROW["ta"]))


def half(cv, stage, side, rows):
    """One output side of a stage: pair, load, band segments. x runs outward from the band."""
    n_pair = stage["in" if side == "p" else "ip"]
    a_pair = stage["an" if side == "p" else "ap"]
    nf_main = int(number(n_pair, "nf", 1))
    nf_aux = int(number(a_pair, "nf", 1))
    l_pair = number(n_pair, "l")

    # input pair
    main = mosfet(cv, 1.0, 2.0, number(n_pair, "w") / nf_main, l_pair, ["B"] * nf_main)
    aux = mosfet(cv, 3.7, 2.0, number(a_pair, "w") / nf_aux, l_pair, ["D"] * nf_aux)
    cv.box("lvtn", 0.8, 1.8, aux.x1 + 0.2, main.y1 + 0.6)
    riser = {"tm": 5.3, "ta": 5.8, "op": 6.3}
    track = {"tm": 3.0, "ta": 4.0, "op": 7.0}
    for k in range(nf_main + 1):
        strip(cv, main, k, track["op"] if k % 2 else track["tm"])
    for k in range(nf_aux + 1):
        strip(cv, aux, k, track["op"] if k % 2 else track["ta"])
    hwire(cv, "met2", track["tm"], main.x0, riser["tm"] + 0.16)
    hwire(cv, "met2", track["ta"], aux.x0, riser["ta"] + 0.16)

    # risers and rows across the band
    for net in ("tm", "ta"):
        y = row_y(ROW[net])
        via1(cv, riser[net], track[net])
        vwire(cv, "met1", riser[net], track[net], y)
        stack(cv, riser[net], y, "met1", "met3")
        hwire(cv, "met3", y, -BAND, riser[net])
    far = -2 * BAND + 0.25
    gate(cv, main, nf_main // 2, row_y(rows["B"]))
    gate(cv, aux, nf_aux // 2, row_y(rows["D"]))
    via2(cv, main.gate_x[nf_main // 2], row_y(rows["B"]))
    via2(cv, aux.gate_x[nf_aux // 2], row_y(rows["D"]))
    hwire(cv, "met3", row_y(rows["B"]), far, main.gate_x[nf_main // 2])
    hwire(cv, "met3", row_y(rows["D"]), far, aux.gate_x[nf_aux // 2])
    op_row = row_y(rows["op"])
    via1(cv, riser["op"], track["op"])
    vwire(cv, "met1", riser["op"], track["op"], op_row)
    stack(cv, riser["op"], op_row, "met1", "met4")
    hwire(cv, "met3", op_row, far, riser["op"])

    # load resistor, op end next to the pair. It keeps the schematic's length
    # because LVS compares resistor length within 1 %, while Magic's C-only
    # extraction drops the head term r, so the extracted load is about 29 ohm
    # (6 %) low at tt.
    load = stage["rp" if side == "p" else "rn"]
    w_load = number(load, "w")
    l_load = snap(number(load, "l"))
    ends = polyres(cv, 8.825, 1.0, w_load, l_load)
    (left_x, _, left_top), (right_x, right_low, _) = ends
    vwire(cv, "met1", left_x, left_top - 0.1, track["op"] + 0.16)
    via1(cv, left_x, track["op"])
    hwire(cv, "met2", track["op"], main.x0, left_x)
    vdd_y = 0.4
    vwire(cv, "met1", right_x, vdd_y - 0.16, right_low + 0.1)
    via1(cv, right_x, vdd_y)

    # band segments over their switches, the fixed cap over the load and the g bus
    y_mim = 14.1
    fixed = stage["cfp" if side == "p" else "cfn"]
    fixed_side = snap(number(fixed, "w"))
    x = 9.0
    y_fixed = snap(y_mim + 1.05 - fixed_side)
    mim(cv, x, y_fixed, fixed_side, tab_x=snap(x + 0.6))
    cv.box("met3", x + 0.3, y_fixed + fixed_side, x + 0.9, y_fixed + fixed_side + 0.8)
    tab_fixed = (snap(x + 0.6), snap(y_fixed + fixed_side + 0.5))
    x = snap(x + fixed_side + 1.5)
    vss_y = 19.605
    gate_y = [snap(6.0 + 0.45 * j) for j in range(SEGMENTS)]
    switch_x = []
    for j in range(SEGMENTS):
        cap = stage[f"c{side}{j}"]
        switch = stage[f"s{side}{j}"]
        side_j = snap(number(cap, "w"))
        tab_x, tab_y = mim(cv, x, y_mim, side_j)
        w_switch = number(switch, "w")
        # switch with its gate head down toward the g bus, drain under the tab
        flipped = cv.sub(snap(tab_x - 0.29 - number(switch, "l") - 0.145), snap(13.4 + w_switch), FLIP_Y)
        fet = mosfet(flipped, 0, 0, w_switch, number(switch, "l"), ["g"])
        strip(flipped, fet, 0, snap(13.4 + w_switch - 19.59), via=False)
        strip(flipped, fet, 1, snap(13.4 + w_switch - tab_y))
        via2(cv, tab_x, tab_y)
        gate(flipped, fet, 0, snap(13.4 + w_switch - gate_y[j]))
        switch_x.append(snap(tab_x - 0.29 - number(switch, "l") - 0.145 + fet.gate_x[0]))
        x = snap(x + side_j + 1.5)
    edge = snap(x + 0.5)

    # strip of substrate taps under the caps, tied to vss
    tap(cv, 9.0, 19.4, edge - 0.6, 19.81)
    hwire(cv, "met2", vss_y, 9.0, edge + 9.2)
    for k in range(int((edge - 10.0) / 2.0)):
        via1(cv, snap(9.6 + 2.0 * k), vss_y, pad=False)
    via2(cv, tab_fixed[0], tab_fixed[1])
    vwire(cv, "met2", tab_fixed[0], tab_fixed[1], vss_y, width=0.28)

    # top plates join on met4 along the bottom of the row
    cv.box("met4", riser["op"] - 0.25, y_mim, x - 1.5, y_mim + 0.8)
    cv.box("met4", riser["op"] - 0.25, y_mim, riser["op"] + 0.25, op_row + 0.25)

    # edge column: g links on met1, vdd and vss straps on met3
    for j in range(SEGMENTS):
        link = snap(edge + 0.5 * j)
        hwire(cv, "met2", gate_y[j], snap(switch_x[j] - 0.16), link)
        vwire(cv, "met1", link, 0, STAGE_H)
        via1(cv, link, gate_y[j])
    hwire(cv, "met2", vdd_y, right_x, edge + 8.0)
    for x_strap, y in ((edge + 8.0, vdd_y), (edge + 9.2, vss_y)):
        vwire(cv, "met3", x_strap, 0, STAGE_H, width=0.8)
        via2(cv, x_strap, y)
    return edge


def stage_devices(devices, k):
    stage = {}
    for name, device in devices.items():
        if name.startswith(f"XM{k}") and name[3:] in ("ip", "in", "ap", "an", "tm", "ta", "tv"):
            stage[name[3:]] = device
        elif name in (f"XR{k}p", f"XR{k}n"):
            stage["r" + name[3:]] = device
        elif name in (f"XC{k}fp", f"XC{k}fn"):
            stage["c" + name[3:]] = device
        elif re.fullmatch(rf"X[CS]{k}[pn]\d+", name):
            stage[name[1].lower() + name[3:]] = device
    return stage


def stage_cell(lib, devices):
    stage = stage_devices(devices, 1)
    if len(stage) != 71:
        raise ValueError(f"stage 1 has {len(stage)} devices in the schematic, 71 are drawn")

    # one cell serves all four stages, so their sizes must agree
    for k in (2, 3, 4):
        other = stage_devices(devices, k)
        for key, device in stage.items():
            if key not in other or other[key]["params"] != device["params"]:
                raise ValueError(f"stage {k} differs from stage 1 at {key}")
    cell = lib.new_cell("vco_stage")
    cv = Canvas(cell)
    band(cv, stage)
    # the n side's rows carry its main gate (A), aux gate (C) and output (on)
    edge = half(cv.sub(BAND, 0), stage, "p", {"B": 2, "D": 3, "op": 4})
    half(cv.sub(-BAND, 0, MIRROR_X), stage, "n", {"B": 5, "D": 6, "op": 7})
    return cell, snap(BAND + edge)


# ------------------------------------------------------------------------------
# Band decoder: one column per device, nfets below the code bus, pfets above
# ------------------------------------------------------------------------------

CODE_Y = [1.4, 1.9, 2.4, 2.9]      # b0..b3
P_ROW_Y = 4.2
PITCH = 1.0
N_W, P_W = 0.84, 1.68              # every decoder nfet and pfet


def n_track(slot):
    return snap(-0.7 - 0.45 * slot)


def p_track(slot):
    return snap(P_ROW_Y + P_W + 0.7 + 0.45 * slot)


def decoder(cv, devices, link_ends):
    """Draws the decoder from its n row at y = 0.

    link_ends gives, for every band, the y where the output link ends on its
    line driver's input.
    """
    groups = []
    for j in range(SEGMENTS):
        members = [(name, device) for name, device in devices.items() if re.fullmatch(rf"XD[np]{j}_\d+", name)]
        groups.append(members)

    # local tracks a group needs on each side, rails excepted
    def depth(model, rail):
        return max(len({net for _, device in group if device["model"].endswith(model)
                        for net in (device["nodes"][0], device["nodes"][2]) if net != rail})
                   for group in groups)

    ptap_y = snap(n_track(depth("nfet_01v8", "vss") - 1) - 0.7)
    ntap_y = snap(p_track(depth("pfet_01v8", "vdd") - 1) + 0.5)
    x = 0.0
    spans = []
    outputs = []
    for j, group in enumerate(groups):
        start = x
        local = {"n": {}, "p": {}}
        links = []
        for name, device in group:
            nmos = device["model"].endswith("nfet_01v8")
            drain, gate_net, source, _ = device["nodes"]
            w, l = number(device, "w"), number(device, "l")
            if w != (N_W if nmos else P_W):
                raise ValueError(f"{name} is {w} um wide, the decoder rows are drawn for {N_W} and {P_W} um")
            if nmos:
                fet = mosfet(cv, x, 0.0, w, l, [gate_net])
                gate(cv, fet, 0, CODE_Y[int(gate_net[1])])
            else:
                flipped = cv.sub(x, snap(P_ROW_Y + w), FLIP_Y)
                fet = mosfet(flipped, 0, 0.0, w, l, [gate_net], nmos=False)
                gate(flipped, fet, 0, snap(P_ROW_Y + w - CODE_Y[int(gate_net[1])]))
            side = "n" if nmos else "p"
            rail = "vss" if nmos else "vdd"
            for k, net in ((0, drain), (1, source)):
                if net == rail:
                    target = ptap_y + 0.225 if nmos else ntap_y + 0.185
                    if nmos:
                        strip(cv, fet, k, target, via=False)
                    else:
                        strip(flipped, fet, k, snap(P_ROW_Y + w - target), via=False)
                    continue
                slots = local[side]
                if net not in slots:
                    slots[net] = len(slots)
                y = n_track(slots[net]) if nmos else p_track(slots[net])
                if nmos:
                    strip(cv, fet, k, y)
                else:
                    strip(flipped, fet, k, snap(P_ROW_Y + w - y))
                links.append((side, net, fet.sd_x[k] if nmos else x + fet.sd_x[k]))
            x = snap(x + PITCH)
        link_x = snap(x + 0.2)
        end = snap(link_x + 0.6)
        # local tracks
        for side, slots in local.items():
            for net, slot in slots.items():
                y = n_track(slot) if side == "n" else p_track(slot)
                xs = [px for s, n, px in links if s == side and n == net]
                if net == f"gin{j}":
                    xs.append(link_x)
                    via1(cv, link_x, y)
                hwire(cv, "met2", y, min(xs) - 0.16, max(xs) + 0.16)
        # output link down to the line driver
        output = f"gin{j}"
        top = p_track(local["p"][output]) if output in local["p"] else n_track(local["n"][output])
        vwire(cv, "met1", link_x, link_ends[j] - 0.16, top + 0.16)
        via1(cv, link_x, link_ends[j])
        # taps for this group
        tap(cv, start - 0.1, ptap_y, link_x - 0.45, ptap_y + 0.41)
        tap(cv, start - 0.1, ntap_y, link_x - 0.45, ntap_y + 0.41, ptap=False)
        spans.append((start, end))
        outputs.append(link_x)
        x = snap(end + 0.4)
    width = x
    cv.box("nwell", -0.5, P_ROW_Y - 0.8, width, ntap_y + 0.41 + 0.3)
    cv.box("nsdm", -0.125, -0.125, width - 0.4, N_W + 0.125)
    cv.box("psdm", -0.125, P_ROW_Y - 0.125, width - 0.4, P_ROW_Y + P_W + 0.125)
    return {"width": width, "ptap_y": snap(ptap_y + 0.205), "ntap_y": snap(ntap_y + 0.205), "spans": spans,
            "outputs": outputs}


# ------------------------------------------------------------------------------
# Band line drivers: an inverter pair a band, in one row under the decoder
# ------------------------------------------------------------------------------

DRIVE_P_Y = 4.8      # bottom edge of the pfet diffusions
DRIVE_JOG_Y = 3.9    # gate jogs between the rows
DRIVE_LOW_Y = -0.7   # output tracks under the nfets
DRIVE_PITCH = 7.7

# x of each column inside one driver
DRIVE_X = {"out": 0.3, "last": 0.8, "mid": 3.35, "first": 3.95, "in": 5.35, "end": 5.85}


def inverter(cv, x, n_device, p_device):
    """nfet at y = 0 with its gate head up, pfet above with its head down, gates joined at the jog.

    Returns the gate column's x and, for each fet, its frame, the fet, the map from
    y in cv to y in that frame, and the frame's x offset.
    """
    sides = []
    columns = set()
    for device, nmos in ((n_device, True), (p_device, False)):
        fingers = int(number(device, "nf", 1))
        w = snap(number(device, "w") / fingers)
        top = snap(DRIVE_P_Y + w)
        frame = cv.sub(x, 0) if nmos else cv.sub(x, top, FLIP_Y)
        local = (lambda y: y) if nmos else (lambda y, top=top: snap(top - y))
        fet = mosfet(frame, 0, 0.0, w, number(device, "l"), ["in"] * fingers, nmos=nmos)
        gate(frame, fet, fingers // 2, local(DRIVE_JOG_Y), via=nmos)
        columns.add(snap(x + fet.gate_x[fingers // 2]))
        sides.append((frame, fet, local, x))
    if len(columns) != 1:
        raise ValueError("the inverter's nfet and pfet gate columns do not line up")
    return columns.pop(), sides


def driver(cv, devices, j, high_y, ptap_y, ntap_y):
    """Band j's driver from x = 0: output column, driver, middle column, first inverter, input column."""
    last_gate, last = inverter(cv, DRIVE_X["last"], devices[f"XBn{j}_2"], devices[f"XBp{j}_2"])
    first_gate, first = inverter(cv, DRIVE_X["first"], devices[f"XBn{j}_1"], devices[f"XBp{j}_1"])

    # sources to the taps, drains to the tracks of their output column
    for sides, column in ((last, DRIVE_X["out"]), (first, DRIVE_X["mid"])):
        for nmos, (frame, fet, local, offset) in zip((True, False), sides):
            rail = ptap_y + 0.225 if nmos else ntap_y + 0.185
            track = DRIVE_LOW_Y if nmos else high_y
            ends = [column]
            for k, x in enumerate(fet.sd_x):
                if k % 2 == 0:
                    strip(frame, fet, k, local(rail), via=False)
                else:
                    strip(frame, fet, k, local(track))
                    ends.append(snap(offset + x))
            hwire(cv, "met2", track, min(ends) - 0.16, max(ends) + 0.16)
        vwire(cv, "met2", column, DRIVE_LOW_Y, high_y)

    # gate jogs: middle column to the driver, input column to the first inverter
    hwire(cv, "met2", DRIVE_JOG_Y, last_gate - 0.16, DRIVE_X["mid"])
    hwire(cv, "met2", DRIVE_JOG_Y, first_gate - 0.16, DRIVE_X["in"] + 0.16)
    via1(cv, DRIVE_X["in"], DRIVE_JOG_Y)

    # taps, clear of the output link below and the input link above
    tap(cv, DRIVE_X["out"] + 0.45, ptap_y, DRIVE_X["end"], ptap_y + 0.41)
    tap(cv, 0.0, ntap_y, DRIVE_X["in"] - 0.45, ntap_y + 0.41, ptap=False)


def driver_rows(devices):
    """Heights of the driver rows from the nfet row at y = 0: output track, tap rows and extent."""
    p_width = max(number(devices[f"XBp{j}_{k}"], "w") / number(devices[f"XBp{j}_{k}"], "nf", 1)
                  for j in range(SEGMENTS) for k in (1, 2))
    n_width = max(number(devices[f"XBn{j}_{k}"], "w") / number(devices[f"XBn{j}_{k}"], "nf", 1)
                  for j in range(SEGMENTS) for k in (1, 2))
    if n_width + 0.51 + 0.21 > DRIVE_P_Y - 0.53:
        raise ValueError(f"driver nfets of {n_width} um reach the pfet gate heads")
    high_y = snap(DRIVE_P_Y + p_width + 0.7)
    ptap_y = snap(DRIVE_LOW_Y - 0.7)
    ntap_y = snap(high_y + 0.5)
    return {"high": high_y, "ptap": ptap_y, "ntap": ntap_y, "top": snap(ntap_y + 0.41 + 0.3),
            "bottom": snap(ptap_y - 0.3)}


def drivers(cv, devices, rows):
    """Every band line driver from x = 0 on the rows of driver_rows. Returns the tap centres and each driver's x."""
    xs = [snap(DRIVE_PITCH * j) for j in range(SEGMENTS)]
    for j, x in enumerate(xs):
        driver(cv.sub(x, 0), devices, j, rows["high"], rows["ptap"], rows["ntap"])
    width = snap(xs[-1] + DRIVE_X["end"] + 0.5)
    cv.box("nwell", -0.5, DRIVE_P_Y - 0.8, width, rows["top"])
    return {"ptap_y": snap(rows["ptap"] + 0.205), "ntap_y": snap(rows["ntap"] + 0.205), "x": xs}


# ------------------------------------------------------------------------------
# Control and bias: one row, gate channel above, tracks below
# ------------------------------------------------------------------------------

class Item:
    def __init__(self, device, sd):
        self.nmos = "nfet" in device["model"]
        self.lvt = device["model"].endswith("_lvt")
        fingers = int(number(device, "nf", 1)) * int(number(device, "m", 1))
        self.w = snap(number(device, "w") / int(number(device, "nf", 1)))
        self.l = number(device, "l")
        self.gates = [device["nodes"][1]] * fingers
        self.sd = sd
        if len(sd) != fingers + 1:
            raise ValueError(f"{len(sd)} source and drain nets for {fingers} fingers")


def one_row(cv, items, sd_order, gate_order):
    """Places nfets then pfets in one row, gate heads up to a channel, sources and drains down.

    Returns the y of every track as {net: y}, their reach in x, the tap centre y,
    the x ranges of the ptap and the ntap, and the row's right edge.
    """
    height = max(item.w for item in items)
    channel = snap(height + 1.0)
    ys = {("g", net): snap(channel + 0.45 * i) for i, net in enumerate(gate_order)}
    ys.update({("s", net): snap(-0.7 - 0.45 * i) for i, net in enumerate(sd_order)})
    tap_y = snap(-0.7 - 0.45 * (len(sd_order) - 1) - 0.7)
    tap_mid = snap(tap_y + 0.205)
    reach = {}

    def touch(key, x):
        low, high = reach.get(key, (x, x))
        reach[key] = (min(low, x), max(high, x))

    x = 0.0
    n_end = None
    for item in items:
        if not item.nmos:
            if n_end is None:
                n_end = x
                x = snap(x + 1.5)
            # every pfet gets an nwell tap beside it to meet the 15 um latch-up reach
            tap(cv, x, 0.0, x + 0.41, item.w, ptap=False)
            vwire(cv, "met1", snap(x + 0.205), tap_mid - 0.125, snap(item.w / 2))
            x = snap(x + 1.0)
        fet = mosfet(cv, x, 0.0, item.w, item.l, item.gates, nmos=item.nmos)
        if item.lvt:
            cv.box("lvtn", x - 0.18, -0.18, fet.x1 + 0.18, item.w + 0.6)
        rail = "vss" if item.nmos else "vdd"
        for k, net in enumerate(item.sd):
            if net == rail:
                strip(cv, fet, k, tap_mid + 0.02, via=False)
            else:
                strip(cv, fet, k, ys[("s", net)])
                touch(("s", net), fet.sd_x[k])
        picks = [len(item.gates) // 2] if len(set(item.gates)) == 1 else range(len(item.gates))
        for k in picks:
            gate(cv, fet, k, ys[("g", item.gates[k])])
            touch(("g", item.gates[k]), fet.gate_x[k])
        x = snap(fet.x1 + 1.0)
    for key, (low, high) in reach.items():
        hwire(cv, "met2", ys[key], low - 0.16, high + 0.16)

    # taps and well
    tap(cv, -0.5, tap_y, n_end - 0.5, tap_y + 0.41)
    p_start = snap(n_end + 1.5)
    tap(cv, p_start, tap_y, x - 0.5, tap_y + 0.41, ptap=False)
    cv.box("nwell", p_start - 0.5, tap_y - 0.3, x - 0.2, height + 0.6)
    return ys, reach, tap_mid, (-0.5, n_end - 0.5), (p_start, x - 0.5), snap(x)


def control(cv, devices):
    """Enable, control transconductor and aux bias, drawn from x = 0 rightward."""
    d = devices
    items = [
        Item(d["XMenbn"], ["enb", "vss"]),
        Item(d["XMoff"], ["vbt", "vss"]),
        Item(d["XMdoff"], ["vba", "vss"]),
        Item(d["XMpass"], ["vbn", "vbt"]),
        Item(d["XMven"], ["xe", "vss"]),
        Item(d["XMvi"], ["xs", "pma", "xs", "pma", "xs"]),
        Item(d["XMenbp"], ["enb", "vdd"]),
        Item(d["XMpa"], ["vdd", "pma"]),
        Item(d["XMpb"], ["vdd", "vba", "vdd", "vba", "vdd"]),
    ]
    sd_order = ["vbt", "vba", "pma", "enb", "xs", "xe", "vbn"]
    gate_order = ["en", "enb", "vctrl", "pma"]
    ys, reach, tap_mid, ptap_span, ntap_span, right = one_row(cv, items, sd_order, gate_order)

    # nets that are both gates and sources or drains
    for i, net in enumerate(["enb", "pma"]):
        link = snap(right + 0.6 * i)
        vwire(cv, "met1", link, ys[("s", net)] - 0.16, ys[("g", net)] + 0.16)
        for region in ("s", "g"):
            via1(cv, link, ys[(region, net)])
            hwire(cv, "met2", ys[(region, net)], reach[(region, net)][1], link + 0.16)
    right = snap(right + 1.8)

    # links down to the control resistor, which build() draws under the rails
    links = {"xs": snap(right + 0.33)}
    links["xe"] = snap(links["xs"] + 1.0)
    for net, link in links.items():
        via1(cv, link, ys[("s", net)])
        hwire(cv, "met2", ys[("s", net)], reach[("s", net)][0], link + 0.16)

    # tail gate decoupling left of the devices, bottom plate to the substrate tap
    side = snap(number(d["XCvbt"], "w"))
    x0 = snap(-1.9 - side)
    y_mim = 1.2
    tab_x, _ = mim(cv, x0, y_mim, side, tab_x=snap(x0 + 0.6))
    cv.box("met3", tab_x - 0.3, tap_mid - 0.3, tab_x + 0.3, y_mim)
    via2(cv, tab_x, tap_mid)
    via1(cv, tab_x, tap_mid, pad=False)
    land = snap(x0 + side - 0.6)
    cv.box("met4", land - 0.25, ys[("s", "vbt")] - 0.25, land + 0.25, y_mim + 1.0)
    via3(cv, land, ys[("s", "vbt")])
    via2_wide(cv, land, ys[("s", "vbt")])
    hwire(cv, "met2", ys[("s", "vbt")], land - 0.2, reach[("s", "vbt")][0])
    left = snap(x0 - 1.5)
    tap(cv, left, tap_mid - 0.205, -0.5, tap_mid + 0.205)
    # bridge the met1 gap where this tap meets the row's own, since build() may put a rail via there
    cv.box("met1", -1.0, tap_mid - 0.145, 0.0, tap_mid + 0.145)
    return {"tracks": ys, "reach": reach, "tap": tap_mid, "ptap": (left, ptap_span[1]), "ntap": ntap_span,
            "links": links, "right": snap(links["xe"] + 0.5),
            "top": snap(ys[("g", gate_order[-1])] + 0.3), "bottom": snap(tap_mid - 0.8)}


# ------------------------------------------------------------------------------
# Top: four stages stacked on the ring tracks, control and decoder below
# ------------------------------------------------------------------------------

RING = ["outp", "s2p", "qp", "s4p", "outn", "s2n", "qn", "s4n"]

PORT_ROW = {"B": 2, "D": 3, "op": 4, "A": 5, "C": 6, "on": 7}


def stage_nets(devices, k):
    """Ring nets on stage k's outputs (op, on), main gates (B, A) and aux gates (D, C)."""
    pins = {"op": ("in", 0), "B": ("in", 1), "on": ("ip", 0), "A": ("ip", 1), "D": ("an", 1), "C": ("ap", 1)}
    return {port: devices[f"XM{k}{name}"]["nodes"][pin] for port, (name, pin) in pins.items()}


def build(lib, devices):
    stage, edge = stage_cell(lib, devices)
    top = lib.new_cell("vco")
    cv = Canvas(top)
    height = 4 * STAGE_H

    # ring
    for k in range(4):
        top.add(gdstk.Reference(stage, (0, k * STAGE_H)))
        for port, net in stage_nets(devices, k + 1).items():
            via3(cv, TRACK_X[RING.index(net)], snap(k * STAGE_H + row_y(PORT_ROW[port])))
    for x, net in zip(TRACK_X, RING):
        vwire(cv, "met4", x, 0, height)
        cv.label("met4", net, x, height - 2.0)

    # aux bias diode under the first stage's tails, in their frame and unit,
    # in two rows mirrored about the substrate tap they share
    diode = devices["XMda"]
    units = int(number(diode, "m"))
    if units % 4:
        raise ValueError(f"XMda has {units} units, not a multiple of four for two rows")
    y_diode = -7.3
    mirror = cv.sub(2 * VSS_X, 0, MIRROR_X)
    for row in (cv, mirror):
        fet = unit_row(row, y_diode, number(diode, "w"), number(diode, "l"), ["vba"] * (units // 2),
                       ["vba"] * (units // 4), {"vba": TM_X})
    top_diode = snap(y_diode + fet.x1)
    vwire(cv, "met2", TM_X, -7.6, top_diode, width=0.3)
    via2(cv, TM_X, -7.6)
    hwire(cv, "met3", -7.6, VBA_X, TM_X)
    vwire(mirror, "met2", TM_X, y_diode, top_diode, width=0.3)
    vwire(mirror, "met2", VBA_X, y_diode, top_diode)
    link_y = snap(y_diode + fet.x1 / 2)
    for row in (cv, mirror):
        via2(row, TM_X, link_y)
    via2(mirror, VBA_X, link_y)
    hwire(cv, "met3", link_y, TM_X, 2 * VSS_X - VBA_X)

    # bias lines down from the band
    vwire(cv, "met2", VBT_X, -8.4, 0)
    hwire(cv, "met2", -8.4, VBT_X - 0.13, -1.6)
    vwire(cv, "met2", VBA_X, -7.6, 0)
    vwire(cv, "met2", VSS_X, -8.0, 0)
    via2(cv, -1.6, -8.4)
    via2(cv, VBA_X, -7.6)
    via2(cv, VSS_X, -8.0)

    # control block left of the band, its channel just under the stages
    probe = gdstk.Library().new_cell("probe")
    sizes = control(Canvas(probe), devices)
    x_ctl = snap(-4.0 - sizes["right"])
    y_ctl = snap(-9.0 - sizes["top"])
    ctl = control(cv.sub(x_ctl, y_ctl), devices)
    tracks = {key: snap(y_ctl + y) for key, y in ctl["tracks"].items()}
    reach = {key: (snap(x_ctl + a), snap(x_ctl + b)) for key, (a, b) in ctl["reach"].items()}
    for net, x in (("vbt", -1.6), ("vba", VBA_X)):
        y = tracks[("s", net)]
        vwire(cv, "met3", x, y, -7.6 if net == "vba" else -8.4, width=0.3)
        via2_wide(cv, x, y)
        hwire(cv, "met2", y, reach[("s", net)][1], x)
    ctl_tap = snap(y_ctl + ctl["tap"])

    # decoder right of the band, its outputs through a channel of jogs to the
    # line drivers under it, and their outputs on long tracks below everything
    x_dec = 5.0
    y_dec = snap(-9.0 - 8.3)
    channel_y = [snap(y_dec - 3.6 - 0.45 * j) for j in range(SEGMENTS)]
    dec = decoder(cv.sub(x_dec, y_dec), devices, [snap(y - y_dec) for y in channel_y])
    rows = driver_rows(devices)
    y_drive = snap(channel_y[-1] - 0.6 - rows["top"])
    drive = drivers(cv.sub(x_dec, y_drive), devices, rows)
    g_top = min(y_ctl + ctl["bottom"] - 1.0, y_drive + rows["bottom"] - 0.6)
    g_y = [snap(g_top - 0.45 * j) for j in range(SEGMENTS)]
    inputs = [snap(x_dec + x + DRIVE_X["in"]) for x in drive["x"]]
    outputs = [snap(x_dec + x) for x in dec["outputs"]]
    for j, x in enumerate(inputs):
        for i, other in enumerate(outputs):
            if i > j and abs(x - other) < 0.5:
                raise ValueError(f"input link of driver {j} runs beside the decoder output of band {i}")
    for j, y in enumerate(channel_y):
        # an input right under its decoder output joins it on met1, clear of the other via
        if abs(inputs[j] - outputs[j]) < 0.5:
            hwire(cv, "met1", y, min(inputs[j], outputs[j]) - 0.145, max(inputs[j], outputs[j]) + 0.145, width=0.32)
        else:
            hwire(cv, "met2", y, min(inputs[j], outputs[j]) - 0.16, max(inputs[j], outputs[j]) + 0.16)
            via1(cv, inputs[j], y)
        vwire(cv, "met1", inputs[j], snap(y_drive + DRIVE_JOG_Y), y)
        out_x = snap(x_dec + drive["x"][j] + DRIVE_X["out"])
        via1(cv, out_x, snap(y_drive + DRIVE_LOW_Y))
        vwire(cv, "met1", out_x, g_y[j] - 0.16, snap(y_drive + DRIVE_LOW_Y))
        via1(cv, out_x, g_y[j])
    for k, y in enumerate(CODE_Y):
        hwire(cv, "met2", snap(y_dec + y), x_dec - 1.0, x_dec + dec["width"])
        cv.label("met2", f"b{k}", x_dec - 0.8, snap(y_dec + y))
    dec_vss = snap(y_dec + dec["ptap_y"])
    dec_vdd = snap(y_dec + dec["ntap_y"])

    # supplies: the stages' edge straps run down to rails under the code tracks
    vdd_strap = snap(edge + 8.0)
    vss_strap = snap(edge + 9.2)
    vdd_rail = snap(g_y[-1] - 0.8)
    vss_rail = snap(g_y[-1] - 1.4)
    drop = 0.6
    hwire(cv, "met2", vdd_rail, -vdd_strap - 0.4, vdd_strap + 0.4, width=0.4)
    hwire(cv, "met2", vss_rail, -vss_strap - 0.4, vss_strap + 0.4, width=0.4)
    for x, rail in ((vdd_strap, vdd_rail), (-vdd_strap, vdd_rail), (vss_strap, vss_rail), (-vss_strap, vss_rail)):
        vwire(cv, "met3", x, rail - 0.4, 0, width=0.8)
        via2(cv, x, rail)
    hwire(cv, "met2", dec_vdd, drop - 0.3, vdd_strap + 0.3)
    hwire(cv, "met2", dec_vss, VSS_X - 0.3, vss_strap + 0.3)
    via2(cv, vdd_strap, dec_vdd)
    via2(cv, vss_strap, dec_vss)
    vwire(cv, "met3", VSS_X, dec_vss, -8.0, width=0.3)
    via2(cv, VSS_X, dec_vss)
    ptap_left, ptap_right = (snap(x_ctl + value) for value in ctl["ptap"])
    ntap_left, ntap_right = (snap(x_ctl + value) for value in ctl["ntap"])
    hwire(cv, "met2", ctl_tap, -vss_strap - 0.3, ptap_right - 0.3)
    via2(cv, -vss_strap, ctl_tap)
    hwire(cv, "met2", ctl_tap, ntap_left + 0.3, drop + 0.3)
    vwire(cv, "met3", drop, ctl_tap, dec_vdd, width=0.3)
    via2(cv, drop, ctl_tap)
    via2(cv, drop, dec_vdd)
    for a, b in ((ptap_left, ptap_right), (ntap_left, ntap_right)):
        for k in range(int((b - a - 2.0) / 3.0) + 1):
            via1(cv, snap(a + 1.0 + 3.0 * k), ctl_tap, pad=False)
    for start, end in dec["spans"]:
        for y in (dec_vss, dec_vdd):
            via1(cv, snap(x_dec + start + 1.0), y, pad=False)

    # driver rails to the same straps
    drive_vss = snap(y_drive + drive["ptap_y"])
    drive_vdd = snap(y_drive + drive["ntap_y"])
    hwire(cv, "met2", drive_vss, x_dec, vss_strap + 0.3)
    hwire(cv, "met2", drive_vdd, x_dec, vdd_strap + 0.3)
    via2(cv, vss_strap, drive_vss)
    via2(cv, vdd_strap, drive_vdd)
    for x in drive["x"]:
        via1(cv, snap(x_dec + x + 3.0), drive_vss, pad=False)
        via1(cv, snap(x_dec + x + 2.0), drive_vdd, pad=False)
    # control resistor in one straight piece under the rails, so that it has
    # exactly the schematic's two heads; xs and xe come back on met2 below it
    resistor = devices["XRvi"]
    w_res = number(resistor, "w")
    l_res = snap(number(resistor, "l"))
    y_res = snap(vss_rail - 1.2 - w_res)
    y_back = snap(y_res - 0.8)
    ends = polyres(cv, snap(-l_res / 2), y_res, w_res, l_res)
    for net, (head_x, head_low, _) in zip(("xs", "xe"), ends):
        link = snap(x_ctl + ctl["links"][net])
        vwire(cv, "met1", link, y_back - 0.16, tracks[("s", net)] + 0.16)
        vwire(cv, "met1", head_x, y_back - 0.16, head_low + 0.1)
        via1(cv, link, y_back)
        via1(cv, head_x, y_back)
        hwire(cv, "met2", y_back, min(link, head_x) - 0.16, max(link, head_x) + 0.16)
    cv.label("met2", "vdd", snap(x_dec + 1.0), dec_vdd)
    cv.label("met2", "vss", snap(ptap_left + 0.5), ctl_tap)

    # band code on the long tracks, fed from both edge columns
    for j, y in enumerate(g_y):
        link = snap(edge + 0.5 * j)
        hwire(cv, "met2", y, -link - 0.16, link + 0.16)
        for x in (-link, link):
            vwire(cv, "met1", x, y - 0.16, 0.0)
            via1(cv, x, y)

    # control ports
    for key in (("g", "en"), ("g", "vctrl"), ("s", "vbn")):
        a, b = reach[key]
        cv.label("met2", key[1], snap((a + b) / 2), tracks[key])
    return top


def main(argv):
    out = argv[1] if len(argv) > 1 else "build/gds/vco.gds"
    devices = read_schematic(ROOT / "cells" / "vco.spice")
    lib = gdstk.Library()
    build(lib, devices)
    lib.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
