"""Layout of sspd: the sub-sampling detector, its dummy and the pulsed pump, on IHP SG13G2.

    $PYTHON_EXE layout/sspd.py build/gds/sspd.gds [--png doc/sspd_layout.png]

Devices are the kit's PCells (SG13_dev), with sizes read from netlist/sspd.sp. They stand in rows;
below each row a channel holds one horizontal Metal3 track a net, each terminal drops a Metal2
stub to its net's track (Via2 only where the nets agree), and nets that reach more than one
channel join on vertical Metal4 trunks. Supplies are wide tracks and trunks. Every pin lies at its
row's foot (gates are contacted below the fingers), so stubs are short.

Matching:
- the main sampler (XMsmpn/XMsmpp/XCcmp/XRbmp, XMsmnn/XMsmnp/XCcmn/XRbmn) and the dummy
  (XMsdpn/XMsdpp/XCcdp/XRbdp, XMsdnn/XMsdnp/XCcdn/XRbdn) are mirror images about one vertical
  axis, their hold nodes' loads too (XM1/XM2 against XMhdp/XMhdn, in the same row), and their
  nodes' tracks lie on the same tracks nearest the row, each beside its image;
- vcop reaches the outer caps (XCcmp, XCcdp) and vcon the inner ones (XCcmn, XCcdn) on tracks
  above the caps that are symmetric about the axis, where the ports are: equal lengths, and one
  crossing of vcon's track by each of vcop's stubs;
- XM1/XM2, XMt1/XMt2, XMst1/XMst2, XMsd1/XMsd2 and XMP1/XMP2 are common-centroid (ABBA), with
  dummies at the row ends whose terminals all sit on the rail (LVS drops them).
"""

import argparse
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "sspd.sp"
CELL = "sspd"
PORTS = ["vdd", "vss", "vcop", "vcon", "ref", "refb", "pulse", "gear", "en", "out", "ib"]
SUPPLIES = ("vdd", "vss")

# GDS layers (number, datatype)
L = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
     "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
     "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
     "NWell": (31, 0)}
LABEL = {"Metal3": (30, 25), "Metal4": (50, 25)}

# rules used below, in um (the kit's main rules)
VIA = 0.19            # Via1..Via4 side
PAD = 0.31            # metal around a via: 0.06 on every side, 0.096 um2 (M1.d)
STUB_W = 0.20         # Metal2 stub (M2.a)
TRACK_W = 0.20        # Metal3 signal track (M3.a)
RAIL_W = 0.60         # Metal3 supply track
TRUNK_W = 0.30        # Metal4 signal trunk
RAIL_TRUNK_W = 1.00   # Metal4 supply trunk
SPACE = 0.30          # between tracks and trunks (M3.e / M4.e 0.24 at wide lines)
GAP = 0.50            # between neighbouring units' outlines
MOS_GAP = 0.15        # between two MOS units: their pads and stubs still clear (M1.b, M2.b)
WELL_GAP = 0.60       # between a pMOS or well tie and the next nMOS or substrate tie
WELL_MARGIN = 0.10    # NWell beyond its units' outlines
TIE_GAP = 1.00        # between a well tie and a pMOS: the tie's nBuLay 1.5 um from the one grown in a wide well (NBL.b)
TM1_W = 1.64          # TopMetal1 (TM1.a)


def um(value):
    """A SPICE size such as '52.7u' or '0.13u' in um."""
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = value.strip().lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float = 0.0
    l: float = 0.0
    ng: int = 1


def read_netlist(path=NETLIST):
    """{name: Device} of the subcircuit sspd."""
    devices, inside = {}, False
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.startswith(".subckt sspd"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1].upper() == "X":
            words = line.split()
            sizes = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            model = plain[-1]
            dev = Device(words[0], model, plain[:-1])
            dev.w, dev.l = um(sizes["w"]), um(sizes["l"])
            dev.ng = int(sizes.get("ng", 1))
            devices[dev.name] = dev
    return devices


