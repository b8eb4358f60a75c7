#!/usr/bin/env python3
"""Layout of the residue_amp core on IHP SG13G2, sized from its schematic."""

import math
import os
import re
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELL_GDS = f"{PDK_ROOT}/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
SCHEMATIC = "blocks/residue_amp.sp"

# layers (GDS layer, datatype)
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)

# spacing that the self-check holds between different nets on one layer
SPACING = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21, TOPMETAL1: 1.64,
           VIA1: 0.22, VIA2: 0.22, VIA3: 0.22, VIA4: 0.22}
CUTS = (VIA1, VIA2, VIA3, VIA4)

# device rules used below
CONT_SIZE = 0.16
CONT_PITCH = 0.34
ACTIV_CONT = 0.07
GATE_PAD = (0.18, 0.48)  # gate contact bar, measured from the gate-side active edge
VIA_SIZE = 0.19
WIRE = 0.20
TRACK_PITCH = 0.44
FINGER_MAX = 3.5  # tallest finger before a device is split


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Block:
    """One flat top cell, with every routing shape kept by net for the self-check."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []
        self.tracks = {}       # (channel, net) -> [x_min, x_max]
        self.channels = {}

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if layer in SPACING:
            self.shapes.append((layer, net, (x0, y0, x1, y1)))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    # via stacks
    def via1(self, x, y, net, m1=(0.29, 0.21), m2=(0.2, 0.29)):
        self.square(VIA1, x, y, VIA_SIZE, net)
        self.box(METAL1, x - m1[0] / 2, y - m1[1] / 2, x + m1[0] / 2, y + m1[1] / 2, net)
        self.box(METAL2, x - m2[0] / 2, y - m2[1] / 2, x + m2[0] / 2, y + m2[1] / 2, net)

    def via2(self, x, y, net):
        self.square(VIA2, x, y, VIA_SIZE, net)
        self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145, net)
        self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1, net)

    def via3(self, x, y, net):
        self.square(VIA3, x, y, VIA_SIZE, net)
        self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1, net)
        self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, y + 0.145, net)

    def via4(self, x, y, net):
        self.square(VIA4, x, y, VIA_SIZE, net)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))
        self.box((layer[0], 2), x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # channels of horizontal Metal3 tracks
    def channel(self, name, y_bottom, lanes):
        """One track a net, lanes listed from the bottom up; nets that share a lane keep apart in x."""
        self.channels[name] = {}
        for i, lane in enumerate(lanes):
            for net in lane.split():
                self.channels[name][net] = snap(y_bottom + 0.3 + i * TRACK_PITCH)
        return snap(y_bottom + 0.3 + len(lanes) * TRACK_PITCH + 0.1)

    def track_y(self, channel, net):
        return self.channels[channel][net]

    def reach(self, channel, net, x):
        span = self.tracks.setdefault((channel, net), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def riser(self, net, x, y, channel, via1=True):
        """Via1 at (x, y) and a vertical Metal2 wire to the net's track in the channel."""
        y_track = self.track_y(channel, net)
        if via1:
            self.via1(x, y, net)
        self.box(METAL2, x - WIRE / 2, y, x + WIRE / 2, y_track, net)
        self.via2(x, y_track, net)
        self.reach(channel, net, x)

    def spine(self, net, x, channels, width=WIRE):
        """Vertical Metal4 wire joining the net's tracks in several channels."""
        ys = [self.track_y(c, net) for c in channels]
        self.box(METAL4, x - width / 2, min(ys) - 0.145, x + width / 2, max(ys) + 0.145, net)
        for channel, y in zip(channels, ys):
            self.via3(x, y, net)
            self.reach(channel, net, x)

    def port(self, net, channel=None, at=None):
        """Port label on the net's track, or on Metal4 at a given point."""
        if channel:
            self.label(METAL3, self.tracks[(channel, net)][0], self.track_y(channel, net), net)
        else:
            self.label(METAL4, at[0], at[1], net)

    def mirror(self, channel, net, twin, center):
        """Give two tracks the same extent, mirrored about center, so both sides see one wire."""
        (a0, a1), (b0, b1) = self.tracks[(channel, net)], self.tracks[(channel, twin)]
        low, high = min(a0, 2 * center - b1), max(a1, 2 * center - b0)
        self.tracks[(channel, net)] = [low, high]
        self.tracks[(channel, twin)] = [2 * center - high, 2 * center - low]

    def draw_tracks(self):
        for (channel, net), (x0, x1) in self.tracks.items():
            y = self.track_y(channel, net)
            extra = max(0.0, 0.8 - (x1 - x0 + 0.29)) / 2
            self.box(METAL3, x0 - 0.145 - extra, y - WIRE / 2, x1 + 0.145 + extra, y + WIRE / 2, net)

    def check(self):
        """Different nets must keep their spacing on every routing layer."""
        errors = []
        by_layer = {}
        for layer, net, rect in self.shapes:
            if net is not None:
                by_layer.setdefault(layer, []).append((rect, net))
        for layer, items in by_layer.items():
            space = SPACING[layer] - 1e-6
            items.sort()
            for i, ((x0, y0, x1, y1), net) in enumerate(items):
                for (u0, v0, u1, v1), other in items[i + 1:]:
                    if u0 >= x1 + space:
                        break
                    near = v0 < y1 + space and y0 < v1 + space
                    same = (x0, y0, x1, y1) == (u0, v0, u1, v1)
                    if near and (other != net or (layer in CUTS and not same)):
                        errors.append(f"{layer} {net} {(x0, y0, x1, y1)} / {other} {(u0, v0, u1, v1)}")
        return errors


