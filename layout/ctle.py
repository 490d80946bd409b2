#!/usr/bin/env python3
"""Draws the ctle cell of circuits/ctle.spice from the kit's PCells into build/gds/ctle.gds."""
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut above each metal: layer, size, space, enclosure
CUTS = {"Metal1": ("Via1", 0.19, 0.22, 0.05), "Metal2": ("Via2", 0.19, 0.22, 0.05),
        "Metal3": ("Via3", 0.19, 0.22, 0.05), "Metal4": ("Via4", 0.19, 0.22, 0.05),
        "Metal5": ("TopVia1", 0.42, 0.42, 0.42)}
GRID = 0.005


# schematic reader

Device = namedtuple("Device", "name nodes model w l ng m")
SIZES = {"sg13_lv_nmos": ("w", "l", "ng"), "sg13_lv_pmos": ("w", "l", "ng"), "rppd": ("w", "l"),
         "cap_cmim": ("w", "l")}
PINS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}
PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * PREFIX[match[2]]


def read_devices(text, cell="ctle"):
    """Every X line of the subckt as a Device, w and l in um."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.lower().split()[:2] == [".subckt", cell]:
            inside = found = True
        elif inside and line.lower().startswith(".ends"):
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    if not found:
        raise ValueError(f"no subckt {cell}")
    devices = {}
    for line in lines:
        words = line.split()
        keys = [i for i, word in enumerate(words) if "=" in word]
        if not words[0].lower().startswith("x") or not keys or keys[0] < 3 \
                or any("=" not in word for word in words[keys[0]:]):
            raise ValueError(f"garbled line in {cell}: {line}")
        model, nodes = words[keys[0] - 1].lower(), words[1:keys[0] - 1]
        params = dict(word.lower().split("=", 1) for word in words[keys[0]:])
        if model not in SIZES or len(nodes) != PINS[model]:
            raise ValueError(f"unknown device in {cell}: {line}")
        missing = [key for key in SIZES[model] if key not in params]
        if missing:
            raise ValueError(f"{words[0]} has no {' '.join(missing)}")
        w, l = (round(number(params[key]) * 1e6, 4) for key in ("w", "l"))
        name = words[0].upper()
        devices[name] = Device(name, nodes, model, w, l, int(params.get("ng", 1)), int(params.get("m", 1)))
    return devices


# kit PCells as gdstk cells

library = gdstk.Library("ctle")
top = library.new_cell("ctle")
_kit = {}


def pcell(kind, **params):
    """A kit PCell as a gdstk cell, with the bounding boxes of its shapes by layer name."""
    key = (kind, tuple(sorted(params.items())))
    if key not in _kit:
        if "layout" not in _kit:
            sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]
            import klayout.db as db
            import sg13g2_pycell_lib  # noqa: F401 (registers SG13_dev)
            _kit["db"], _kit["layout"] = db, db.Layout()
            _kit["layout"].technology_name = "sg13g2"
        db, layout = _kit["db"], _kit["layout"]
        values = {k: f"{v:g}u" if k in "wl" else str(v) for k, v in params.items()}
        source = layout.create_cell(kind, "SG13_dev", values)
        cell = library.new_cell(f"{kind}_" + "_".join(f"{k}{v:g}" for k, v in sorted(params.items())))
        names, shapes = {v: k for k, v in LAYERS.items()}, {}
        for index in layout.layer_indexes():
            info, region = layout.get_info(index), db.Region(source.begin_shapes_rec(index))
            for polygon in region.each():
                points = [(p.x * layout.dbu, p.y * layout.dbu) for p in polygon.to_simple_polygon().each_point()]
                cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            if (info.layer, info.datatype) in names:
                shapes[names[info.layer, info.datatype]] = [
                    tuple(round(v * layout.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))
                    for b in (p.bbox() for p in region.merged().each())]
        _kit[key] = cell, shapes
    return _kit[key]


class Part:
    """A placed PCell; rotation 90 lays a resistor on its side."""

    def __init__(self, kind, x, y, rotation=0, **params):
        self.cell, self.shapes = pcell(kind, **params)
        self.x, self.y, self.rotation = snap(x), snap(y), rotation
        top.add(gdstk.Reference(self.cell, (self.x, self.y), rotation=math.radians(rotation)))

    def boxes(self, layer):
        result = []
        for x0, y0, x1, y1 in self.shapes.get(layer, []):
            if self.rotation == 90:
                x0, y0, x1, y1 = -y1, x0, -y0, x1
            result.append((x0 + self.x, y0 + self.y, x1 + self.x, y1 + self.y))
        return sorted(result)


# drawing

def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(layer, x0, y0, x1, y1):
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.add(gdstk.rectangle(box[:2], box[2:], *LAYERS[layer]))
    return box


def cuts(layer, box, size, space, margin):
    def fit(a, b, gap):
        count = max(1, int((b - a - 2 * margin + gap) / (size + gap) + 1e-6))
        start = snap((a + b - count * size - (count - 1) * gap) / 2)
        return [start + i * (size + gap) for i in range(count)]
    xs, ys = fit(box[0], box[2], space), fit(box[1], box[3], space)
    if len(xs) > 2 and len(ys) > 2 and layer != "TopVia1":
        xs, ys = fit(box[0], box[2], 0.29), fit(box[1], box[3], 0.29)
    for x in xs:
        for y in ys:
            rect(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Metal on every level from low to high over the box, with the vias between."""
    x0, y0, x1, y1 = min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)
    # pads above the first level grow along their length to the 0.144 um2 minimum area
    grow = max(0.0, 0.15 / min(x1 - x0, y1 - y0) - max(x1 - x0, y1 - y0)) / 2
    pad = (x0 - grow, y0, x1 + grow, y1) if x1 - x0 > y1 - y0 + 0.01 else (x0, y0 - grow, x1, y1 + grow)
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        rect(metal, *((x0, y0, x1, y1) if metal == low else pad))
    for metal in levels[:-1]:
        cuts(CUTS[metal][0], (x0, y0, x1, y1), *CUTS[metal][1:])