# How each device is drawn: (units in parallel, each unit's w, its ng). The default is one unit as
# the schematic gives it. A finger is a multiple of 10 nm: under 0.3 um the PCell draws no
# contacts otherwise, and over it the PCell rounds (52.7 um in nine fingers would be 52.65).
SPLIT = {
    "XM1": (2, 3.0, 1), "XM2": (2, 3.0, 1),                 # ABBA with each other
    "XMhdp": (2, 3.0, 1), "XMhdn": (2, 3.0, 1),             # the mirror image of XM1/XM2
    "XMt1": (4, 15.0, 2), "XMt2": (4, 15.0, 2),             # ABBAABBA, 7.5 um fingers
    "XMst1": (2, 10.0, 2), "XMst2": (2, 10.0, 2),           # ABBA, 5 um fingers
    "XMsd1": (2, 10.0, 2), "XMsd2": (2, 10.0, 2),
    "XMP1": (2, 26.35, 5), "XMP2": (2, 26.35, 5),           # ABBA; ten 5.27 um fingers, 52.7 um
}


# The dummy sampler is the main sampler's mirror image, device for device.
MIRROR = {"XCcmp": "XCcdp", "XMsmpn": "XMsdpn", "XMsmpp": "XMsdpp", "XRbmp": "XRbdp",
          "XCcmn": "XCcdn", "XMsmnn": "XMsdnn", "XMsmnp": "XMsdnp", "XRbmn": "XRbdn",
          "XM1": "XMhdp", "XM2": "XMhdn"}

# Rows from the top. A row is a list of tokens: a device's name (its next unit), "pt" / "nt"
# (a substrate / well tie), "dnW/L" / "dpW/L" (an nMOS / pMOS dummy on its rail), "rot:NAME"
# (a resistor drawn across). A row given as ("mirror", left) is left, the axis, and left's
# mirror image under MIRROR.
ROWS = [
    ("mirror", ["pt", "XCcmp", "XRbmp", "XMsmpn", "XMsmpp", "nt", "dn3/0.13", "XM1", "XM2", "XM2", "XM1",
                "dn3/0.13", "nt", "XMsmnp", "XMsmnn", "XRbmn", "XCcmn", "pt"]),
    ["pt", "dn7.5/0.5", "XMt1", "XMt2", "XMt2", "XMt1", "XMt1", "XMt2", "XMt2", "XMt1", "dn7.5/0.5",
     "pt", "XMk1", "XMk2", "XMen", "pt", "XMref", "XMr", "pt", "XCgb", "XCib", "pt"],
    ["pt", "dn5/0.13", "XMst1", "XMst2", "XMst2", "XMst1", "dn5/0.13", "pt", "dn5/0.13", "XMsd1", "XMsd2",
     "XMsd2", "XMsd1", "dn5/0.13", "pt", "XMpan", "XMpsn", "XMpin", "pt", "rot:XRdeg", "pt"],
    ["nt", "XMpap", "XMpsp", "XMpip", "nt", "XMPd", "nt", "dp5.27/1", "XMP1", "XMP2", "nt", "XMP2", "XMP1",
     "dp5.27/1", "nt"],
    ["nt", "XMP1o", "XMP1g", "XMsp1", "nt", "XMP2o", "nt", "XMg1p", "XMg2p", "XMg3p", "XMgcp", "XMgbp",
     "XMgdp", "nt", "XMo1p", "XMo3p", "XMh1", "nt"],
    ["pt", "XMN3c", "XMN3", "pt", "XMN3o", "XMN3p", "XMN3g", "XMN3q", "XMsn3", "pt", "rot:XRc3", "pt",
     "XMg1n", "XMg2n", "XMg3n", "XMgcn", "XMgbn", "XMgdn", "pt", "XMo1n", "XMo3n", "XMh3", "pt"],
]


