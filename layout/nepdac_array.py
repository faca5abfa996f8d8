#!/usr/bin/env python3
import sys
from pathlib import Path

import gdstk

# sizes in um; every width is one finger (nf fingers in parallel)
UNIT = (2.33, 0.7)
SPLIT = (1.75, 2.6)
# branch groups of the split row, left to right; b0 and the dummy branch share the centre
SPLIT_ORDER = ["b3", "b2", "b3", "b1", "b3", "b2", "b3", "b0", "d1", "b3", "b2", "b3", "b1", "b3", "b2", "b3"]
CASCODE = (8.0, 0.5, 1)
SWITCH_LENGTH = 0.15
SWITCHES = {
    "unary": (3.0, 3.0, 4.0),
    "b0": (0.42, 0.42, 0.42),
    "b1": (0.84, 0.84, 0.84),
    "b2": (0.75, 0.75, 1.0),
    "b3": (1.5, 1.5, 2.0),
    "d1": (0.42, 0.42, 0.42),
}
# bias block: name, kind (n, nlvt, p, plvt), drain, gate, source, finger width, length, fingers
BIAS = [
    ("xipd", "p", "pdb", "pd", "vdd", 0.84, 0.15, 1),
    ("xhp", "p", "vbh", "vbc", "vdd", 0.42, 4.0, 1),
    ("xcp1", "p", "pg", "pdb", "vdd", 0.84, 0.15, 1),
    ("xcp2", "p", "vbnc", "pdb", "vdd", 0.84, 0.15, 1),
    ("xmpc", "plvt", "dpc", "vbpc", "vdd", 0.5, 2.0, 16),
    ("xmpn", "plvt", "vbnc", "vbpc", "vdd", 0.5, 2.0, 16),
    ("xmpt", "plvt", "vbnc", "vbpc", "vdd", 0.5, 5.0, 1),
    ("xspp", "p", "dpc", "pd", "vbpc", 1.0, 0.15, 1),
    ("xind", "n", "pdb", "pd", "vss", 0.42, 0.15, 1),
    ("xca", "nlvt", "iref", "iref", "ia", 4.0, 0.5, 1),
    ("xmi", "n", "ia", "iref", "vss", 1.4, 2.8, 1),
    ("xcb", "nlvt", "pc", "iref", "ib", 4.0, 0.5, 4),
    ("xmi2", "n", "ib", "iref", "vss", 1.4, 2.8, 4),
    ("xmrc", "n", "vbn", "vbcr", "nref", 8.0, 0.5, 1),
    ("xmk", "n", "vk", "vk", "vss", 2.33, 0.7, 4),
    ("xmkr", "n", "vkr", "vkr", "vss", 2.33, 0.7, 1),
    ("xhn", "n", "vbh", "vbc", "vss", 0.42, 8.0, 1),
    ("xmi3", "n", "fc", "iref", "vss", 1.435, 2.8, 2),
    ("xmc3", "nlvt", "dpc", "iref", "fc", 4.0, 0.5, 2),
    ("xspc", "n", "dpc", "pdb", "vbpc", 1.0, 0.15, 1),
    ("xmnc", "n", "dnc", "vbnc", "vss", 1.0, 2.0, 16),
    ("xsnc", "n", "dnc", "pdb", "vbnc", 1.0, 0.15, 1),
    ("xcn1", "n", "vbn", "vbh", "vss", 1.0, 0.15, 1),
    ("xcn2", "n", "vbc", "pd", "vss", 1.0, 0.15, 1),
    ("xcn3", "n", "vbpc", "pd", "vss", 0.42, 0.15, 1),
    ("xcn4", "n", "iref", "pd", "vss", 0.42, 0.15, 1),
]
# the cascoded pmos mirror and the vbc feed: a well of their own over the n group
MIRROR = [
    ("xmp0", "plvt", "a0", "pg", "vdd", 4.0, 1.0, 4),
    ("xmq0", "plvt", "pg", "pc", "a0", 4.0, 2.0, 8),
    ("xmp1", "plvt", "a1", "pg", "vdd", 4.0, 1.0, 8),
    ("xmq1", "plvt", "vbn", "pc", "a1", 4.0, 2.0, 16),
    ("xmp2", "plvt", "vbc", "pg", "vdd", 4.0, 1.0, 8),
    ("xmp3", "plvt", "vbcr", "pg", "vdd", 4.0, 1.0, 2),
]
# resistors: ends, width, length; one row each, beside the p group. vbc's w=2 is drawn as two
# rows of w=1 at the rows' common width and pitch, which netgen joins
RESISTORS = [("vbc", "vk", 1.0, 20.0), ("pg", "pc", 1.0, 20.0), ("vbc", "vk", 1.0, 20.0),
             ("vbcr", "vkr", 1.0, 41.2)]

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
PIN_PURPOSE, LABEL_PURPOSE = 16, 5

