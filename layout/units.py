"""Drawing units of the ISEMO mirrors on sky130A, with klayout.db.

A cell is drawn as rows of elements (MOS strips, taps, res_high_po bodies, MIMs). Every element
brings its terminals out as pins on met1: source and drain contacts upwards, gates (on a poly bar
under the diffusion) and bottom resistor heads downwards. Each pin's met1 strap ends on its net's
horizontal met2 track in the channel above (up) or below (down) its row; a net that has tracks in
more than one channel gets one vertical met3 spine that joins them. A MIM's plates come out as
met3 (bottom) and met4 (top) tails that start their net's spine; MIMs may stack beside taller
elements (MimStack), and no other spine crosses their plates. nfets whose bulk is their source
sit in isolated p-wells over a deep n-well (Iso). Sizes and nets are read from the schematic
(read_cell), so a resize there redraws with no edit here.

All geometry is in integer nm on the 5 nm grid; rule figures beside each size.
"""
import re

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "label": (68, 5), "dnwell": (64, 18),
}

# --- rule figures used (nm) ---------------------------------------------------------------------
CUT = 170            # licon and mcon
COL = 290            # contact column: 60 licon-gate (licon.11) + 170 + 60 diff enclosure
BAR_GAP = 170        # poly bar below the diffusion (poly.4: 75; poly.8 end cap 130; li.3 170 to the contacts)
BAR_H = 370          # bar: licon 170 + 100 each side (poly enclosure 50/80, npc 100)
STRAP = 260          # met1 strap: via1 150 + 2 x 55 (via.4a)
TRACK = 280          # met2 track: via1 150 + 2 x 65, via2 200 + 2 x 40 (via2.4)
PITCH = 700          # met2 track pitch (m2.2: 140)
SPINE = 400          # met3 spine: via2 200 + 2 x 100 (m3.4 65, via2.5 85)
SPINE_PITCH = 800    # met3 spine pitch (m3.2: 300)
SUPPLIES = {"vdd", "vss"}
SUPPLY_GAP = 200     # licon to gate on a supply column (licon.11: 55)
COL_MCONS = 2        # mcons at the upper end of each contact column (li carries the rest)
GATE_PIN = 2500      # a gate strap about every 2.5 um of gate bar (the li bar joins the rest)


def snap(v):
    """Round to the 5 nm manufacturing grid."""
    return int(round(v / 5.0)) * 5


def nm(um):
    return snap(float(um) * 1000)


# --- schematic ------------------------------------------------------------------------------------
class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params
        self.kind = model.replace("sky130_fd_pr__", "")

    @property
    def w(self):
        return nm(self.params["w"])

    @property
    def l(self):
        return nm(self.params["l"])


def read_cell(path, name):
    """Ports (as spelled on the .subckt line) and devices of one subcircuit; nets in lower case."""
    lines, text = [], open(path).read().splitlines()
    for line in text:
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = words[2:], True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0][0].lower() == "x":
            params = dict(w.lower().split("=", 1) for w in words if "=" in w)
            plain = [w for w in words[1:] if "=" not in w]
            devices.append(Device(words[0].lower(), [n.lower() for n in plain[:-1]], plain[-1].lower(), params))
    if ports is None:
        raise SystemExit(f"{path}: no subcircuit {name}")
    return ports, devices


# --- canvas ---------------------------------------------------------------------------------------
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.regions = {key: db.Region() for key in LAYERS}

    def box(self, layer, x1, y1, x2, y2):
        self.regions[layer].insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cut(self, layer, cx, cy, size):
        h = size // 2
        self.box(layer, cx - h, cy - h, cx - h + size, cy - h + size)

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS["label"])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        closing = {"nsdm": 190, "psdm": 190, "lvtn": 190, "nwell": 640, "npc": 140, "rpm": 420}
        for key, region in self.regions.items():
            region = region.merged()
            if key in closing:   # fill notches under the spacing rule of the layer (merge as the rule asks)
                d = closing[key]
                region = region.sized(d).sized(-d)
            self.cell.shapes(self.layout.layer(*LAYERS[key])).insert(region)
        self.layout.write(path)


class Pin:
    """A terminal brought out on met1 at x, from y (inside the element's met1), to the channel above
    ('up') or below ('down'); or a spine anchor ('m3': a met3 tail, 'm4': a via3 pad) at x, y."""

    def __init__(self, net, x, y, way):
        self.net, self.x, self.y, self.way = net, x, y, way


