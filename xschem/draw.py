#!/usr/bin/env python3
"""Writes the leaf-cell schematics in xschem/ as drawn circuit diagrams.

Run from the project root: python3 xschem/draw.py. Devices and ports are written in the order
the netlists keep, so only the drawing changes when this script does.
"""

import pathlib
import sys

HEADER = """v {xschem version=3.4.6 file_version=1.2
* Written by xschem/draw.py; edit that script, not this file
}
G {}
K {}
V {}
S {}
E {}
"""

# Pin positions in each symbol's own frame
PINS = {
    "pmos": {"g": (-20, 0), "s": (20, -30), "d": (20, 30), "b": (20, 0)},
    "nmos": {"g": (-20, 0), "d": (20, -30), "s": (20, 30), "b": (20, 0)},
    "res": {"p": (0, -30), "m": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {
    "pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "res": "sg13g2_pr/rppd.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
}
TEXT_SIZE = 0.2
LABEL_SIZE = 0.25
# SVG font size 52 per unit of text size, about 0.6 em a character, 60 a line
CHARACTER = 52 * 0.6
LINE = 60


def place(x, y, rot, flip, local):
    """Symbol frame to sheet, as xschem does it: mirror first, then turn."""
    px, py = local
    if flip:
        px = -px
    px, py = {0: (px, py), 1: (-py, px), 2: (-px, -py), 3: (py, -px)}[rot]
    return (x + px, y + py)


def micron(value):
    if value.endswith("e-6"):
        return f"{float(value[:-3]):g}u"
    return value


def text_box(body, x, y, size, right=False):
    lines = body.split("\n")
    width = max(len(line) for line in lines) * size * CHARACTER
    left = x - width if right else x
    return (left, y, left + width, y + len(lines) * size * LINE)


class Device:
    def __init__(self, kind, name, x, y, rot, flip):
        self.kind = kind
        self.name = name
        for pin, local in PINS[kind].items():
            setattr(self, pin, place(x, y, rot, flip, local))
        half = (22.5, 30) if kind in ("pmos", "nmos") else (10, 30)
        corners = [place(x, y, rot, flip, (sx * half[0], sy * half[1])) for sx in (-1, 1) for sy in (-1, 1)]
        self.box = (min(c[0] for c in corners), min(c[1] for c in corners),
                    max(c[0] for c in corners), max(c[1] for c in corners))


class Sheet:
    def __init__(self, cell):
        self.cell = cell
        self.texts = []
        self.wires = []
        self.symbols = []
        self.labels = 0
        self.segments = []
        self.boxes = []

    def device(self, kind, attributes, x, y, rot=0, flip=0, note=None, text=(35, -20), right=False):
        """A kit device with its own name, size and sizing note written beside it.

        The kit symbol's texts are hidden because they stack to the right of the drain and would sit
        on the body ties and on the wires that leave there.
        """
        fields = dict(item.split("=", 1) for item in attributes.split())
        size = [fields["name"]]
        if kind == "cap":
            size.append(f"cmim {micron(fields['w'])} x {micron(fields['l'])}")
        else:
            if kind == "res":
                size.append("rppd")
            size += [f"w={micron(fields['w'])}", f"l={micron(fields['l'])}"]
            if fields.get("ng", "1") != "1":
                size.append(f"ng={fields['ng']}")
            if kind == "res":
                size.append(f"b={fields['b']}")
        lines = [" ".join(size)] + ([note] if note else [])
        self.text("\n".join(lines), x + text[0], y + text[1], right, owner=fields["name"])
        self.symbols.append(f"C {{{SYMBOLS[kind]}}} {x} {y} {rot} {flip} {{{attributes} hide_texts=true}}")
        device = Device(kind, fields["name"], x, y, rot, flip)
        self.boxes.append((device.name, "symbol", device.box))
        return device

    def text(self, body, x, y, right=False, size=TEXT_SIZE, owner="text"):
        self.texts.append(f"T {{{body}}} {x} {y} 0 {1 if right else 0} {size} {size} {{}}")
        self.boxes.append((owner, "text", text_box(body, x, y, size, right)))

    def port(self, kind, name, net, x, y, rot=0, flip=0):
        self.symbols.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} {{name={name} lab={net}}}")

    def label(self, net, x, y, rot=0, flip=0):
        """A supply or bias name on a terminal, for a tie a wire could only reach by crossing."""
        self.labels += 1
        self.symbols.append(
            f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.labels} lab={net} text_size_0={LABEL_SIZE}}}"
        )
        self.boxes.append((f"label {net}", "label", text_box(net, x + (7.5 if flip else -7.5), y - 8, LABEL_SIZE, not flip)))

    def name(self, net, x, y, flip=0):
        """An internal net's name, set on its wire."""
        self.labels += 1
        self.symbols.append(f"C {{devices/lab_wire.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")
        self.boxes.append((f"name {net}", "label", text_box(net, x + (2.5 if flip else -2.5), y - 17, 0.27, not flip)))

    def tie(self, device):
        """Body to source, drawn over the source lead."""
        self.wire(device.b, device.s)

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                sys.exit(f"{self.cell}: wire ({x1},{y1})-({x2},{y2}) is not straight")
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")
            self.segments.append((x1, y1, x2, y2))

    def overlaps(self):
        """Texts that sit on a wire, a symbol or another text, found from estimated boxes."""
        found = []
        texts = [item for item in self.boxes if item[1] != "symbol"]
        for owner, kind, (left, top, right, bottom) in texts:
            inside = lambda x, y: left < x < right and top < y < bottom
            for x1, y1, x2, y2 in self.segments:
                if x1 == x2 and left < x1 < right and min(y1, y2) < bottom and max(y1, y2) > top:
                    found.append(f"{owner} {kind} on a wire at x={x1}")
                if y1 == y2 and top < y1 < bottom and min(x1, x2) < right and max(x1, x2) > left:
                    found.append(f"{owner} {kind} on a wire at y={y1}")
            for other, other_kind, (l2, t2, r2, b2) in self.boxes:
                if (other, other_kind) == (owner, kind) or (other_kind == "symbol" and other == owner):
                    continue
                if l2 < right and r2 > left and t2 < bottom and b2 > top:
                    found.append(f"{owner} {kind} on {other} {other_kind}")
        return found

    def write(self, folder):
        body = HEADER + "".join(line + "\n" for line in self.texts + self.wires + self.symbols)
        (folder / f"{self.cell}.sch").write_text(body)