def drop(x, y0, y1, low, high, half=0.25):
    stack(x - half, y0, x + half, y1, low, high)


def vwire(layer, x, y0, y1, width=0.5):
    return rect(layer, x - width / 2, y0, x + width / 2, y1)


def label(net, layer, x, y):
    top.add(gdstk.Label(net, (x, y), layer=LAYERS[layer][0], texttype=25))


class Mos(Part):
    """A MOS PCell placed by its active area, its gates joined by a poly bar above or below."""

    def __init__(self, device, x, y, w=None, ng=None, gate="below"):
        ng = ng or device.ng
        super().__init__(device.model[-4:], x, y, w=w or device.w, l=device.l, ng=ng)
        self.activ = self.boxes("Activ")[0]
        self.strips = [(box[0] + box[2]) / 2 for box in self.boxes("Metal1") if box[3] - box[1] > 0.2]
        fingers = self.boxes("GatPoly")
        x0, x1 = min(f[0] for f in fingers), max(f[2] for f in fingers)
        if x1 - x0 < 0.3:
            x0, x1 = (x0 + x1) / 2 - 0.15, (x0 + x1) / 2 + 0.15
        edge, sign = (self.activ[1], -1) if gate == "below" else (self.activ[3], 1)
        rect("GatPoly", x0, edge + sign * 0.18, x1, edge + sign * 0.6)
        cuts("Cont", (x0, edge + sign * 0.31, x1, edge + sign * 0.47), 0.16, 0.18, 0.07)
        self.gate = rect("Metal1", x0, edge + sign * 0.24, x1, edge + sign * 0.54)
        self.sources, self.drains = list(range(0, ng + 1, 2)), list(range(1, ng + 1, 2))

    def strap(self, strips, y0, y1, x0=None, x1=None):
        """Joins source or drain strips on a Metal2 strap between heights y0 and y1."""
        y0, y1 = min(y0, y1), max(y0, y1)
        for i in strips:
            pad = rect("Metal1", self.strips[i] - 0.145, y0, self.strips[i] + 0.145, y1)
            cuts("Via1", pad, 0.19, 0.22, 0.05)
        xs = [self.strips[i] for i in strips]
        return rect("Metal2", min(xs) - 0.145 if x0 is None else x0, y0, max(xs) + 0.145 if x1 is None else x1, y1)

    def tie(self, y0, y1):
        """Joins the first drain to the gate bar (a diode)."""
        x = self.strips[1]
        rect("Metal2", x - 0.145, min(y0, y1, *self.gate[1::2]), x + 0.145, max(y0, y1, *self.gate[1::2]))
        cuts("Via1", (x - 0.145, self.gate[1], x + 0.145, self.gate[3]), 0.19, 0.22, 0.05)


def tap(kind, x0, y0, x1, y1):
    """A ptap1 or ntap1 strip with Metal1 over all of it."""
    Part(kind, x0, y0, w=round(x1 - x0, 3), l=round(y1 - y0, 3))
    return rect("Metal1", x0, y0, x1, y1)


def ring(x0, y0, x1, y1, width=1.0):
    """A ptap ring whose inner edge is the box; returns its outer edge."""
    tap("ptap1", x0 - width, y0 - width, x1 + width, y0)
    tap("ptap1", x0 - width, y1, x1 + width, y1 + width)
    tap("ptap1", x0 - width, y0, x0, y1)
    tap("ptap1", x1, y0, x1 + width, y1)
    return x0 - width, y0 - width, x1 + width, y1 + width