@dataclass
class Unit:
    """One drawn instance: a PCell with its terminals."""
    name: str                 # device name and unit number, or a dummy's or tie's name
    device: str               # schematic device, "" for dummies and ties
    kind: str                 # nmos pmos cmim rppd ptap ntap
    params: dict
    nets: dict                # terminal: net
    mirror: bool = False
    rotate: bool = False
    x: float = 0.0            # outline's lower left in the cell
    y: float = 0.0
    outline: tuple = (0.0, 0.0, 0.0, 0.0)   # local x0 y0 x1 y1
    pins: list = field(default_factory=list)  # (net, local x, local y, "down" / "up")

    @property
    def width(self):
        return self.outline[2] - self.outline[0]

    @property
    def height(self):
        return self.outline[3] - self.outline[1]

    def place(self, lx, ly):
        """Cell coordinates of a local point."""
        x0, y0, x1, _ = self.outline
        gx = (x1 - lx) if self.mirror else (lx - x0)
        return round(self.x + gx, 3), round(self.y + ly - y0, 3)


def fmt(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def make_units(devices, rows=ROWS, split=SPLIT):
    """The rows as lists of Units, in order, with their nets (no geometry yet)."""
    count = {}

    def unit(token, mirror):
        if token == "pt":
            return Unit("pt", "", "ptap", {"w": "0.78u", "l": "0.78u"}, {"t": "vss"}, mirror)
        if token == "nt":
            return Unit("nt", "", "ntap", {"w": "1u", "l": "0.78u"}, {"t": "vdd"}, mirror)
        if token[:2] in ("dn", "dp"):
            w, l = token[2:].split("/")
            kind, rail = ("nmos", "vss") if token[1] == "n" else ("pmos", "vdd")
            return Unit("dummy", "", kind, {"w": w + "u", "l": l + "u", "ng": 1},
                        {"d": rail, "g": rail, "s": rail}, mirror)
        rotate = token.startswith("rot:")
        name = token[4:] if rotate else token
        dev = devices[name]
        n = count[name] = count.get(name, 0) + 1
        if dev.model == "cap_cmim":
            return Unit(name, name, "cmim", {"w": fmt(dev.w), "l": fmt(dev.l)},
                        {"top": dev.nets[0], "bot": dev.nets[1]}, mirror)
        if dev.model == "rppd":
            return Unit(name, name, "rppd", {"w": fmt(dev.w), "l": fmt(dev.l)},
                        {"a": dev.nets[0], "b": dev.nets[1]}, mirror, rotate)
        kind = "nmos" if dev.model.endswith("nmos") else "pmos"
        units, w, ng = split.get(name, (1, dev.w, dev.ng))
        return Unit(f"{name}.{n}", name, kind, {"w": fmt(w), "l": fmt(dev.l), "ng": ng},
                    {"d": dev.nets[0], "g": dev.nets[1], "s": dev.nets[2]}, mirror)

    result = []
    for row in rows:
        if isinstance(row, tuple):
            left = [unit(token, False) for token in row[1]]
            right = [unit(MIRROR.get(token, token), True) for token in reversed(row[1])]
            result.append((left, right))
        else:
            result.append(([unit(token, False) for token in row], None))
    return result


def check_split(devices, units):
    """Every device is drawn with its schematic's total W and its L, and every unit's finger is one
    that the PCells draw (a multiple of 10 nm)."""
    drawn = {}
    for left, right in units:
        for u in left + (right or []):
            if u.kind in ("nmos", "pmos") and u.device:
                w, ng = um(u.params["w"]), u.params["ng"]
                finger = w / ng
                if abs(round(finger * 100) - finger * 100) > 1e-6:
                    raise ValueError(f"{u.name}: a finger of {finger:g} um")
                drawn.setdefault(u.device, [0.0, set()])
                drawn[u.device][0] += w
                drawn[u.device][1].add(um(u.params["l"]))
            elif u.device:
                drawn.setdefault(u.device, [0.0, set()])
                drawn[u.device][0] += 1
    for name, dev in devices.items():
        if name not in drawn:
            raise ValueError(f"{name} is not drawn")
        if dev.model.startswith("sg13_lv"):
            w, ls = drawn[name]
            if abs(w - dev.w) > 1e-6 or ls != {dev.l}:
                raise ValueError(f"{name}: drawn W {w:g} L {sorted(ls)}, schematic W {dev.w:g} L {dev.l:g}")
        elif drawn[name][0] != 1:
            raise ValueError(f"{name} is drawn {drawn[name][0]} times")
    return drawn


# ---------------------------------------------------------------------------------------------
# Geometry (klayout.db from here on)

def kit():
    """klayout.db with the kit's PCell library SG13_dev loaded."""
    base = Path(os.environ.get("KLAYOUT_PATH") or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        if str(base / sub) not in sys.path:
            sys.path.insert(0, str(base / sub))
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    return db


class Drawer:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*spec) for name, spec in L.items()}
        self.cache = {}
        self.units = 0

    def pcell(self, kind, params):
        name = {"nmos": "nmos", "pmos": "pmos", "cmim": "cmim", "rppd": "rppd", "ptap": "ptap1", "ntap": "ntap1"}[kind]
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(name, "SG13_dev", dict(params))
        return self.cache[key]

    def shapes_of(self, cell, layer):
        """Boxes (um) of a layer in a PCell, in its own coordinates."""
        boxes = []
        for it in cell.begin_shapes_rec(self.layers[layer]).each():
            if not it.shape().is_text():
                b = it.shape().bbox().transformed(it.trans())
                boxes.append((b.left / 1000, b.bottom / 1000, b.right / 1000, b.top / 1000))
        return sorted(set(boxes))