# every length below is in nm, on the 5 nm grid
SD = 290
ENDCAP = 130
GAP = 600
PAD = {"li": (170, 330), "m1": (290, 330), "m2": (290, 370), "m3": (490, 490), "m4": (490, 490)}
CUT = {"mcon": 170, "via1": 150, "via2": 200, "via3": 200}
STACK = ["li", "m1", "m2", "m3", "m4"]
CUTS = {("li", "m1"): "mcon", ("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3"}
TRACK = 400
TRACK_PITCH = 700
STUB = 290

top = None
implants = {"nsdm": [], "psdm": []}


def nm(value):
    return int(round(value * 1000 / 5)) * 5


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    assert x0 % 5 == 0 and x1 % 5 == 0 and y0 % 5 == 0 and y1 % 5 == 0, (layer, x0, y0, x1, y1)
    number, purpose = LAYERS[layer]
    shape = gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=purpose)
    if layer in implants:
        implants[layer].append(shape)
    else:
        top.add(shape)


def draw_implants():
    """Implants of neighbouring devices closer than their spacing rule are merged into one."""
    for layer, shapes in implants.items():
        number, purpose = LAYERS[layer]
        grown = gdstk.offset(shapes, 0.2, join="miter", precision=1e-4)
        top.add(*gdstk.offset(grown, -0.2, join="miter", precision=1e-4, layer=number, datatype=purpose))