# floorplan

def draw(devices):
    """Signal flows left to right, the P half above the axis y = 0 and the N half mirrored below it.

    The pair and its loads sit at the right edge to keep outp and outn short, so gp and gn make the
    long run from the cal switches instead.
    """
    legs = [(devices[f"XRG{k}A"], devices[f"XMG{k}"], devices[f"XRG{k}B"]) for k in range(6)]
    half = max(switch.w / switch.ng for _, switch, _ in legs) / 2
    y_res = half + 3.2  # leg resistors clear of the switches' gate bars and ptap ring
    y_sp = y_res + max(upper.l for upper, _, _ in legs) + 0.85
    xcv = devices["XCV"]
    top_edge = max(xcv.l / 2 + 2.9, y_sp + 1.6) + 1.6
    bottom_edge = -top_edge

    # termination at the left edge, its VCM ends meeting on the axis
    x = 0.7
    for s, name in ((1, "XRT1"), (-1, "XRT2")):
        xrt = devices[name]
        pins = Part("rppd", x, 0.8 if s > 0 else -0.8 - xrt.l, w=xrt.w, l=xrt.l).boxes("Metal1")
        stack(*pins[1 if s > 0 else 0], "Metal1", "Metal4")
    inner, outer = pins[1], pins[0]
    y_in = -(outer[1] + outer[3]) / 2
    rect("Metal1", inner[0], -inner[3], inner[2], inner[3])
    stack(x + 0.3, -0.4, x + xrt.w - 0.3, 0.4, "Metal1", "Metal4")

    # VCM capacitor; its top plate leaves on TopMetal1 to a landing 0.6 um clear of the Metal5 plate
    x_vcm = x + xrt.w + 0.65
    x_cv = x_vcm + 1.95
    Part("cmim", x_cv, -xcv.l / 2, w=xcv.w, l=xcv.l)
    rect("TopMetal1", x_vcm - 0.65, -0.82, x_cv + 1.0, 0.82)
    stack(x_vcm - 0.65, -0.82, x_vcm + 0.65, 0.82, "Metal3", "TopMetal1")
    x_cv_end = x_cv + xcv.w + 0.6
    rect("Metal5", x_cv_end - 3.6, -xcv.l / 2, x_cv_end - 1.6, bottom_edge + 1.4)
    stack(x_cv_end - 3.6, bottom_edge + 0.2, x_cv_end - 1.6, bottom_edge + 1.4, "Metal2", "Metal5")

    # divider above and below the capacitor, its VCM ends on one Metal3 column
    ends = []
    for s, name in ((1, "XRV1"), (-1, "XRV2")):
        xrv = devices[name]
        y = xcv.l / 2 + 1.4 if s > 0 else -xcv.l / 2 - 1.4 - xrv.w
        near, far = Part("rppd", x_vcm + 0.28 + xrv.l, y, rotation=90, w=xrv.w, l=xrv.l).boxes("Metal1")
        stack(*near, "Metal1", "Metal3")
        ends.append((near[1] + near[3]) / 2)
        if s > 0:
            stack(*far, "Metal1", "Metal3")
            vwire("Metal3", (far[0] + far[2]) / 2, far[1], top_edge)
        else:
            vwire("Metal1", (far[0] + far[2]) / 2, bottom_edge, far[3], 0.3)
    vwire("Metal3", x_vcm, *ends)

    # cal switches in one NWell tapped on the axis, the series switch on the input side
    x_b = x_cv_end + 0.8
    x_cal, x_inp = x_b + 0.4, x_b + 1.2
    for s, names in ((1, ("XMSP", "XMHP")), (-1, ("XMSN", "XMHN"))):
        xms = devices[names[0]]
        wf, gate = xms.w / xms.ng, "above" if s > 0 else "below"
        series = Mos(xms, x_b + 2.0, 1.6 if s > 0 else -1.6 - wf, gate=gate)
        shunt = Mos(devices[names[1]], series.activ[2] + 0.8, series.activ[1], gate=gate)
        x_calb, x_vcmb = shunt.activ[2] + 0.8, shunt.activ[2] + 1.7
        x_gp, y_gp = x_vcmb + 0.9, 2.6
        inner, outer = (s * 2.0, s * 3.2), (s * (wf - 0.2), s * (wf + 1.0))
        series.strap(series.drains, *inner, x1=x_gp + 0.3)
        shunt.strap(shunt.drains, *inner)
        drop(x_gp, *inner, "Metal2", "Metal3", 0.3)
        series.strap(series.sources, *outer, x0=x_inp - 0.25)
        shunt.strap(shunt.sources, *outer, x1=x_vcmb + 0.25)
        for x_net in (x_inp, x_vcmb):
            drop(x_net, *outer, "Metal2", "Metal3")
        drop(x_inp, s * y_in - 0.15, s * y_in + 0.15, "Metal3", "Metal4")
        vwire("Metal3", x_inp, s * y_in, s * (wf + 0.4))
        rect("Metal4", 0.2, s * y_in - 0.4, x_inp + 0.25, s * y_in + 0.4)
        label("inp" if s > 0 else "inn", "Metal4", 0.5, s * y_in)
        for mos, x_gate in ((series, x_cal), (shunt, x_calb)):
            rect("Metal1", min(x_gate - 0.25, mos.gate[0]), mos.gate[1], max(x_gate + 0.25, mos.gate[2]), mos.gate[3])
            drop(x_gate, mos.gate[1], mos.gate[3], "Metal1", "Metal3")
    y_gate = -series.gate[1]
    vwire("Metal3", x_vcmb, -wf - 1.0, wf + 1.0)
    rect("Metal4", x + 0.3, -0.4, x_vcmb + 0.25, 0.4)
    drop(x_vcmb, -0.4, 0.4, "Metal3", "Metal4")
    x_vdd = (series.activ[0] + series.activ[2]) / 2
    tap("ntap1", series.activ[0], -0.5, shunt.activ[2], 0.5)
    drop(x_vdd, -0.5, 0.5, "Metal1", "Metal3")

    # cal inverter below, its PMOS in the same NWell
    ninv = Mos(devices["XMI1"], x_vdd - 0.15, bottom_edge + 4.9, gate="above")
    pinv = Mos(devices["XMI2"], x_vdd - 0.15, ninv.activ[3] + 2.1, gate="below")
    rect("Metal1", x_cal - 0.25, ninv.gate[1], ninv.gate[2], pinv.gate[3])
    drop(x_cal, ninv.gate[1], ninv.gate[3], "Metal1", "Metal3")
    yp, yn = (pinv.activ[1] + pinv.activ[3]) / 2, (ninv.activ[1] + ninv.activ[3]) / 2
    drop(x_vdd, yp - 0.145, yp + 0.145, "Metal1", "Metal3", 0.145)
    vwire("Metal3", x_vdd, yp - 0.145, top_edge)
    pinv.strap([1], yp - 0.145, yp + 0.145)
    ninv.strap([1], yn - 0.145, yn + 0.145, x1=x_calb + 0.25)
    rect("Metal2", pinv.strips[1] - 0.145, yn - 0.145, pinv.strips[1] + 0.145, yp + 0.145)
    drop(x_calb, yn - 0.145, yn + 0.145, "Metal2", "Metal3")
    vwire("Metal3", x_calb, yn - 0.145, y_gate)
    vwire("Metal1", ninv.strips[0], bottom_edge, ninv.activ[3], 0.3)
    vwire("Metal3", x_cal, bottom_edge, y_gate)
    label("cal", "Metal3", x_cal, bottom_edge + 0.3)
    rect("NWell", x_b + 1.6, pinv.activ[1] - 0.9, shunt.activ[2] + 0.4, y_gate + 0.06)

    # degeneration: XCS, then XRS and the six legs in code order, their switches on the axis
    xcs, xrs = devices["XCS"], devices["XRS"]
    x_c = x_gp + 1.0
    Part("cmim", x_c + 0.6, -xcs.l / 2, w=xcs.w, l=xcs.l)
    x_leg, x_tab = x_c + xcs.w + 6.0, x_c + xcs.w - 1.9
    rect("TopMetal1", x_tab, 0, x_tab + 1.64, y_sp + 1.0)
    stack(x_tab, y_sp - 0.64, x_tab + 1.64, y_sp + 1.0, "Metal2", "TopMetal1")
    rect("Metal5", x_tab, -y_sp - 1.0, x_tab + 1.64, 0)
    stack(x_tab, -y_sp - 1.0, x_tab + 1.64, -y_sp, "Metal2", "Metal5")
    # XRS stands left of the switches' ptap ring
    for s, pin in zip((-1, 1), Part("rppd", x_leg - 4.0, -xrs.l / 2, w=xrs.w, l=xrs.l).boxes("Metal1")):
        stack(*pin, "Metal1", "Metal2")
        rect("Metal2", pin[0], pin[1], pin[2], s * y_sp)
    for k, (upper, switch, lower) in enumerate(legs):
        xk, wf = x_leg + 3.0 * k, switch.w / switch.ng
        mos = Mos(switch, xk, -wf / 2, gate="above")
        band = (0.2, min(wf / 2 - 0.1, 1.2))
        mos.strap(mos.drains, *band)
        mos.strap(mos.sources, -band[1], -band[0])
        for s, res, strip in ((1, upper, mos.strips[1]), (-1, lower, mos.strips[0])):
            part = Part("rppd", xk, y_res if s > 0 else -y_res - res.l, w=res.w, l=res.l)
            near, far = sorted(part.boxes("Metal1"), key=lambda box: abs(box[1]))
            stack(*near, "Metal1", "Metal2")
            stack(*far, "Metal1", "Metal2")
            rect("Metal2", strip - 0.145, s * band[0], strip + 0.145, near[3] if s > 0 else near[1])
            rect("Metal2", far[0], far[1] if s > 0 else far[3], far[2], s * y_sp)
        x_ctl = xk - 0.75
        rect("Metal1", x_ctl - 0.25, mos.gate[1], mos.gate[2], mos.gate[3])
        drop(x_ctl, mos.gate[1], mos.gate[3], "Metal1", "Metal3")
        vwire("Metal3", x_ctl, bottom_edge, mos.gate[3])
        label(f"ctle{k}", "Metal3", x_ctl, bottom_edge + 0.3)
    for s in (1, -1):
        rect("Metal2", x_tab, s * y_sp, xk + 1.0, s * (y_sp + 1.0))
        stack(xk + 0.2, s * y_sp, xk + 1.0, s * (y_sp + 1.0), "Metal2", "Metal4")
    box = ring(x_leg - 1.4, -half - 1.1, mos.activ[2] + 0.5, half + 1.1)
    rect("Metal1", box[2] - 1.0, bottom_edge, box[2], box[1])

    # gp and gn pass the degeneration clear of XCS, which would couple them to sn alone
    y_pass, x_back = xcs.l / 2 + 1.8, box[2] + 0.8
    for s in (1, -1):
        for x_jog in (x_gp, x_back):
            vwire("Metal3", x_jog, s * (y_gp - 0.6), s * (y_pass + 0.4), 0.6)
            drop(x_jog, s * (y_pass - 0.4), s * (y_pass + 0.4), "Metal3", "Metal4", 0.3)
        rect("Metal4", x_gp - 0.3, s * (y_pass - 0.4), x_back + 0.3, s * (y_pass + 0.4))
        drop(x_back, s * (y_gp - 0.4), s * (y_gp + 0.4), "Metal3", "Metal4", 0.3)

    # tail bias unit, its PMOS mirror in an NWell above and its NMOS in a ptap ring below, with the
    # replica pair mirrored about the axis in the same ring and the level shift standing beside it
    # The 1.6 um gap keeps the corners of the two ptap rings a legal pSD notch apart.
    x_d = box[2] + 1.6
    xmb1, xmb2, xmb3, xmb4 = (devices[f"XMB{k}"] for k in range(1, 5))
    mb2 = Mos(xmb2, x_d + 1.2, 9.0)
    mb3 = Mos(xmb3, mb2.activ[2] + 0.8, 9.0)
    mbs = Mos(devices["XMBS"], mb3.activ[2] + 0.8, 9.0)
    mb1 = Mos(xmb1, x_d + 1.2, -7.0 - xmb1.w / xmb1.ng, gate="above")
    xmbk = devices["XMBK"]
    mbk = Mos(xmbk, mb1.activ[2] + 0.6, -7.0 - xmbk.w / xmbk.ng, gate="above")
    mb4 = Mos(xmb4, mbk.activ[2] + 0.8, -7.0 - xmb4.w / xmb4.ng, gate="above")
    ntap = tap("ntap1", mb2.activ[0], mb2.activ[3] + 1.2, mbs.activ[2], mb2.activ[3] + 2.2)
    rect("NWell", x_d + 0.4, mb2.gate[1] - 0.7, mbs.activ[2] + 0.8, ntap[3] + 0.5)
    y_vss = mb4.activ[1] - 0.7
    ties = [(mos, ntap[1]) for mos in (mb2, mb3, mbs)] + [(mos, y_vss) for mos in (mb1, mbk, mb4)]
    for mos, y_tie in ties:
        for i in mos.sources:
            vwire("Metal1", mos.strips[i], mos.activ[1 if y_tie < 0 else 3], y_tie, 0.16)
    drop((ntap[0] + ntap[2]) / 2, ntap[1], ntap[3], "Metal1", "Metal3")
    vwire("Metal3", (ntap[0] + ntap[2]) / 2, ntap[1], top_edge)
    rect("Metal1", mb2.gate[0], mb2.gate[1], mbs.gate[2], mb2.gate[3])

    # pmirror from XMB1 up to the diode
    x_pm = mb2.strips[1]
    for mos, y0, y1 in ((mb2, 0.4, 1.4), (mb1, 0.4, xmb1.w / xmb1.ng - 0.4)):
        mos.strap([1], mos.activ[1] + y0, mos.activ[1] + y1)
        drop(x_pm, mos.activ[1] + y0, mos.activ[1] + y1, "Metal2", "Metal3", 0.145)
    mb2.tie(mb2.activ[1] + 0.4, mb2.activ[1] + 1.4)
    vwire("Metal3", x_pm, mb1.activ[1] + 0.4, mb2.activ[1] + 1.4, 0.3)
    x_vbn = x_d + 0.5
    rect("Metal1", x_vbn - 0.25, mb1.gate[1], mbk.gate[2], mb1.gate[3])
    drop(x_vbn, mb1.gate[1], mb1.gate[3], "Metal1", "Metal3")
    vwire("Metal3", x_vbn, bottom_edge, mb1.gate[3])
    label("vbn", "Metal3", x_vbn, bottom_edge + 0.3)

    # replica pair, XMRP on gp above the axis and XMRN on gn below
    # Each gate rises through a via stack onto its input's Metal4 line. top and rep share one Metal3
    # column over XMB4's drain, top above the axis and rep below it.
    x_top = mb4.strips[1]
    xmrp = devices["XMRP"]
    wr = xmrp.w / xmrp.ng
    mrp = Mos(xmrp, x_top - 1.5, 0.5, gate="above")
    mrn = Mos(devices["XMRN"], x_top - 1.5, -0.5 - wr, gate="below")
    for strip in mrp.strips:
        rect("Metal1", strip - 0.08, -0.5, strip + 0.08, 0.5)
    for s, mos in ((1, mrp), (-1, mrn)):
        drop((mos.gate[0] + mos.gate[2]) / 2, mos.gate[1], mos.gate[3], "Metal1", "Metal4", 0.3)
    mrp.strap([1], 1.0, 1.6, x1=x_top + 0.25)
    drop(x_top, 1.0, 1.6, "Metal2", "Metal3")
    mrn.strap([0], -1.6, -1.0, x1=x_top + 0.25)
    drop(x_top, -1.6, -1.0, "Metal2", "Metal3")
    y_band = mb3.activ[1] + 0.4, mb3.activ[1] + 1.4
    mb3.strap([1], *y_band)
    mbs.strap([1], *y_band, x0=mb3.strips[1] - 0.145)
    drop(x_top, *y_band, "Metal2", "Metal3")
    vwire("Metal3", x_top, 1.0, y_band[1])
    y_rep = mb4.activ[1] + 2.6, mb4.activ[1] + 3.6
    mb4.strap([1], *y_rep)
    drop(x_top, *y_rep, "Metal2", "Metal3")
    vwire("Metal3", x_top, y_rep[0], -1.0)

    # vtail from XMB4's gate and the shift sink's drain up to the axis, left of the replica pair
    x_vtl = x_pm + 0.9
    mbk.strap(mbk.drains, mbk.activ[1] + 0.2, mbk.activ[3] - 0.2, x0=x_vtl - 0.25)
    drop(x_vtl, mbk.activ[1] + 0.2, mbk.activ[3] - 0.2, "Metal2", "Metal3")
    stack(mb4.gate[0], mb4.gate[1], mb4.gate[0] + 0.6, mb4.gate[3], "Metal1", "Metal2")
    rect("Metal2", x_vtl - 0.25, mb4.gate[1], mb4.gate[0] + 0.6, mb4.gate[3])
    drop(x_vtl, mb4.gate[1], mb4.gate[3], "Metal2", "Metal3")
    vwire("Metal3", x_vtl, mbk.activ[1] + 0.2, 0.3)
    drop(x_vtl, -0.3, 0.3, "Metal3", "Metal4")
    box = ring(x_d, y_vss, mb4.activ[2] + 0.6, mrp.gate[3] + 0.6)
    rect("Metal1", box[0], bottom_edge, box[2], box[1])

    # level shift: two rppd halves side by side, joined at the bottom, top on the left, vtail on the right
    x_shift, shifts = box[2] + 0.8, []
    for name in ("XRBSA", "XRBSB"):
        res = devices[name]
        part = Part("rppd", x_shift, y_band[0] + 0.22 - res.l, w=res.w, l=res.l)
        shifts.append(sorted(part.boxes("Metal1"), key=lambda b: b[1]))
        x_shift += res.w + 1.1
    (a_low, a_high), (b_low, b_high) = shifts
    rect("Metal1", a_low[0], a_low[1], b_low[2], a_low[3])
    stack(*a_high, "Metal1", "Metal2")
    rect("Metal2", mbs.strips[1], y_band[0], a_high[2], y_band[1])
    x_vtr = (b_high[0] + b_high[2]) / 2
    stack(*b_high, "Metal1", "Metal3")
    vwire("Metal3", x_vtr, -0.3, b_high[3])
    drop(x_vtr, -0.3, 0.3, "Metal3", "Metal4")

    # tails: XMT1 (sp) and XMT2 (sn) units in a checkerboard of four rows, gates towards the axis
    xmt = devices["XMT1"]
    wf, columns = xmt.w / xmt.ng, (devices["XMT1"].m + devices["XMT2"].m) // 4
    x_t = x_shift + 1.5
    x_vtt = x_t + 0.45
    rows = (1.0, 2.2 + wf)
    # sp nearest the gate, so that the pair's sp and sn straps can run in over the inner rows
    bands = {"sp": (0.3, 1.5), "sn": (2.4, 3.6), "vss": (4.5, 5.7)}
    swap = {"sp": "sn", "sn": "sp", "vss": "vss"}
    spans = {"sp": [], "sn": [], "vss": [], "vtail": []}
    for s in (1, -1):
        for r, base in enumerate(rows):
            edge = s * base
            mine = bands if s > 0 else {net: bands[swap[net]] for net in bands}
            y = {net: (edge + s * a, edge + s * b) for net, (a, b) in mine.items()}
            x_unit = x_t + 1.3
            for i in range(columns):
                unit = Mos(xmt, x_unit, edge if s > 0 else edge - wf, gate="below" if s > 0 else "above")
                unit.strap(unit.drains, *y["sp" if ((i + r) % 2 == 1) == (s > 0) else "sn"])
                unit.strap(unit.sources, *y["vss"])
                x_unit = unit.activ[2] + 0.5
            rect("Metal1", x_vtt - 0.25, unit.gate[1], unit.gate[2], unit.gate[3])
            drop(x_vtt, unit.gate[1], unit.gate[3], "Metal1", "Metal3")
            for net in spans:
                spans[net].append(sorted(y[net]) if net != "vtail" else unit.gate[1::2])
    # sp and sn columns 0.8 um wide, as each carries up to 1 mA
    x_sp, x_sn = unit.activ[2] + 0.9, unit.activ[2] + 2.0
    for net, x_net in (("sp", x_sp), ("sn", x_sn)):
        for y0, y1 in spans[net]:
            rect("Metal2", x_t + 1.3, y0, x_net + 0.4, y1)
            drop(x_net, y0, y1, "Metal2", "Metal3", 0.4)
    vwire("Metal3", x_sp, min(y for y, _ in spans["sp"]), y_sp + 1.0, 0.8)
    vwire("Metal3", x_sn, -y_sp - 1.0, max(y for _, y in spans["sn"]), 0.8)
    vwire("Metal3", x_vtt, min(y for y, _ in spans["vtail"]), max(y for _, y in spans["vtail"]))
    for s, x_net in ((1, x_sp), (-1, x_sn)):
        rect("Metal4", xk + 0.2, s * y_sp, x_net + 0.4, s * (y_sp + 1.0))
        drop(x_net, s * y_sp, s * (y_sp + 1.0), "Metal3", "Metal4", 0.4)
    rect("Metal4", x_vtl - 0.25, -0.3, x_vtt + 0.25, 0.3)
    drop(x_vtt, -0.3, 0.3, "Metal3", "Metal4")
    box = ring(x_t, -rows[1] - wf - 0.7, x_sn + 0.8, rows[1] + wf + 0.7)
    for y0, y1 in spans["vss"]:
        rect("Metal2", box[0], y0, box[2], y1)
        for x_side in (box[0], box[2] - 1.0):
            cuts("Via1", (x_side, y0, x_side + 1.0, y1), 0.19, 0.22, 0.05)
    rect("Metal1", box[0], bottom_edge, box[2], box[1])

    # input pair: dummy, A, B, B, A, dummy halves; drains and sources on straps across the row
    xm1 = devices["XM1"]
    wf = xm1.w / xm1.ng
    x, halves = box[2] + 2.6, []
    for name in ("dummy", "A", "B", "B", "A", "dummy"):
        ng = 1 if name == "dummy" else xm1.ng // 2
        halves.append(Mos(xm1, x, -wf / 2, w=wf * ng, ng=ng, gate="above" if name == "A" else "below"))
        x = halves[-1].activ[2] + 0.6
    dummies, (a1, b1, b2, a2) = (halves[0], halves[-1]), halves[1:-1]
    bands = {"outn": (wf / 2 - 1.5, wf / 2 - 0.3), "sp": (0.3, 1.5), "sn": (-1.5, -0.3),
             "outp": (-wf / 2 + 0.3, -wf / 2 + 1.5)}
    for mos, drain, source in ((a1, "outn", "sp"), (b1, "outp", "sn"), (b2, "outp", "sn"), (a2, "outn", "sp")):
        mos.strap(mos.drains, *bands[drain])
        mos.strap(mos.sources, *bands[source])
    box = ring(dummies[0].activ[0] - 0.8, -wf / 2 - 1.3, x + 0.2, wf / 2 + 1.3)
    rect("Metal1", (box[0] + box[2]) / 2 - 0.5, bottom_edge, (box[0] + box[2]) / 2 + 0.5, box[1])
    for mos, side in zip(dummies, box[::2]):
        rect("Metal1", side, mos.gate[1], mos.gate[2] if side < mos.gate[0] else mos.gate[0], mos.gate[3])
        for strip in mos.strips:
            rect("Metal1", strip - 0.08, mos.activ[3], strip + 0.08, box[3])
    rect("Metal1", a1.gate[0], a1.gate[1], a2.gate[2], a1.gate[3])
    rect("Metal1", b1.gate[0], b1.gate[1], b2.gate[2], b1.gate[3])
    x_out = box[2] + 0.7
    # sp and sn run on into the tails' inner bands of the same net
    for net, x_net in (("sp", x_sp), ("sn", x_sn)):
        rect("Metal2", x_net - 0.4, bands[net][0], a2.strips[-1] + 0.145, bands[net][1])
    for net in ("outn", "outp"):
        rect("Metal2", a1.strips[1] - 0.145, bands[net][0], x_out + 0.5, bands[net][1])
        drop(x_out, *bands[net], "Metal2", "Metal4", 0.5)
    for s, pair in ((1, (a1, a2)), (-1, (b1, b2))):
        rect("Metal4", x_back - 0.3, s * (y_gp - 0.4), pair[1].activ[2], s * (y_gp + 0.4))
        for mos in pair:
            x_g = (mos.activ[0] + mos.activ[2]) / 2
            drop(x_g, s * (y_gp - 0.4), s * (y_gp + 0.4), "Metal3", "Metal4", 0.3)
            drop(x_g, mos.gate[1], mos.gate[3], "Metal1", "Metal3", 0.3)
            rect("Metal3", x_g - 0.3, s * y_gp, x_g + 0.3, mos.gate[1 if s > 0 else 3])

    # loads: A, B, B, A halves across the axis, vdd on the left and the outputs on the right
    xrl = devices["XRL1"]
    pitch, x_l, outs = xrl.w / 2 + 1.2, x_out + 1.7, []
    for y_c, net in zip((1.5 * pitch, 0.5 * pitch, -0.5 * pitch, -1.5 * pitch), ("outn", "outp", "outp", "outn")):
        part = Part("rppd", x_l + 0.43 + xrl.l, y_c - xrl.w / 4, rotation=90, w=xrl.w / 2, l=xrl.l)
        left, right = part.boxes("Metal1")
        stack(*left, "Metal1", "Metal3")
        outs.append((net, right))
    vwire("Metal3", (left[0] + left[2]) / 2, left[1], top_edge, 1.4)
    x_op, x_on = right[2] + 0.8, right[2] + 1.9
    x_edge = x_on + 1.2
    for net, right in outs:
        x_net = x_on if net == "outn" else x_op
        rect("Metal1", right[0], right[1], x_net + 0.4, right[3])
        drop(x_net, right[1], right[3], "Metal1", "Metal3", 0.4)
    for net, x_net in (("outn", x_on), ("outp", x_op)):
        y0, y1 = bands[net]
        ys = [y for n, right in outs if n == net for y in right[1::2]] + [y0, y1]
        vwire("Metal3", x_net, min(ys), max(ys), 0.8)
        drop(x_net, y0, y1, "Metal3", "Metal4", 0.4)
        rect("Metal4", x_out - 0.3, y0, x_edge, y1)
        label(net, "Metal4", x_edge - 0.3, (y0 + y1) / 2)

    # rails: vdd on Metal2 and Metal3 at the top, vss on Metal1 and Metal2 over a ptap strip at the bottom
    for metal in ("Metal2", "Metal3"):
        rect(metal, 0, top_edge - 1.6, x_edge, top_edge)
    cuts("Via2", (0, top_edge - 1.6, x_edge, top_edge), 0.19, 0.22, 0.05)
    tap("ptap1", 0.3, bottom_edge + 0.3, x_edge - 0.3, bottom_edge + 1.3)
    for metal in ("Metal1", "Metal2"):
        rect(metal, 0, bottom_edge, x_edge, bottom_edge + 1.6)
    cuts("Via1", (0, bottom_edge, x_edge, bottom_edge + 1.6), 0.19, 0.22, 0.05)
    label("vdd", "Metal3", 0.5, top_edge - 0.8)
    label("vss", "Metal2", 0.5, bottom_edge + 0.8)


def main():
    draw(read_devices((ROOT / "circuits/ctle.spice").read_text()))
    out = ROOT / "build/gds/ctle.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)


if __name__ == "__main__":
    main()