def mos(block, kind, x, y, w, l, gates, diffs, channels, gate_down=True, tie=None, strap_ends=False):
    """MOS fingers from left to right, the gate-side active edge at y.

    gates holds the net of each finger and diffs the net of each diffusion, so fingers of
    several devices (and shorted dummies) share one active. Consecutive fingers on one gate
    net share a contact bar. S/D rise away from the gates to channels[1], gates to channels[0].
    A gate on the net of the outer diffusion beside it is tied to it by Metal1 (a shorted dummy).
    tie = (net, distance) straps gates on that net by Metal1 to a guard ring that far beyond the
    gate-side active edge. strap_ends joins an end diffusion to its neighbour on the same net by
    Metal1 in place of a riser of its own. Returns the right end of the active.
    """
    s = -1 if not gate_down else 1
    w_drawn = max(w, 0.30)
    gate_cont = 0.11 if w >= 0.30 else 0.14
    sd_end, sd_inner = 0.23 + gate_cont, 0.16 + 2 * gate_cont

    def rect(layer, x0, y0, x1, y1, net=None):
        block.box(layer, x0, y + s * y0, x1, y + s * y1, net)

    # x of every diffusion column and finger
    sd_x, gate_x = [], []
    pos = x
    for i in range(len(gates)):
        width = sd_end if i == 0 else sd_inner
        sd_x.append(pos + (0.15 if i == 0 else width / 2))
        gate_x.append(pos + width)
        pos += width + l
    sd_x.append(pos + sd_end - 0.15)
    x_end = pos + sd_end

    # active, with S/D pads widened to one contact where the channel is narrower
    rect(ACTIV, x, 0, x_end, w)
    if w < 0.30:
        for i, xc in enumerate(sd_x):
            left = x if i == 0 else gate_x[i - 1] + l + 0.07
            right = x_end if i == len(gates) else gate_x[i] - 0.07
            rect(ACTIV, left, 0, right, w_drawn)

    # gates, grouped by net into contact bars; a gate on the outer diffusion's net is tied to it
    groups = []
    for i, net in enumerate(gates):
        if groups and groups[-1][0] == net and groups[-1][2] == i - 1:
            groups[-1][2] = i
        else:
            groups.append([net, i, i])
    for i, xg in enumerate(gate_x):
        rect(GATPOLY, xg, -GATE_PAD[0], xg + l, w + 0.18)
    for net, first_finger, last_finger in groups:
        centers = [gate_x[i] + l / 2 for i in range(first_finger, last_finger + 1)]
        left = min(gate_x[first_finger], centers[0] - 0.15)
        right = max(gate_x[last_finger] + l, centers[-1] + 0.15)
        rect(GATPOLY, left, -GATE_PAD[1], right, -GATE_PAD[0])
        for xc in centers:
            rect(CONT, xc - 0.08, -0.41, xc + 0.08, -0.25)
        rect(METAL1, centers[0] - 0.155, -GATE_PAD[1], centers[-1] + 0.155, -GATE_PAD[0], net)
        x_mid = snap((centers[0] + centers[-1]) / 2)
        outer = None
        if first_finger == 0 and diffs[0] == net:
            outer = 0
        if last_finger == len(gates) - 1 and diffs[-1] == net:
            outer = len(gates)
        if tie and net == tie[0]:
            rect(METAL1, x_mid - 0.11, -tie[1], x_mid + 0.11, -GATE_PAD[0], net)
        elif outer is not None:
            xo = sd_x[outer]
            rect(METAL1, xo - 0.11, -GATE_PAD[1], xo + 0.11, 0.2, net)
            rect(METAL1, min(xo, x_mid), -GATE_PAD[1], max(xo, x_mid), -GATE_PAD[0], net)
        else:
            block.riser(net, x_mid, y - s * 0.33, channels[0])

    # S/D contacts, Metal1 columns and their risers
    count = max(1, int((w_drawn - 2 * ACTIV_CONT + 0.18) / CONT_PITCH + 1e-6))
    first = snap((w_drawn - count * CONT_SIZE - (count - 1) * 0.18) / 2)
    for i, (xc, net) in enumerate(zip(sd_x, diffs)):
        for k in range(count):
            y0 = first + k * CONT_PITCH
            rect(CONT, xc - 0.08, y0, xc + 0.08, y0 + CONT_SIZE)
        rect(METAL1, xc - 0.11, 0.02, xc + 0.11, w_drawn + 0.2, net)
        end = {0: 1, len(diffs) - 1: len(diffs) - 2}.get(i)
        if strap_ends and end is not None and diffs[end] == net:
            rect(METAL1, min(xc, sd_x[end]) - 0.11, w_drawn + 0.02, max(xc, sd_x[end]) + 0.11, w_drawn + 0.2, net)
            continue
        y_via = y + s * (w_drawn + 0.055)
        block.via1(xc, y_via, net, m1=(0.22, 0.29))
        block.riser(net, xc, y_via, channels[1], via1=False)

    # implant and well
    if kind == "p":
        rect(PSD, x - 0.3, -0.3, x_end + 0.3, w_drawn + 0.3)
    return x_end


