#!/usr/bin/env python3
# ==============================================================================
# vco.py  -  banded CML ring oscillator layout in SKY130
# ==============================================================================

import math
import sys

import gdstk

GRID = 0.005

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

class Canvas:
    def __init__(self, cell, dx=0.0, dy=0.0, sy=1):
        self.cell = cell
        self.dx = dx
        self.dy = dy
        self.sy = sy

    def at(self, x, y):
        return self.dx + x, self.dy + self.sy * y

    def sub(self, dx, dy, flip=False):
        return Canvas(self.cell, self.dx + dx, self.dy + self.sy * dy, -self.sy if flip else self.sy)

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


def via1(cv, x, y):
    cv.square("via1", x, y, 0.075)
    cv.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    cv.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(cv, x, y):
    cv.square("via2", x, y, 0.1)
    cv.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
    cv.square("met3", x, y, 0.25)


def via3(cv, x, y):
    cv.square("via3", x, y, 0.1)
    cv.box("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
    cv.square("met4", x, y, 0.25)


def mcon(cv, x, y):
    cv.square("mcon", x, y, 0.085)
    cv.box("li", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cv.box("met1", x - 0.115, y - 0.145, x + 0.115, y + 0.145)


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
    pass


def mosfet(cv, x, y, w, l, gates, nmos=True, lvt=False, sd=None):
    """Fingers left to right, diffusion from (x, y), gate heads above it.

    Every source and drain strip carries met1 down to y; the caller extends
    the strips and the gate stubs to its tracks.
    """
    count = len(gates)
    merged = count > 1 and len(set(gates)) == 1
    head = max(l, 0.27)
    if sd is None:
        sd = 0.29 if merged or count == 1 else max(0.29, snap_up(head + 0.21 - l))
    pitch = snap(l + sd)
    width = snap(count * pitch + sd)
    top = snap(y + w)

    # diffusion, implant, threshold
    cv.box("diff", x, y, x + width, top)
    cv.box("nsdm" if nmos else "psdm", x - 0.125, y - 0.125, x + width + 0.125, top + 0.125)
    if lvt:
        cv.box("lvtn", x - 0.18, y - 0.18, x + width + 0.18, top + 0.6)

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
