"""Draws ls_driver and switch_network from the kit's device generators.

Usage: python3 layout/draw.py [OUTDIR] [--plot PNG]
"""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ARGS = list(sys.argv[1:])
PLOT = ARGS[ARGS.index("--plot") + 1] if "--plot" in ARGS else None
if PLOT:
    del ARGS[ARGS.index("--plot"):ARGS.index("--plot") + 2]
OUT = Path(ARGS[0] if ARGS else "build/layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc"

LAYERS = {
    "diff": (65, 20), "poly": (66, 20), "li": (67, 20), "m1": (68, 20), "via1": (68, 44),
    "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "m1.lbl": (68, 5), "m2.lbl": (69, 5), "m3.lbl": (70, 5), "m4.lbl": (71, 5),
}

# Devices: name -> (generator, w per finger, l, fingers). Sizes are the schematics'.
N5, P5 = "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"
N18, P18 = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
VARIANTS = {
    "n18_w0p5": (N18, 0.5, 0.15, 1), "p18_w1": (P18, 1, 0.15, 1),
    "n_w4": (N5, 4, 0.5, 1), "n_w2_l1": (N5, 2, 1, 1), "n_w0p42_l1": (N5, 0.42, 1, 1),
    "n_w1": (N5, 1, 0.5, 1), "n_w0p5": (N5, 0.5, 0.5, 1), "n_w2": (N5, 2, 0.5, 1),
    "n_w0p42": (N5, 0.42, 0.5, 1), "n_w60": (N5, 10, 0.5, 6),
    "p_w0p42_l2": (P5, 0.42, 2, 1), "p_w2": (P5, 2, 0.5, 1), "p_w0p42_l8": (P5, 0.42, 8, 1),
    "p_w0p42_l1": (P5, 0.42, 1, 1), "p_w1": (P5, 1, 0.5, 1), "p_w4": (P5, 4, 0.5, 1),
    "p_w0p42": (P5, 0.42, 0.5, 1), "p_w60": (P5, 10, 0.5, 6),
    "p_w80": (P5, 10, 0.5, 8), "p_w300": (P5, 10, 0.5, 30),
    "mim30": (MIM, 30, 30, 0), "mim12": (MIM, 12, 12, 0), "mim4": (MIM, 4, 4, 0),
}

# Drawing rules used here (um): pads around cuts, track width and spacing
V1, V1PAD, V1PADY = 0.15, 0.26, 0.32
V2, V2PAD = 0.20, 0.37
V3, V3PAD = 0.20, 0.40
TRACK, TRACK_GAP = 0.40, 0.50
STUB = 0.20           # metal-2 stub width
GSTUB = 0.30          # metal-1 gate stub width
STUB_PITCH = 0.62     # least distance between neighbouring stubs
MODULE_GAP = 2.0      # between the outlines of neighbouring devices

# ls_driver: (instance, variant, source, gate, drain, body); source on the left stripe.
# Each stage's NMOS stands beside its PMOS so that the latch and stage nets stay short.
DRIVER = [
    ("xinn", "n18_w0p5", "vss", "in", "inb", "vss"),
    ("xinp", "p18_w1", "vdd", "in", "inb", "vdd"),
    ("xna", "n_w4", "vss", "in", "na", "vss"),
    ("xpa", "p_w0p42_l2", "vhv", "nb", "na", "vhv"),
    ("xnb", "n_w4", "vss", "inb", "nb", "vss"),
    ("xpb", "p_w0p42_l2", "vhv", "na", "nb", "vhv"),
    ("xpc", "p_w0p42_l1", "vhv", "holdb", "na", "vhv"),
    ("xn1f", "n_w0p5", "vss", "na", "off1", "vss"),
    ("xp1f", "p_w1", "vhv", "na", "off1", "vhv"),
    ("xn2f", "n_w2", "vss", "off1", "off", "vss"),
    ("xp2f", "p_w0p42_l2", "vhv", "off1", "off", "vhv"),
    ("xn1n", "n_w0p5", "vss", "nb", "on1", "vss"),
    ("xp1n", "p_w1", "vhv", "nb", "on1", "vhv"),
    ("xn2n", "n_w2", "vss", "on1", "on", "vss"),
    ("xp2n", "p_w4", "vhv", "on1", "on", "vhv"),
    ("xnc", "n_w1", "vss", "hold", "nb", "vss"),
    ("xnd1", "n_w2_l1", "stack", "vdd", "hold", "vss"),
    ("xnd2", "n_w2_l1", "vss", "vdd", "stack", "vss"),
    ("xnh", "n_w0p42_l1", "vss", "hold", "holdb", "vss"),
    ("xph", "p_w0p42_l1", "vhv", "hold", "holdb", "vhv"),
    ("xpf", "p_w0p42_l8", "vhv", "holdb", "hold", "vhv"),
    ("xpl", "p_w2", "vhv", "vhv", "hold", "vhv"),
]
DRIVER_CAPS = [("xcna", "mim4", "na", "vss"), ("xcnb", "mim4", "nb", "vss")]  # top, bottom
DRIVER_TRACKS = ["in", "inb", "na", "nb", "hold", "holdb", "stack", "on1", "off1", "on", "off",
                 "vdd", "vhv", "vss"]
DRIVER_PORTS = ["in", "on", "off", "vdd", "vhv", "vss"]

# boost_switch: c (flip-capacitor plate) on the right, t (vp or vn) on the left
BOOST = [
    ("xmn", "n_w60", "t", "g", "c", "vss"),
    ("xmbs", "n_w2", "t", "g", "bb", "vss"),
    ("xmnq", "n_w0p42", "bb", "g", "q", "vss"),
    ("xmnk", "n_w0p42", "bb", "on", "q", "vss"),
    ("xmbl", "n_w1", "vss", "off", "bb", "vss"),
    ("xmgd", "n_w0p42_l1", "vss", "off", "gm", "vss"),
    ("xmgc", "n_w1", "gm", "vhv", "g", "vss"),
    ("xmvc", "n_w1", "gv", "vdd", "g", "vss"),
    ("xmvd", "n_w0p42", "vss", "h", "gv", "vss"),
    ("xmhn", "n_w0p42", "vss", "on", "h", "vss"),
    ("xmhp", "p_w0p42", "vdd", "on", "h", "vdd"),
    ("xmch", "p_w1", "vdd", "g", "bt", "bt"),
    ("xmtg", "p_w2", "bt", "q", "g", "bt"),
    ("xmpq", "p_w0p42", "bt", "g", "q", "bt"),
    ("xmp", "p_w60", "t", "off", "c", "vhv"),
]
BOOST_CAPS = [("xcb", "mim30", "bt", "bb"), ("xcg", "mim12", "bb", "vss")]  # top, bottom
BOOST_TRACKS = ["c", "t", "g", "q", "gm", "gv", "h", "on", "off", "vhv", "vdd", "vss", "bt", "bb"]
WIDE = {"c": 1.6, "t": 1.6}


def generate():
    """Runs the kit's generators in Magic: one GDS per device variant.

    Every device keeps the generator's guard ring, a substrate tap for NMOS and an n-tap in
    the device's own well for PMOS, so that each block meets the tap rules by itself.
    """
    dev = OUT / "dev"
    dev.mkdir(parents=True, exist_ok=True)
    lines = []
    for name, (gen, w, l, nf) in VARIANTS.items():
        lines.append(f"load dev_{name} -silent")
        lines.append("box 0 0 0 0")
        if gen == MIM:
            lines.append(f"magic::gencell sky130::{gen} d_{name} w {w} l {l}")
        else:
            # guard ring with metal 1 on its left side, gates contacted at the top only
            lines.append(f"magic::gencell sky130::{gen} d_{name} w {w} l {l} nf {nf} "
                         f"guard 1 topc 1 botc 0 viagl 100 full_metal 1")
        lines.append(f"gds write dev_{name}.gds")
    lines.append("quit -noprompt")
    script = dev / "generate.tcl"
    script.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "generate.tcl"],
                         capture_output=True, text=True, cwd=dev)
    for name in VARIANTS:
        if not (dev / f"dev_{name}.gds").exists():
            sys.exit(f"magic did not write dev_{name}.gds:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")


