"""Drawing units of the ISEMO mirrors on sky130A, with klayout.db.

A cell is drawn as rows of elements (MOS strips, taps, res_high_po bodies, MIMs). Every element
brings its terminals out as pins on met1: source and drain contacts upwards, gates (on a poly bar
under the diffusion) and bottom resistor heads downwards. Each pin's met1 strap ends on its net's
horizontal met2 track in the channel above (up) or below (down) its row; a net that has tracks in
more than one channel gets one vertical met3 spine that joins them. A MIM's plates come out as
met3 (bottom) and met4 (top) tails that start their net's spine. Sizes and nets are read from the
schematic (read_cell), so a resize there redraws with no edit here.

All geometry is in integer nm on the 5 nm grid; rule figures beside each size.
"""
import re

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "capm": (89, 44), "label": (68, 5),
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

    def __init__(self, kind, lvt, w, l, cols, gates, bulk, name=""):
        assert len(cols) == len(gates) + 1
        self.kind, self.lvt, self.w, self.l, self.cols, self.gates = kind, lvt, w, l, cols, gates
        self.bulk, self.name = bulk, name
        x, self.col_x, self.gate_x, self.licon_x = 0, [], [], []
        for i, net in enumerate(cols):
            # a contact on a supply net keeps SUPPLY_GAP from the gates beside it: its li runs
            # the finger's width, and at 60 nm its coupling to the gate was 0.07 fF/um a side
            g = SUPPLY_GAP if net in SUPPLIES else 60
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


def dummy(dev, net):
    """A unit like dev with gate, source, drain and bulk on one net (netgen drops it)."""
    kind, lvt = mos_kind(dev)
    return Strip(kind, lvt, dev.w, dev.l, [net, net], [net], net, dev.name + "_dummy")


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
    if isinstance(e, Res) and isinstance(p, Res):
        return GAP_RES
    if isinstance(e, Mim) or isinstance(p, Mim):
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
                if fresh or dom not in last or x + gap(out[-1], e) + e.width - last[dom] > LU:
                    put(tap(dom))
            put(e)
            if taps and dom is not None and e.width > LU // 2 and not isinstance(e, Tap):
                put(tap(dom))
        if taps and any(domain(e) == ("p", None) for e in elements) and not isinstance(out[-1], Tap):
            put(tap(("p", None)))
        self.elements, self.xs, self.width = out, xs, x
        self.ylo = min(e.ylo for e in out)
        self.yhi = max(e.yhi for e in out)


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
    # spines: a net on tracks in two or more channels, or with an anchor
    spines, taken = {}, []          # net -> [(x, ch_lo, ch_hi)]
    def free(x, lo, hi):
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
        if net in spines or len(chans) < 2:
            continue
        xs = sorted(x for v in chans.values() for x in v)
        want = snap(xs[len(xs) // 2] / 100) * 100
        lo, hi = min(chans), max(chans)
        for k in range(0, 400):
            x = want + (k + 1) // 2 * 400 * (1 if k % 2 else -1)
            if free(x, lo, hi):
                break
        else:
            raise SystemExit(f"{name}: no room for the spine of {net}")
        spines[net] = [(x, lo, hi)]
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
    # vertical positions
    y, base, chan_y, prev_top = 0, [], {}, None
    def channel(ch, y):
        (tracks, n), _ = chan_tracks[ch]
        chan_y[ch] = y + 300
        return y + 300 + n * PITCH + 300
    for ri, r in enumerate(rows):
        y = channel(2 * ri, y) - r.ylo
        if prev_top is not None:
            y = max(y, prev_top + row_gap - r.ylo)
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
    the MIMs (those named in mims first) in a row of their own on top; prints the cell's size."""
    import os
    rest = devs.rest()
    mims = list(mims) + [d for d in rest if d.kind.startswith("cap_mim")]
    rest = [d for d in rest if not d.kind.startswith("cap_mim")]
    if rest:
        rows += rows_of([element(d) for d in rest], width)
    rows.append(Row([element(d) for d in mims], "mim"))
    os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
    _, (w, h) = build(cell, rows, ports, gds)
    print(f"{gds}: {cell} {w / 1000:.2f} x {h / 1000:.2f} um, {w * h / 1e6:.0f} um2")