def mirror():
    sheet = Sheet("tapir_mirror")
    top, bottom, left, right = -260, 260, -180, 280

    # Ports
    sheet.port("iopin", "p1", "vdda", left, top, flip=1)
    sheet.port("iopin", "p2", "vssa", left, bottom, flip=1)
    sheet.port("ipin", "p3", "vbp", left, -190)
    sheet.port("ipin", "p4", "vbpc", left, -100)
    sheet.port("ipin", "p5", "vbn", left, 190)
    sheet.port("ipin", "p6", "vbnc", left, 100)
    sheet.port("opin", "p7", "src", right, -40)
    sheet.port("opin", "p8", "snk", right, 40)

    # Cascode source and cascode sink
    mp1 = sheet.device("pmos", "name=MP1 l=4.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X", 0, -190,
                       note="unit: 141 um2, moderate inversion", text=(80, -18))
    mp2 = sheet.device("pmos", "name=MP2 l=2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X", 0, -100,
                       note="wide cascode: low VDSAT", text=(80, -18))
    mn2 = sheet.device("nmos", "name=MN2 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X", 0, 100,
                       note="wide cascode: low VDSAT", text=(80, -6))
    mn1 = sheet.device("nmos", "name=MN1 l=16.8u w=8.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X", 0, 190,
                       note="unit: 141 um2, moderate inversion; four 2.1 um fingers for the interleaved rows",
                       text=(80, -6))

    sheet.wire((left, top), (mp1.s[0], top), (60, top))
    sheet.wire((mp1.s[0], top), mp1.s, mp1.b)
    sheet.wire(mp1.d, mp2.s)
    sheet.name("ps", mp1.d[0], mp1.d[1] + 15, flip=1)
    sheet.wire(mp2.b, (60, mp2.b[1]), (60, top))
    sheet.wire(mp2.d, (mp2.d[0], -40), (right, -40))

    sheet.wire((left, bottom), (mn1.s[0], bottom), (60, bottom))
    sheet.wire((mn1.s[0], bottom), mn1.s, mn1.b)
    sheet.wire(mn1.d, mn2.s)
    sheet.name("ns", mn2.s[0], mn2.s[1] + 15, flip=1)
    sheet.wire(mn2.b, (60, mn2.b[1]), (60, bottom))
    sheet.wire(mn2.d, (mn2.d[0], 40), (right, 40))

    for device, y in ((mp1, -190), (mp2, -100), (mn2, 100), (mn1, 190)):
        sheet.wire((left, y), device.g)
    return sheet