class Drawing:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        for name in VARIANTS:
            self.ly.read(str(OUT / "dev" / f"dev_{name}.gds"))
        self.dev = {name: self.ly.cell(f"dev_{name}") for name in VARIANTS}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.li[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pad(self, cell, layer, x, y, size, size_y=None):
        hy = (size_y or size) / 2
        self.box(cell, layer, x - size / 2, y - hy, x + size / 2, y + hy)

    def via1(self, cell, x, y):
        self.pad(cell, "via1", x, y, V1)
        self.pad(cell, "m1", x, y, V1PAD, V1PADY)
        self.pad(cell, "m2", x, y, V1PAD, V1PADY)

    def via2(self, cell, x, y):
        self.pad(cell, "via2", x, y, V2)
        self.pad(cell, "m2", x, y, V2PAD)
        self.pad(cell, "m3", x, y, V2PAD)

    def via3(self, cell, x, y):
        self.pad(cell, "via3", x, y, V3)
        self.pad(cell, "m3", x, y, V3PAD)
        self.pad(cell, "m4", x, y, V3PAD)

    def via3_array(self, cell, x1, y1, x2, y2):
        """Via-3 cuts filling a box where metal 3 and metal 4 overlap."""
        pitch = 0.6
        nx = max(1, int((abs(x2 - x1) - 0.4) / pitch) + 1)
        ny = max(1, int((abs(y2 - y1) - 0.4) / pitch) + 1)
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        for i in range(nx):
            for j in range(ny):
                self.via3(cell, cx + (i - (nx - 1) / 2) * pitch, cy + (j - (ny - 1) / 2) * pitch)

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.li[layer + ".lbl"]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def shapes(self, cell, layer):
        """Boxes of one layer in a device cell, merged, in the cell's own coordinates (um)."""
        region = db.Region(cell.begin_shapes_rec(self.li[layer])).merged()
        return [p.bbox().to_dtype(self.ly.dbu) for p in region.each()]

    def mos(self, name):
        """Terminal geometry of a generated transistor."""
        cell = self.dev[name]
        diff = self.shapes(cell, "diff")
        poly = self.shapes(cell, "poly")
        m1 = self.shapes(cell, "m1")
        stripes, gates, ring = [], [], []
        for b in m1:
            if any(b.overlaps(d) for d in diff):
                stripes.append(b)
            elif any(b.overlaps(p) for p in poly):
                gates.append(b)
            else:
                ring.append(b)
        stripes.sort(key=lambda b: b.center().x)
        gates.sort(key=lambda b: b.center().x)
        outline = cell.dbbox()
        return {"stripes": stripes, "gates": gates, "ring": ring[0], "outline": outline}


def stubs_of(geo, source, gate, drain, body):
    """Where each terminal of one device leaves for the channel: (x, net, kind, start).

    A stub of kind m2 starts with a via 1 on the stripe or ring and jogs on metal 2 to x.
    A gate stub rises on metal 1 from the gate bar.
    """
    stripes, gates, ring = geo["stripes"], geo["gates"], geo["ring"]
    out = []
    gy = max(g.top for g in gates)
    if len(stripes) == 2:
        xg = gates[0].center().x
        xs = min(stripes[0].center().x, xg - STUB_PITCH)
        xd = max(stripes[1].center().x, xg + STUB_PITCH)
        mid = (stripes[0].bottom + stripes[0].top) / 2
        out.append((xs, source, "m2", (stripes[0].center().x, mid)))
        out.append((xg, gate, "g", (xg, gy)))
        out.append((xd, drain, "m2", (stripes[1].center().x, mid)))
        first = xs
    else:
        for i, s in enumerate(stripes):
            mid = (s.bottom + s.top) / 2
            out.append((s.center().x, drain if i % 2 else source, "m2", (s.center().x, mid)))
        xg = stripes[-1].center().x + STUB_PITCH
        out.append((xg, gate, "g", (xg, gy)))
        first = stripes[0].center().x
    rx = min(ring.center().x, first - STUB_PITCH)
    out.append((rx, body, "m2", (ring.center().x, ring.top - 0.25)))
    return out


def channel_block(dr, name, devices, tracks, left, right, caps=(), gap=MODULE_GAP):
    """One row of devices under a channel of metal-3 tracks, one track a net.

    Every terminal rises on its own stub to its net's track, and the MIM capacitors above
    the channel reach down to it on metal 4. The tracks of the nets in left and right run
    out to that edge of the block. Returns the cell, the tracks and the block's outline.
    """
    cell = dr.ly.create_cell(name)
    x = 0.0
    stubs = []
    tops = []
    placed = []
    for _, variant, source, gate, drain, body in devices:
        geo = dr.mos(variant)
        local = stubs_of(geo, source, gate, drain, body)
        lo = min(geo["outline"].left, min(s[0] for s in local) - 0.4)
        hi = max(geo["outline"].right, max(s[0] for s in local) + 0.4)
        dx = x - lo
        dy = -geo["outline"].bottom
        cell.insert(db.DCellInstArray(dr.dev[variant].cell_index(), db.DTrans(db.DVector(dx, dy))))
        placed.append((variant, dx, dy))
        tops.append(geo["outline"].top + dy)
        for sx, n, kind, (px, py) in local:
            stubs.append((sx + dx, n, kind, (px + dx, py + dy)))
        x = hi + dx + gap
    width = x - gap
    # gate bars of multi-finger devices, and their run to the gate stub
    for variant, dx, dy in placed:
        geo = dr.mos(variant)
        gates = geo["gates"]
        if len(gates) > 1:
            g0, g1 = gates[0], gates[-1]
            xg = geo["stripes"][-1].center().x + STUB_PITCH
            dr.box(cell, "m1", g0.left + dx, g0.bottom + dy, xg + GSTUB / 2 + dx, g1.top + dy)
    # channel
    y = max(tops) + 1.0
    ty = {}
    for n in tracks:
        w = WIDE.get(n, TRACK)
        ty[n] = (y + w / 2, w)
        y += w + TRACK_GAP
    channel_top = y - TRACK_GAP
    # caps above the channel, reaching down on metal 4
    cap_stubs = []
    cx = 0.0
    cap_bottom = channel_top + 2.0
    for _, variant, top_net, bottom_net in caps:
        c = dr.dev[variant]
        box = c.dbbox()
        dx, dy = cx - box.left, cap_bottom - box.bottom
        cell.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(dx, dy))))
        m4 = sorted(dr.shapes(c, "m4"), key=lambda b: b.width(), reverse=True)
        plate, strip = m4[0], m4[1]
        cap_stubs.append((plate.center().x + dx, plate.bottom + dy, top_net, 1.0))
        cap_stubs.append((strip.center().x + dx, strip.bottom + dy, bottom_net, strip.width()))
        cx += box.width() + 3.0
    top = max(channel_top, (cap_bottom + max(dr.dev[v].dbbox().height() for _, v, _, _ in caps)) if caps else 0)
    width = max(width, cx - 3.0)
    # stubs
    for sx, n, kind, (px, py) in stubs:
        yt = ty[n][0]
        if kind == "g":
            dr.box(cell, "m1", sx - GSTUB / 2, py - 0.1, sx + GSTUB / 2, yt)
            dr.via1(cell, sx, yt)
        else:
            dr.via1(cell, px, py)
            dr.box(cell, "m2", min(px, sx) - STUB / 2, py - STUB / 2, max(px, sx) + STUB / 2, py + STUB / 2)
            dr.box(cell, "m2", sx - STUB / 2, py, sx + STUB / 2, yt)
        dr.via2(cell, sx, yt)
    for sx, sy, n, w in cap_stubs:
        yt = ty[n][0]
        dr.box(cell, "m4", sx - w / 2, yt, sx + w / 2, sy + 0.5)
        dr.via3(cell, sx, yt)
    # tracks
    places = {}
    for n in tracks:
        xs = [s[0] for s in stubs if s[1] == n] + [s[0] for s in cap_stubs if s[2] == n]
        lo = min(xs) - 0.3 if xs else 0.0
        hi = max(xs) + 0.3 if xs else 2.0
        if n in left:
            lo = -1.0
        if n in right:
            hi = width + 1.0
        yt, w = ty[n]
        dr.box(cell, "m3", lo, yt - w / 2, hi, yt + w / 2)
        places[n] = (yt, w, lo, hi)
    return cell, places, (-1.0, 0.0, width + 1.0, top)


