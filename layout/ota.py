import os

import pya

UM = 1000
TRACK_PITCH = 1.0
WIRE = 0.3
VIA = 0.19
DEVICE_GAP = 3.0
RISER_SPACING = 4.0      # at 1 um the cms and outp risers coupled 8.5 fF, at 4 um 2.4 fF

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "m3pin": (30, 2), "m3text": (30, 25), "m4pin": (50, 2), "m4text": (50, 25),
}

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias", "ibias_cm", "vgb"]
PROBES = ["o1n", "o1p", "tail", "cms", "cmfb"]   # inner nets the testbenches read


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 1.0 / UM
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.pins = []          # (net, x, y) where an M2 riser leaves a device
        self.tracks = {}        # net -> [y, x_min, x_max] of M3 tracks
        self.plates = []        # (net, layer, y) strap ends waiting for a riser
        self.pin_x = {}         # net -> x of every pin, for placing its riser

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.Box(
            round(min(x1, x2) * UM), round(min(y1, y2) * UM),
            round(max(x1, x2) * UM), round(max(y1, y2) * UM)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
        trans = pya.Trans(rotation, False, pya.Point(round(x * UM), round(y * UM)))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    def via_stack(self, x, y, low, high):
        names = ["m1", "m2", "m3", "m4", "m5"]
        first, last = names.index(low), names.index(high)
        for level in range(first, last):
            self.square(f"v{level + 1}", x, y, VIA)
        for level in range(first, last + 1):
            # Inner pads stand alone, so they are sized for the minimum metal area.
            self.square(names[level], x, y, 0.29 if level in (first, last) else 0.4)

    def pin(self, net, x, y):
        self.via_stack(x, y, "m1", "m2")
        self.pins.append((net, x, y))


# DEVICES
def mos(drawing, model, x, y, finger, length, fingers, drain, gate, source):
    """A kit transistor with its active's lower left corner at (x, y), strapped on three sides."""
    kind = "pmos" if "pmos" in model else "nmos"
    drawing.pcell(kind, x, y, w=f"{finger * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
    pitch = length + 0.38
    right = x + fingers * pitch + 0.30
    stripes = [x + 0.15 + j * pitch for j in range(fingers + 1)]

    # source strap below
    for xs in stripes[0::2]:
        drawing.box("m1", xs - 0.08, y - 0.6, xs + 0.08, y)
    drawing.box("m1", x - 1.15, y - 0.6, stripes[0::2][-1] + 0.08, y - 0.32)
    drawing.pin(source, x - 1.0, y - 0.46)

    # drain strap over the active
    drains = stripes[1::2]
    for xd in drains:
        drawing.via_stack(xd, y + finger / 2, "m1", "m2")
    drawing.box("m2", drains[0] - 0.15, y + finger / 2 - 0.15, drains[-1] + 0.15, y + finger / 2 + 0.15)
    drawing.pins.append((drain, drains[-1], y + finger / 2))

    # gate bar above
    top = y + finger
    drawing.box("poly", x + 0.34, top + 0.14, x + 0.34 + (fingers - 1) * pitch + length, top + 0.54)
    for i in range(fingers):
        drawing.square("cont", x + 0.34 + i * pitch + length / 2, top + 0.34, 0.16)
    drawing.box("m1", x + 0.34, top + 0.21, right + 1.15, top + 0.47)
    drawing.pin(gate, right + 1.0, top + 0.34)
    return right + 1.3


def dummy(drawing, model, x, y, finger, length, fingers=1):
    rail = "vdd" if "pmos" in model else "vss"
    return mos(drawing, model, x, y, finger, length, fingers, rail, rail, rail)


def resistor(drawing, kind, x, y, nets, rotation, **params):
    cell, trans = drawing.pcell(kind, x, y, rotation, **params)
    pads = []
    for shape in cell.shapes(drawing.index["m1"]).each():
        pads.append(shape.bbox().transformed(trans))
    pads.sort(key=lambda box: (box.center().x, box.center().y))
    if len(pads) != 2:
        raise RuntimeError(f"{kind} has {len(pads)} Metal1 pads, expected 2")
    for net, pad in zip(nets, pads):
        drawing.pin(net, pad.center().x / UM, pad.center().y / UM)
    box = cell.bbox().transformed(trans)
    return box.left / UM, box.bottom / UM, box.right / UM, box.top / UM


def tie_strip(drawing, x1, x2, y, p_type):
    """A row of substrate or well contacts, 0.5 um of active under a 0.3 um Metal1 line."""
    tie(drawing, x1, y - 0.25, x2, y + 0.25, p_type)


def tie(drawing, x1, y1, x2, y2, p_type):
    drawing.box("activ", x1, y1, x2, y2)
    if p_type:
        drawing.box("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    horizontal = x2 - x1 >= y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    for i in range(int((length - 0.46) / 0.5) + 1):
        along = 0.23 + i * 0.5
        if horizontal:
            drawing.square("cont", x1 + along, (y1 + y2) / 2, 0.16)
        else:
            drawing.square("cont", (x1 + x2) / 2, y1 + along, 0.16)
    if horizontal:
        drawing.box("m1", x1, (y1 + y2) / 2 - 0.15, x2, (y1 + y2) / 2 + 0.15)
    else:
        drawing.box("m1", (x1 + x2) / 2 - 0.15, y1, (x1 + x2) / 2 + 0.15, y2)


# ROWS AND CHANNELS
def channel(drawing, bottom):
    """M3 tracks above a row, one a net, each fed by M2 from its pins."""
    nets = sorted({net for net, _, _ in drawing.pins})
    track_y = {net: bottom + 0.6 + i * TRACK_PITCH for i, net in enumerate(nets)}
    for net, x, y in drawing.pins:
        ty = track_y[net]
        drawing.box("m2", x - 0.15, y - 0.15, x + 0.15, ty + 0.15)
        drawing.square("v2", x, ty, VIA)
        drawing.pin_x.setdefault(net, []).append(x)
    for net in nets:
        xs = [x for n, x, _ in drawing.pins if n == net]
        drawing.tracks.setdefault(net, []).append([track_y[net], min(xs), max(xs)])
    drawing.pins = []
    return bottom + 0.6 + len(nets) * TRACK_PITCH + 0.4


def nmos_row(drawing, ring_left, x, y, devices):
    """Devices of one NMOS row, left to right, with a substrate strip tied to the ring."""
    start = x
    for device in devices:
        x = device(x, y) + DEVICE_GAP
    tie_strip(drawing, start - 2.0, x - DEVICE_GAP, y - 1.45, True)
    drawing.box("m1", ring_left, y - 1.6, start - 2.0, y - 1.3)
    return x


def pmos_row(drawing, x, y, height, devices):
    """Devices of one PMOS row in an n-well tied to vdd."""
    start = x
    for device in devices:
        x = device(x, y) + DEVICE_GAP
    end = x - DEVICE_GAP
    drawing.box("nwell", start - 3.6, y - 2.3, end + 0.6, y + height + 0.7)
    tie_strip(drawing, start - 3.0, end, y - 1.45, False)
    drawing.pin("vdd", start - 2.6, y - 1.45)
    return x


def ended(drawing, model, finger, length, devices, fingers=1):
    """The devices of a matched row with a dummy at each end."""
    end = lambda x, y: dummy(drawing, model, x, y, finger, length, fingers)
    return [end, *devices, end]


def nmos_block(drawing, ring_left, x, y, height, devices):
    """An NMOS row and the wiring channel above it: the row's width and the next row's y."""
    width = nmos_row(drawing, ring_left, x, y, devices)
    return width, channel(drawing, y + height + 0.6) + 2.0


def pmos_block(drawing, x, y, height, devices):
    """A PMOS row and the wiring channel above it: the row's width and the next row's y."""
    width = pmos_row(drawing, x, y, height, devices)
    return width, channel(drawing, y + height + 0.6) + 4.0


def pair_well(drawing, x, y, drain, bulk):
    """One 40 um x 20 um floating well: five 15 um fingers of the input pair, tied to its input."""
    drawing.box("nwell", x, y, x + 40.0, y + 20.0)
    mos(drawing, "sg13_lv_pmos", x + 4.5, y + 1.0, 15.0, 5.0, 5, drain, "vgb", "tail")
    # Ties on both sides keep every finger within 20 um of one (LU.a).
    for tx in (x + 0.6, x + 38.9):
        tie(drawing, tx, y + 1.0, tx + 0.5, y + 19.0, False)
        drawing.pin(bulk, tx + 0.25, y + 1.3)
    return x + 40.0


def dummy_well(drawing, x, y):
    drawing.box("nwell", x, y, x + 14.0, y + 20.0)
    dummy(drawing, "sg13_lv_pmos", x + 4.5, y + 1.0, 15.0, 5.0)
    tie_strip(drawing, x + 1.0, x + 2.2, y + 1.5, False)
    drawing.pin("vdd", x + 1.6, y + 1.5)
    return x + 14.0


def capacitor(drawing, x, y, side, top_net, bottom_net):
    """A MIM capacitor whose plates are strapped to the left, bottom plate on Metal5, top on TopMetal1."""
    drawing.pcell("cmim", x, y, w=f"{side}u", l=f"{side}u")
    drawing.plates.append((bottom_net, "m5", y + 2.0, x - 0.6))
    drawing.plates.append((top_net, "tm1", y + side / 2, x + 0.3))
    return y + side + 0.6


# FLOOR PLAN
def draw(path):
    d = Drawing("ota")
    ring = 0.0
    left = 8.0
    y = 4.0

    # NMOS loads, interdigitated with end dummies
    nmos = "sg13_lv_nmos"
    load = []
    for name in "ABBAABBA":
        drain = "o1n" if name == "A" else "o1p"
        load.append(lambda x, y, drain=drain: mos(d, nmos, x, y, 1.0, 12.0, 2, drain, "ibias_cm", "vss"))
    width, y = nmos_block(d, ring, left, y, 1.0, ended(d, nmos, 1.0, 12.0, load, 2))
    widths = [width]

    # ibias_cm mirror: xm15, xm20 around the diode xmnb
    units = {"15": ("ncs", "vss"), "20": ("cmfb", "vss"), "nb": ("ibias_cm", "vss")}
    mirror = []
    for name in ["15", "20", "15", "nb", "15", "20", "15"]:
        drain, source = units[name]
        mirror.append(lambda x, y, drain=drain: mos(d, nmos, x, y, 1.0, 12.0, 1, drain, "ibias_cm", "vss"))
    width, y = nmos_block(d, ring, left, y, 1.0, ended(d, nmos, 1.0, 12.0, mirror))
    widths.append(width)

    # common-mode amplifier pair and the cmfb mirror
    small = ended(d, nmos, 1.2, 5.0, [
        lambda x, y: mos(d, nmos, x, y, 1.2, 5.0, 1, "o1n", "cmfb", "vss"),
        lambda x, y: mos(d, nmos, x, y, 1.2, 5.0, 1, "cmfb", "cmfb", "vss"),
        lambda x, y: mos(d, nmos, x, y, 1.2, 5.0, 1, "o1p", "cmfb", "vss"),
    ]) + ended(d, nmos, 2.0, 2.0, [
        lambda x, y: mos(d, nmos, x, y, 2.0, 2.0, 1, "na", "cms", "ncs"),
        lambda x, y: mos(d, nmos, x, y, 2.0, 2.0, 1, "nb", "vcm", "ncs"),
    ])
    width, y = nmos_block(d, ring, left, y, 2.0, small)
    widths.append(width)

    # common-mode amplifier loads, beside the NMOS half of the amplifier to keep na, nb and cmfb short
    pmos = "sg13_lv_pmos"
    loads_cm = [
        lambda x, y, drain=drain, gate=gate: mos(d, pmos, x, y, 4.0, 2.0, 1, drain, gate, "ncm")
        for drain, gate in [("cmfb", "nb"), ("na", "na"), ("nb", "nb"), ("cmfb", "nb")]
    ]
    width, y = pmos_block(d, left + 2.0, y, 4.0, ended(d, pmos, 4.0, 2.0, loads_cm))
    widths.append(width)

    # common-mode amplifier header
    header = [lambda x, y: mos(d, pmos, x, y, 1.0, 8.0, 4, "ncm", "ibias", "vdd")] * 4
    width, y = pmos_block(d, left + 2.0, y, 1.0, ended(d, pmos, 1.0, 8.0, header))
    widths.append(width)

    # second-stage NMOS, mirrored about the row's centre
    second = ended(d, nmos, 16.0, 1.0, [
        lambda x, y: mos(d, nmos, x, y, 16.0, 1.0, 10, "outp", "o1n", "s5p"),
        lambda x, y: mos(d, nmos, x, y, 1.5, 1.0, 1, "s5p", "o1n", "vss"),
        lambda x, y: mos(d, nmos, x, y, 1.5, 1.0, 1, "s5n", "o1p", "vss"),
        lambda x, y: mos(d, nmos, x, y, 16.0, 1.0, 10, "outn", "o1p", "s5n"),
    ])
    width, y = nmos_block(d, ring, left, y, 16.0, second)
    widths.append(width)

    # Miller resistors, mirrored
    x = left
    _, _, x, _ = resistor(d, "rppd", x + 161.0, y + 1.0, ["o1n", "zp"], 1, w="0.5u", l="160u", b="0")
    _, _, x, _ = resistor(d, "rppd", x + 165.0, y + 1.0, ["zn", "o1p"], 1, w="0.5u", l="160u", b="0")
    widths.append(x)
    y = channel(d, y + 1.6) + 2.0

    # input pair, ABBA across four floating wells, dummy wells at the ends
    x = left
    x = dummy_well(d, x, y) + 3.0
    for drain, bulk in [("o1n", "inp"), ("o1p", "inn"), ("o1p", "inn"), ("o1n", "inp")]:
        x = pair_well(d, x, y, drain, bulk) + 3.0
    x = dummy_well(d, x, y)
    widths.append(x)
    y = channel(d, y + 20.0) + 4.0

    # second-stage PMOS, mirrored
    upper = ended(d, pmos, 15.0, 0.5, [
        lambda x, y: mos(d, pmos, x, y, 15.0, 0.5, 8, "outp", "bo", "s9p"),
        lambda x, y: mos(d, pmos, x, y, 15.0, 0.5, 8, "outn", "bo", "s9n"),
    ])
    width, y = pmos_block(d, left + 2.0, y, 15.0, upper)
    widths.append(width)

    # second-stage current sources, interdigitated
    sources = []
    for name in "ABBAABBA":
        drain = "s9p" if name == "A" else "s9n"
        sources.append(lambda x, y, drain=drain: mos(d, pmos, x, y, 1.0, 8.0, 2, drain, "bo", "vdd"))
    width, y = pmos_block(d, left + 2.0, y, 1.0, ended(d, pmos, 1.0, 8.0, sources))
    widths.append(width)

    # tail around the bias diode
    tail = []
    for name in "TTTBTTT":
        if name == "T":
            tail.append(lambda x, y: mos(d, pmos, x, y, 1.0, 8.0, 3, "tail", "ibias", "vdd"))
        else:
            tail.append(lambda x, y: mos(d, pmos, x, y, 1.0, 8.0, 1, "ibias", "ibias", "vdd"))
    width, y = pmos_block(d, left + 2.0, y, 1.0, ended(d, pmos, 1.0, 8.0, tail))
    widths.append(width)

    # sense resistors either side of the gate resistor
    x = left + 7.0
    _, _, x, top = resistor(d, "rhigh", x, y + 68.3, ["outp", "cms"], 2, w="0.5u", l="67u", b="9")
    _, _, x, _ = resistor(d, "rhigh", x + 10.0, y + 35.3, ["ibias", "bo"], 2, w="0.5u", l="34u", b="1")
    _, _, x, _ = resistor(d, "rhigh", x + 17.0, y + 68.3, ["cms", "outn"], 2, w="0.5u", l="67u", b="9")
    widths.append(x)
    y = channel(d, top + 0.3) + 2.0

    height = y

    # CAPACITORS
    # Stacked so that each p-side one mirrors its n-side twin.
    cap_x = max(widths) + 6.0
    cy = 6.0
    cy = capacitor(d, cap_x, cy, 25.8, "zp", "outp") + 3.0
    cy = capacitor(d, cap_x + 2.9, cy, 20.0, "outp", "cms") + 3.0
    cy = capacitor(d, cap_x + 2.9, cy, 20.0, "outn", "cms") + 3.0
    cy = capacitor(d, cap_x, cy, 25.8, "zn", "outn") + 3.0
    height = max(height, cy)

    # RISERS
    # A net met in more than one channel, or at a capacitor, gets one Metal4 riser near the
    # median of its pins, so tracks stay no longer than their pins' spread.
    riser_x = {}
    plated = {net for net, _, _, _ in d.plates}
    for net in sorted(d.tracks):
        if len(d.tracks[net]) < 2 and net not in plated and net != "vss":
            continue
        xs = sorted(d.pin_x[net])
        x = round(xs[len(xs) // 2], 1)
        while any(abs(x - other) < RISER_SPACING for other in riser_x.values()):
            x += RISER_SPACING
        riser_x[net] = x

    ends = {net: [track[0] for track in d.tracks[net]] for net in riser_x}
    for net, layer, py, px in d.plates:
        rx = riser_x[net]
        ends[net].append(py)
        if layer == "m5":
            d.box("m5", rx - 0.3, py - 0.15, px + 0.6, py + 0.15)
            d.via_stack(rx, py, "m4", "m5")
        else:
            d.box("tm1", rx - 0.82, py - 0.82, px + 1.0, py + 0.82)
            d.square("tv1", rx, py, 0.42)
            d.square("m5", rx, py, 0.64)
            d.via_stack(rx, py, "m4", "m5")
    for net, tracks in d.tracks.items():
        for ty, x_min, x_max in tracks:
            if net in riser_x:
                x_min, x_max = min(x_min, riser_x[net]), max(x_max, riser_x[net])
                d.square("v3", riser_x[net], ty, VIA)
                d.square("m4", riser_x[net], ty, 0.3)
            d.box("m3", x_min - 0.15, ty - 0.15, max(x_max, x_min + 0.5) + 0.15, ty + 0.15)
    for net, x in riser_x.items():
        low = min(ends[net]) - 0.15
        high = max(max(ends[net]) + 0.15, low + 1.0)
        if net == "vss":
            high = height + 2.15
        d.box("m4", x - 0.15, low, x + 0.15, high)

    # LABELS
    for net in PORTS + PROBES:
        if net in riser_x:
            layer, x, y = "m4", riser_x[net], max(ends[net])
        elif net in d.tracks:
            layer, (y, x, _) = "m3", d.tracks[net][0]
        else:
            raise RuntimeError(f"net {net} is drawn nowhere")
        d.box(layer + "pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        d.top.shapes(d.index[layer + "text"]).insert(pya.Text(net, pya.Trans(pya.Point(round(x * UM), round(y * UM)))))

    # SUBSTRATE RING
    width = cap_x + 30.0
    height += 2.0
    tie_strip(d, ring + 0.5, width - 0.5, ring + 0.3, True)
    tie_strip(d, ring + 0.5, width - 0.5, height, True)
    for x in (ring, width - 0.5):
        tie(d, x, ring + 0.05, x + 0.5, height + 0.25, True)
    for y in (ring + 0.3, height):
        d.box("m1", ring, y - 0.15, width, y + 0.15)
    d.via_stack(riser_x["vss"], height, "m1", "m4")

    d.layout.write(path)


draw(globals().get("out", "build/ota.gds"))