def schmitt():
    sheet = Sheet("tapir_schmitt")
    top, bottom, left, right, bus, feedback = -220, 220, -340, 440, -60, 100
    at = dict(text=(-80, -20), right=True)

    # Trigger stack with the in bus on its left, feedback pair on the right
    mp1 = sheet.device("pmos", "name=MP1 l=1.44u w=2.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X", 0, -150,
                       note="W/L 1.9: trip current for regeneration;\n4 um2 for VL matching", **at)
    mp2 = sheet.device("pmos", "name=MP2 l=0.59u w=6.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X", 0, -60,
                       note="4 um2: VL matching, Cp limit;\nshort L for loop gain", **at)
    mn2 = sheet.device("nmos", "name=MN2 l=1.63u w=3.95u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", 0, 60,
                       note="6.4 um2: VH matching, Cp limit;\nW/L 2.4 for loop gain", **at)
    mn1 = sheet.device("nmos", "name=MN1 l=2.83u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", 0, 150,
                       note="W/L 0.46: trip current for regeneration;\n3.7 um2 for VH matching", **at)
    mn3 = sheet.device("nmos", "name=MN3 l=2.73u w=3.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", 160, 75,
                       note="8.5 um2: VH matching;\nW/L follows MN1 to hold VH", text=(70, -10))
    mp3 = sheet.device("pmos", "name=MP3 l=1.03u w=2.96u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X", 160, -75,
                       note="3 um2: VL matching;\nW/L follows MP1 to hold VL", text=(70, -30))

    sheet.port("iopin", "p1", "vdda", left, top, flip=1)
    sheet.port("iopin", "p2", "vssa", left, bottom, flip=1)
    sheet.port("ipin", "p3", "in", left, 0)
    sheet.port("opin", "p4", "out", right, 0)

    sheet.wire((left, top), (mp1.s[0], top), mp1.s, mp1.b)
    sheet.wire((left, bottom), (mn1.s[0], bottom), mn1.s, mn1.b)
    sheet.wire(mp1.d, (mp1.d[0], -105), mp2.s)
    sheet.wire(mp2.d, (mp2.d[0], 0), mn2.d)
    sheet.wire(mn2.s, (mn2.s[0], 105), mn1.d)
    sheet.wire((mp1.d[0], -105), (mp3.s[0], -105), mp3.s)
    sheet.wire((mn1.d[0], 105), (mn3.s[0], 105), mn3.s)
    sheet.name("pstack", 50, -105, flip=1)
    sheet.name("nstack", 50, 105, flip=1)

    sheet.wire((left, 0), (bus, 0))
    sheet.wire((bus, mp1.g[1]), (bus, 0), (bus, mn1.g[1]))
    for device in (mp1, mp2, mn2, mn1):
        sheet.wire((bus, device.g[1]), device.g)

    sheet.wire((mp2.d[0], 0), (feedback, 0), (right, 0))
    sheet.wire(mp3.g, (feedback, mp3.g[1]), (feedback, 0), (feedback, mn3.g[1]), mn3.g)

    # Supplies a wire could reach only across the stack's nodes
    for device, net in ((mp2, "vdda"), (mn2, "vssa"), (mp3, "vdda"), (mn3, "vssa")):
        sheet.label(net, *device.b, flip=1)
    sheet.label("vssa", *mp3.d, flip=1)
    sheet.label("vdda", *mn3.d, flip=1)
    return sheet


def switch():
    sheet = Sheet("tapir_switch")
    bottom, left, right = 240, -160, 560
    note = "ng=2: shared drain on node"

    # Charge gate above the node, discharge gate below, reset on the right
    mpc = sheet.device("pmos", "name=MPC l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X", 0, -130,
                       note=note, text=(0, -75), right=True)
    mnc = sheet.device("nmos", "name=MNC l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X", 140, -130,
                       rot=2, note=note, text=(40, -75))
    mpd = sheet.device("pmos", "name=MPD l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X", 0, 130,
                       rot=2, flip=1, note=note, text=(0, 45), right=True)
    mnd = sheet.device("nmos", "name=MND l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X", 140, 130,
                       flip=1, note=note, text=(40, 45))
    mnr = sheet.device("nmos", "name=MNR l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X", 400, 70,
                       note="narrow: small junction, 1 us reset", text=(40, -20))

    sheet.port("iopin", "p1", "vdda", left, -240, flip=1)
    sheet.port("iopin", "p2", "vssa", left, bottom, flip=1)
    sheet.port("iopin", "p3", "src", left, mpc.s[1], flip=1)
    sheet.port("iopin", "p4", "snk", left, mpd.s[1], flip=1)
    sheet.port("iopin", "p5", "node", right, 0)
    sheet.port("ipin", "p6", "chg_p", mpc.g[0] - 50, mpc.g[1])
    sheet.port("ipin", "p7", "chg_n", mnc.g[0] + 50, mnc.g[1], rot=2)
    sheet.port("ipin", "p8", "dis_p", mpd.g[0] - 50, mpd.g[1])
    sheet.port("ipin", "p9", "dis_n", mnd.g[0] + 50, mnd.g[1], rot=2)
    sheet.port("ipin", "p10", "rst", mnr.g[0] - 50, mnr.g[1])

    sheet.wire((left, mpc.s[1]), mpc.s, mnc.s)
    sheet.wire(mpc.d, (70, mpc.d[1]), mnc.d)
    sheet.wire((left, mpd.s[1]), mpd.s, mnd.s)
    sheet.wire(mpd.d, (70, mpd.d[1]), mnd.d)
    sheet.wire((70, mpc.d[1]), (70, 0), (70, mpd.d[1]))
    sheet.wire((70, 0), (mnr.d[0], 0), (right, 0))
    sheet.wire((mnr.d[0], 0), mnr.d)
    sheet.wire(mnr.b, mnr.s, (mnr.s[0], bottom), (left, bottom))
    for device, offset in ((mpc, -50), (mnc, 50), (mpd, -50), (mnd, 50), (mnr, -50)):
        sheet.wire(device.g, (device.g[0] + offset, device.g[1]))

    # Bodies sit inside each gate's loop
    sheet.label("vdda", *mpc.b, flip=1)
    sheet.label("vssa", *mnc.b)
    sheet.label("vdda", *mpd.b, flip=1)
    sheet.label("vssa", *mnd.b)
    return sheet


