import csv
import os

import pya

OUT = globals().get("out", "build/layout/trfc_ota.gds")

# LAYERS
LAYER = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0),
    "m1pin": (8, 2), "m2pin": (10, 2), "m3pin": (30, 2),
    "m1text": (8, 25), "m2text": (10, 25), "m3text": (30, 25),
}
METALS = ["m1", "m2", "m3", "m4"]

# RULES AND PITCHES, UM
GATE_TRACKS = [(0.30, 0.70), (1.10, 1.50)]  # from the active edge: over the poly bar, beyond it
CUT = 0.19
PAD = 0.29
GAP = 0.8  # between segments of a row
ROW_PITCH = 14.0


def nm(value):
    return int(round(value * 1000))


def snap(value):
    """Rounds a centre to the 5 nm drawing grid."""
    return round(value * 200) / 200


def width(ng, l):
    """Active width of a PCell of ng fingers: 0.38 um of contact strip beside each gate."""
    return ng * (l + 0.38) + 0.30


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYER.items()}
        self.wires = {name: [] for name in METALS}
        self.pieces = {name: [] for name in METALS}
        self.library = {}
        self.devices = []

    def rect(self, layer, x0, y0, x1, y1, net=None):
        box = pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)
        if net is not None and layer in self.pieces:
            self.pieces[layer].append((box, net))
        return box

    def via(self, level, x, y, net):
        x, y = snap(x), snap(y)
        half = CUT / 2
        self.rect("via%d" % level, x - half, y - half, x + half, y + half)
        for layer in METALS[level - 1:level + 1]:
            self.rect(layer, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, net)

    def wire(self, layer, x0, y0, x1, y1, net):
        """A metal rectangle; it takes a via wherever it crosses a wire of its own net one level away."""
        box = self.rect(layer, x0, y0, x1, y1, net)
        level = METALS.index(layer)
        for other_level in (level - 1, level + 1):
            if other_level < 1 or other_level >= len(METALS):
                continue
            for other, other_net in self.wires[METALS[other_level]]:
                overlap = box & other
                if other_net != net or overlap.empty():
                    continue
                if overlap.width() >= nm(PAD) and overlap.height() >= nm(PAD):
                    center = overlap.center()
                    self.via(min(level, other_level) + 1, center.x / 1000, center.y / 1000, net)
        self.wires[layer].append((box, net))
        return box

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.library:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError("SG13_dev has no PCell %s (is KLAYOUT_PATH set?)" % name)
            self.library[key] = cell
        return self.library[key]

    def place(self, cell, x, y):
        self.cell.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(nm(x), nm(y))))

    def label(self, layer, box, name):
        self.cell.shapes(self.index[layer + "pin"]).insert(box)
        self.cell.shapes(self.index[layer + "text"]).insert(pya.Text(name, pya.Trans(box.center().x, box.center().y)))

    def check_shorts(self):
        for layer in METALS:
            nets = {}
            for box, net in self.pieces[layer]:
                nets.setdefault(net, pya.Region()).insert(box)
            names = sorted(nets)
            for i, first in enumerate(names):
                for second in names[i + 1:]:
                    touching = nets[first].merged().interacting(nets[second].merged())
                    if not touching.is_empty():
                        raise RuntimeError("%s touches %s on %s near %s" % (first, second, layer, touching.bbox()))


def segment(name, kind, ng, l, wf, d, s, g, flip=False, tie=None, x=None):
    return dict(name=name, kind=kind, ng=ng, l=l, wf=wf, d=d, s=s, g=g, flip=flip, tie=tie, x=x)