def centred(layer, x, y, width, height):
    rect(layer, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def cuts(layer, x0, y0, x1, y1, size=170, space=170):
    """Fill a box with square cuts, centred; the box already holds the enclosures."""
    spots = []
    for low, high in ((x0, x1), (y0, y1)):
        count = max(1, (high - low + space) // (size + space))
        span = count * size + (count - 1) * space
        start = low + (high - low - span) // 10 * 5
        spots.append([start + k * (size + space) for k in range(count)])
    for x in spots[0]:
        for y in spots[1]:
            rect(layer, x, y, x + size, y + size)
    return spots


def via(x, y, low, high):
    """A stack of cuts from metal low to metal high, centred at x, y."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for level in levels:
        centred(level, x, y, *PAD[level])
    for pair in zip(levels, levels[1:]):
        size = CUT[CUTS[pair]]
        centred(CUTS[pair], x, y, size, size)


def label(layer, x, y, text, box=None):
    number, _ = LAYERS[layer]
    top.add(gdstk.Label(text, (x / 1000, y / 1000), layer=number, texttype=LABEL_PURPOSE))
    if box:
        x0, y0, x1, y1 = box
        top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=PIN_PURPOSE))


def strip(cx, y0, y1):
    """Contacts of one source or drain over a diffusion from y0 to y1; returns the m1 span."""
    spots = cuts("licon", cx - 85, y0 + 60, cx + 85, y1 - 60)[1]
    rect("li", cx - 85, spots[0] - 80, cx + 85, spots[-1] + 250)
    spots = cuts("mcon", cx - 85, spots[0], cx + 85, spots[-1] + 170, 170, 190)[1]
    rect("m1", cx - 115, spots[0] - 60, cx + 115, spots[-1] + 230)
    return spots[0] - 60, spots[-1] + 230


class Fet:
    """A transistor with vertical fingers, its gate bar and contact below the left end.

    Strips alternate source, drain, source; each terminal is reached by a metal-2 stub
    from its contact.
    """

    def __init__(self, name, kind, drain, gate, source, width, length, fingers):
        self.name, self.kind = name, kind
        self.w, self.l, self.nf = nm(width), nm(length), fingers
        self.nets = (source, drain)
        self.gate = gate
        self.width = fingers * self.l + (fingers + 1) * SD

    def draw(self, x, y):
        w, l, nf = self.w, self.l, self.nf
        rect("diff", x, y, x + self.width, y + w)
        implant = "nsdm" if self.kind[0] == "n" else "psdm"
        rect(implant, x - 125, y - 125, x + self.width + 125, y + w + 125)
        if self.kind.endswith("lvt"):
            rect("lvtn", x + SD - 180, y - 180, x + self.width - SD + 180, y + w + 180)
        for k in range(nf):
            left = x + SD + k * (l + SD)
            rect("poly", left, y - 500, left + l, y + w + ENDCAP)
        rect("poly", x - 475, y - 500, x + self.width - SD, y - 130)
        rect("licon", x - 395, y - 420, x - 225, y - 250)
        rect("npc", x - 495, y - 520, x - 125, y - 150)
        rect("li", x - 395, y - 500, x - 225, y - 170)
        via(x - 310, y - 335, "li", "m2")
        self.terminals = [(self.gate, x - 310, y - 335, y - 335)]
        for k in range(nf + 1):
            cx = x + SD // 2 + k * (l + SD)
            low, high = strip(cx, y, y + w)
            low, high = low + 165, max(high - 165, low + 165)
            via(cx, low, "m1", "m2")
            if high != low:
                via(cx, high, "m1", "m2")
            self.terminals.append((self.nets[k % 2], cx, low, high))
        return self


def stub(x, y_from, y_to, track=True):
    """A metal-2 line from a contact pad at y_from to a metal-3 track at y_to (via2 there)."""
    reach = 185 if track else 0
    if y_to < y_from:
        rect("m2", x - STUB // 2, y_from + 165, x + STUB // 2, y_to - reach)
    else:
        rect("m2", x - STUB // 2, y_from - 165, x + STUB // 2, y_to + reach)
    if track:
        centred("via2", x, y_to, 200, 200)


def link(x, y_from, y_to, first=True):
    """A metal-4 line between two metal-3 tracks, via3 at both ends."""
    rect("m4", x - 200, min(y_from, y_to) - 200, x + 200, max(y_from, y_to) + 200)
    if first:
        centred("via3", x, y_from, 200, 200)
    centred("via3", x, y_to, 200, 200)


def line(y, x0, x1, width=TRACK):
    rect("m3", min(x0, x1) - 200, y - width // 2, max(x0, x1) + 200, y - width // 2 + width)


def tap_strip(kind, x0, x1, y0):
    """A substrate (p) or well (n) tap 420 high with its metal-1 rail; returns the rail's centre."""
    rect("tap", x0, y0, x1, y0 + 420)
    rect("psdm" if kind == "p" else "nsdm", x0 - 125, y0 - 125, x1 + 125, y0 + 545)
    spots = cuts("licon", x0 + 120, y0 + 125, x1 - 120, y0 + 295)[0]
    rect("li", spots[0] - 80, y0 + 125, spots[-1] + 250, y0 + 295)
    spots = cuts("mcon", spots[0], y0 + 125, spots[-1] + 170, y0 + 295, 170, 190)[0]
    rect("m1", spots[0] - 60, y0 + 60, spots[-1] + 230, y0 + 360)
    return y0 + 210


class Tracks:
    """Horizontal metal-3 tracks of one channel, one net each, spanning what reaches them."""

    def __init__(self, nets, y0, pitch=TRACK_PITCH):
        self.y = {net: y0 + k * pitch for k, net in enumerate(nets)}
        self.span = {}
        self.top = y0 + (len(nets) - 1) * pitch + TRACK // 2

    def reach(self, net, x):
        low, high = self.span.get(net, (x, x))
        self.span[net] = (min(low, x), max(high, x))
        return self.y[net]

    def draw(self):
        for net, (low, high) in self.span.items():
            line(self.y[net], low, high)


def connect(fet, tracks, up=()):
    """Each terminal of a drawn fet to its net's track; nets in up go upwards."""
    for net, x, low, high in fet.terminals:
        if net not in tracks.y:
            continue
        if net in up:
            stub(x, high, tracks.reach(net, x))
        else:
            stub(x, low, tracks.reach(net, x))


def fet_row(fets, x, y, tracks):
    """Fets side by side from x, each joined to its tracks; returns the x after the last gap."""
    for fet in fets:
        fet.draw(x, y)
        connect(fet, tracks)
        x += fet.width + GAP
    return x


def sequence(errors, bound_step=0.05):
    """Switching order that keeps the running sum of errors within a bound (INL-bounded search)."""
    names = list(errors)
    mean = sum(errors.values()) / len(errors)
    values = {name: errors[name] - mean for name in names}
    bound = max(abs(v) for v in values.values()) / 2

    # the running sum depends only on the set already switched on, so dead sets are remembered
    def search(order, total, left, dead):
        if not left:
            return order
        if left in dead:
            return None
        for name in sorted(left, key=lambda n: abs(total + values[n])):
            if abs(total + values[name]) <= bound:
                found = search(order + [name], total + values[name], left - {name}, dead)
                if found:
                    return found
        dead.add(left)
        return None

    while True:
        found = search([], 0.0, frozenset(names), set())
        if found:
            return found, bound
        bound *= 1 + bound_step


def grid_plan(pitch_x, pitch_y):
    """Quadrant positions (k from the centre column, j from the centre row) of every source."""
    plan = {(0, 0): "icasm", (0, 1): "icast", (8, 1): "nref"}
    free = [(k, j) for k in range(9) for j in range(2) if (k, j) not in plan]
    errors = {spot: ((spot[0] + 0.5) * pitch_x) ** 2 + ((spot[1] + 0.5) * pitch_y) ** 2 for spot in free}
    order, _ = sequence(errors)
    for index, spot in enumerate(order):
        plan[spot] = f"icas{index}"
    return plan


def unit(ux, uy, drain_track=None):
    """One source unit (diffusion lower left at ux, uy); a dummy when drain_track is None."""
    w, l = nm(UNIT[0]), nm(UNIT[1])
    rect("diff", ux, uy, ux + 2 * SD + l, uy + w)
    rect("nsdm", ux - 125, uy - 125, ux + 2 * SD + l + 125, uy + w + 125)
    rect("poly", ux + SD, uy - ENDCAP, ux + SD + l, uy + w + 440)
    head = ux + SD + (l - 170) // 2
    rect("licon", head, uy + w + 190, head + 170, uy + w + 360)
    rect("npc", head - 100, uy + w + 90, head + 270, uy + w + 460)
    rect("li", head, uy + w + 110, head + 170, uy + w + 440)
    for cx in (ux + SD // 2, ux + SD + l + SD // 2):
        low, _ = strip(cx, uy, uy + w)
    rect("m1", ux + 30, uy - 400, ux + 260, low)
    drain = ux + SD + l + SD // 2
    if drain_track is None:
        rect("m1", drain - 115, uy - 400, drain + 115, low)
        rect("li", ux + 60, uy + w - 60, head + 170, uy + w + 190)
        return
    rect("mcon", head, uy + w + 190, head + 170, uy + w + 360)
    rect("m1", drain - 115, uy + 1000, drain_track + 145, uy + 1330)
    via(drain_track, uy + 1165, "m1", "m2")


def main(path):
    global top, implants
    implants = {"nsdm": [], "psdm": []}
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    top = library.new_cell("nepdac_array")

    # x frame: supply and bias trunks on the left, slices from x0
    vdd_x, vbc_x, x0 = 700, 1700, 2800
    slice_pitch = 4440
    kinds = [("unary", k) for k in range(8)] + [("temp", 0)] + [(f"b{k}", k) for k in range(4)]
    kinds += [("d1", 0)] + [("unary", k) for k in range(8, 15)]
    slices = [(x0 + k * slice_pitch, kind, index) for k, (kind, index) in enumerate(kinds)]
    width_slices = len(slices) * slice_pitch
    pins = []

    # bias devices: the p group over the top channel, the n group beside the grid over its own
    fets = [Fet(*spec) for spec in BIAS]
    p_fets = [f for f in fets if f.kind[0] == "p"]
    n_fets = [f for f in fets if f.kind[0] == "n"]

    # bands, bottom up; a tap row sits above each device row
    buses = Tracks(["vss", "vdd", "cala", "calb", "ioutn", "ioutp"], 1200, 1400)
    y_switch = 9900
    y_switch_tap = y_switch + max(nm(w) for widths in SWITCHES.values() for w in widths) + 400
    local_x = y_switch_tap + 1200
    local_vbc = local_x + TRACK_PITCH
    y_cascode = local_vbc + 1100
    y_cascode_tap = y_cascode + nm(CASCODE[0]) + 400
    local_icas = y_cascode_tap + 1200
    split_low = Tracks(["vbc", "xd1", "xb3", "xb2", "xb1", "xb0"], local_icas + TRACK_PITCH)
    y_split = split_low.top + 800
    y_split_tap = y_split + nm(SPLIT[0]) + 400
    split_high = Tracks(["icasm", "vss"], y_split_tap + 1200)
    channel_nets = ["nref"] + [f"icas{k}" for k in range(15)] + ["icast", "icasm"]
    channel = Tracks(channel_nets, split_high.top + 500)
    pitch_x, pitch_y = 2440, 3660
    gy0 = channel.top + 1300
    grid_top = gy0 + 5 * pitch_y + 2800
    gx0 = x0 + 1500
    vbn_x = gx0 + 20 * pitch_x + 800
    nref_x = vbn_x + 900
    n_x0 = nref_x + 1000
    n_nets = ["vss", "nref", "vbn", "vbc", "ia", "ib", "fc", "dnc", "dpc", "iref", "pd", "pdb", "pg",
              "vbpc", "vbnc", "pc", "vk", "vkr", "vbcr", "vbh"]
    n_channel = Tracks(n_nets, channel.top + 1000)
    y_n = n_channel.top + 1000
    y_n_tap = y_n + max(f.w for f in n_fets) + 400
    mirror = [Fet(*spec) for spec in MIRROR]
    m_nets = ["vdd", "pg", "pc", "a0", "a1", "vbn", "vbc", "vbcr"]
    m_channel = Tracks(m_nets, y_n_tap + 1400)
    y_m = m_channel.top + 1000
    y_m_tap = y_m + max(f.w for f in mirror) + 400
    shared = ["iref", "vbc", "pd", "pdb", "pg", "dpc", "vbpc", "vbnc", "vbcr", "vbh"]
    top_nets = shared + ["vdd"]
    p_channel = Tracks(top_nets, max(grid_top, y_m_tap + 1020) + 1600)
    y_p = p_channel.top + 1000
    y_p_tap = y_p + max(f.w for f in p_fets) + 400
    height = y_p_tap + 1200
    n_end = n_x0 + 475 + sum(f.width + GAP for f in n_fets) - GAP
    m_end = n_x0 + 475 + sum(f.width + GAP for f in mirror) - GAP
    p_end = x0 + 475 + sum(f.width + GAP for f in p_fets) - GAP
    # resistor rows 2.4 um apart, each shifted right so that no row's links meet another's heads
    r_x0 = p_end + 2500
    r_end = max(r_x0 + k * 2500 + nm(r[3]) + 4560 for k, r in enumerate(RESISTORS))
    right = max(x0 + width_slices, n_end, m_end, r_end) + 1000
    vss_x = right + 700
    edge = right + 1500

    # slices: switches, cascodes, their local tracks
    vbc_slices = Tracks(["vbc"], local_vbc)
    for sx, kind, index in slices:
        if kind == "unary":
            nets = dict(x=f"x{index}", icas=f"icas{index}", gp=f"gpu{index}", gn=f"gnu{index}",
                        gc=f"gcu{index}", p="ioutp", n="ioutn", cal="calb")
        elif kind == "temp":
            nets = dict(x="xt", icas="icast", gp="vss", gn="vss", gc="gct", p="vdd", n="vdd", cal="cala")
        elif kind == "d1":
            nets = dict(x="xd1", gp="vss", gn="gnd1", gc="gcd1", p="vdd", n="ioutn", cal="calb")
        else:
            nets = dict(x=f"x{kind}", gp=f"gp{kind}", gn=f"gn{kind}", gc=f"gc{kind}", p="ioutp",
                        n="ioutn", cal="calb")
        widths = SWITCHES["unary" if kind in ("unary", "temp") else kind]
        local = Tracks([nets["x"]], local_x)
        for k, (gate, out) in enumerate((("gp", "p"), ("gn", "n"), ("gc", "cal"))):
            fet = Fet(f"sw{gate}", "n", nets[out], nets[gate], nets["x"], widths[k], SWITCH_LENGTH, 1)
            fet.draw(sx + 475 + k * 1330, y_switch)
            _, gate_x, gate_y, _ = fet.terminals[0]
            if nets[gate] == "vss":
                stub(gate_x, gate_y, buses.reach("vss", gate_x))
            else:
                stub(gate_x, gate_y, 0, track=False)
                pins.append(("m2", nets[gate], gate_x, 200))
            for net, x, low, high in fet.terminals[1:]:
                if net == nets["x"]:
                    stub(x, high, local.reach(net, x))
                else:
                    stub(x, low, buses.reach(net, x))
        if "icas" in nets:
            fet = Fet("cascode", "n", nets["x"], "vbc", nets["icas"], *CASCODE)
            fet.draw(sx + 475, y_cascode)
            icas = Tracks([nets["icas"]], local_icas)
            connect(fet, icas, up=(nets["icas"],))
            connect(fet, local)
            _, gate_x, gate_y, _ = fet.terminals[0]
            stub(gate_x, gate_y, vbc_slices.reach("vbc", gate_x))
            rect("m2", sx + 4015, 0, sx + 4305, local_icas + 185)
            centred("via2", sx + 4160, local_icas, 200, 200)
            pins.append(("m2", nets["icas"], sx + 4160, 200))
            icas.reach(nets["icas"], sx + 4160)
            icas.reach(nets["icas"], sx + 3300)
            icas.draw()
            link(sx + 3300, local_icas, channel.reach(nets["icas"], sx + 3300))
        else:
            local.reach(nets["x"], sx + 3300)
            link(sx + 3300, local_x, split_low.reach(nets["x"], sx + 3300))
        local.draw()
    vbc_slices.reach("vbc", vbc_x)
    vbc_slices.draw()
    centred("via3", vbc_x, local_vbc, 200, 200)

    # substrate taps of the switch and cascode rows
    for y in (y_switch_tap, y_cascode_tap):
        rail = tap_strip("p", x0, x0 + width_slices - 600, y)
        rect("m1", x0, rail - 150, vss_x, rail + 150)
        via(vss_x, rail, "m1", "m4")

    # split devices: one row, interdigitated, a dummy at each end
    split_pitch = Fet("split", "n", "", "vbc", "icasm", SPLIT[0], SPLIT[1], 1).width + GAP
    centre = slices[11][0] + slice_pitch // 2
    sx0 = centre - (18 * split_pitch - GAP) // 2 // 5 * 5
    for k, group in enumerate(["dummy"] + SPLIT_ORDER + ["dummy"]):
        if group == "dummy":
            fet = Fet("dummy", "n", "vss", "vss", "vss", SPLIT[0], SPLIT[1], 1).draw(sx0 + k * split_pitch, y_split)
            for net, x, low, high in fet.terminals:
                stub(x, high, split_high.reach("vss", x))
        else:
            fet = Fet("split", "n", f"x{group}", "vbc", "icasm", SPLIT[0], SPLIT[1], 1).draw(sx0 + k * split_pitch, y_split)
            connect(fet, split_high, up=("icasm",))
            connect(fet, split_low)
    rail = tap_strip("p", sx0, sx0 + 18 * split_pitch - GAP, y_split_tap)
    rect("m1", sx0, rail - 150, vss_x, rail + 150)
    via(vss_x, rail, "m1", "m4")
    split_low.reach("vbc", vbc_x)
    centred("via3", vbc_x, split_low.y["vbc"], 200, 200)
    split_high.reach("vss", vss_x)
    centred("via3", vss_x, split_high.y["vss"], 200, 200)
    icasm_x = slices[10][0] + 3300
    split_high.reach("icasm", icasm_x)
    link(icasm_x, split_high.y["icasm"], channel.reach("icasm", icasm_x))
    split_low.draw()
    split_high.draw()

    # source grid: ring of dummies, quadrants mirrored about the centre
    # the sources return through a metal-3 strap on every tap rail to metal-4 collectors at both
    # sides, so that the rails' drop is symmetric and small
    plan = grid_plan(pitch_x / 1000, pitch_y / 1000)
    collectors = (gx0 - 1300, gx0 + 20 * pitch_x - 400)
    tops = {}
    for r in range(6):
        base = gy0 + r * pitch_y
        rail = tap_strip("p", gx0 - 200, gx0 + 19 * pitch_x + 1480, base - 690)
        rect("m3", collectors[0] - 500, base - 780, collectors[1] + 500, base + 120)
        for c in range(20):
            via(gx0 + c * pitch_x + 640, rail, "m1", "m3")
        for x in collectors:
            cuts("via3", x - 400, base - 680, x + 400, base + 20, 200, 200)
        for c in range(20):
            ux = gx0 + c * pitch_x
            if r in (0, 5) or c in (0, 19):
                unit(ux, base)
                continue
            k = 9 - c if c < 10 else c - 10
            j = 0 if r in (2, 3) else 1
            net = plan[(k, j)]
            track = ux + (1740 if j == 0 else 2180)
            unit(ux, base, track)
            tops[(net, track)] = max(tops.get((net, track), 0), base + 1165)
        if 1 <= r <= 4:
            strap = base + nm(UNIT[0]) + 130
            rect("m1", gx0 + pitch_x + 400, strap, vbn_x + 145, strap + 290)
            via(vbn_x, strap + 145, "m1", "m2")
    for (net, track), y in tops.items():
        stub(track, y, channel.reach(net, track))
    for x in collectors:
        buses.reach("vss", x - 500)
        buses.reach("vss", x + 500)
        rect("m4", x - 500, buses.y["vss"] - 400, x + 500, gy0 + 5 * pitch_y + 120)
        cuts("via3", x - 400, buses.y["vss"] - 400, x + 400, buses.y["vss"] + 400, 200, 200)
    stub(vbn_x, gy0 + 4 * pitch_y + nm(UNIT[0]) + 275, n_channel.reach("vbn", vbn_x))
    link(nref_x, channel.reach("nref", nref_x), n_channel.reach("nref", nref_x))
    channel.draw()

    # n group of the bias beside the grid
    x = fet_row(n_fets, n_x0 + 475, y_n, n_channel)
    rail = tap_strip("p", n_x0, x - GAP, y_n_tap)
    rect("m1", n_x0, rail - 150, vss_x, rail + 150)
    via(vss_x, rail, "m1", "m4")
    n_channel.reach("vss", vss_x)
    centred("via3", vss_x, n_channel.y["vss"], 200, 200)

    # p group of the bias in one well, over the top channel
    x = fet_row(p_fets, x0 + 475, y_p, p_channel)
    rail = tap_strip("n", x0 + 475, p_end, y_p_tap)
    rect("nwell", x0 - 225, y_p - 700, p_end + 305, y_p_tap + 600)
    rect("m1", vdd_x, rail - 150, p_end, rail + 150)
    via(vdd_x, rail, "m1", "m4")

    # resistors (high-resistance poly) beside the p group, lying along x
    heads = []
    for k, (r0, r1, width, length) in enumerate(RESISTORS):
        r_w, r_l = nm(width), nm(length)
        ry = y_p_tap - 800 - 2400 * k
        body = r_x0 + 2500 * k + 2280
        rect("poly", body - 2080, ry - r_w // 2, body + r_l + 2080, ry + r_w // 2)
        rect("polyres", body, ry - r_w // 2, body + r_l, ry + r_w // 2)
        rpm_half = max(r_w // 2 + 200, 635)
        rect("rpm", body - 2280, ry - rpm_half, body + r_l + 2280, ry + rpm_half)
        rect("psdm", body - 2190, ry - r_w // 2 - 110, body + r_l + 2190, ry + r_w // 2 + 110)
        rect("npc", body - 2175, ry - r_w // 2 - 95, body + r_l + 2175, ry + r_w // 2 + 95)
        ends = []
        for inner, outer in ((body, body - 2000), (body + r_l, body + r_l + 2000)):
            sign = 1 if outer > inner else -1
            rect("licon", inner, ry - 95, outer, ry + 95)
            rect("li", inner - sign * 80, ry - r_w // 2, outer + sign * 80, ry + r_w // 2)
            cuts("mcon", min(inner, outer) + 10, ry - r_w // 2 + 80, max(inner, outer) - 10, ry + r_w // 2 - 80, 170, 190)
            rect("m1", inner - sign * 55, ry - r_w // 2 + 50, outer + sign * 50, ry + r_w // 2 - 50)
            ends.append((inner + outer) // 2)
        via(ends[0], ry, "m1", "m4")
        link(ends[0], ry, p_channel.reach(r0, ends[0]), first=False)
        via(ends[1], ry, "m1", "m4")
        link(ends[1], ry, n_channel.reach(r1, ends[1]), first=False)
        heads += ends

    # nets of both bias groups: one metal-4 link each from the n channel up to the top channel
    x = n_x0 + 300
    for net in shared:
        while any(abs(x - head) < 800 for head in heads):
            x += TRACK_PITCH
        link(x, n_channel.reach(net, x), p_channel.reach(net, x))
        x += TRACK_PITCH

    # the mirror row: its nets from the n channel, its supply from the top channel
    for net in ("pg", "pc", "vbn", "vbc", "vbcr", "vdd"):
        while any(abs(x - head) < 800 for head in heads):
            x += TRACK_PITCH
        if net == "vdd":
            link(x, m_channel.reach(net, x), p_channel.reach(net, x))
        else:
            link(x, n_channel.reach(net, x), m_channel.reach(net, x))
        x += TRACK_PITCH
    fet_row(mirror, n_x0 + 475, y_m, m_channel)
    rail = tap_strip("n", n_x0 + 475, m_end, y_m_tap)
    rect("nwell", n_x0 - 225, y_m - 700, m_end + 305, y_m_tap + 600)
    # one track left free: the via's metal-4 pad is wider than a link
    x += TRACK_PITCH
    while any(abs(x - head) < 800 for head in heads):
        x += TRACK_PITCH
    via(x, rail, "m1", "m4")
    link(x, rail, p_channel.reach("vdd", x), first=False)
    m_channel.draw()
    n_channel.draw()
    for net in ("iref", "pd", "vbnc", "vbpc"):
        p_channel.reach(net, 200)
        pins.append(("m3", net, 200, p_channel.y[net]))
    for net, x in (("vdd", vdd_x), ("vbc", vbc_x)):
        p_channel.reach(net, x)
        centred("via3", x, p_channel.y[net], 200, 200)
    p_channel.draw()

    # buses, trunks, pins
    for net in ("ioutp", "ioutn", "calb", "cala"):
        buses.reach(net, edge - 200)
        pins.append(("m3", net, edge - 200, buses.y[net]))
    buses.reach("vdd", vdd_x)
    buses.reach("vss", vss_x)
    for net, (low, high) in buses.span.items():
        line(buses.y[net], low, high, 1000)
    centred("via3", vdd_x, buses.y["vdd"], 200, 200)
    centred("via3", vss_x, buses.y["vss"], 200, 200)
    rect("m4", vdd_x - 400, buses.y["vdd"] - 400, vdd_x + 400, height - 600)
    rect("m4", vbc_x - 200, local_vbc - 200, vbc_x + 200, p_channel.y["vbc"] + 200)
    rect("m4", vss_x - 400, buses.y["vss"] - 400, vss_x + 400, height - 600)
    pins.append(("m4", "vdd", vdd_x, buses.y["vdd"]))
    pins.append(("m4", "vss", vss_x, buses.y["vss"]))
    for layer, net, x, y in pins:
        label(layer, x, y, net, (x - 140, y - 140, x + 140, y + 140))
    rect("boundary", 0, 0, edge, height)
    draw_implants()

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)
    print(f"nepdac_array: {edge / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/nepdac_array.gds")