def draw_driver(dr):
    cell, places, box = channel_block(dr, "ls_driver", DRIVER, DRIVER_TRACKS, DRIVER_PORTS, [], DRIVER_CAPS)
    for n in DRIVER_PORTS:
        yt, w, lo, hi = places[n]
        dr.label(cell, "m3", n, lo + 0.3, yt)
    return cell


# Switch network rows, bottom to top: (row, cell, terminal net of t, of c, where c goes)
ROWS = [
    ("sa", "short_switch", "vp", "vn", "across"),
    ("sb", "short_switch", "vn", "vp", "across"),
    ("1t", "top_switch", None, "cf1t", "centre"),
    ("1b", "boost_switch", None, "cf1b", "centre"),
    ("2t", "top_switch", None, "cf2t", "centre"),
    ("2b", "boost_switch", None, "cf2b", "centre"),
    ("3t", "top_switch", None, "cf3t", "centre"),
    ("3b", "boost_switch", None, "cf3b", "centre"),
]
SUPPLY_X = {"vss": 3.0, "vdd": 6.0, "vhv": 9.0}   # centres of the vertical metal-2 supply buses
SUPPLY_W = 2.0
BUS = (11.0, 15.0)                                 # the vp bus on metal 4 (vn mirrors it)
CELL_X = 17.0                                      # where each block's own origin stands
ROW_GAP = 4.0