def tap(block, kind, x, y, net, channel, up=True, height=0.6):
    """Substrate (p) or well (n) tap of one contact column, rising to the channel."""
    s = 1 if up else -1
    block.box(ACTIV, x, y, x + 0.3, y + s * height)
    count = max(1, int((height - 2 * ACTIV_CONT + 0.18) / CONT_PITCH + 1e-6))
    first = snap((height - count * CONT_SIZE - (count - 1) * 0.18) / 2)
    for k in range(count):
        y0 = y + s * (first + k * CONT_PITCH)
        block.box(CONT, x + 0.07, y0, x + 0.23, y0 + s * CONT_SIZE)
    block.box(METAL1, x + 0.04, y + s * 0.02, x + 0.26, y + s * (height + 0.2), net)
    if kind == "p":
        block.box(PSD, x - 0.1, y - s * 0.1, x + 0.4, y + s * (height + 0.1))
    y_via = y + s * (height + 0.055)
    block.via1(x + 0.15, y_via, net, m1=(0.22, 0.29))
    block.riser(net, x + 0.15, y_via, channel, via1=False)
    return x + 0.3


def ring(block, kind, x0, y0, x1, y1, net):
    """Guard ring of one contact row around (x0, y0, x1, y1), its active 0.3 um wide."""
    sides = [(x0 - 0.3, y0 - 0.3, x1 + 0.3, y0), (x0 - 0.3, y1, x1 + 0.3, y1 + 0.3),
             (x0 - 0.3, y0, x0, y1), (x1, y0, x1 + 0.3, y1)]
    for u0, v0, u1, v1 in sides:
        block.box(ACTIV, u0, v0, u1, v1)
        horizontal = u1 - u0 > v1 - v0
        reach = 0 if horizontal else 0.3
        block.box(METAL1, u0 + 0.04, v0 + 0.04 - reach, u1 - 0.04, v1 - 0.04 + reach, net)
        if kind == "p":
            block.box(PSD, u0 - 0.1, v0 - 0.1, u1 + 0.1, v1 + 0.1)
        length = (u1 - u0) if horizontal else (v1 - v0)
        count = int((length - 0.3 + 0.18) / CONT_PITCH + 1e-6)
        first = (length - count * CONT_SIZE - (count - 1) * 0.18) / 2
        for k in range(count):
            if horizontal:
                block.box(CONT, u0 + first + k * CONT_PITCH, v0 + 0.07, u0 + first + k * CONT_PITCH + CONT_SIZE, v1 - 0.07)
            else:
                block.box(CONT, u0 + 0.07, v0 + first + k * CONT_PITCH, u1 - 0.07, v0 + first + k * CONT_PITCH + CONT_SIZE)


def stdcell(block, library, name, x, y, pins):
    """Kit cell placed by reference; each pin gets a via and a riser to (net, channel)."""
    cell = library[name]
    block.cell.add(gdstk.Reference(cell, (x, y)))
    rects = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (METAL1[0], 2)]
    for pin, (net, channel) in pins.items():
        at = next(l.origin for l in cell.labels if l.text == pin)
        (x0, y0), (x1, y1) = next(r for r in rects if r[0][0] <= at[0] <= r[1][0] and r[0][1] <= at[1] <= r[1][1])
        xc, yc = snap(x + (x0 + x1) / 2), snap(y + at[1])
        pad = (0.29, 0.21) if x1 - x0 >= 0.29 else (0.21, 0.29)
        block.via1(xc, yc, net, m1=pad)
        block.riser(net, xc, yc, channel, via1=False)
    return x + cell.bounding_box()[1][0] - 0.24


def mim_unit(block, x, y, width, height, top):
    """cap_cmim of width x height at (x, y), its Vmim contacts covered by TopMetal1."""
    block.box(MIM, x, y, x + width, y + height)

    def grid(size):
        count = int((size - 0.72 + 0.84) / 1.26 + 1e-6)
        return count, (size - count * 0.42 - (count - 1) * 0.84) / 2

    (nx, fx), (ny, fy) = grid(width), grid(height)
    for i in range(nx):
        for j in range(ny):
            block.square(VMIM, x + fx + 0.21 + i * 1.26, y + fy + 0.21 + j * 1.26, 0.42)
    cover_x, cover_y = max(nx * 1.26, 1.64), max(ny * 1.26, 1.64)
    x0, y0 = x + width / 2 - cover_x / 2, y + height / 2 - cover_y / 2
    block.box(TOPMETAL1, x0, y0, x0 + cover_x, y0 + cover_y, top)
    return x0, y0, x0 + cover_x, y0 + cover_y