def draw_row(canvas, x0, y0, segments, side, tracks, gate_tracks, tap_y, tap_nets, spans=None, gate_spans=None):
    """Places a row of MOS PCells with their active areas from y0 up and wires them.

    side is +1 with the gate bars above the active areas and -1 with them below. Strips of
    tap_nets run on Metal1 to the tap centred at tap_y; every other strip takes a via to the
    Metal2 track of its net. A track spans the segments on its net unless spans says otherwise."""
    spans = spans or {}
    gate_spans = gate_spans or {}
    row_top = y0 + max(seg["wf"] for seg in segments)
    edge = row_top if side > 0 else y0
    extent = {}
    gate_x = {}
    placed = []
    cursor = x0
    for seg in segments:
        ng, l, wf = seg["ng"], seg["l"], seg["wf"]
        x = seg["x"] if seg["x"] is not None else cursor
        pitch = l + 0.38
        top = y0 + wf
        cell = canvas.pcell(seg["kind"], w="%gu" % round(ng * wf, 3), l="%gu" % l, ng=str(ng))
        canvas.place(cell, x, y0)
        placed.append(dict(seg, x0=x, x1=x + width(ng, l)))
        canvas.devices.append(placed[-1] | dict(y0=y0, y1=top))
        cursor = x + width(ng, l) + GAP

        # SOURCE AND DRAIN STRIPS
        strips = []
        for k in range(ng + 1):
            cx = x + 0.15 + k * pitch
            first, second = (seg["d"], seg["s"]) if seg["flip"] else (seg["s"], seg["d"])
            net = first if k % 2 == 0 else second
            strips.append((cx, net))
            canvas.pieces["m1"].append((pya.Box(nm(cx - 0.08), nm(y0), nm(cx + 0.08), nm(top)), net))
            if net in tap_nets:
                if side > 0:
                    canvas.rect("m1", cx - 0.08, tap_y, cx + 0.08, y0, net)
                else:
                    canvas.rect("m1", cx - 0.08, top, cx + 0.08, tap_y, net)
            elif net in tracks:
                low, high = tracks[net]
                canvas.via(1, cx, y0 + (low + high) / 2, net)
                extent.setdefault(net, []).extend([x, x + width(ng, l)])
            elif net != seg["tie"]:
                raise RuntimeError("strip of %s in %s has no route" % (net, seg["name"]))

        # GATE BAR
        bar_low, bar_high = (top + 0.30, top + 0.70) if side > 0 else (y0 - 0.70, y0 - 0.30)
        fingers = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(ng)]
        bar_x0, bar_x1 = fingers[0][0], fingers[-1][1]
        for px0, px1 in fingers:
            if side > 0:
                canvas.rect("poly", px0, top, px1, bar_low)
            else:
                canvas.rect("poly", px0, bar_high, px1, y0)
        canvas.rect("poly", bar_x0, bar_low, bar_x1, bar_high)
        bar_y = (bar_low + bar_high) / 2
        contacts = []
        for px0, px1 in fingers:
            contacts.append(px0 + 0.30)
            if l >= 2:
                contacts.append(px1 - 0.30)
        for cx in map(snap, contacts):
            canvas.rect("cont", cx - 0.08, bar_y - 0.08, cx + 0.08, bar_y + 0.08)
        tied = [cx for cx, net in strips if net == seg["tie"]]
        m1_x0 = min([bar_x0] + [cx - 0.08 for cx in tied])
        m1_x1 = max([bar_x1] + [cx + 0.08 for cx in tied])
        canvas.rect("m1", m1_x0, bar_low, m1_x1, bar_high, seg["g"])
        for cx in tied:
            if side > 0:
                canvas.rect("m1", cx - 0.08, top, cx + 0.08, bar_low, seg["g"])
            else:
                canvas.rect("m1", cx - 0.08, bar_high, cx + 0.08, y0, seg["g"])
        if seg["g"] not in gate_tracks:
            continue

        # GATE TO ITS METAL2 TRACK, BETWEEN FINGERS
        if ng > 1:
            inner = [strips[k][0] for k in range(1, ng)]
            step = max(1, (ng - 1) // 4)
            drops = inner[step // 2::step]
        else:
            drops = [(fingers[0][0] + fingers[0][1]) / 2 + (0.5 if l >= 2 else 0.0)]
        low, high = GATE_TRACKS[gate_tracks[seg["g"]]]
        track_low, track_high = (edge + low, edge + high) if side > 0 else (edge - high, edge - low)
        track_y = (track_low + track_high) / 2
        for vx in drops:
            if abs(track_y - bar_y) > 1e-6:
                canvas.rect("m1", vx - PAD / 2, min(bar_y, track_y), vx + PAD / 2, max(bar_y, track_y), seg["g"])
            canvas.via(1, vx, track_y, seg["g"])
        gate_x.setdefault(seg["g"], []).extend([bar_x0, bar_x1])

    # METAL2 TRACKS
    row_x0, row_x1 = placed[0]["x0"], placed[-1]["x1"]
    buses = {}
    for net, xs in extent.items():
        low, high = tracks[net]
        span = spans.get(net, (min(xs), max(xs)))
        if span == "full":
            span = (row_x0, row_x1)
        buses[net] = canvas.wire("m2", span[0], y0 + low, span[1], y0 + high, net)
    for net, xs in gate_x.items():
        low, high = GATE_TRACKS[gate_tracks[net]]
        track_low, track_high = (edge + low, edge + high) if side > 0 else (edge - high, edge - low)
        span = gate_spans.get(net, (min(xs), max(xs)))
        buses["gate", net] = canvas.wire("m2", span[0], track_low, span[1], track_high, net)
    return dict(segments={seg["name"]: seg for seg in placed}, x0=row_x0, x1=row_x1, buses=buses)


def tap(canvas, kind, x0, x1, y, net, overlay=False):
    """A 1 um high ntap1 or ptap1 strip from x0 to x1 with its bottom at y."""
    cell = canvas.pcell(kind, w="%gu" % round(x1 - x0, 3), l="1u")
    canvas.place(cell, x0, y)
    metal = pya.Box()
    for shape in cell.shapes(canvas.layout.layer(8, 0)).each():
        metal += shape.bbox()
    metal = metal.moved(nm(x0), nm(y))
    canvas.pieces["m1"].append((metal, net))
    if overlay:
        canvas.wire("m2", x0 + 0.4, y + 0.2, x1 - 0.4, y + 0.8, net)
        count = int((x1 - x0 - 1.0) // 4.0)
        for i in range(count + 1):
            canvas.via(1, x0 + 0.5 + i * (x1 - x0 - 1.0) / count, y + 0.5, net)
    return metal


def end_bars(canvas, x0, x1, y0, y1, net):
    canvas.rect("m1", x0 + 0.10, y0 + 0.2, x0 + 0.70, y1 - 0.2, net)
    canvas.rect("m1", x1 - 0.70, y0 + 0.2, x1 - 0.10, y1 - 0.2, net)


def strap(canvas, net, x, y0, y1):
    return canvas.wire("m3", x - 0.5, y0, x + 0.5, y1, net)


def hv_pmos(name, ng, d, s, g, **extra):
    return segment(name, "pmosHV", ng, 1.0, 10.0, d, s, g, **extra)


def hv_nmos(name, ng, d, s, g, **extra):
    return segment(name, "nmosHV", ng, 10.0, 10.0, d, s, g, **extra)


def lv_pmos(name, ng, l, wf, d, s, g, **extra):
    return segment(name, "pmos", ng, l, wf, d, s, g, **extra)


def lv_nmos(name, ng, l, wf, d, s, g, **extra):
    return segment(name, "nmos", ng, l, wf, d, s, g, **extra)


def build():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("trfc_ota")
    canvas = Canvas(layout, top)

    # INPUT QUAD
    # Four rows of one NWell on t, each device in four segments of 35 fingers (350 um):
    # the outer pair in the top and bottom rows, the inner pair in the middle two.
    inner = {"1": dict(name="m1a", d="x1", s="t", g="inp"), "2": dict(name="m2a", d="x2", s="t", g="inn")}
    outer = {"1": dict(name="m1b", d="d4", s="s", g="inp"), "2": dict(name="m2b", d="d3", s="s", g="inn")}
    dummy = dict(name="dummy", d="t", s="t", g="t", tie="t")
    quad_x0, quad_y = 2.0, 131.0
    rows = [("1221", outer), ("1221", inner), ("2112", inner), ("2112", outer)]
    for index, (order, pair) in enumerate(rows):
        y0 = quad_y + 2.0 + ROW_PITCH * (3 - index)
        cells = [hv_pmos(ng=2, **dummy)]
        for position, unit in enumerate(order):
            cells.append(hv_pmos(ng=35, flip=position >= 2, **pair[unit]))
        cells.append(hv_pmos(ng=2, **dummy))

        # tracks and gate buses swap from row to row, so both sides see the same wiring
        drains = [pair["1"]["d"], pair["2"]["d"]][::1 if index < 2 else -1]
        if pair is outer:
            tracks = {drains[0]: (0.5, 2.5), drains[1]: (3.5, 5.5), "s": (6.5, 8.5)}
        else:
            tracks = {drains[0]: (1.0, 3.5), drains[1]: (5.5, 8.0)}
        gates = ["inp", "inn"][::1 if index % 2 == 0 else -1]
        row = draw_row(canvas, quad_x0, y0, cells, +1, tracks, {gates[0]: 0, gates[1]: 1}, y0 - 1.5, {"t"},
                       spans={net: "full" for net in tracks})
    quad_x1 = row["x1"]
    quad_centre = (quad_x0 + quad_x1) / 2
    tap_x0, tap_x1 = quad_x0 - 2.0, quad_x1 + 2.0
    for index in range(5):
        tap(canvas, "ntap1", tap_x0, tap_x1, quad_y + ROW_PITCH * index, "t", overlay=True)
    quad_top = quad_y + 4 * ROW_PITCH
    end_bars(canvas, tap_x0, tap_x1, quad_y, quad_top + 1.0, "t")
    canvas.rect("tgo", tap_x0 - 0.62, quad_y - 0.62, tap_x1 + 0.62, quad_top + 1.62)

    # RECYCLING MIRRORS
    # M3b (b) in the centre of its three M3a units (a), 4 fingers a segment; M4 below M3.
    array_width = 4 * width(4, 10.0) + 3 * GAP
    ax = quad_centre - array_width / 2
    mirrors = [(dict(a="x2", b="e4", g="d4", na="m4a", nb="m4b"), 16.0),
               (dict(a="x1", b="e3", g="d3", na="m3a", nb="m3b"), 16.0 + 4 * ROW_PITCH)]
    for nets, y_start in mirrors:
        for index, order in enumerate(["aaaa", "abba", "abba", "aaaa"]):
            y0 = y_start + ROW_PITCH * index
            cells = [hv_nmos(nets["n" + unit], 4, d=nets[unit], s="vss", g=nets["g"], flip=position >= 2)
                     for position, unit in enumerate(order)]
            tracks = {nets["a"]: (1.0, 3.5), nets["b"]: (5.5, 8.0)}
            draw_row(canvas, ax, y0, cells, +1, tracks, {nets["g"]: 0}, y0 - 1.5, {"vss"},
                     spans={nets["a"]: "full"})
    nmos_x0, nmos_x1 = ax - 2.0, ax + array_width + 2.0
    nmos_top = 9 * ROW_PITCH
    for index in range(10):
        tap(canvas, "ptap1", nmos_x0, nmos_x1, ROW_PITCH * index, "vss")
    end_bars(canvas, nmos_x0, nmos_x1, 0.0, nmos_top + 1.0, "vss")
    canvas.rect("tgo", nmos_x0 - 0.62, ROW_PITCH - 0.62, nmos_x1 + 0.62, nmos_top + 1.62)

    # CASCODES AND THE VBN UNIT
    # M11 and M12 sit under the M3b and M4b columns, so that e3 and e4 run straight up.
    m11_x = ax + width(4, 10.0) + GAP + 0.38
    m5_x = m11_x - GAP - width(2, 10.0)
    m12_x = m11_x + width(4, 10.0) + GAP
    m6_x = m12_x + width(4, 10.0) + GAP
    mbs_x = m6_x + width(2, 10.0) + GAP
    cascode_cells = [lv_nmos("m5", 2, 10.0, 10.0, "y1", "x1", "vcn", x=m5_x),
                     lv_nmos("m11", 4, 10.0, 10.0, "e3", "d3", "vcn", x=m11_x),
                     lv_nmos("m12", 4, 10.0, 10.0, "e4", "d4", "vcn", x=m12_x),
                     lv_nmos("m6", 2, 10.0, 10.0, "out", "x2", "vcn", x=m6_x),
                     lv_nmos("mbs", 1, 4.0, 2.0, "fg", "vss", "vbn", x=mbs_x)]
    cascode_tracks = {"x1": (1.0, 3.5), "d3": (1.0, 3.5), "d4": (1.0, 3.5), "x2": (1.0, 3.5),
                      "y1": (5.5, 8.0), "e3": (5.5, 8.0), "e4": (5.5, 8.0), "out": (5.5, 8.0),
                      "fg": (0.5, 1.5)}
    cascode = draw_row(canvas, m5_x, 2.0, cascode_cells, +1, cascode_tracks, {"vcn": 0, "vbn": 0},
                       0.5, {"vss"})

    # STRAP POSITIONS, ONE COLUMN A NET
    x = {"x1": m5_x + 5.0, "y1": m5_x + 15.0, "e3": m11_x + 12.0, "d3": m11_x + 29.0,
         "e4": m12_x + 12.0, "d4": m12_x + 29.0, "x2": m6_x + 6.0, "out": m6_x + 16.0,
         "fg": mbs_x + 2.3, "inp": quad_centre - 4.25, "inn": quad_centre + 4.25}

    # FLOATING VOLTAGE SOURCE
    # MBR between the two halves of MB, in the quad's well above its top tap.
    mb_y = quad_top + 3.0
    mb_x = quad_centre - (width(7, 2.0) + width(1, 2.0) + width(8, 2.0) + 2 * GAP) / 2
    mb_cells = [lv_pmos("mb", 7, 2.0, 4.0, "s", "t", "fg"),
                lv_pmos("mbr", 1, 2.0, 4.0, "fg", "t", "fg", tie="fg"),
                lv_pmos("mb", 8, 2.0, 4.0, "s", "t", "fg", flip=True)]
    mb_row = draw_row(canvas, mb_x, mb_y, mb_cells, +1, {"s": (1.2, 2.8)}, {"fg": 0}, quad_top + 0.5, {"t"},
                      gate_spans={"fg": (mb_x, x["fg"] + 0.8)})
    x["s"] = mb_row["x1"] - 4.0
    canvas.rect("nwell", tap_x0 - 1.0, quad_y - 1.0, tap_x1 + 1.0, mb_y + 5.7)

    # OUTPUT MIRROR, OUTPUT CASCODES AND TAIL ON VDD
    band_y = mb_y + 11.5
    band_x = 40.0
    m7_x = band_x + width(3, 10.0) + GAP
    m8_x = m7_x + width(1, 2.0) + GAP
    band_cells = [lv_pmos("m9", 3, 10.0, 10.0, "p1", "vdd", "y1"),
                  lv_pmos("m7", 1, 2.0, 4.0, "y1", "p1", "vcp"),
                  lv_pmos("m8", 1, 2.0, 4.0, "out", "p2", "vcp", flip=True),
                  lv_pmos("m10", 3, 10.0, 10.0, "p2", "vdd", "y1", flip=True),
                  lv_pmos("m0", 16, 4.0, 10.0, "t", "vdd", "vbp")]
    band_tracks = {"p1": (0.4, 1.6), "p2": (0.4, 1.6), "y1": (2.4, 3.6), "out": (2.4, 3.6), "t": (5.0, 8.0)}
    band = draw_row(canvas, band_x, band_y, band_cells, -1, band_tracks, {"y1": 0, "vcp": 1, "vbp": 0},
                    band_y + 11.5, {"vdd"}, spans={"out": (m8_x, x["out"] + 0.8)})
    x["t"] = band["segments"]["m0"]["x1"] - 7.0
    band_x0, band_x1 = band["x0"] - 2.0, band["x1"] + 2.0
    vdd_tap = tap(canvas, "ntap1", band_x0, band_x1, band_y + 11.0, "vdd")
    canvas.rect("nwell", band_x0 - 1.0, band_y - 2.5, band_x1 + 1.0, band_y + 13.0)

    # STRAPS ON METAL3
    straps = {}
    for net, y0, y1 in [("x1", 4.5, quad_top - ROW_PITCH), ("y1", 8.0, band_y), ("e3", 8.0, 110.0),
                        ("d3", 4.5, quad_top), ("e4", 8.0, 54.0), ("d4", 4.5, quad_top),
                        ("x2", 4.5, quad_top - ROW_PITCH), ("out", 8.0, band_y + 4.0), ("fg", 2.0, mb_y + 5.0),
                        ("inp", quad_y + 2.0, quad_top), ("inn", quad_y + 2.0, quad_top),
                        ("s", quad_y + 2.0, mb_y + 4.0), ("t", quad_top, band_y + 9.0)]:
        straps[net] = strap(canvas, net, x[net], y0, y1)
    strap(canvas, "y1", m7_x + width(1, 2.0) / 2, band_y - 0.8, band_y + 4.0)

    # PORTS
    for net in ["inp", "inn", "out"]:
        box = straps[net]
        canvas.label("m3", pya.Box(box.left, box.top - nm(2.0), box.right, box.top), net)
    canvas.label("m1", pya.Box(vdd_tap.left, vdd_tap.bottom, vdd_tap.left + nm(2.0), vdd_tap.top), "vdd")
    canvas.label("m1", pya.Box(nm(nmos_x0 + 0.1), nm(0.2), nm(nmos_x0 + 0.7), nm(0.8)), "vss")
    for net, row in [("vbp", band), ("vcp", band), ("vcn", cascode), ("vbn", cascode)]:
        box = row["buses"]["gate", net]
        canvas.label("m2", pya.Box(box.left, box.bottom, box.left + nm(1.0), box.top), net)

    canvas.check_shorts()
    return layout, canvas.devices


# OUTPUT: THE GDS AND A LIST OF THE PLACED SEGMENTS BESIDE IT
layout, devices = build()
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
with open(os.path.splitext(OUT)[0] + "_segments.csv", "w", newline="") as handle:
    writer = csv.writer(handle)
    writer.writerow(["device", "kind", "ng", "w_um", "l_um", "x0_um", "y0_um", "x1_um", "y1_um"])
    for device in devices:
        writer.writerow([device["name"], device["kind"], device["ng"], round(device["ng"] * device["wf"], 3),
                         device["l"], round(device["x0"], 3), round(device["y0"], 3),
                         round(device["x1"], 3), round(device["y1"], 3)])
box = layout.top_cell().dbbox()
print("wrote %s, %.1f x %.1f um" % (OUT, box.width(), box.height()))