class Half:
    """Draws into the top cell on the left half, or mirrored about the centre line."""

    def __init__(self, dr, top, centre, mirror):
        self.dr, self.top, self.c, self.m = dr, top, centre, mirror

    def x(self, x):
        return 2 * self.c - x if self.m else x

    def box(self, layer, x1, y1, x2, y2):
        self.dr.box(self.top, layer, self.x(x1), y1, self.x(x2), y2)

    def via2(self, x, y):
        self.dr.via2(self.top, self.x(x), y)

    def via3_array(self, x1, y1, x2, y2):
        self.dr.via3_array(self.top, self.x(x1), y1, self.x(x2), y2)

    def label(self, layer, text, x, y):
        self.dr.label(self.top, layer, text, self.x(x), y)

    def place(self, cell, x, y):
        if self.m:
            t = db.DTrans(db.DTrans.M90, db.DVector(2 * self.c - x, y))
        else:
            t = db.DTrans(db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), t))


def draw_switch_network(dr):
    # The switches to vn mirror those to vp about the centre line, which carries the
    # flip-capacitor straps, so both flip directions see the same wiring.
    blocks = {
        "boost_switch": channel_block(dr, "boost_switch", BOOST, BOOST_TRACKS,
                                      ["t", "on", "off", "vhv", "vdd", "vss"], ["c"], BOOST_CAPS),
        "top_switch": channel_block(dr, "top_switch", [("xm", "p_w300", "t", "off", "c", "vhv")],
                                    ["c", "t", "off", "on", "vhv"], ["t", "off", "on", "vhv"], ["c"]),
        "short_switch": channel_block(dr, "short_switch", [("xm", "p_w80", "t", "off", "c", "vhv")],
                                      ["c", "t", "off", "on", "vhv"], ["t", "off", "on", "vhv"], ["c"]),
    }
    top = dr.ly.create_cell("switch_network")
    widest = max(b[2][2] for b in blocks.values())
    centre = CELL_X + widest + 4.0
    halves = [Half(dr, top, centre, False), Half(dr, top, centre, True)]
    y = 0.0
    for row, kind, tnet, cnet, cgoes in ROWS:
        cell, places, box = blocks[kind]
        if row == "sb":
            sides = [(halves[1], "n")]
        elif row == "sa":
            sides = [(halves[0], "p")]
        else:
            sides = [(halves[0], "p"), (halves[1], "n")]
        height = box[3] - box[1]
        for h, side in sides:
            h.place(cell, CELL_X, y - box[1])
            for n, (yt, w, lo, hi) in places.items():
                yg = yt + y - box[1]
                if n == "t":
                    h.box("m3", BUS[0], yg - w / 2, CELL_X + lo, yg + w / 2)
                    h.via3_array(BUS[0] + 0.3, yg - w / 2, BUS[1] - 0.3, yg + w / 2)
                elif n == "c":
                    if cgoes == "centre":
                        h.box("m3", CELL_X + hi, yg - w / 2, centre + 1.5, yg + w / 2)
                        h.via3_array(centre - 1.2, yg - w / 2, centre + 1.2, yg + w / 2)
                    else:
                        far = 2 * centre - BUS[1]
                        h.box("m3", CELL_X + hi, yg - w / 2, 2 * centre - BUS[0], yg + w / 2)
                        h.via3_array(far + 0.3, yg - w / 2, 2 * centre - BUS[0] - 0.3, yg + w / 2)
                elif n in SUPPLY_X:
                    sx = SUPPLY_X[n]
                    h.box("m3", sx - SUPPLY_W / 2, yg - w / 2, CELL_X + lo, yg + w / 2)
                    for k in (-0.5, 0.0, 0.5):
                        h.via2(sx + k, yg)
                elif n in ("on", "off"):
                    port = n + (row if row in ("sa", "sb") else row + side)
                    h.box("m3", 0.0, yg - w / 2, CELL_X + lo, yg + w / 2)
                    h.label("m3", port, 0.3, yg)
        if cgoes == "centre":
            dr.box(top, "m4", centre - 1.5, y, centre + 1.5, y + height)
            dr.label(top, "m4", cnet, centre, y + height / 2)
        y += height + ROW_GAP
    ytop = y - ROW_GAP
    # vp and vn buses, supply buses and their rails below the rows
    for h, name in [(halves[0], "vp"), (halves[1], "vn")]:
        h.box("m4", BUS[0], -1.0, BUS[1], ytop + 1.0)
        h.label("m4", name, (BUS[0] + BUS[1]) / 2, ytop / 2)
    for i, (n, sx) in enumerate(sorted(SUPPLY_X.items(), key=lambda item: -item[1])):
        ry = -3.0 - 3.0 * i
        for h in halves:
            h.box("m2", sx - SUPPLY_W / 2, ry - 1.0, sx + SUPPLY_W / 2, ytop)
        dr.box(top, "m2", sx - SUPPLY_W / 2, ry - 1.0, 2 * centre - sx + SUPPLY_W / 2, ry + 1.0)
        dr.label(top, "m2", n, sx, ytop / 2)
    return top