def plate_via(block, x, y, net):
    """Metal5 plate down to a Metal4 spine through two Via4."""
    block.box(METAL4, x - 0.355, y - 0.145, x + 0.355, y + 0.145, net)
    for dx in (-0.21, 0.21):
        block.via4(x + dx, y, net)


def top_via(block, x, y, net):
    """TopMetal1 down to Metal4 through an island of Metal5."""
    block.square(TOPVIA1, x, y, 0.42)
    block.box(METAL5, x - 0.36, y - 0.36, x + 0.36, y + 0.36, net)
    block.box(TOPMETAL1, x - 0.82, y - 0.82, x + 0.82, y + 0.82, net)
    block.box(METAL4, x - 0.36, y - 0.36, x + 0.36, y + 0.36, net)
    for dx in (-0.21, 0.21):
        block.via4(x + dx, y - 0.21, net)
        block.via4(x + dx, y + 0.21, net)


def stack(block, x, y, net):
    """Metal1 up to Metal4 at one point."""
    block.via1(x, y, net, m1=(0.29, 0.29), m2=(0.29, 0.52))
    block.via2(x, y, net)
    block.box(METAL3, x - 0.26, y - 0.145, x + 0.26, y + 0.145, net)
    block.via3(x, y, net)


def read_schematic(path=SCHEMATIC):
    """Sizes (w, l in um) and nets of every MOS and cap_cmim in the schematic, by instance name."""
    devices = {}
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or not words[0].startswith("x"):
            continue
        for i, word in enumerate(words):
            if word in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"):
                values = dict(p.split("=") for p in words[i + 1:] if "=" in p)
                size = [float(re.sub("u$", "", values[k])) for k in ("w", "l")]
                devices[words[0]] = (size[0], size[1], words[1:i], word)
    return devices


def mos_width(w, l, fingers):
    gate_cont = 0.11 if w >= 0.30 else 0.14
    return 2 * (0.23 + gate_cont) + fingers * l + (fingers - 1) * (0.16 + 2 * gate_cont)


GATE_SPINES = {"inp": ["c0", "c2p"], "inn": ["c0", "c2p"], "dn": ["c0", "c1n", "c1p"],
               "dp": ["c0", "c1n", "c1p"], "sw": ["c0", "c2p", "c2"], "sw_b": ["c0", "c2p", "c2"],
               "rst": ["c0", "c2"], "clamp": ["c0", "c2"]}