def bias():
    sheet = Sheet("tapir_bias")
    left, top, bottom = -1520, -340, 340
    lower_top, lower_bottom, trunk = 460, 1000, 560
    pmos = "m=1 model=sg13_lv_pmos spiceprefix=X"
    nmos = "m=1 model=sg13_lv_nmos spiceprefix=X"
    below = dict(text=(28, 38))

    sheet.port("iopin", "p1", "vdda", left, top, flip=1)
    sheet.port("iopin", "p2", "vssa", left, bottom, flip=1)
    sheet.port("ipin", "p3", "en", left, -30)
    sheet.port("opin", "p4", "vbp", -60, 700)
    sheet.port("opin", "p5", "vbpc", -60, 620)
    sheet.port("opin", "p6", "vbn", -1180, 730)
    sheet.port("opin", "p7", "vbnc", -900, 730)

    # Upper half: power-down logic, start-up kick and the reference loop. Lower half: the bias
    # outputs, which meet the upper half only through the bias lines.
    mpb = sheet.device("pmos", f"name=MPB l=4.4u w=32u ng=4 {pmos}", -180, -150, note="unit: same as mirror source")
    mpbc = sheet.device("pmos", f"name=MPBC l=2u w=32u ng=2 {pmos}", -180, -60, note="wide cascode: low VDSAT",
                        text=(70, -10))
    mpsw = sheet.device("pmos", f"name=MPSW l=0.5u w=2u ng=1 {pmos}", -320, -60,
                        note="diode link, opens in power-down", text=(10, -65), right=True)
    mn2 = sheet.device("nmos", f"name=MN2 l=2u w=4u ng=1 {nmos}", -140, 60, flip=1,
                       note="follower: low VGS for headroom", text=(50, -20))
    r1 = sheet.device("res", "name=R1 w=0.5e-6 l=33.6e-6 model=rppd body=vssa spiceprefix=X b=9 m=1", -160, 190,
                      note="rppd: tight corner spread", text=(15, -25))
    mpa = sheet.device("pmos", f"name=MPA l=4.4u w=8u ng=1 {pmos}", 240, -150, note="quarter unit: sense current")
    mn1 = sheet.device("nmos", f"name=MN1 l=8.75u w=1u ng=1 {nmos}", 240, 200, note="VGS sets I: W/L for Vth tracking",
                       text=(-50, 15), right=True)
    mpc = sheet.device("pmos", f"name=MPC l=4.4u w=32u ng=4 {pmos}", -1320, 560, note="unit: feeds the vbn diode")
    mpcc = sheet.device("pmos", f"name=MPCC l=2u w=32u ng=2 {pmos}", -1320, 650, note="same as mirror cascode",
                        text=(70, -10))
    mncc = sheet.device("nmos", f"name=MNCC l=2u w=16u ng=2 {nmos}", -1320, 810, note="same as mirror cascode",
                        text=(90, -20))
    mnc = sheet.device("nmos", f"name=MNC l=16.8u w=8.4u ng=4 {nmos}", -1280, 900, flip=1,
                       note="unit: same as mirror sink,\nin the same 2.1 um fingers", text=(50, -20))
    mpq = sheet.device("pmos", f"name=MPQ l=4.4u w=4u ng=1 {pmos}", -980, 560, note="eighth unit: vbnc current")
    mncb = sheet.device("nmos", f"name=MNCB l=12u w=0.5u ng=1 {nmos}", -980, 900, note="long: VGS above cascode by VDS")
    mnq = sheet.device("nmos", f"name=MNQ l=10u w=0.3u ng=1 {nmos}", 200, 85, flip=1,
                       note="replica of MN2: starts with the loop", text=(-290, -10))
    mpcb = sheet.device("pmos", f"name=MPCB l=24u w=0.3u ng=1 {pmos}", -480, 560, note="long: VSG above cascode by VSD")
    c1 = sheet.device("cap", "name=C1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X", -540, 0, note="0.49 pF kick",
                      text=(15, -20))
    mns = sheet.device("nmos", f"name=MNS l=1u w=0.5u ng=1 {nmos}", -280, 60, note="kick: off at VGS = -x when running",
                       text=(-25, -52), right=True)
    mnd = sheet.device("nmos", f"name=MND l=4u w=0.15u ng=1 {nmos}", -420, 200, flip=1,
                       note="weak: ends the kick once x rises", text=(-12, 38))
    mpie = sheet.device("pmos", f"name=MPIE l=0.5u w=0.5u ng=1 {pmos}", -1260, -120, note="non-minimum L: leakage",
                        text=(-55, -20), right=True)
    mnie = sheet.device("nmos", f"name=MNIE l=4u w=0.3u ng=1 {nmos}", -1260, 60, note="stacked long pair: leakage",
                        text=(-55, -20), right=True)
    mnie2 = sheet.device("nmos", f"name=MNIE2 l=4u w=0.3u ng=1 {nmos}", -1260, 150, note="stacked long pair: leakage",
                         text=(-55, -20), right=True)
    mpid = sheet.device("pmos", f"name=MPID l=1u w=0.3u ng=1 {pmos}", -800, -120, note="drives C1 after the clamps open")
    mnid = sheet.device("nmos", f"name=MNID l=0.5u w=0.15u ng=1 {nmos}", -800, 60, note="small gate: gate leakage")
    mpk1 = sheet.device("pmos", f"name=MPK1 l=0.5u w=1u ng=1 {pmos}", -700, 560, note="clamp")
    mpk2 = sheet.device("pmos", f"name=MPK2 l=0.5u w=1u ng=1 {pmos}", -200, 560, note="clamp")
    mnk1 = sheet.device("nmos", f"name=MNK1 l=0.5u w=0.15u ng=1 {nmos}", -1120, 200, note="clamp, small gate", **below)
    mnk2 = sheet.device("nmos", f"name=MNK2 l=0.5u w=0.15u ng=1 {nmos}", -980, 200, note="clamp, small gate", **below)
    mnk3 = sheet.device("nmos", f"name=MNK3 l=0.5u w=0.15u ng=1 {nmos}", 360, 200, note="clamp, small gate")
    mnk4 = sheet.device("nmos", f"name=MNK4 l=0.5u w=0.15u ng=1 {nmos}", -560, 200, note="clamp: empties C1",
                        text=(10, 38), right=True)

    # Rails: vssa comes down the left edge and vdda down the right, so neither crosses the other
    sheet.wire((left, top), (trunk, top), (trunk, lower_top), (mpc.s[0], lower_top))
    sheet.wire((left, bottom), (mnk3.s[0], bottom))
    sheet.wire((left, bottom), (left, lower_bottom), (mncb.s[0], lower_bottom))
    for device in (mpb, mpa, mpie, mpid):
        sheet.wire(device.s, (device.s[0], top))
    for device in (mpc, mpq, mpcb, mpk1, mpk2):
        sheet.wire(device.s, (device.s[0], lower_top))
    for device in (mn1, mnd, mnie2, mnid, mnk1, mnk2, mnk3, mnk4):
        sheet.wire(device.s, (device.s[0], bottom))
    sheet.wire(r1.m, (r1.m[0], bottom))
    for device in (mnc, mncb):
        sheet.wire(device.s, (device.s[0], lower_bottom))
    for device in (mpb, mpsw, mpa, mn1, mpc, mnc, mpq, mncb, mpcb, mnie2, mpie, mpid, mnid, mpk1, mpk2,
                   mnk1, mnk2, mnk3, mnk4, mnd):
        sheet.tie(device)
    for device, net in ((mpbc, "vdda"), (mpcc, "vdda"), (mns, "vssa"), (mncc, "vssa"), (mnie, "vssa")):
        sheet.label(net, *device.b, flip=1)
    sheet.label("vssa", *mn2.b)
    sheet.label("vssa", *mnq.b)

    # Power-down logic, with the clamps of vbn and vbnc
    sheet.wire((left, -30), (-1300, -30))
    sheet.wire((-1300, mpie.g[1]), (-1300, mnie2.g[1]))
    for device in (mpie, mnie, mnie2):
        sheet.wire((-1300, device.g[1]), device.g)
    sheet.wire(mpie.d, (mpie.d[0], -30), mnie.d)
    sheet.wire(mnie.s, mnie2.d)
    sheet.name("ie", mnie.s[0], mnie.s[1] + 15, flip=1)
    sheet.wire((mpie.d[0], -30), (mnk1.g[0], -30), (mnk2.g[0], -30), (-840, -30))
    sheet.name("enb", -1200, -30, flip=1)
    sheet.wire((mnk1.g[0], -30), mnk1.g)
    sheet.wire((mnk2.g[0], -30), mnk2.g)
    sheet.label("vbn", *mnk1.d, flip=1)
    sheet.label("vbnc", *mnk2.d, flip=1)
    sheet.wire((-840, mpid.g[1]), (-840, mnid.g[1]))
    sheet.wire((-840, mpid.g[1]), mpid.g)
    sheet.wire((-840, mnid.g[1]), mnid.g)
    sheet.wire(mpid.d, (mpid.d[0], -30), mnid.d)
    sheet.wire((mpid.d[0], -30), c1.c0)
    sheet.name("end", -700, -30, flip=1)

    # Start-up kick into d2 and x
    sheet.wire(c1.c1, (c1.c1[0], 60), mnk4.d)
    sheet.wire((c1.c1[0], 60), (mnd.d[0], 60), mns.g)
    sheet.wire((mnd.d[0], 60), mnd.d)
    sheet.name("s", -500, 60, flip=1)
    sheet.label("enb", *mnk4.g)

    # Reference loop
    sheet.wire(mpsw.s, (mpsw.s[0], mpb.g[1]), mpb.g)
    sheet.name("vbp", -290, mpb.g[1], flip=1)
    sheet.label("enb", *mpsw.g)
    sheet.label("vbpc", *mpbc.g)
    sheet.wire(mpb.d, mpbc.s)
    sheet.name("pb", mpb.d[0], mpb.d[1] + 15, flip=1)
    sheet.wire(mpsw.d, (mpsw.d[0], 0), (mns.d[0], 0), (mpbc.d[0], 0))
    sheet.wire(mpbc.d, (mpbc.d[0], 0), mn2.d)
    sheet.wire(mns.d, (mns.d[0], 0))
    sheet.name("d2", -230, 0, flip=1)
    sheet.wire(mns.s, (mns.s[0], 120), (mn2.s[0], 120))
    sheet.wire(mn2.s, (mn2.s[0], 145), r1.p)
    sheet.wire((mns.s[0], 120), (-380, 120), (-380, mnd.g[1]), mnd.g)
    sheet.wire((mn2.s[0], 145), (200, 145), (200, mn1.g[1]), mn1.g)
    sheet.wire(mnq.s, (mnq.s[0], 145))
    sheet.name("x", -100, 145, flip=1)
    sheet.wire(mn2.g, (-100, mn2.g[1]), (-100, 30), (mpa.d[0], 30))
    sheet.wire(mpa.d, (mpa.d[0], 30), (mpa.d[0], mnq.g[1]), (mpa.d[0], 115), mn1.d)
    sheet.wire((mpa.d[0], mnq.g[1]), mnq.g)
    sheet.wire((mpa.d[0], 115), (mnk3.d[0], 115), mnk3.d)
    sheet.name("y", mpa.d[0], -60, flip=1)
    sheet.label("vbpc", *mnq.d)
    sheet.label("vbp", *mpa.g)
    sheet.label("enb", *mnk3.g)

    # vbn: unit source into the cascode diode
    sheet.label("vbp", *mpc.g)
    sheet.label("vbpc", *mpcc.g)
    sheet.label("vbnc", *mncc.g)
    sheet.wire(mpc.d, mpcc.s)
    sheet.name("pc", mpc.d[0], mpc.d[1] + 15, flip=1)
    sheet.wire(mpcc.d, (mpcc.d[0], 730), mncc.d)
    sheet.wire((mpcc.d[0], 730), (-1240, 730), (-1180, 730))
    sheet.wire((-1240, 730), (-1240, mnc.g[1]), mnc.g)
    sheet.wire(mncc.s, mnc.d)
    sheet.name("nc", mncc.s[0], mncc.s[1] + 15, flip=1)

    # vbnc: eighth unit into a long diode
    sheet.label("vbp", *mpq.g)
    sheet.wire(mpq.d, (mpq.d[0], 730), (mpq.d[0], 800), mncb.d)
    sheet.wire((mpq.d[0], 730), (-900, 730))
    sheet.wire((mpq.d[0], 800), (-1020, 800), (-1020, mncb.g[1]), mncb.g)

    # vbpc diode, and the clamps of vbp and vbpc
    sheet.wire(mpcb.d, (mpcb.d[0], 620), (-520, 620), (-520, mpcb.g[1]), mpcb.g)
    sheet.wire((mpcb.d[0], 620), (mpk2.d[0], 620), (-60, 620))
    sheet.wire(mpk2.d, (mpk2.d[0], 620))
    sheet.wire(mpk1.d, (mpk1.d[0], 700), (-60, 700))
    sheet.label("en", *mpk1.g)
    sheet.label("en", *mpk2.g)
    return sheet