# Layers shown in the plot: (GDS layer, datatype), name, colour
PLOT_LAYERS = [
    ((64, 20), "nwell", "#5a7d5a"), ((65, 20), "diff", "#2e8b57"), ((65, 44), "tap", "#3cb371"),
    ((66, 20), "poly", "#d03030"), ((67, 20), "li", "#a070d0"), ((68, 20), "metal 1", "#4070ff"),
    ((69, 20), "metal 2", "#e0a020"), ((70, 20), "metal 3", "#20b0b0"), ((89, 44), "MIM", "#ff70c0"),
    ((71, 20), "metal 4", "#c0c0c0"),
]


def plot(png):
    """Both cells from their written GDS, side by side, one colour per layer."""
    import klayout.lay as lay
    both = db.Layout()
    both.dbu = 0.001
    top = both.create_cell("plot")
    y = 0.0
    for name in ("switch_network", "ls_driver"):
        part = db.Layout()
        part.read(str(OUT / f"{name}.gds"))
        cell = both.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(-box.left, y - box.top))))
        text = f"{name}, {box.width():.0f} x {box.height():.0f} um"
        top.shapes(both.layer(255, 0)).insert(db.DText(text, db.DTrans(db.DVector(0, y + 3))))
        y -= box.height() + 12.0
    path = OUT / "plot.gds"
    both.write(str(path))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "6")
    view.load_layout(str(path), False)
    view.clear_layers()
    for (layer, dtype), name, colour in PLOT_LAYERS + [((255, 0), "text", "#000000")]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{dtype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1 if name in ("nwell", "metal 4") else 0
        props.transparent = name in ("nwell", "metal 4")
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 800, 1300)


def main():
    generate()
    dr = Drawing()
    cells = [("ls_driver", draw_driver(dr)), ("switch_network", draw_switch_network(dr))]
    for name, cell in cells:
        opts = db.SaveLayoutOptions()
        opts.add_cell(cell.cell_index())
        dr.ly.write(str(OUT / f"{name}.gds"), opts)
        box = cell.dbbox()
        print(f"{name}: {box.width():.1f} x {box.height():.1f} um, {box.area():.0f} um2")
    if PLOT:
        plot(PLOT)


if __name__ == "__main__":
    main()