def draw(library, devices):
    b = Block("residue_amp")
    gap, tap_gap = 0.42, 0.6
    centroid = {"xnp": 4, "xnn": 4, "xpp": 4, "xpn": 4, "xcmp": 2, "xcmn": 2}

    def count(name):
        return centroid.get(name) or max(1, math.ceil(devices[name][0] / FINGER_MAX - 1e-6))

    def size(name):
        return snap(devices[name][0] / count(name)), devices[name][1]

    def fingers(name, gate, outer, inner):
        """One device as fingers on one gate, outer diffusions at both ends where the count is even."""
        n = count(name)
        return (*size(name), [gate] * n, [outer if i % 2 == 0 else inner for i in range(n + 1)])

    def twin(name, nets, twin_name, twin_nets):
        return fingers(name, *nets) + fingers(twin_name, *twin_nets)[2:]

    # delay trims: per stage, (code, switch node, switch, unit caps) in schematic order
    trims = {}
    for name, (w, l, nets, model) in devices.items():
        m = re.fullmatch(r"xt(\d)_(\d)", name)
        if m:
            k, code = int(m.group(1)), m.group(2)
            units = [u for u in devices if re.fullmatch(rf"xc{k}_{code}[a-z]", u)]
            trims.setdefault(k, []).append((f"dly{code}", nets[0], name, units))
    fixed_l = devices["xc1"][1]

    max_n = max(size(d)[0] for d in devices if devices[d][3] == "sg13_lv_nmos")
    max_p = max(size(d)[0] for d in devices if devices[d][3] == "sg13_lv_pmos")

    # channels and rows from the bottom up
    # NMOS and PMOS rise to channels of their own, so their Metal2 risers never meet. Each
    # side's track has a neighbour of the same kind as its twin's over the amplifier, and an
    # empty lane stands where the twin's neighbour has no counterpart. sn runs between dn and dp.
    # The trim nodes keep off each other's lanes and the stage node's, since any coupling
    # between them changes the weight of a trim bit with the others' state.
    c0_top = b.channel("c0", 0.0, [
        "inp dly3", "rst", "inn dly2", "dly1", "clamp", "", "dn dly0", "en", "dp go b1 b2 b3", "",
        "sw vdd", "sw_b"])
    r1_top = snap(c0_top + 0.7 + 0.48 + max_n)
    c1_middle = b.channel("c1n", r1_top + 0.9, [
        "spn t1_3 t2_3 t3_3 t4_3", "vss", "spp t1_2 t2_2 t3_2 t4_2", "", "outn", "", "dn", "sn",
        "dp x1 x2 x3 x4", "t1_1 t2_0 t3_1", "outp", "a1 a2 a3 a4", "vcm", "tn"])
    c1_top = b.channel("c1p", c1_middle - 0.1, [
        "a1 a2 a3 a4", "outn", "vcm t1_3 t2_3 t3_3 t4_3", "outp", "x1 x2 x3 x4", "dn", "spn", "vdd",
        "spp", "dp t1_2 t2_2 t3_2 t4_2", "", "t1_1 t2_0 t3_1"])
    r2_bottom = snap(c1_top + 1.1)
    r2_top = snap(r2_bottom + max_p + 0.48)
    c2_middle = b.channel("c2p", r2_top + 0.2, [
        "inp release0", "vss", "inn release1", "", "rst_b release2", "en_b release3", "sw", "sw_b",
        "go b2", "b1 b3"])
    c2_top = b.channel("c2", c2_middle - 0.1, [
        "rst_b dly0", "en_b dly1", "sw dly2", "sw_b dly3", "go b2 b4", "b1 b3", "go_b",
        "a1 a2 a3 a4", "go1 release0", "done_b release1", "hold1 release2", "hold release3", "en", "rst",
        "amp_go", "clamp", "done"])
    y_cells = snap(c2_top + 0.5)
    b.channel("c3", y_cells + 4.2, ["start go", "clamp_b"])

    def nmos(x, w, l, gates, diffs, **options):
        return mos(b, "n", x, r1_top - max(w, 0.3), w, l, gates, diffs, ("c0", "c1n"), **options)

    def pmos(x, w, l, gates, diffs, **options):
        return mos(b, "p", x, r2_bottom + max(w, 0.3), w, l, gates, diffs, ("c2p", "c1p"),
                   gate_down=False, **options)

    def ptap(x, height=0.6):
        return tap(b, "p", x, r1_top - height, "vss", "c1n", height=height)

    def ntap(x, net, height=0.6):
        return tap(b, "n", x, r2_bottom + height, net, "c1p", up=False, height=height)

    def guard(kind, x0, x1, y_gate, y_sd, net, channel, gate_down):
        """Ring around one pair: 0.7 um beyond its gate contacts, 0.45 um beyond its S/D pads."""
        s = 1 if gate_down else -1
        ys = sorted((y_gate - s * 0.7, y_sd + s * 0.45))
        ring(b, kind, x0 - 0.6, ys[0], x1 + 0.6, ys[1], net)
        y_via = y_sd + s * 0.6
        for x in (x0 - 0.75, x1 + 0.75):
            b.via1(x, y_via, net, m1=(0.22, 0.29))
            b.riser(net, x, y_via, channel, via1=False)

    def twins(draw_row, start, center, parts):
        """Devices from start outwards to the left, and their mirror images to the right of center."""
        x = start
        for w, l, gates, diffs, twin_gates, twin_diffs in parts:
            width = mos_width(w, l, len(gates))
            x -= width
            draw_row(x, w, l, gates, diffs)
            draw_row(2 * center - x - width, w, l, twin_gates[::-1], twin_diffs[::-1])
            x -= gap
        return x + gap

    def row(draw_row, x, parts):
        for w, l, gates, diffs in parts:
            x = draw_row(x, w, l, gates, diffs) + gap
        return x - gap

    # row 1, NMOS: common-centroid pairs at the center, the two sides mirrored about it
    center = 24.0
    w, l = size("xnp")
    pair_n = (w, l, ["sn", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "sn"],
              ["sn", "sn", "dn", "sn", "dp", "sn", "dp", "sn", "dn", "sn", "sn"])
    half = mos_width(w, l, 10) / 2
    x = nmos(center - half, *pair_n) + gap + 0.9
    guard("p", center - half, center + half, r1_top - w, r1_top + 0.2, "vss", "c1n", True)
    right = row(nmos, x, [fingers("xtailn", "en", "tn", "sn"), fingers("xr_sn", "clamp", "sn", "vcm"),
                          fingers("xeqd_n", "sw_b", "dp", "dn")])
    w, l = size("xcmp")
    x = center - half - gap - 0.9 - mos_width(w, l, 6)
    nmos(x, w, l, ["vss", "dp", "dn", "dn", "dp", "vss"], ["vss", "vss", "tn", "vss", "tn", "vss", "vss"])
    for device in (fingers("xeq", "rst", "outn", "outp"), fingers("xeqs_n", "sw_b", "spn", "spp")):
        x -= gap + mos_width(device[0], device[1], len(device[2]))
        nmos(x, *device)
    edge_n = max(center - x, right - center) + tap_gap
    ptap(center - edge_n - 0.3, 1.2)
    ptap(center + edge_n, 1.2)
    x = twins(nmos, center - edge_n - 0.3 - tap_gap, center, [
        twin("xr_spn", ("clamp", "vcm", "spn"), "xr_spp", ("clamp", "vcm", "spp")),
        twin("xswn_n", ("sw", "outn", "dn"), "xswn_p", ("sw", "outp", "dp")),
        twin("xr_dn", ("rst", "vcm", "dn"), "xr_dp", ("rst", "vcm", "dp")),
        twin("xrn_outn", ("rst", "vcm", "outn"), "xrn_outp", ("rst", "vcm", "outp"))])
    x_left = x - tap_gap - 0.3
    ptap(x_left, 1.2)
    x_amp_end = ptap(2 * center - x + tap_gap, 1.2)

    # row 2, PMOS in one vdd well, the sides mirrored. The half-pairs share one active as
    # A-B-B-A, and an off dummy with its gate on the ring's vdd stands between the source groups.
    # Each half then has four source columns with a riser each, so spn and spp see the same wiring.
    w, l = size("xpp")
    pair_p = (w, l, ["spn", "inp", "inp", "vdd", "inn", "inn", "vdd", "inn", "inn", "vdd", "inp", "inp", "spn"],
              ["spn", "spn", "dn", "spn", "spp", "dp", "spp", "spp", "dp", "spp", "spn", "dn", "spn", "spn"])
    half_p = mos_width(w, l, 13) / 2
    x_a = center - half_p
    pmos(x_a, *pair_p, tie=("vdd", 0.85), strap_ends=True)
    guard("n", x_a, center + half_p, r2_bottom + w, r2_bottom - 0.2, "vdd", "c1p", False)
    device = fingers("xeqd_p", "sw", "dn", "dp")
    x = x_a - gap - 0.9 - mos_width(device[0], device[1], len(device[2]))
    pmos(x, *device)
    device = fingers("xeqs_p", "sw", "spp", "spn")
    pmos(center + half_p + gap + 0.9, *device)
    x -= tap_gap + 0.3
    ntap(x, "vdd", 1.2)
    ntap(2 * center - x - 0.3, "vdd", 1.2)
    x = twins(pmos, x - tap_gap, center, [
        twin("xtailp_n", ("en_b", "vdd", "spn"), "xtailp_p", ("en_b", "vdd", "spp")),
        twin("xswp_n", ("sw_b", "outn", "dn"), "xswp_p", ("sw_b", "outp", "dp")),
        twin("xrp_outn", ("rst_b", "vcm", "outn"), "xrp_outp", ("rst_b", "vcm", "outp"))])
    x = min(x - tap_gap - 0.3, x_left)
    ntap(x, "vdd", 1.2)
    x_end = ntap(2 * center - x - 0.3, "vdd", 1.2)
    wells = [(x - 0.4, x_end + 0.4)]
    x_amp_end = max(x_amp_end, x_end)
    x_left = min(x_left, x)

    # delay line, one column a stage
    # The delay line starts 5 um past the amplifier's last taps, so the taps see no
    # switching stage beside them.
    x_delay = x_amp_end + 5.0
    stage_pitch = 11.4
    gates = ["go", "b1", "b2", "b3"]
    for k in range(1, 5):
        x0 = x_delay + (k - 1) * stage_pitch
        a, xk, g = f"a{k}", f"x{k}", gates[k - 1]
        x = ptap(x0) + tap_gap
        x = nmos(x, *size(f"xrail{k}"), ["vdd"], [a, xk]) + gap
        x = nmos(x, *size(f"xsw{k}"), [g], [xk, "vss"]) + gap
        for code, node, switch, units in trims[k]:
            x = nmos(x, *size(switch), [code], [node, "vss"]) + gap
        x = x0 + 0.4
        x = ntap(x, a) + tap_gap
        x = pmos(x, *size(f"xpdn{k}"), ["vss"], [a, xk])
        wells.append((x0, x + 0.4))
        x += 0.4 + 1.8 + 0.4
        well_start = x - 0.4

        # precharge and trim holds, two devices to an active on a shared vdd source
        holds = [(f"xh{k}_{code[-1]}", f"release{code[-1]}", node) for code, node, switch, units in trims[k]]
        names, releases, nodes = zip(*holds)
        x = pmos(x, *size(f"xpre{k}"), [g, releases[0]], [a, "vdd", nodes[0]]) + gap
        x = pmos(x, *size(names[1]), list(releases[1:]), [nodes[1], "vdd", *nodes[2:]]) + tap_gap
        x = ntap(x, "vdd")
        wells.append((well_start, x + 0.4))
    x_right = x_delay + 3 * stage_pitch + 9.6
    for x0, x1 in wells:
        b.box(NWELL, x0, r2_bottom - 1.3, x1, r2_top + 0.1)

    # logic and delay inverters in one row of kit cells
    x = x_left + 0.6
    logic = [
        ("sg13g2_inv_2", {"A": ("rst", "c2"), "Y": ("rst_b", "c2")}),
        ("sg13g2_inv_1", {"A": ("amp_go", "c2"), "Y": ("go_b", "c2")}),
        ("sg13g2_nor2_1", {"A": ("go_b", "c2"), "B": ("rst", "c2"), "Y": ("start", "c3")}),
        ("sg13g2_inv_1", {"A": ("start", "c3"), "Y": ("go1", "c2")}),
        ("sg13g2_inv_1", {"A": ("go1", "c2"), "Y": ("go", "c2")}),
        ("sg13g2_inv_1", {"A": ("done", "c2"), "Y": ("done_b", "c2")}),
        ("sg13g2_nand2_2", {"A": ("go", "c2"), "B": ("done_b", "c2"), "Y": ("en_b", "c2")}),
        ("sg13g2_inv_2", {"A": ("en_b", "c2"), "Y": ("en", "c2")}),
        ("sg13g2_inv_1", {"A": ("done_b", "c2"), "Y": ("hold1", "c2")}),
        ("sg13g2_inv_1", {"A": ("hold1", "c2"), "Y": ("hold", "c2")}),
        ("sg13g2_nand2_2", {"A": ("start", "c3"), "B": ("hold", "c2"), "Y": ("sw_b", "c2")}),
        ("sg13g2_inv_2", {"A": ("sw_b", "c2"), "Y": ("sw", "c2")}),
        ("sg13g2_a21oi_1", {"A1": ("start", "c3"), "A2": ("done", "c2"), "B1": ("rst", "c2"),
                            "Y": ("clamp_b", "c3")}),
        ("sg13g2_inv_2", {"A": ("clamp_b", "c3"), "Y": ("clamp", "c2")}),
    ]
    start = x
    for name, pins in logic:
        x = stdcell(b, library, name, x, y_cells, pins)
    cell_runs = [(start, x)]
    for k in range(1, 5):
        x0 = x_delay + (k - 1) * stage_pitch + 4.0
        x = stdcell(b, library, "sg13g2_inv_1", x0, y_cells, {"A": (f"a{k}", "c2"), "Y": (f"b{k}", "c2")})
        if k == 1:
            for code in range(4):
                x = stdcell(b, library, "sg13g2_or2_1", x, y_cells, {
                    "A": (f"dly{code}", "c2"), "B": ("go", "c3"), "X": (f"release{code}", "c2")})
        if k == 4:
            x = stdcell(b, library, "sg13g2_buf_2", x, y_cells, {"A": ("b4", "c2"), "X": ("done", "c2")})
        cell_runs.append((x0, x))

    # rails, wells and implants across the gaps between kit cells
    for (x0, x1), (u0, u1) in zip(cell_runs, cell_runs[1:]):
        b.box(NWELL, x1, y_cells + 1.75, u0, y_cells + 4.17)
        b.box(PSD, x1 - 0.07, y_cells + 1.76, u0 + 0.07, y_cells + 3.6)
        b.box(PSD, x1 - 0.07, y_cells - 0.18, u0 + 0.07, y_cells + 0.18)
    x_wall = x_left - 1.6
    b.box(METAL1, x_wall - 1.6, y_cells - 0.22, x_right + 2.6, y_cells + 0.22, "vss")
    b.box(METAL1, x_wall - 1.6, y_cells + 3.56, x_right + 2.6, y_cells + 4.0, "vdd")

    # nets that join several channels, the two sides' spines mirrored
    for net, twin, offset in (("inp", "inn", 0.5), ("dn", "dp", 1.0), ("sw", "sw_b", 1.5),
                              ("rst", "clamp", 2.0)):
        b.spine(net, center - offset, GATE_SPINES[net])
        b.spine(twin, center + offset, GATE_SPINES[twin])
    b.spine("en", center + 2.5, ["c0", "c2"])
    b.spine("rst_b", center - 4.0, ["c2p", "c2"])
    b.spine("en_b", center + 4.0, ["c2p", "c2"])
    b.spine("vcm", center - 2.5, ["c1n", "c1p"])
    for net, twin, offset in (("outn", "outp", 3.0), ("spn", "spp", 3.5)):
        b.spine(net, center - offset, ["c1n", "c1p"])
        b.spine(twin, center + offset, ["c1n", "c1p"])
    for k in range(1, 5):
        x0 = x_delay + (k - 1) * stage_pitch
        b.spine(gates[k - 1], x0 + 0.5, ["c0", "c2p", "c2", "c3"] if k == 1 else ["c0", "c2p", "c2"])
        b.spine(f"a{k}", x0 + 1.56, ["c1n", "c1p", "c2"])
        b.spine(f"x{k}", x0 + 5.5, ["c1n", "c1p"])
        for i, (code, node, switch, units) in enumerate(trims[k]):
            b.spine(node, x0 + 2.8 + 0.9 * i, ["c1n", "c1p"])
    for code in range(4):
        b.spine(f"dly{code}", x_delay + 6.4 + 0.6 * code, ["c0", "c2"])
        b.spine(f"release{code}", x_delay + 8.8 + 0.6 * code, ["c2p", "c2"])

    # Delay capacitors over their own stage: the fixed load below the S/D channels and the
    # trim units above the gate channel, so no plate lies over the stage's own tracks.
    y_via = b.track_y("c2", "a1") - 0.2
    y_plate = r1_top + 0.3 - fixed_l - 1.2
    b.box(METAL5, x_delay, y_plate, x_right + 1.4, y_plate + fixed_l + 1.2, "vss")
    plate_via(b, x_right + 1.0, y_plate + 1.0, "vss")
    for k in range(1, 5):
        x0 = x_delay + (k - 1) * stage_pitch
        a = f"a{k}"
        top_via(b, x0 + 1.56, y_via, a)
        fixed = mim_unit(b, x0 + 0.6, y_plate + 0.6, devices[f"xc{k}"][0], devices[f"xc{k}"][1], a)
        y = y_via + 0.36 + 0.3
        covers = []
        for i, (code, node, switch, units) in enumerate(trims[k]):
            rows = (len(units) + 1) // 2
            unit_w, unit_l = devices[units[0]][:2]
            height = 1.2 + rows * unit_l + (rows - 1) * 0.6
            b.box(METAL5, x0, y, x0 + 1.8 + 2 * unit_w, y + height, node)
            for n, unit in enumerate(units):
                covers.append(mim_unit(b, x0 + 0.6 + (n % 2) * (unit_w + 0.6),
                                       y + 0.6 + (n // 2) * (unit_l + 0.6), *devices[unit][:2], a))
            xs = x0 + 2.8 + 0.9 * i
            b.box(METAL4, xs - 0.1, b.track_y("c1n", node), xs + 0.1, y + 0.3, node)
            plate_via(b, xs, y + 0.3, node)
            y += height + 0.4
        # Unit covers closer than the 1.64 um TopMetal1 space are joined into one sheet, and a
        # strip joins the sheet to the fixed load through the top via.
        x_min = min(c[0] for c in covers)
        x_max = max(c[2] for c in covers)
        b.box(TOPMETAL1, x_min, min(c[1] for c in covers), x_max, max(c[3] for c in covers), a)
        b.box(TOPMETAL1, x0 + 0.74, fixed[1] + 1.0, x0 + 2.38, min(c[1] for c in covers) + 1.64, a)

    # supply spines at both ends
    for x_vss, x_vdd in ((x_wall, x_wall - 1.0), (x_right + 1.0, x_right + 2.0)):
        b.box(METAL4, x_vss - 0.3, 0.2, x_vss + 0.3, y_cells + 0.3, "vss")
        b.box(METAL4, x_vdd - 0.3, 0.2, x_vdd + 0.3, y_cells + 4.0, "vdd")
        right = x_vss > 0 and x_vss > x_delay
        for channel in ("c1n", "c2p") if right else ("c1n",):
            b.spine("vss", x_vss, [channel])
        for channel in ("c0", "c1p") if right else ("c1p",):
            b.spine("vdd", x_vdd, [channel])
        stack(b, x_vss, y_cells, "vss")
        stack(b, x_vdd, y_cells + 3.78, "vdd")

    # matched routing of the two sides
    for channel, net, twin in (("c0", "inp", "inn"), ("c2p", "inp", "inn"), ("c0", "dn", "dp"),
                               ("c1n", "dn", "dp"), ("c1n", "outn", "outp"), ("c1n", "spn", "spp"),
                               ("c1p", "dn", "dp"), ("c1p", "outn", "outp"), ("c1p", "spn", "spp"),
                               ("c0", "sw", "sw_b")):
        b.mirror(channel, net, twin, center)

    # ports
    for net in ("inp", "inn", "dly0", "dly1", "dly2", "dly3"):
        b.port(net, "c0")
    for net in ("outp", "outn", "vcm"):
        b.port(net, "c1n")
    for net in ("amp_go", "rst"):
        b.port(net, "c2")
    b.port("vss", at=(x_wall, 1.0))
    b.port("vdd", at=(x_wall - 1.0, 1.0))
    return b


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/residue_amp.gds"
    kit = gdstk.read_gds(STDCELL_GDS)
    library = {cell.name: cell for cell in kit.cells}
    block = draw(library, read_schematic(sys.argv[2] if len(sys.argv) > 2 else SCHEMATIC))
    block.draw_tracks()
    errors = block.check()
    for error in errors[:40]:
        print("spacing:", error)
    lib = gdstk.Library("residue_amp", unit=1e-6, precision=5e-9)
    lib.add(block.cell, *block.cell.dependencies(True))
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    lib.write_gds(out)
    print(f"{out}: {len(errors)} spacing errors")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