def splitpath():
    sheet = Sheet("tapir_splitpath")
    pmos = "m=1 model=sg13_lv_pmos spiceprefix=X"
    nmos = "m=1 model=sg13_lv_nmos spiceprefix=X"
    up, down = dict(text=(28, -66)), dict(text=(28, 42))
    top_lane, delay_lane, bottom_lane = -290, -250, 270

    def gate_bus(x, p, n):
        sheet.wire(p.g, (x, p.g[1]), (x, n.g[1]), n.g)

    def output(p, n):
        sheet.wire(p.d, n.d)

    def supplies(*devices):
        for device in devices:
            sheet.label("vdda" if device.kind == "pmos" else "vssa", *device.s, flip=1)
            sheet.tie(device)

    # Run inverter, input inverters and the delay line
    mprun = sheet.device("pmos", f"name=MPRUN l=0.2u w=0.5u ng=1 {pmos}", 100, 430, note="L=0.2u: leakage", **up)
    mnrun = sheet.device("nmos", f"name=MNRUN l=0.2u w=0.3u ng=1 {nmos}", 100, 600, note="L=0.2u: leakage", **down)
    mpin = sheet.device("pmos", f"name=MPIN l=0.2u w=0.3u ng=1 {pmos}", 0, -170,
                        note="small: only load on the Schmitt output", text=(-50, -30), right=True)
    mnin = sheet.device("nmos", f"name=MNIN l=0.2u w=0.2u ng=1 {nmos}", 0, 170,
                        note="small: only load on the Schmitt output", text=(-50, 10), right=True)
    mpph = sheet.device("pmos", f"name=MPPH l=0.2u w=0.5u ng=1 {pmos}", 160, -170, note="L=0.2u: leakage", **up)
    mnph = sheet.device("nmos", f"name=MNPH l=0.2u w=0.3u ng=1 {nmos}", 160, 170, note="L=0.2u: leakage", **down)
    delay = []
    for stage, x in enumerate((420, 580, 740, 900), start=1):
        p = sheet.device("pmos", f"name=MPDL{stage} l=1.6u w=0.3u ng=1 {pmos}", x, -170, note="long L: gap delay", **up)
        n = sheet.device("nmos", f"name=MNDL{stage} l=1.6u w=0.2u ng=1 {nmos}", x, 170, note="long L: gap delay", **down)
        delay.append((x, p, n))

    # Charge gate: NAND of phase, phase_delayed and run, then its inverter
    mpca = sheet.device("pmos", f"name=MPCA l=0.2u w=0.5u ng=1 {pmos}", 1460, -170, note="fast off edge", **up)
    mpcb = sheet.device("pmos", f"name=MPCB l=0.2u w=0.5u ng=1 {pmos}", 1100, -170, note="fast off edge", **up)
    mpcc = sheet.device("pmos", f"name=MPCC l=0.2u w=0.5u ng=1 {pmos}", 1270, -170, note="fast off edge", **up)
    stack = dict(text=(75, -20))
    mnca = sheet.device("nmos", f"name=MNCA l=0.2u w=0.6u ng=1 {nmos}", 1100, 0, note="three in series", **stack)
    mncb = sheet.device("nmos", f"name=MNCB l=0.2u w=0.6u ng=1 {nmos}", 1100, 90, note="three in series", **stack)
    mncc = sheet.device("nmos", f"name=MNCC l=0.2u w=0.6u ng=1 {nmos}", 1100, 180, note="three in series", **stack)
    mpchn = sheet.device("pmos", f"name=MPCHN l=0.2u w=0.6u ng=1 {pmos}", 1660, -170, note="drives switch gate", **up)
    mnchn = sheet.device("nmos", f"name=MNCHN l=0.2u w=0.3u ng=1 {nmos}", 1660, 170, note="drives switch gate", **down)

    # Discharge gate: NOR of phase, phase_delayed and rst, then its inverter
    stack = dict(text=(70, -20))
    mpda = sheet.device("pmos", f"name=MPDA l=0.2u w=1.2u ng=1 {pmos}", 1920, -230, note="three in series", **stack)
    mpdb = sheet.device("pmos", f"name=MPDB l=0.2u w=1.2u ng=1 {pmos}", 1920, -140, note="three in series", **stack)
    mpdc = sheet.device("pmos", f"name=MPDC l=0.2u w=1.2u ng=1 {pmos}", 1920, -50, note="three in series", **stack)
    mnda = sheet.device("nmos", f"name=MNDA l=0.2u w=0.3u ng=1 {nmos}", 2110, 170, note="fast off edge", **down)
    mndb = sheet.device("nmos", f"name=MNDB l=0.2u w=0.3u ng=1 {nmos}", 1920, 170, note="fast off edge", **down)
    mndc = sheet.device("nmos", f"name=MNDC l=0.2u w=0.3u ng=1 {nmos}", 2280, 170, note="fast off edge", **down)
    mpdsp = sheet.device("pmos", f"name=MPDSP l=0.2u w=0.6u ng=1 {pmos}", 2420, -170, note="drives switch gate", **up)
    mndsp = sheet.device("nmos", f"name=MNDSP l=0.2u w=0.3u ng=1 {nmos}", 2420, 170, note="drives switch gate", **down)

    # Output: NAND of in_b and run, then the buffer
    mpoa = sheet.device("pmos", f"name=MPOA l=0.2u w=0.5u ng=1 {pmos}", 150, -600, note="L=0.2u: leakage", **up)
    mpob = sheet.device("pmos", f"name=MPOB l=0.2u w=0.5u ng=1 {pmos}", 300, -600, note="L=0.2u: leakage", **up)
    stack = dict(text=(70, -20))
    mnoa = sheet.device("nmos", f"name=MNOA l=0.2u w=0.6u ng=1 {nmos}", 150, -450, note="two in series", **stack)
    mnob = sheet.device("nmos", f"name=MNOB l=0.2u w=0.6u ng=1 {nmos}", 150, -360, note="two in series", **stack)
    mpout = sheet.device("pmos", f"name=MPOUT l=0.2u w=1u ng=1 {pmos}", 460, -600, note="drives the logic input", **up)
    mnout = sheet.device("nmos", f"name=MNOUT l=0.2u w=0.5u ng=1 {nmos}", 460, -420, note="drives the logic input",
                         **down)

    sheet.port("iopin", "p1", "vdda", -160, -720, flip=1)
    sheet.port("iopin", "p2", "vssa", -160, 720, flip=1)
    sheet.port("ipin", "p3", "in", -140, 0)
    sheet.port("ipin", "p4", "run", -140, 515)
    sheet.port("opin", "p5", "chg_p", 1510, -150)
    sheet.port("opin", "p6", "chg_n", 1740, 0)
    sheet.port("opin", "p7", "dis_p", 2500, 0)
    sheet.port("opin", "p8", "dis_n", 2220, 40)
    sheet.port("opin", "p9", "rst", 220, 515)
    sheet.port("opin", "p10", "out", 560, -510)

    # Supplies are labels here: the phase lanes pass over and under the gates, where rails would
    # cross them.
    supplies(mprun, mnrun, mpin, mnin, mpph, mnph, mpca, mpcb, mpcc, mncc, mpchn, mnchn, mpda, mnda, mndb, mndc,
             mpdsp, mndsp, mpoa, mpob, mnob, mpout, mnout)
    for _, p, n in delay:
        supplies(p, n)
    for device in (mnca, mncb, mnoa):
        sheet.label("vssa", *device.b, flip=1)
    for device in (mpdb, mpdc):
        sheet.label("vdda", *device.b, flip=1)

    # Run inverter
    gate_bus(60, mprun, mnrun)
    sheet.wire((-140, 515), (60, 515))
    output(mprun, mnrun)
    sheet.wire((120, 515), (220, 515))

    # in to in_b to phase, and the delay line
    gate_bus(-40, mpin, mnin)
    sheet.wire((-140, 0), (-40, 0))
    output(mpin, mnin)
    gate_bus(120, mpph, mnph)
    sheet.wire((20, 0), (70, 0), (120, 0))
    sheet.name("in_b", 70, -300, flip=1)
    output(mpph, mnph)
    sheet.wire((180, 0), (320, 0), (380, 0))
    sheet.wire((320, top_lane), (320, 0), (320, bottom_lane))
    sheet.name("phase", 220, 0, flip=1)
    names = ["delay1", "delay2", "delay3", "phase_delayed"]
    for (x, p, n), net in zip(delay, names):
        gate_bus(x - 40, p, n)
        output(p, n)
        if net != "phase_delayed":
            sheet.wire((x + 20, 0), (x + 120, 0))
            sheet.name(net, x + 30, 0, flip=1)

    # Charge gate
    sheet.wire((920, 0), mnca.g)
    sheet.name("phase_delayed", 930, 0, flip=1)
    sheet.wire(mnca.g, mpcb.g, (mpcb.g[0], delay_lane), (1840, delay_lane), (1840, -50), (1840, mndb.g[1]), mndb.g)
    sheet.wire((1840, -50), mpdc.g)
    sheet.label("run", *mpcc.g)
    sheet.label("run", *mncb.g)
    sheet.wire((320, top_lane), (mpca.g[0], top_lane), (mpda.g[0], top_lane), mpda.g)
    sheet.wire((mpca.g[0], top_lane), mpca.g)
    sheet.wire((320, bottom_lane), (1060, bottom_lane), (mnda.g[0], bottom_lane), mnda.g)
    sheet.wire((1060, bottom_lane), (1060, mncc.g[1]), mncc.g)
    sheet.wire(mnca.s, mncb.d)
    sheet.name("charge_stack1", mnca.s[0], mnca.s[1] + 15, flip=1)
    sheet.wire(mncb.s, mncc.d)
    sheet.name("charge_stack2", mncb.s[0], mncb.s[1] + 15, flip=1)
    sheet.wire(mpcb.d, (mpcb.d[0], -100), mnca.d)
    sheet.wire(mpcc.d, (mpcc.d[0], -100))
    sheet.wire(mpca.d, (mpca.d[0], -100))
    sheet.wire((mpcb.d[0], -100), (mpcc.d[0], -100), (mpca.d[0], -100), (1510, -100), (1620, -100))
    sheet.wire((1510, -100), (1510, -150))
    gate_bus(1620, mpchn, mnchn)
    output(mpchn, mnchn)
    sheet.wire((1680, 0), (1740, 0))

    # Discharge gate
    sheet.label("rst", *mpdb.g)
    sheet.label("rst", *mndc.g)
    sheet.wire(mpda.d, mpdb.s)
    sheet.name("discharge_stack1", mpda.d[0], mpda.d[1] + 15, flip=1)
    sheet.wire(mpdb.d, mpdc.s)
    sheet.name("discharge_stack2", mpdb.d[0], mpdb.d[1] + 15, flip=1)
    sheet.wire(mpdc.d, (mpdc.d[0], 110), mndb.d)
    sheet.wire(mnda.d, (mnda.d[0], 110))
    sheet.wire(mndc.d, (mndc.d[0], 110))
    sheet.wire((mpdc.d[0], 110), (mnda.d[0], 110), (2220, 110), (mndc.d[0], 110), (2380, 110))
    sheet.wire((2220, 110), (2220, 40))
    gate_bus(2380, mpdsp, mndsp)
    output(mpdsp, mndsp)
    sheet.wire((2440, 0), (2500, 0))

    # Output gate and buffer
    sheet.wire((70, 0), (70, mnoa.g[1]), (70, mpoa.g[1]), (130, mpoa.g[1]))
    sheet.wire((70, mnoa.g[1]), mnoa.g)
    sheet.label("run", *mpob.g)
    sheet.label("run", *mnob.g)
    sheet.wire(mnoa.s, mnob.d)
    sheet.name("output_stack", mnoa.s[0], mnoa.s[1] + 15, flip=1)
    sheet.wire(mpoa.d, (mpoa.d[0], -530), mnoa.d)
    sheet.wire(mpob.d, (mpob.d[0], -530))
    sheet.wire((mpoa.d[0], -530), (mpob.d[0], -530), (420, -530))
    sheet.name("out_b", 350, -530, flip=1)
    gate_bus(420, mpout, mnout)
    output(mpout, mnout)
    sheet.wire((480, -510), (560, -510))
    return sheet


CELLS = [mirror, schmitt, switch, bias, splitpath]


def main():
    folder = pathlib.Path(__file__).resolve().parent
    for cell in CELLS:
        sheet = cell()
        sheet.write(folder)
        for problem in sheet.overlaps():
            print(f"{sheet.cell}: {problem}", file=sys.stderr)


if __name__ == "__main__":
    main()