def box(drawer, cell, layer, x0, y0, x1, y1):
    db = drawer.db
    cell.shapes(drawer.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via_stack(add, x, y, lower, upper):
    """Vias and pads from metal `lower` to metal `upper` (1..5) at (x, y), in local coordinates."""
    h = VIA / 2
    p = PAD / 2
    for n in range(lower, upper):
        q = 0.25 if n in (3, 4) else p   # 0.15 um2 on Metal3 and Metal4 (M3.d, M4.d)
        add(f"Metal{n}", x - p, y - q, x + p, y + q)
        add(f"Via{n}", x - h, y - h, x + h, y + h)
    add(f"Metal{upper}", x - p, y - p, x + p, y + p)


def unit_geometry(drawer, u):
    """Draw a unit's own shapes into a fresh cell (the PCell plus its contacts and pads), and set its
    outline and pins in local coordinates."""
    db = drawer.db
    pc = drawer.pcell(u.kind, u.params)
    drawer.units += 1
    cell = drawer.layout.create_cell(f"u{drawer.units}_{u.name.replace('.', '_')}")
    shapes = []

    def add(layer, x0, y0, x1, y1):
        shapes.append((layer, x0, y0, x1, y1))

    pins = []
    trans = db.DTrans.R90 if u.rotate else db.DTrans.R0
    cell.insert(db.DCellInstArray(pc.cell_index(), db.DTrans(trans)))
    bbox = pc.dbbox().transformed(db.DTrans(trans))
    x0, y0, x1, y1 = bbox.left, bbox.bottom, bbox.right, bbox.top

    if u.kind in ("nmos", "pmos"):
        act = drawer.shapes_of(pc, "Activ")
        poly = drawer.shapes_of(pc, "GatPoly")
        strips = sorted(drawer.shapes_of(pc, "Metal1"), key=lambda b: b[0])
        xr = max(b[2] for b in act)
        bot = min(b[1] for b in act)
        # gate: a poly bar across the fingers' feet, its contact beside the device, so that every
        # pin lies near the row's foot and its stub is short
        pbot = min(b[1] for b in poly)
        bar1 = min(bot - 0.07, max(bot - 0.10, pbot + 0.02))
        xc = xr + 0.35
        add("GatPoly", min(b[0] for b in poly), bar1 - 0.30, xc + 0.15, bar1)
        yc = bar1 - 0.15
        add("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        add("Metal1", xc - PAD / 2, yc - PAD / 2, xc + PAD / 2, yc + PAD / 2)
        add("Via1", xc - VIA / 2, yc - VIA / 2, xc + VIA / 2, yc + VIA / 2)
        pins.append(("g", xc, yc, "down"))
        # source and drain strips alternate from the left; a via at each strip's foot
        for i, s in enumerate(strips):
            cx = (s[0] + s[2]) / 2
            cy = s[1] + 0.145 if s[3] - s[1] < 0.5 else s[1] + 0.20
            add("Metal1", cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2)
            add("Via1", cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)
            pins.append(("s" if i % 2 == 0 else "d", cx, cy, "down"))
        x1 = max(x1, xc + 0.30)
        y0 = min(y0, bar1 - 0.30)
    elif u.kind in ("ptap", "ntap"):
        m1 = drawer.shapes_of(pc, "Metal1")
        cx = (m1[0][0] + m1[0][2]) / 2
        cy = (m1[0][1] + m1[0][3]) / 2
        via_stack(add, cx, cy, 1, 2)
        pins.append(("t", cx, cy, "down"))
    elif u.kind == "rppd":
        m1 = drawer.shapes_of(pc, "Metal1")
        ends = sorted(((b[0] + b[2]) / 2, (b[1] + b[3]) / 2, b) for b in m1)
        if u.rotate:
            # R90: (x, y) -> (-y, x); the two contacts lie left and right
            pts = sorted((-cy, cx) for cx, cy, _ in ends)
            for term, (px, py) in zip(("b", "a"), pts):
                via_stack(add, px, py, 1, 2)
                pins.append((term, px, py, "down"))
        else:
            (ax, ay, _), (bx, by, bb) = sorted(ends, key=lambda e: e[1])
            via_stack(add, ax, ay, 1, 2)
            pins.append(("a", ax, ay, "down"))
            # the far contact's pad steps aside, so that its stub passes the body
            jx = bb[2] + 0.55
            add("Metal1", bb[0], bb[1], jx + PAD / 2, bb[3])
            via_stack(add, jx, by, 1, 2)
            pins.append(("b", jx, by, "down"))
            x1 = max(x1, jx + PAD / 2)
    elif u.kind == "cmim":
        mim = drawer.shapes_of(pc, "Metal5")[0]
        w, l = um(u.params["w"]), um(u.params["l"])
        cx = w / 2
        # top plate: TopMetal1 down past the plate to a Metal5 island, then down to Metal2
        iy = mim[1] - 0.30 - 0.31
        add("TopMetal1", cx - TM1_W / 2, iy - 0.21 - 0.42, cx + TM1_W / 2, l / 2 + 0.65)
        add("TopVia1", cx - 0.21, iy - 0.21, cx + 0.21, iy + 0.21)
        add("Metal5", cx - 0.31, iy - 0.31, cx + 0.31, iy + 0.31)
        via_stack(add, cx, iy, 2, 5)
        pins.append(("top", cx, iy, "down"))
        # bottom plate: a via stack on the plate's margin, below the MIM (above it for a tank cap)
        up = u.nets["bot"] in ("vcop", "vcon")
        by = mim[3] - 0.30 if up else mim[1] + 0.30
        bx = cx if up else cx - 1.20
        via_stack(add, bx, by, 2, 5)
        pins.append(("bot", bx, by, "up" if up else "down"))
        y0 = min(y0, iy - 0.21 - 0.42)
    for layer, a, b, c, d in shapes:
        box(drawer, cell, layer, a, b, c, d)
    u.outline = (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))
    u.pins = [(u.nets[t], px, py, way) for t, px, py, way in pins]
    u.cell = cell
    return cell


def is_well(u):
    return u.kind in ("pmos", "ntap")


def place_row(units, x):
    """Place units from x to the right (mirrored units are placed as they come); returns the end."""
    prev = None
    for u in units:
        if prev is not None:
            mos = {prev.kind, u.kind} <= {"nmos", "pmos"}
            tie = {prev.kind, u.kind} == {"pmos", "ntap"}
            x += WELL_GAP if is_well(prev) != is_well(u) else MOS_GAP if mos else TIE_GAP if tie else GAP
        u.x = round(x, 3)
        x += u.width
        prev = u
    return x


def plan(drawer=None, devices=None):
    """The whole placement and routing, as plain data: rows of placed units, tracks, trunks and
    labels. Draws into drawer when one is given."""
    db = kit() if drawer is None else drawer.db
    drawer = drawer or Drawer(db)
    devices = devices or read_netlist()
    rows = make_units(devices)
    check_split(devices, rows)
    placed = []
    for left, right in rows:
        for u in left + (right or []):
            unit_geometry(drawer, u)
        end = place_row(left, 0.0)
        axis = None
        if right:
            # the mirror half: same gaps, mirrored outlines, about axis
            axis = end + GAP / 2
            for lu, ru in zip(reversed(left), right):
                ru.x = round(2 * axis - (lu.x + lu.width), 3)
        placed.append({"units": left + (right or []), "axis": axis})
    # the mirror rows share one axis: shift each so that its axis lies on the widest's
    axes = [r["axis"] for r in placed if r["axis"] is not None]
    axis = max(axes)
    for r in placed:
        if r["axis"] is not None:
            shift = axis - r["axis"]
            for u in r["units"]:
                u.x = round(u.x + shift, 3)
            r["axis"] = axis
    # pins by channel: channel r lies above row r, channel r + 1 below it
    channels = [[] for _ in range(len(placed) + 1)]
    for n, r in enumerate(placed):
        for u in r["units"]:
            for net, lx, ly, way in u.pins:
                gx = u.place(lx, ly)[0]
                channels[n if way == "up" else n + 1].append((net, gx, u, lx, ly))
    reach = {}
    for c, pins in enumerate(channels):
        for net, gx, *_ in pins:
            reach.setdefault(net, []).append((c, gx))
    trunks = place_trunks(placed, reach, axis)
    # tracks: packed from the left edge, a net and its mirror image on one track
    layers = []
    for c, pins in enumerate(channels):
        spans = {}
        for net, gx, *_ in pins:
            spans.setdefault(net, []).append(gx)
        for net in spans:
            if net in trunks:
                spans[net].append(trunks[net]["x"])
        layers.append(pack(spans))
    # rows from the top down, each above its channel; channel 0's tracks go up from the first row
    y = 0.0
    for n, r in enumerate(placed):
        r["y_top"] = y
        r["y_base"] = y - max(u.height for u in r["units"])
        for u in r["units"]:
            u.y = round(r["y_base"], 3)
        y = r["y_base"] - 0.40 - layers[n + 1]["depth"] - 0.60
    result = {"rows": placed, "axis": axis, "trunk_x": {n: t["x"] for n, t in trunks.items()},
              "tracks": [], "trunks": {}, "labels": [], "stubs": []}
    for c, pins in enumerate(channels):
        top = placed[0]["y_top"] + 0.8 if c == 0 else placed[c - 1]["y_base"] - 0.40
        sign = 1 if c == 0 else -1
        ty = {}
        for net, (track, offset, width, x0, x1) in layers[c]["nets"].items():
            ty[net] = round(top + sign * (offset + width / 2), 3)
            result["tracks"].append({"net": net, "channel": c, "y": ty[net], "x0": x0, "x1": x1, "w": width})
        for net, gx, u, lx, ly in pins:
            result["stubs"].append({"net": net, "x": gx, "y0": u.place(lx, ly)[1], "y1": ty[net]})
    for t in result["tracks"]:
        if t["net"] in trunks:
            tr = result["trunks"].setdefault(t["net"], {"x": trunks[t["net"]]["x"], "y0": t["y"], "y1": t["y"]})
            tr["y0"] = min(tr["y0"], t["y"])
            tr["y1"] = max(tr["y1"], t["y"])
    # port labels: on the trunk's top, or on the track (on the axis where the track crosses it)
    for net in PORTS:
        if net in result["trunks"]:
            tr = result["trunks"][net]
            result["labels"].append((net, "Metal4", tr["x"], tr["y1"]))
        else:
            t = next(t for t in result["tracks"] if t["net"] == net)
            result["labels"].append((net, "Metal3", axis if t["x0"] < axis < t["x1"] else (t["x0"] + t["x1"]) / 2, t["y"]))
    return drawer, result


def place_trunks(placed, reach, axis):
    """A Metal4 trunk for each net that reaches more than one channel: at the median of its pins,
    moved aside until it clears the trunks that share its height and the caps that it would
    pass under."""
    trunks = {}
    caps = [(n, u.x - 0.5, u.x + u.width + 0.5) for n, r in enumerate(placed) for u in r["units"] if u.kind == "cmim"]
    width = max(u.x + u.width for r in placed for u in r["units"])
    todo = [net for net in reach if len({c for c, _ in reach[net]}) > 1 and net not in trunks]
    todo.sort(key=lambda n: (n not in SUPPLIES, n))
    for net in todo:
        chans = [c for c, _ in reach[net]]
        c0, c1 = min(chans), max(chans)
        w = RAIL_TRUNK_W if net in SUPPLIES else TRUNK_W
        xs = sorted(x for _, x in reach[net])
        want = xs[len(xs) // 2]

        def free(x):
            if x - w / 2 < 0.3 or x + w / 2 > width - 0.3:
                return False
            for other in trunks.values():
                if other["c0"] <= c1 and c0 <= other["c1"] and abs(other["x"] - x) < (other["w"] + w) / 2 + SPACE:
                    return False
            return not any(c0 <= row < c1 and a < x + w / 2 and x - w / 2 < b for row, a, b in caps)

        for k in range(4000):
            x = want + (k + 1) // 2 * 0.05 * (1 if k % 2 else -1)
            if free(x):
                break
        else:
            raise ValueError(f"no room for the trunk of {net}")
        trunks[net] = {"x": round(x, 3), "c0": c0, "c1": c1, "w": w}
    return trunks


MIRROR_NETS = {"smp": "sdp", "smn": "sdn", "hp": "hdp", "hn": "hdn"}


def pack(spans):
    """Tracks of one channel: {net: (track, offset from the channel's edge, width, x0, x1)}.
    The sampler's nodes nearest the row, so that their stubs are short and cross nothing; then
    supplies on tracks of their own; then by left end, each on the first track where it
    clears the others by 0.6 um; a net of MIRROR_NETS and its image on the same track."""
    mirrored = set(MIRROR_NETS) | set(MIRROR_NETS.values())
    order = sorted(spans, key=lambda n: (n not in mirrored, n not in SUPPLIES, min(spans[n]), n))
    tracks, found = [], {}
    for net in order:
        if net in found:
            continue
        group = [net] + ([MIRROR_NETS[net]] if MIRROR_NETS.get(net) in spans else [])
        width = RAIL_W if net in SUPPLIES else TRACK_W
        for n, (w, taken) in enumerate(tracks + [(width, [])]):
            if net in SUPPLIES and taken:
                continue
            if w == width and all(min(spans[g]) > b + 0.6 or max(spans[g]) < a - 0.6 for g in group for a, b in taken):
                break
        if n == len(tracks):
            tracks.append((width, []))
        for g in group:
            tracks[n][1].append((min(spans[g]), max(spans[g])))
            found[g] = n
    offsets, depth = [], 0.0
    for n, (w, _) in enumerate(tracks):
        near = [net for net, k in found.items() if k == n and net in mirrored]
        after = [net for net, k in found.items() if k == n - 1 and net in mirrored]
        depth += 0.70 if after and not near else 0.0   # the sampler's tracks kept apart from the rest
        offsets.append(depth)
        depth += w + (SPACE + 0.40 if near else SPACE)   # and from each other
    nets = {net: (n, offsets[n], tracks[n][0], min(spans[net]), max(spans[net])) for net, n in found.items()}
    return {"nets": nets, "depth": depth}


def check_ports(labels, ports=PORTS):
    """Every port has exactly one label; raises ValueError naming the first that has none."""
    named = [text for text, *_ in labels]
    for port in ports:
        if named.count(port) != 1:
            raise ValueError(f"port {port} has {named.count(port)} labels")
    return True


def draw(path, png=None, netlist=NETLIST):
    db = kit()
    drawer, res = plan(Drawer(db), read_netlist(netlist))
    top = drawer.top
    for r in res["rows"]:
        for u in r["units"]:
            x0, y0, x1, _ = u.outline
            if u.mirror:
                t = db.DTrans(db.DTrans.M90, u.x + x1, u.y - y0)
            else:
                t = db.DTrans(db.DTrans.R0, u.x - x0, u.y - y0)
            top.insert(db.DCellInstArray(u.cell.cell_index(), t))
        # one well around each run of pMOS and well ties
        run = []
        for u in r["units"] + [None]:
            if u is not None and is_well(u):
                run.append(u)
                continue
            if run:
                # a box a unit, and bridges as tall as the lower neighbour: a well tie keeps a
                # low well of its own, where the deck grows no nBuLay beside the tie's (NBL.a, b)
                m, yb = WELL_MARGIN, r["y_base"]
                for v in run:
                    box(drawer, top, "NWell", v.x - m, yb - m, v.x + v.width + m, yb + v.height + m)
                for v, w in zip(run, run[1:]):
                    box(drawer, top, "NWell", v.x + v.width, yb - m, w.x, yb + min(v.height, w.height) + m)
                run = []
    h = VIA / 2
    for s in res["stubs"]:
        lo, hi = sorted((s["y0"], s["y1"]))
        box(drawer, top, "Metal2", s["x"] - STUB_W / 2, lo - 0.145, s["x"] + STUB_W / 2, hi + 0.145)
        box(drawer, top, "Via2", s["x"] - h, s["y1"] - h, s["x"] + h, s["y1"] + h)
    for t in res["tracks"]:
        grow = max(0.15, (0.8 - (t["x1"] - t["x0"])) / 2)   # at least 0.8 um long (M3.d)
        box(drawer, top, "Metal3", t["x0"] - grow, t["y"] - t["w"] / 2, t["x1"] + grow, t["y"] + t["w"] / 2)
        if t["net"] in res["trunk_x"]:
            x = res["trunk_x"][t["net"]]
            box(drawer, top, "Via3", x - h, t["y"] - h, x + h, t["y"] + h)
    for net, tr in res["trunks"].items():
        width = RAIL_TRUNK_W if net in SUPPLIES else TRUNK_W
        grow = max(0.15, (0.6 - (tr["y1"] - tr["y0"])) / 2)   # M4.d
        box(drawer, top, "Metal4", tr["x"] - width / 2, tr["y0"] - grow, tr["x"] + width / 2, tr["y1"] + grow)
    check_ports(res["labels"])
    for text, layer, x, y in res["labels"]:
        top.shapes(drawer.layout.layer(*LABEL[layer])).insert(db.DText(text, x, y))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False   # the same script gives the same file
    drawer.layout.write(str(path), options)
    b = top.dbbox()
    print(f"{CELL}: {b.width():.2f} x {b.height():.2f} um, {sum(len(r['units']) for r in res['rows'])} units -> {path}")
    if png:
        picture(path, png, (b.width(), b.height()))
    return res


def picture(gds, png, size):
    """The layout in the kit's layer colours, with a footer naming the command that drew it."""
    import klayout.db as db
    import klayout.lay as lay
    base = Path(os.environ.get("KLAYOUT_PATH") or Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(base / "tech" / "sg13g2.lyp"))
    for layer in view.each_layer():
        if layer.source_layer == 63:   # the PCells' device names
            layer.visible = False
    view.max_hier()
    b = view.active_cellview().cell.dbbox()
    y = b.bottom - 0.06 * b.height()
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(b.left, y)
    note.fmt = (f"sspd, {size[0]:.1f} x {size[1]:.1f} um: IHP SG13G2 PCells placed and wired by "
                "layout/sspd.py. Drawn by: make layout-png")
    view.insert_annotation(note)
    view.zoom_box(db.DBox(b.left - 2, y - 4, b.right + 2, b.top + 2))
    view.save_image(str(png), 900, 860)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--png")
    ap.add_argument("--netlist", default=str(NETLIST), help="the schematic whose devices are drawn")
    args = ap.parse_args(argv)
    draw(args.gds, args.png, Path(args.netlist))


if __name__ == "__main__":
    main()