# --- elements (local frame: x from 0 to width, y = 0 at the row's base line) --------------------
class Strip:
    """One diffusion with gates across it: cols[i] | gates[i] | cols[i+1] ...
    kind 'n' or 'p', lvt for nfet_01v8_lvt; w the diffusion height (finger width), l gate length.
    Every column is contacted (licons along it, li, met1 from its upper end)."""

    def __init__(self, kind, lvt, w, l, cols, gates, bulk, name="", wide=False):
        assert len(cols) == len(gates) + 1
        self.kind, self.lvt, self.w, self.l, self.cols, self.gates = kind, lvt, w, l, cols, gates
        self.bulk, self.name = bulk, name
        x, self.col_x, self.gate_x, self.licon_x = 0, [], [], []
        for i, net in enumerate(cols):
            # a contact on a supply net keeps SUPPLY_GAP from the gates beside it: its li runs
            # the finger's width, and at 60 nm its coupling to the gate was 0.07 fF/um a side;
            # wide: every column does (a matched finger has its dummy's shape)
            g = SUPPLY_GAP if net in SUPPLIES or wide else 60
            lg, rg = (g if i > 0 else 60), (g if i < len(gates) else 60)
            width = lg + CUT + rg
            if 0 < i < len(gates) and gates[i - 1] != gates[i]:
                width = max(width, 250 + max(l, BAR_H) - l)   # two gate bars 250 apart (poly.2)
            self.col_x.append((x, x + width))
            self.licon_x.append(x + lg + (width - lg - CUT - rg) // 2 // 5 * 5)
            x += width
            if i < len(gates):
                self.gate_x.append((x, x + l))
                x += l
        self.width = x
        self.ylo, self.yhi = -(BAR_GAP + BAR_H + 20), w + 180

    def draw(self, c, ox, oy):
        w, pins = self.w, []
        c.box("diff", ox, oy, ox + self.width, oy + w)
        c.box("nsdm" if self.kind == "n" else "psdm", ox - 125, oy - 125, ox + self.width + 125, oy + w + 125)
        if self.lvt:
            c.box("lvtn", ox - 180, oy - 180, ox + self.width + 180, oy + w + 180)
        # contacts: licons 170 at 340 pitch, >= 60 inside the diffusion; mcons at 360 pitch
        n = max(1, (w - 120 - CUT) // 340 + 1)
        y0 = snap((w - (2 * n - 1) * CUT) / 2)
        licons = [y0 + k * 340 for k in range(n)]
        li_lo, li_hi = licons[0] - 80, licons[-1] + CUT + 80          # li.5: 80 past the licons
        m = max(1, (li_hi - li_lo - CUT) // 360 + 1)
        m0 = li_lo + snap((li_hi - li_lo - (m * CUT + (m - 1) * 190)) / 2)
        for i, (x1, x2) in enumerate(self.col_x):
            cx = ox + self.licon_x[i] + CUT // 2 // 5 * 5
            for ly in licons:
                c.box("licon", cx - 85, oy + ly, cx + 85, oy + ly + CUT)
            c.box("li", cx - 85, oy + li_lo, cx + 85, oy + li_hi)
            # li runs the column's length; met1 starts at its upper end only, so that it does not
            # run beside the gates (met1 along a column doubled its coupling to the gate)
            k0 = max(0, m - COL_MCONS)
            for k in range(k0, m):
                c.box("mcon", cx - 85, oy + m0 + k * 360, cx + 85, oy + m0 + k * 360 + CUT)
            lo = m0 + k0 * 360 - 60
            top = max(m0 + (m - 1) * 360 + CUT + 60, lo + 330)               # m1.6: 0.083 um2
            c.box("met1", cx - STRAP // 2, oy + lo, cx + STRAP // 2, oy + top)
            pins.append(Pin(self.cols[i], cx, oy + lo, "up"))
        # gates, and one poly bar under each run of gates on the same net
        bar_top, bar_bot = -BAR_GAP, -BAR_GAP - BAR_H
        for g1, g2 in self.gate_x:
            c.box("poly", ox + g1, oy + bar_bot, ox + g2, oy + w + 130)            # poly.8: 130 end cap
        runs, i = [], 0
        while i < len(self.gates):
            j = i
            while j + 1 < len(self.gates) and self.gates[j + 1] == self.gates[i]:
                j += 1
            runs.append((i, j))
            i = j + 1
        for i, j in runs:
            centres = [ox + snap((self.gate_x[k][0] + self.gate_x[k][1]) / 2) for k in range(i, j + 1)]
            x1 = min(ox + self.gate_x[i][0], centres[0] - 85 - 100)            # licon.8: poly 50/80 round the licon
            x2 = max(ox + self.gate_x[j][1], centres[-1] + 85 + 100)
            c.box("poly", x1, oy + bar_bot, x2, oy + bar_top)
            ly = oy + bar_bot + 100
            for cx in centres:
                c.box("licon", cx - 85, ly, cx + 85, ly + CUT)
            # the li bar joins the run's gates; met1 comes down from about one finger in every
            # GATE_PIN nm of bar (always from the first and the last)
            step = max(1, round(GATE_PIN / (self.l + COL)))
            picks = sorted(set(centres[::step] + centres[-1:]))
            for cx in picks:
                c.box("mcon", cx - 85, ly, cx + 85, ly + CUT)
                c.box("met1", cx - STRAP // 2, ly - 100, cx + STRAP // 2, ly + CUT + 60)   # m1.6
                pins.append(Pin(self.gates[i], cx, ly + CUT + 60, "down"))
            c.box("li", centres[0] - 85 - 80, ly - 80, centres[-1] + 85 + 80, ly + CUT + 80)
            c.box("npc", centres[0] - 85 - 100, ly - 100, centres[-1] + 85 + 100, ly + CUT + 100)
        return pins


class Tap:
    """Substrate (ptap, p+) or well (ntap, n+) tap: one licon column, brought up on met1."""

    def __init__(self, kind, net, h):
        self.kind, self.net, self.h = kind, net, max(410, h)
        self.width, self.ylo, self.yhi = 410, -200, self.h + 200
        self.bulk = net

    def draw(self, c, ox, oy):
        h = self.h
        c.box("tap", ox, oy, ox + 410, oy + h)
        c.box("psdm" if self.kind == "ptap" else "nsdm", ox - 125, oy - 125, ox + 410 + 125, oy + h + 125)
        n = max(1, (h - 240 - CUT) // 340 + 1)                          # 120 tap enclosure of licon
        y0 = snap((h - (2 * n - 1) * CUT) / 2)
        cx = ox + 205
        for k in range(n):
            c.box("licon", cx - 85, oy + y0 + k * 340, cx + 85, oy + y0 + k * 340 + CUT)
        li_lo, li_hi = y0 - 80, y0 + (2 * n - 1) * CUT + 80
        c.box("li", cx - 85, oy + li_lo, cx + 85, oy + li_hi)
        m = max(1, (li_hi - li_lo - CUT) // 360 + 1)
        m0 = li_lo + snap((li_hi - li_lo - (m * CUT + (m - 1) * 190)) / 2)
        for k in range(m):
            c.box("mcon", cx - 85, oy + m0 + k * 360, cx + 85, oy + m0 + k * 360 + CUT)
        c.box("met1", cx - STRAP // 2, oy + m0 - 60, cx + STRAP // 2, oy + m0 + (m - 1) * 360 + CUT + 60)
        return [Pin(self.net, cx, oy + m0 - 60, "up")]


class Res:
    """res_high_po_0p35 of body length l (nm): 0.35 poly, 2.0 um licon heads; poly.res marks the
    body between the heads' licon edges (Magic reads l from it), rpm 1.27 wide (rpm.1a), psdm and
    npc over all of it. Top head 'up', bottom head 'down'."""

    HEAD = 2080

    def __init__(self, l, top, bottom, name=""):
        self.l, self.top, self.bottom, self.name = l, top, bottom, name
        self.width = 350
        self.ylo, self.yhi = -200, 2 * self.HEAD + l + 200
        self.bulk = None

    def draw(self, c, ox, oy):
        l, H, pins = self.l, self.HEAD, []
        top = 2 * H + l
        c.box("poly", ox, oy, ox + 350, oy + top)
        c.box("polyres", ox, oy + H, ox + 350, oy + H + l)
        c.box("npc", ox - 95, oy - 95, ox + 445, oy + top + 95)
        c.box("rpm", ox - 460, oy - 200, ox + 810, oy + top + 200)
        c.box("psdm", ox - 460, oy - 200, ox + 810, oy + top + 200)
        for y1, net, way in ((0, self.bottom, "down"), (H + l - 80, self.top, "up")):
            c.box("licon", ox + 80, oy + y1 + 80, ox + 270, oy + y1 + 2080)
            c.box("li", ox, oy + y1, ox + 350, oy + y1 + 2160)
            m = (2000 - CUT) // 360 + 1
            m0 = y1 + 80 + snap((2000 - (m * CUT + (m - 1) * 190)) / 2)
            for k in range(m):
                c.box("mcon", ox + 90, oy + m0 + k * 360, ox + 260, oy + m0 + k * 360 + CUT)
            mlo, mhi = m0 - 60, m0 + (m - 1) * 360 + CUT + 60
            c.box("met1", ox + 175 - STRAP // 2, oy + mlo, ox + 175 + STRAP // 2, oy + mhi)
            pins.append(Pin(net, ox + 175, oy + (mhi if way == "down" else mlo), way))
        return pins


class Mim:
    """cap_mim_m3_1, w x l (nm): capm over a met3 bottom plate (200 enclosure, capm.3). The top
    plate is contacted by one column of via3 (capm.4: 140 inside capm) under a met4 strip, 1 um
    right of the plate's centre: met4 over the plate counts as wiring between the plates in
    Magic (10.9 fF for a 10 x 10 plate under a full met4 sheet, 3.7 fF with one strip), and the
    capm plate itself spreads the current. The bottom plate leaves as a met3 tail 1 um left of
    the centre; the top plate's met4 strip goes on down to a via3 1.8 um below the plate
    (capm.2b_a: other met3 1.2 um from the plate). Both tails start their nets' spines."""

    def __init__(self, w, l, top, bottom, name=""):
        self.w, self.l, self.top, self.bottom, self.name = w, l, top, bottom, name
        self.width = w + 400
        self.ylo, self.yhi = -2200, l + 400
        self.bulk = None
        self.plates = [(0, self.width)]

    def draw(self, c, ox, oy):
        w, l = self.w, self.l
        mid = ox + snap((w + 400) / 2)
        c.box("met3", ox, oy, ox + w + 400, oy + l + 400)
        c.box("capm", ox + 200, oy + 200, ox + 200 + w, oy + 200 + l)
        xt, xb = mid + 1000, mid - 1000
        c.box("met4", xt - 200, oy - 1800 - 200, xt + 200, oy + l + 100)
        for j in range((l - 600) // 800 + 1):
            c.cut("via3", xt, oy + 500 + j * 800, 200)
        c.cut("via3", xt, oy - 1800, 200)
        c.box("met3", xt - 200, oy - 1800 - 200, xt + 200, oy - 1800 + 200)
        return [Pin(self.bottom, xb, oy, "m3"), Pin(self.top, xt, oy - 1800, "m4")]


class Iso:
    """nfets in isolated p-wells over one deep n-well: islands [(net, devices)], each a p-well hole
    in an n-well ring tied to supply, its p-well tapped to net (the devices' source and bulk).
    Every strip (two fingers on a shared drain, or one) has a p-tap as tall as its diffusion on
    either side: Magic's LU.2.1 reaches only 1.68 um from a p-tap contact in a deep n-well (2 x
    840 nm grown from the licons). Islands are apart by an n-well bar.
    Figures: n-well over the deep n-well's edge 400 outside and 1030 inside (nwell.5a, nwell.6),
    deep n-well at least 3 um wide (dnwell.2), n-diffusion 340 and p-tap 130 from n-well (400
    here), one n-tap in the ring (nwell.4). Other n-wells keep 4.5 um from the deep n-well
    (nwell.7): build() spaces the rows so."""

    GAP = 600          # p-tap to diffusion (as GAP_SAME)
    EDGE = 400         # diffusion or tap to the n-well of the ring or a bar
    BAR = 840          # n-well bar between islands (nwell.1)
    OUT, IN = 400, 1030  # n-well over the deep n-well's edge, outside and inside

    def __init__(self, islands, supply="vdd", name="iso"):
        """islands: [(p-well net, [devices])]: each device's bulk and source on that net."""
        self.supply, self.name, self.bulk = supply, name, None
        reach = 2 * 840 - (410 - 290) - self.GAP      # into the diffusion from the tap's licons
        self.islands = []
        for net, devs in islands:
            for d in devs:
                if d.nets[2] != net or d.nets[3] != net:
                    raise SystemExit(f"{d.name}: source {d.nets[2]}, bulk {d.nets[3]}: not the p-well net {net}")
            strips = parallel(devs, max_len=2000)          # two fingers on a shared drain where they can
            if any(s.width > 2 * reach for s in strips):
                strips = [st for d in devs for st in parallel([d], max_len=0)]
            for st in strips:
                if st.width > 2 * reach:
                    raise SystemExit(f"{st.name}: {st.width} nm of diffusion between two p-taps, over "
                                     f"{2 * reach} (LU.2.1 in a deep n-well)")
            self.islands.append((net, strips))
        self.h = max(st.w for _, strips in self.islands for st in strips)
        ring = self.OUT + self.IN + self.EDGE
        x, self.place, self.holes = ring, [], []
        for k, (net, strips) in enumerate(self.islands):
            if k:
                x += 2 * self.EDGE + self.BAR
            x0 = x
            els = [Tap("ptap", net, self.h)]
            for s in strips:
                els += [s, Tap("ptap", net, self.h)]
            for i, e in enumerate(els):
                if i:
                    x += self.GAP
                self.place.append((e, x))
                x += e.width
            self.holes.append((x0 - self.EDGE, x + self.EDGE))
        self.width = x + ring
        self.dnw = (-self.EDGE - self.IN, self.h + self.EDGE + self.IN)     # deep n-well, y
        self.nw = (self.dnw[0] - self.OUT, self.dnw[1] + self.OUT)           # ring, y
        self.ylo, self.yhi = self.nw

    def draw(self, c, ox, oy):
        pins = []
        for e, x in self.place:
            pins += e.draw(c, ox + x, oy)
        W = self.width
        c.box("dnwell", ox + self.OUT, oy + self.dnw[0], ox + W - self.OUT, oy + self.dnw[1])
        ring = db.Region(db.Box(ox, oy + self.nw[0], ox + W, oy + self.nw[1]))
        for x1, x2 in self.holes:
            ring -= db.Region(db.Box(ox + x1, oy - self.EDGE, ox + x2, oy + self.h + self.EDGE))
        c.regions["nwell"].insert(ring)
        # the ring's n-tap in its left side, brought up on met1
        t = Tap("ntap", self.supply, min(self.h, 2000))
        pins += t.draw(c, ox + (self.OUT + self.IN + self.EDGE - 410) // 2 // 5 * 5, oy + (self.h - t.h) // 2 // 5 * 5)
        return pins


class MimStack:
    """MIMs one above the other, bottom first, in a row of taller elements (resistors). Each MIM
    sits right of those below it far enough that its two tails (met3 spines, straight down) pass
    1.6 um clear of their capm (capm.2b), and 3.4 um above the plate below it, so that its via3
    pad (1.8 um under its plate) keeps 1.6 um from that one's capm. build() keeps every other
    spine that crosses the row 1.6 um clear of the plates."""

    def __init__(self, mims, name="mims"):
        self.mims, self.name, self.bulk = mims, name, None
        self.at, edge, y = [], 0, 0
        for k, m in enumerate(mims):
            # lower tail at the plate's centre - 1000: SPINE / 2 + 1400 past every plate below
            x = 0 if not k else max(0, edge + 1400 + SPINE // 2 + 1000 - snap(m.width / 2))
            self.at.append((x, y))
            edge = max(edge, x + m.width)
            y += m.l + 400 + 3400
        self.width = edge
        self.ylo = -2200
        self.yhi = max(y0 + m.yhi for m, (x0, y0) in zip(mims, self.at))
        self.plates = [(x0, x0 + m.width) for m, (x0, y0) in zip(mims, self.at)]

    def draw(self, c, ox, oy):
        pins = []
        for m, (x0, y0) in zip(self.mims, self.at):
            pins += m.draw(c, ox + x0, oy + y0)
        return pins


# --- building MOS elements from the schematic ----------------------------------------------------
def mos_kind(dev):
    if dev.kind.startswith("nfet"):
        return "n", dev.kind.endswith("_lvt")
    if dev.kind.startswith("pfet"):
        return "p", False
    raise ValueError(f"{dev.name}: {dev.kind} is not a MOS")


def unit(dev, nf=1, flip=False):
    """One schematic MOS as an nf-finger strip (fingers of w/nf; LVS merges them back)."""
    kind, lvt = mos_kind(dev)
    d, g, s, b = dev.nets
    if dev.w % nf or (dev.w // nf) % 5:
        raise ValueError(f"{dev.name}: w {dev.w} nm does not split into {nf} fingers on the grid")
    a, z = (d, s) if flip else (s, d)
    cols = [a if i % 2 == 0 else z for i in range(nf + 1)]
    return Strip(kind, lvt, dev.w // nf, dev.l, cols, [g] * nf, b, dev.name)


def dummy(dev, net, w=None):
    """A unit like dev (w wide, default dev's) with gate, source, drain and bulk on one net
    (netgen drops it)."""
    kind, lvt = mos_kind(dev)
    return Strip(kind, lvt, w or dev.w, dev.l, [net, net], [net], net, dev.name + "_dummy")


def part(dev, split=1, flip=False):
    """One finger of w/split of a schematic MOS (split of them, drawn apart, make the device; LVS
    merges them back). Every column keeps SUPPLY_GAP from the gate, so a finger has its dummy's
    shape. Source on the left, drain on the right; flip turns it over."""
    kind, lvt = mos_kind(dev)
    d, g, s, b = dev.nets
    if dev.w % (5 * split):
        raise ValueError(f"{dev.name}: w {dev.w} nm does not split into {split} on the grid")
    return Strip(kind, lvt, dev.w // split, dev.l, [d, s] if flip else [s, d], [g], b, dev.name, wide=True)


def centroid_array(name, plan, groups, net, tap_kind, split=2):
    """A two-dimensional common-centroid array of matched units from a text map.

    plan: the map's rows, top first, one letter a finger, '.' a dummy finger, '|' a tap column, as
        "2 p | 1 1 | p 2"; groups: {letter: [devices]}, all of one model, w and l.
    split 2: each device is two half-width fingers at places point-symmetric about the array's
        centre, so that every device, and so every group, has its centroid there.
    split 1: each device is one whole-width finger; a group's places are point-symmetric about
        the centre as a set (its centroid is there), and a group of one device has its mirrored
        place held by another group of one (the two share their centroid at the centre).
    Either way a linear gradient in x or y cancels between the groups. Every row holds the same
    sequence of fingers and taps, with a dummy and a tap at each end and a row of dummies above
    and below, so every finger has the same neighbours: a finger on one side, a tap on the other,
    a finger row above and below, all at one pitch (the rows are a band that build() spaces
    evenly). A finger before a tap column is turned over, so that each finger has its source at
    a tap and its drain towards its neighbour.
    Returns the rows, bottom first, and {(row from the top, finger column): device}."""
    grid = [line.split() for line in plan]
    cols = [[k for k, t in enumerate(row) if t != "|"] for row in grid]
    pattern = ["|" if t == "|" else "f" for t in grid[0]]
    if any(["|" if t == "|" else "f" for t in row] != pattern for row in grid):
        raise SystemExit(f"{name}: every row of the array map needs the same fingers and taps")
    R, C = len(grid), len(cols[0])
    letter = {(r, c): grid[r][cols[r][c]] for r in range(R) for c in range(C)}
    if set(letter.values()) - {"."} != set(groups):
        raise SystemExit(f"{name}: the map's letters {sorted(set(letter.values()) - {'.'})} are not the groups "
                         f"{sorted(groups)}")
    every = [d for devs in groups.values() for d in devs]
    sizes = {(d.model, d.w, d.l) for d in every}
    if len(sizes) != 1:
        raise SystemExit(f"{name}: the matched units differ in model or size: {sorted(sizes)}")
    cr, cc = (R - 1) / 2, (C - 1) / 2
    twin = lambda p: (R - 1 - p[0], C - 1 - p[1])
    where = {}
    for ch, devs in groups.items():
        spots = sorted((p for p in letter if letter[p] == ch),
                       key=lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, p))
        if len(spots) != split * len(devs):
            raise SystemExit(f"{name}: {len(devs)} devices of group {ch} need {split * len(devs)} fingers in "
                             f"the map, which has {len(spots)}")
        devs = sorted(devs, key=lambda d: d.name)
        if split == 2:
            for p in spots:
                if letter[twin(p)] != ch:
                    raise SystemExit(f"{name}: {ch} at row {p[0]} column {p[1]} has no twin at the mirrored place")
            for dev, p in zip(devs, [p for p in spots if p < twin(p)]):
                where[p] = where[twin(p)] = dev
        elif split == 1:
            for p in spots:
                other = letter[twin(p)]
                if other != ch and not (len(devs) == 1 and other != "." and len(groups[other]) == 1):
                    raise SystemExit(f"{name}: {ch} at row {p[0]} column {p[1]} has {other} at the mirrored place")
            for dev, p in zip(devs, spots):
                where[p] = dev
        else:
            raise ValueError(f"{name}: split {split} (1 or 2)")
    first = [k for k, t in enumerate(grid[0]) if t != "|"]
    # a finger whose right neighbour in the map is a tap column (or the end) is turned over
    flips = [k + 1 == len(grid[0]) or grid[0][k + 1] == "|" for k in first]
    proto = every[0]
    fw = proto.w // split
    tap = lambda: Tap(tap_kind, net, fw)
    finger = lambda p, flip: dummy(proto, net, fw) if letter[p] == "." else part(where[p], split, flip)

    def row(els, rname):
        seq, it = [], iter(els)
        for t in pattern:
            seq.append(tap() if t == "|" else next(it))
        r = Row([dummy(proto, net, fw), tap()] + seq + [tap(), dummy(proto, net, fw)], rname, taps=False)
        r.band = name
        return r

    rows = [row([dummy(proto, net, fw) for _ in range(C)], f"{name}_dummies")]
    for r in reversed(range(R)):
        rows.append(row([finger((r, c), flips[c]) for c in range(C)], f"{name}{R - r}"))
    rows.append(row([dummy(proto, net, fw) for _ in range(C)], f"{name}_dummies"))
    # the centroid of every group (with split 1, of every group of more than one) at the centre
    # (map units; the band keeps the pitch even)
    for ch in groups:
        if split == 1 and len(groups[ch]) == 1:
            continue
        spots = [p for p in letter if letter[p] == ch]
        if sum(p[0] - cr for p in spots) != 0 or sum(p[1] - cc for p in spots) != 0:
            raise SystemExit(f"{name}: the centroid of {ch} is off the centre")
    return rows, where


def array_map(plan, where):
    """The map with each finger's device name, top row first (for a report of the array)."""
    grid = [line.split() for line in plan]
    out = []
    for r, row in enumerate(grid):
        c, words = 0, []
        for t in row:
            if t == "|":
                words.append("|")
            else:
                words.append(where[(r, c)].name if (r, c) in where else "dummy")
                c += 1
        out.append(" ".join(f"{w:6}" for w in ["dummy", "|"] + words + ["|", "dummy"]))
    return out


# --- rows ---------------------------------------------------------------------------------------------
GAP_SAME = 600        # diffusion to diffusion in one well (difftap.3 270; implants 2 x 125 + nsdm.1 380 ... merged)
GAP_WELL = 2000       # across a well edge (nwell.2a 1270 + 2 x 180; ndiff to nwell 340 + 180)
GAP_RES = 650         # resistor to resistor (rpm merged, npc.2)


def well_of(el):
    """The net of the nwell an element sits in, or None for the substrate."""
    if isinstance(el, Strip) and el.kind == "p":
        return el.bulk
    if isinstance(el, Tap) and el.kind == "ntap":
        return el.net
    return None


def domain(el):
    """What tap an element needs: ('n', well net) in an nwell, ('p', None) on the substrate."""
    wl = well_of(el)
    if wl is not None:
        return ("n", wl)
    if isinstance(el, Strip) or (isinstance(el, Tap) and el.kind == "ptap"):
        return ("p", None)
    return None


def gap(p, e):
    if isinstance(e, Iso) or isinstance(p, Iso):
        other = p if isinstance(e, Iso) else e
        if isinstance(other, (Mim, MimStack)):
            return 4000
        if well_of(other) is not None:
            return 4500 - Iso.OUT + 180          # nwell.7, the other n-well 180 past its diffusion
        return GAP_SAME if isinstance(other, (Strip, Tap)) else 1500
    if isinstance(e, Res) and isinstance(p, Res):
        return GAP_RES
    if isinstance(e, (Mim, MimStack)) or isinstance(p, (Mim, MimStack)):
        return 4000
    if isinstance(e, Res) or isinstance(p, Res):
        return 1500
    return GAP_SAME if well_of(e) == well_of(p) else GAP_WELL


LU = 12000   # every diffusion within 15 um of a tap of its kind (Magic's LU.2, LU.3)


class Row:
    """Elements side by side, left to right. With taps=True the row adds a substrate tap at each
    end (when it holds nfets), an ntap at the start of each nwell run, and more taps wherever a
    diffusion would lie over LU from the last tap of its kind; with taps=False the caller places
    them (a matched array keeps its symmetry)."""

    def __init__(self, elements, name="", ground="vss", taps=True):
        self.name = name
        tap_h = max([e.w for e in elements if isinstance(e, Strip)] or [1000])
        self.tap_h = tap_h = min(max(tap_h, 410), 2000)
        out, xs, x, last = [], [], 0, {}

        def put(e):
            nonlocal x
            if out:
                x += gap(out[-1], e)
            out.append(e)
            xs.append(x)
            x += e.width
            if isinstance(e, Tap):
                last[domain(e)] = x

        def tap(dom):
            return Tap("ntap", dom[1], tap_h) if dom[0] == "n" else Tap("ptap", ground, tap_h)

        if taps and any(domain(e) == ("p", None) for e in elements):
            put(tap(("p", None)))
        for e in elements:
            dom = domain(e)
            if taps and dom is not None and not isinstance(e, Tap):
                fresh = dom[0] == "n" and (not out or domain(out[-1]) != dom)
                after_tap = bool(out) and isinstance(out[-1], Tap) and domain(out[-1]) == dom   # one tap, both sides
                if fresh or dom not in last or (x + gap(out[-1], e) + e.width - last[dom] > LU and not after_tap):
                    put(tap(dom))
            put(e)
            if taps and dom is not None and e.width > LU // 2 and not isinstance(e, Tap):
                put(tap(dom))
        if taps and any(domain(e) == ("p", None) for e in elements) and not isinstance(out[-1], Tap):
            put(tap(("p", None)))
        self.elements, self.xs, self.width = out, xs, x
        self.ylo = min(e.ylo for e in out)
        self.yhi = max(e.yhi for e in out)
        # n-well and deep n-well extents over the row's base line (build() keeps them 4.5 um apart)
        wells = [(-180, max(getattr(e, "w", 0), getattr(e, "h", 0), 500) + 180) for e in out if well_of(e)]
        self.nw = (min(a for a, b in wells), max(b for a, b in wells)) if wells else None
        isos = [e.dnw for e in out if isinstance(e, Iso)]
        self.dnw = (min(a for a, b in isos), max(b for a, b in isos)) if isos else None


# --- assembly and routing -------------------------------------------------------------------------
def _pack(intervals):
    """Left-edge track assignment: {net: track index}, intervals (net, x1, x2)."""
    ends, tracks = [], {}
    for net, x1, x2 in sorted(intervals, key=lambda t: (t[1], t[2])):
        for k, end in enumerate(ends):
            if end + 300 <= x1:
                ends[k], tracks[net] = x2, k
                break
        else:
            tracks[net] = len(ends)
            ends.append(x2)
    return tracks, len(ends)


def build(name, rows, ports, out, row_gap=1500):
    """Place rows bottom-up, centred, with a channel of met2 tracks under and over each; join every
    net's tracks with a met3 spine; label the ports on met1. Returns (canvas, size in nm)."""
    c = Canvas(name)
    width = max(r.width for r in rows)
    # pins of every row in a local frame (row base at 0), then by sub-channel:
    # channel 2r = under row r ('down' pins), 2r+1 = over row r ('up' pins)
    rowpins = []
    for r in rows:
        ox = (width - r.width) // 2 // 5 * 5
        scratch = Canvas("scratch")
        pins = []
        for e, x in zip(r.elements, r.xs):
            pins += e.draw(scratch, ox + x, 0)
        rowpins.append((ox, pins))
    chan_pins = {}
    anchors = []           # (net, x, row index, pin)
    for ri, (_, pins) in enumerate(rowpins):
        for p in pins:
            if p.way == "up":
                chan_pins.setdefault(2 * ri + 1, []).append(p)
            elif p.way == "down":
                chan_pins.setdefault(2 * ri, []).append(p)
            else:
                anchors.append((p.net, p.x, ri, p.y))
    nets_in = {}
    for ch, pins in chan_pins.items():
        for p in pins:
            nets_in.setdefault(p.net, {}).setdefault(ch, []).append(p.x)
    for net, x, ri, ay in anchors:
        nets_in.setdefault(net, {})
        if any(ch > 2 * ri for ch in nets_in[net]):
            nets_in[net].setdefault(2 * ri, [])   # a track under the anchor's row joins it to a spine up
    # spines: a net on tracks in two or more channels, or with an anchor
    spines, taken = {}, []          # net -> [(x, ch_lo, ch_hi)]
    # MIM plates (met3) in a row: no spine crosses that row within 1.6 um of one (capm.2b)
    blocked = [(ri, ox + x + b1 - 1600 - SPINE // 2, ox + x + b2 + 1600 + SPINE // 2)
               for ri, (r, (ox, _)) in enumerate(zip(rows, rowpins))
               for e, x in zip(r.elements, r.xs) for b1, b2 in getattr(e, "plates", [])]
    def free(x, lo, hi):
        if any(lo <= 2 * ri and hi >= 2 * ri + 1 and b1 < x < b2 for ri, b1, b2 in blocked):
            return False
        return all(abs(x - tx) >= SPINE_PITCH or hi < tlo or lo > thi for tx, tlo, thi in taken)
    for net, x, ri, ay in sorted(anchors, key=lambda a: a[1]):
        chans = list(nets_in[net])
        lo, hi = min(chans + [2 * ri]), 2 * ri
        if not free(x, lo, hi):
            raise SystemExit(f"{name}: the spine of {net} at x {x} crosses another")
        spines.setdefault(net, []).append((x, lo, hi))
        taken.append((x, lo, hi))
    order = sorted(nets_in, key=lambda n: -(max(nets_in[n] or [0]) - min(nets_in[n] or [0])))
    for net in order:
        chans = nets_in[net]
        if len(chans) < 2 and net not in spines:
            continue
        if net in spines and all(any(lo <= ch <= hi for _, lo, hi in spines[net]) for ch in chans):
            continue                  # the anchors' spines (MIM tails, downwards) reach every track
        xs = sorted(x for v in chans.values() for x in v)
        want = snap(xs[len(xs) // 2] / 100) * 100
        lo, hi = min(chans), max(chans)
        for k in range(0, 400):
            x = want + (k + 1) // 2 * 400 * (1 if k % 2 else -1)
            if free(x, lo, hi):
                break
        else:
            raise SystemExit(f"{name}: no room for the spine of {net}")
        spines.setdefault(net, []).append((x, lo, hi))
        taken.append((x, lo, hi))
    # tracks of each channel
    chan_tracks = {}
    for ch in range(2 * len(rows)):
        intervals = []
        for net, chans in nets_in.items():
            if ch not in chans:
                continue
            xs = list(chans[ch]) + [sx for sx, lo, hi in spines.get(net, []) if lo <= ch <= hi]
            if len(xs) < 2 and net not in spines:
                continue                  # a lone pin: nothing to join in this channel
            intervals.append((net, min(xs) - 200, max(xs) + 200))
        chan_tracks[ch] = (_pack(intervals), intervals)
    # a band (rows with the same band name, one above the other) keeps one pitch: the gap between
    # two of its rows gets as many tracks as the fullest such gap, the spare ones on top of the
    # lower row's channel
    spare = {}
    band = [getattr(r, "band", None) for r in rows]
    gaps = [ri for ri in range(len(rows) - 1) if band[ri] and band[ri] == band[ri + 1]]
    for name_ in set(band[ri] for ri in gaps):
        mine = [ri for ri in gaps if band[ri] == name_]
        need = {ri: chan_tracks[2 * ri + 1][0][1] + chan_tracks[2 * ri + 2][0][1] for ri in mine}
        for ri in mine:
            spare[2 * ri + 1] = max(need.values()) - need[ri]
    # vertical positions
    y, base, chan_y, prev_top = 0, [], {}, None
    def channel(ch, y):
        (tracks, n), _ = chan_tracks[ch]
        chan_y[ch] = y + 300
        return y + 300 + (n + spare.get(ch, 0)) * PITCH + 300
    for ri, r in enumerate(rows):
        y = channel(2 * ri, y) - r.ylo
        if prev_top is not None:
            y = max(y, prev_top + row_gap - r.ylo)
            p = rows[ri - 1]
            for lower, upper in ((getattr(p, "nw", None), getattr(r, "dnw", None)),
                                 (getattr(p, "dnw", None), getattr(r, "nw", None))):
                if lower and upper:                      # nwell.7: 4.5 um from a deep n-well
                    y = max(y, base[-1] + lower[1] + 4500 - upper[0])
        base.append(y)
        prev_top = y + r.yhi
        y = channel(2 * ri + 1, prev_top)
    height = y
    def track_y(ch, net):
        (tracks, n), _ = chan_tracks[ch]
        return chan_y[ch] + tracks[net] * PITCH + TRACK // 2
    # draw rows for real, straps, tracks, vias
    labelled = set()
    port_of = {p.lower(): p for p in ports}
    for ri, r in enumerate(rows):
        ox = rowpins[ri][0]
        pins = []
        for e, x in zip(r.elements, r.xs):
            pins += e.draw(c, ox + x, base[ri])
        # n-wells: one rectangle over each run of elements on one well net
        run, runs = None, []
        for e, x in zip(r.elements, r.xs):
            wl = well_of(e)
            if wl is not None and run and run[0] == wl:
                run[2] = ox + x + e.width
                run[3] = max(run[3], getattr(e, "w", 0), getattr(e, "h", 0))
            elif wl is not None:
                run = [wl, ox + x, ox + x + e.width, max(getattr(e, "w", 0), getattr(e, "h", 0))]
                runs.append(run)
            else:
                run = None
        for wl, x1, x2, h in runs:
            c.box("nwell", x1 - 180, base[ri] - 180, x2 + 180, base[ri] + max(h, 500) + 180)   # nwell.1: 840
        for p in pins:
            if p.way in ("m3", "m4"):
                continue
            ch = 2 * ri + 1 if p.way == "up" else 2 * ri
            (tracks, n), _ = chan_tracks[ch]
            if p.net in tracks:
                ty = track_y(ch, p.net)
                if p.way == "up":
                    c.box("met1", p.x - STRAP // 2, p.y, p.x + STRAP // 2, ty + 75 + 85)
                else:
                    c.box("met1", p.x - STRAP // 2, ty - 75 - 85, p.x + STRAP // 2, p.y)
                c.cut("via1", p.x, ty, 150)
            if p.net in port_of and p.net not in labelled:
                c.label(port_of[p.net], p.x, p.y + (60 if p.way == "up" else -60))
                labelled.add(p.net)
    for ch, ((tracks, n), intervals) in chan_tracks.items():
        for net, x1, x2 in intervals:
            ty = track_y(ch, net)
            c.box("met2", snap(x1), ty - TRACK // 2, snap(x2), ty + TRACK // 2)
    for net, lst in spines.items():
        for x, lo, hi in lst:
            ys = [track_y(ch, net) for ch in range(lo, hi + 1) if ch in nets_in[net] and net in chan_tracks[ch][0][0]]
            for ty in ys:
                c.cut("via2", x, ty, 200)
            ys += [base[ari] + ay for an, ax, ari, ay in anchors if an == net and ax == x]
            if ys:
                c.box("met3", x - SPINE // 2, min(ys) - 185, x + SPINE // 2, max(ys) + 185)
    missing = [p for p in port_of if p not in labelled]
    if missing:
        raise SystemExit(f"{name}: ports with no pin to label: {missing}")
    c.write(out)
    return c, (width, height)


# --- placement helpers ------------------------------------------------------------------------------
class Devices:
    """The schematic's devices by name; take() hands each out once, rest() what no row took."""

    def __init__(self, devices):
        self.all = {d.name: d for d in devices}
        self.left = dict(self.all)

    def take(self, *patterns):
        found = []
        for pat in patterns:
            rx = re.compile(pat + "$")
            hits = [d for n, d in self.left.items() if rx.match(n)]
            for d in hits:
                del self.left[d.name]
            found += hits
        return found

    def rest(self):
        found = list(self.left.values())
        self.left.clear()
        return found


def fingers(dev, wmax):
    """The fewest fingers of at most wmax (nm) on the grid into which dev's w divides."""
    nf = max(1, -(-dev.w // wmax))
    while dev.w % nf or (dev.w // nf) % 5:
        nf += 1
    return nf


def rows_of(elements, width, **kw):
    """Rows of at most about width (nm), in the given order."""
    rows, cur, x = [], [], 0
    for e in elements:
        if cur and x + e.width > width:
            rows.append(Row(cur, **kw))
            cur, x = [], 0
        cur.append(e)
        x += e.width + GAP_SAME
    if cur:
        rows.append(Row(cur, **kw))
    return rows


def element(dev, wmax=6000):
    """Default drawing of a device that no row places by name."""
    if dev.kind.startswith("res_") and dev.kind != "res_high_po_0p35":
        raise SystemExit(f"{dev.name}: {dev.kind} has no drawing here (only res_high_po_0p35)")
    if dev.kind.startswith("res_high_po"):
        return Res(dev.l, dev.nets[0], dev.nets[1], dev.name)
    if dev.kind.startswith("cap_mim"):
        return Mim(dev.w, dev.l, dev.nets[0], dev.nets[1], dev.name)
    return unit(dev, fingers(dev, wmax))


def chain(devs):
    """Resistors in series, side by side, each turned so that the node it shares with the next
    sits at the same end as the next one's: the joins alternate bottom, top, bottom ..."""
    count = {}
    for dev in devs:
        for net in dev.nets[:2]:
            count[net] = count.get(net, 0) + 1
    left = list(devs)
    walk = [next(d for d in left if any(count[n] == 1 for n in d.nets[:2]))]
    left.remove(walk[0])
    while left:
        shared = set(walk[-1].nets[:2])
        nxt = [d for d in left if shared & set(d.nets[:2])]
        if not nxt:
            raise ValueError(f"{walk[-1].name}: the chain breaks here")
        walk.append(nxt[0])
        left.remove(nxt[0])
    devs = walk
    out, prev = [], None
    for i, dev in enumerate(devs):
        a, b = dev.nets[0], dev.nets[1]
        if i + 1 < len(devs):
            nxt = set(devs[i + 1].nets[:2])
            if prev is None:
                top, bottom = (a, b) if b in nxt else (b, a)
                side = "bottom"
            else:
                first = a if a == prev else b
                other = b if first == a else a
                top, bottom = (first, other) if side == "top" else (other, first)
                side = "top" if side == "bottom" else "bottom"
        else:
            first = a if a == prev else b
            other = b if first == a else a
            top, bottom = (first, other) if side == "top" else (other, first)
        prev = bottom if side == "bottom" else top
        if i + 1 < len(devs):
            assert prev in devs[i + 1].nets[:2], f"{dev.name} is not in series with {devs[i + 1].name}"
        out.append(Res(dev.l, top, bottom, dev.name))
    return out


def parallel(devs, max_len=20000):
    """Devices of one size with one gate net and one source net as the fingers of shared strips:
    S g D g S g D g S ..., each drain column shared by two fingers of devices on that drain
    (LVS merges parallel fingers back). Consecutive devices on the same drain pair up; a device
    left without a partner ends its strip. A strip also ends before it passes max_len (nm), so
    that the row's taps stay within the latch-up distance."""
    if not devs:
        return []
    kind, lvt = mos_kind(devs[0])
    d0, g, s, b = devs[0].nets
    for dev in devs:
        assert dev.nets[1] == g and dev.nets[2] == s and dev.nets[3] == b, f"{dev.name}: another gate, source or bulk"
        assert (dev.w, dev.l, mos_kind(dev)) == (devs[0].w, devs[0].l, (kind, lvt)), f"{dev.name}: another size"
    pitch = 2 * (devs[0].l + COL)
    strips, cols, i = [], [s], 0
    def close():
        nonlocal cols
        if len(cols) > 1:
            strips.append(Strip(kind, lvt, devs[0].w, devs[0].l, cols, [g] * (len(cols) - 1), b,
                                "+".join(d.name for d in devs)))
        cols = [s]
    while i < len(devs):
        if len(cols) > 1 and (len(cols) + 1) // 2 * pitch > max_len:
            close()
        if i + 1 < len(devs) and devs[i + 1].nets[0] == devs[i].nets[0]:
            cols += [devs[i].nets[0], s]
            i += 2
        else:
            cols.append(devs[i].nets[0])
            close()
            i += 1
    close()
    return strips


def pairs(*groups):
    """Two of each group in turn (a drain column serves two fingers): b b c c b b c c ..."""
    out, groups = [], [list(g) for g in groups]
    while any(groups):
        for g in groups:
            out += g[:2]
            del g[:2]
    return out


def finish(cell, rows, devs, mims, ports, gds, width):
    """The last rows and the GDS: every device that no row took (a new one is still drawn), then
    the MIMs (those named in mims first, and any that no row took) in a row of their own on top;
    prints the cell's size."""
    import os
    rest = devs.rest()
    mims = list(mims) + [d for d in rest if d.kind.startswith("cap_mim")]
    rest = [d for d in rest if not d.kind.startswith("cap_mim")]
    if rest:
        rows += rows_of([element(d) for d in rest], width)
    if mims:
        rows.append(Row([element(d) for d in mims], "mim"))
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    _, (w, h) = build(cell, rows, ports, gds)
    print(f"{gds}: {cell} {w / 1000:.2f} x {h / 1000:.2f} um, {w * h / 1e6:.0f} um2")
