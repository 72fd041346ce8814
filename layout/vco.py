"""Ring oscillator layout in klayout.db: four stages, eight band banks and the bias, for SKY130."""

import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layers from the kit's Magic technology (style gdsii)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "npc": (95, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

SD = 0.29  # source and drain width, one contact column
COLUMN = 11.2  # stage and bank width
ORDER = [0, 1, 3, 2]  # column of each stage, so that no tap net spans more than two columns


def nm(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(db.Text(text, nm(x), nm(y)))

    # vias, each centred on (x, y) with its landing pads
    def via1(self, x, y):
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via2(self, x, y):
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3(self, x, y):
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def mcon(self, x, y):
        """li to met1 at one point, with pads large enough for their minimum areas"""
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


def spread(start, stop, size, pitch):
    """Positions of as many cuts of size as fit between start and stop at pitch, centred"""
    count = max(1, int((stop - start - size) / pitch + 1e-6) + 1)
    first = start + (stop - start - (count - 1) * pitch - size) / 2
    # one rounding for the row, so that every gap keeps the pitch to the nanometre
    first = round(first, 3)
    return [round(first + n * pitch, 3) for n in range(count)]


class Device:
    """A drawn MOSFET: its source and drain strips on met1, and its gate pad"""

    def __init__(self, x, y, w, l, nf, gate):
        self.x, self.y, self.w, self.l, self.nf, self.gate = x, y, w, l, nf, gate
        self.width = nf * l + (nf + 1) * SD
        self.strips = [x + j * (l + SD) + SD / 2 for j in range(nf + 1)]


def mos(cv, x, y, w, l, nf=1, gate="top", ends=False, bare=()):
    """Diffusion, poly fingers, contacts and met1 strips. The caller draws implants, wells and threshold layers.

    With ends, the gate bar reaches past the diffusion and is contacted at both ends, so the strips can run
    across it. Strips listed in bare get no met1: the caller contacts them where it needs to."""
    dev = Device(x, y, w, l, nf, gate)
    cv.box("diff", x, y, x + dev.width, y + w)

    bar = y + w + 0.25 if gate == "top" else y - 0.52
    fingers = [x + SD + n * (l + SD) for n in range(nf)]
    for fx in fingers:
        cv.box("poly", fx, y - 0.13 if gate == "top" else bar, fx + l, bar + 0.27 if gate == "top" else y + w + 0.13)

    # gate bar and its contacts
    if ends:
        left, right = x - 0.75, x + dev.width + 0.75
        cv.box("poly", left, bar, right, bar + 0.27)
        spots = [left + 0.165, right - 0.165]
    else:
        middle = (fingers[0] + fingers[-1] + l) / 2
        left = min(fingers[0], middle - 0.165)
        right = max(fingers[-1] + l, middle + 0.165)
        cv.box("poly", left, bar, right, bar + 0.27)
        spots = [c + 0.085 for c in spread(left + 0.08, right - 0.08, 0.17, 0.34)]
    licon_y = bar + 0.05
    for sx in spots:
        cv.box("licon", sx - 0.085, licon_y, sx + 0.085, licon_y + 0.17)
    groups = [[s] for s in spots] if ends else [spots]
    dev.pads = []
    for group in groups:
        lx0, lx1 = group[0] - 0.17, group[-1] + 0.17
        cv.box("li", lx0, licon_y, lx1, licon_y + 0.17)
        cv.box("npc", group[0] - 0.185, licon_y - 0.1, group[-1] + 0.185, licon_y + 0.27)
        cuts = spread(lx0, lx1, 0.17, 0.36)
        for cx in cuts:
            cv.box("mcon", cx, licon_y, cx + 0.17, licon_y + 0.17)
        mx0 = min(cuts[0] - 0.06, (lx0 + lx1) / 2 - 0.2)
        mx1 = max(cuts[-1] + 0.23, (lx0 + lx1) / 2 + 0.2)
        cv.box("met1", mx0, licon_y - 0.075, mx1, licon_y + 0.245)
        dev.pads.append((mx0, mx1))
    dev.pad_y = licon_y + 0.085

    # source and drain contacts
    cuts = spread(y + 0.06, y + w - 0.06, 0.17, 0.34)
    li_y0, li_y1 = cuts[0] - 0.085, cuts[-1] + 0.17 + 0.085
    metal = spread(li_y0, li_y1, 0.17, 0.36)
    dev.strip_y = (metal[0] - 0.06, metal[-1] + 0.23)
    for n, sx in enumerate(dev.strips):
        for cy in cuts:
            cv.box("licon", sx - 0.085, cy, sx + 0.085, cy + 0.17)
        cv.box("li", sx - 0.085, li_y0, sx + 0.085, li_y1)
        if n in bare:
            continue
        for my in metal:
            cv.box("mcon", sx - 0.085, my, sx + 0.085, my + 0.17)
        cv.box("met1", sx - 0.13, dev.strip_y[0], sx + 0.13, dev.strip_y[1])
    return dev


def contact(cv, x, y):
    """A bare strip's li up to met2 at one point"""
    cv.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    cv.via1(x, y)


def strip(cv, dev, n, y):
    """Run source or drain strip n of dev on met1 to height y"""
    sx = dev.strips[n]
    cv.box("met1", sx - 0.13, min(y, dev.strip_y[0]), sx + 0.13, max(y, dev.strip_y[1]))


def tap(cv, x0, x1, y, kind):
    """A substrate (p) or well (n) tap strip 0.41 um high with a met1 rail over it"""
    cv.box("tap", x0, y, x1, y + 0.41)
    cv.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.535)
    cuts = spread(x0 + 0.12, x1 - 0.12, 0.17, 0.34)
    for cx in cuts:
        cv.box("licon", cx, y + 0.12, cx + 0.17, y + 0.29)
    cv.box("li", cuts[0] - 0.08, y + 0.12, cuts[-1] + 0.25, y + 0.29)
    for cx in spread(cuts[0] - 0.08, cuts[-1] + 0.25, 0.17, 0.36):
        cv.box("mcon", cx, y + 0.12, cx + 0.17, y + 0.29)


def stack(cv, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point"""
    cv.via1(x, y)
    if top >= 3:
        cv.via2(x, y)
    if top >= 4:
        cv.via3(x, y)
        cv.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


# band bank

# capacitor of each bit as drawn (across, up); the schematic's w and l give the same area
CAPS = {3: (5.65, 19.97), 2: (5.63, 9.89), 1: (5.63, 4.81), 0: (2.74, 4.81)}
CAP_X = 0.9


def bank_rows():
    """Base, vdda rail and band line heights of each bit's row, from the stage outwards, and the bank's height"""
    rows, y = {}, 0.3
    for bit in (0, 1, 2, 3):
        across, up = CAPS[bit]
        rail = max(y + 1.8 + up + 0.54, y + 5.0)
        rows[bit] = {"base": y, "vdda": rail, "band": y + 1.115}
        y = rail + 0.81
    return rows, y


def bank(cv):
    """One tap's band bank, drawn with the stage below it. Each bit has a row: the capacitor on the left, and
    beside it the switch at the bottom and the holder at the top. Rails and band lines run between the
    capacitors, never under a bottom plate, so that a plate sees little but substrate."""
    rows, height = bank_rows()
    # The tap climbs on met4 over the bottom plates' left margins, which screen it from the substrate, and
    # meets each top plate at a few contacts only: Magic takes met4 over a top plate for met4 over bare
    # substrate.
    last = rows[max(rows)]["base"] + 1.8 + CAPS[max(rows)][1]
    cv.box("met4", 0.2, -0.6, 0.6, last)
    cv.via3(0.4, -0.3)
    for bit, row in rows.items():
        base, rail = row["base"], row["vdda"]
        across, up = CAPS[bit]
        nf, finger = (2 ** bit, 0.75) if bit < 3 else (4, 1.5)

        # vssa rail, band line and the vdda rail above the capacitor
        cv.box("met1", 0, base + 0.25, COLUMN, base + 0.76)
        cv.box("met2", 0, row["band"] - 0.15, COLUMN, row["band"] + 0.15)
        cv.box("met1", 0, rail, COLUMN, rail + 0.51)

        # capacitor, and its top plate contacts by the tap
        cx, cy = CAP_X, base + 1.8
        right = cx + across
        tab = right + 0.37
        cv.box("capm", cx, cy, right, cy + up)
        cv.box("met3", 0.1, cy - 0.14, right + 0.14, cy + up + 0.14)
        holder_y = rail - 1.0
        for n in range(3):
            cv.box("via3", cx + 0.2, cy + 0.5 + 0.4 * n, cx + 0.4, cy + 0.7 + 0.4 * n)
        cv.box("met4", 0.2, cy + 0.435, cx + 0.465, cy + 1.565)

        # switch, under the holder, its gate bar contacted at both ends onto the band line
        hx = sx = right + 1.3
        sy = base + 1.5
        switch = mos(cv, sx, sy, finger, 0.15, nf, "bottom", ends=True, bare=range(1, nf + 1, 2))
        cv.box("nsdm", sx - 0.125, sy - 0.125, sx + switch.width + 0.125, sy + finger + 0.125)
        tap(cv, sx - 0.9, COLUMN - 0.6, base + 0.3, "p")
        for n in range(0, nf + 1, 2):
            strip(cv, switch, n, base + 0.5)
        for mx0, mx1 in switch.pads:
            cv.via1((mx0 + mx1) / 2, switch.pad_y)
        plate_y = sy + finger + 0.36
        drains = [switch.strips[n] for n in range(1, nf + 1, 2)]
        for dx in drains:
            cv.box("li", dx - 0.085, sy + finger - 0.2, dx + 0.085, plate_y + 0.17)
            cv.box("mcon", dx - 0.085, plate_y - 0.085, dx + 0.085, plate_y + 0.085)
        # drains to a tab on the bottom plate
        cv.box("met1", tab - 0.16, plate_y - 0.16, drains[-1] + 0.13, plate_y + 0.16)
        stack(cv, tab, plate_y, 3)
        cv.box("met3", right + 0.14, plate_y - 0.3, right + 0.6, plate_y + 0.3)

        # holder in its well under the vdda rail, with its own tap
        holder = mos(cv, hx, holder_y, 0.42, 0.15, 1, "bottom")
        cv.box("psdm", hx - 0.125, holder_y - 0.125, hx + holder.width + 0.125, holder_y + 0.545)
        middle = holder_y + 0.21
        cv.box("met1", tab - 0.16, middle - 0.16, holder.strips[0] + 0.13, middle + 0.16)
        stack(cv, tab, middle, 3)
        cv.box("met3", right + 0.14, min(middle - 0.3, cy + up - 0.16), right + 0.6, middle + 0.3)
        stack(cv, holder.strips[1], middle, 4)
        contact = cy + up - 0.7
        cv.box("via3", right - 0.45, contact, right - 0.25, contact + 0.2)
        cv.box("met4", right - 0.515, contact - 0.065, holder.strips[1] + 0.2, middle + 0.2)
        gate_x = (holder.pads[0][0] + holder.pads[0][1]) / 2
        cv.via1(gate_x, holder.pad_y)
        cv.box("met2", gate_x - 0.16, row["band"], gate_x + 0.16, holder.pad_y)
        nx = hx + holder.width + 0.4
        tap(cv, nx, nx + 0.8, holder_y, "n")
        cv.box("met1", nx + 0.1, holder_y + 0.05, nx + 0.7, rail + 0.1)
        cv.box("nwell", hx - 0.4, holder_y - 0.7, nx + 1.1, rail - 0.1)
    return height


# stage

# ring devices as in the schematic, (w, l) in um
RING = {"input": (16, 0.3), "tail": (224, 1), "diode": (25.2, 0.35), "cross": (10.08, 0.35)}
TRACKS = 6  # channel tracks held for the eight tap nets
PITCH = 1.0


def width_of(nf, l):
    return nf * l + (nf + 1) * SD


def on_grid(w, nf):
    return abs(w / nf * 200 - round(w / nf * 200)) < 1e-6 and w / nf >= 0.42


def most_fingers(w, l, room):
    """The most fingers on the grid that fit across room"""
    nf = int((room - SD) / (l + SD) + 1e-6)
    while nf > 0 and not on_grid(w, nf):
        nf -= 1
    if nf == 0:
        raise ValueError(f"a {w}/{l} device does not fit in {room} um")
    return nf


def loads_fingers():
    """Fingers of the diode and cross loads that fit the column with the lowest row"""
    (wd, ld), (wc, lc) = RING["diode"], RING["cross"]
    room = COLUMN - 1.0 - 3 * 0.45
    best = None
    for nd in range(1, 21):
        for nc in range(1, 21):
            if on_grid(wd, nd) and on_grid(wc, nc) and 2 * (width_of(nd, ld) + width_of(nc, lc)) <= room:
                height = max(wd / nd, wc / nc)
                if best is None or height < best[0]:
                    best = (height, nd, nc)
    if best is None:
        raise ValueError("the loads do not fit the column")
    return best[1], best[2]


def stage_heights():
    """Heights in a stage, from its bottom"""
    (wt, lt), (wi, li_) = RING["tail"], RING["input"]
    tail_nf = most_fingers(wt, lt, COLUMN - 3.2)
    input_nf = min(2, most_fingers(wi, li_, (COLUMN - 5.9) / 2))
    diode_nf, cross_nf = loads_fingers()
    h = {"tail_nf": tail_nf, "input_nf": input_nf, "diode_nf": diode_nf, "cross_nf": cross_nf}
    h["tail"] = 2.0
    h["tail_w"] = round(wt / tail_nf, 3)
    h["bar"] = h["tail"] + h["tail_w"] + 0.25
    h["input"] = h["bar"] + 0.55
    h["input_w"] = round(wi / input_nf, 3)
    h["tracks"] = h["input"] + h["input_w"] + 0.9
    h["loads"] = h["tracks"] + (TRACKS - 1) * PITCH + 1.0
    h["diode_w"] = round(RING["diode"][0] / diode_nf, 3)
    h["cross_w"] = round(RING["cross"][0] / cross_nf, 3)
    h["rail"] = h["loads"] + max(h["diode_w"], h["cross_w"]) + 0.6
    h["height"] = h["rail"] + 0.8
    return h


def stage(cv, x0, y0, index):
    """One differential stage in its column: tail, input pair, diode and cross loads, with their own met3
    spines for outp (left) and outn (right). Returns the points where each net meets the channel tracks."""
    h = stage_heights()
    right = x0 + COLUMN
    outp, outn = f"outp{index}", f"outn{index}"
    previous = (index - 1) % 4
    if index == 0:
        gate_p, gate_n = f"outn{previous}", f"outp{previous}"
    else:
        gate_p, gate_n = f"outp{previous}", f"outn{previous}"
    drops = []

    # substrate taps along the bottom and up the left side, which keeps a tall tail within latch-up reach
    tap(cv, x0 + 0.15, right - 1.0, y0 + 0.3, "p")
    cv.box("met1", x0, y0 + 0.25, right, y0 + 0.76)
    side_tap(cv, x0 + 0.355, y0 + 0.3, y0 + h["input"] + h["input_w"], "p")

    # tail, contacted at both ends of its gate bar
    nf, fw, l = h["tail_nf"], h["tail_w"], RING["tail"][1]
    nf_tail = nf
    tx = x0 + 0.4 + (COLUMN - 0.4 - width_of(nf, l)) / 2
    ty = y0 + h["tail"]
    tail = mos(cv, tx, ty, fw, l, nf, "bottom", ends=True)
    cv.box("nsdm", tx - 0.125, ty - 0.125, tx + tail.width + 0.125, ty + fw + 0.125)
    for n in range(0, nf + 1):
        strip(cv, tail, n, y0 + 0.5 if n % 2 == 0 else y0 + h["bar"] + 0.3)
    for mx0, mx1 in tail.pads:
        cv.via1((mx0 + mx1) / 2, tail.pad_y)

    # input pair: the n device drives outp, the p device outn
    nf, fw, l = h["input_nf"], h["input_w"], RING["input"][1]
    iy = y0 + h["input"]
    pair = {}
    for side, px in (("n", x0 + 2.3), ("p", right - 2.3 - width_of(nf, l))):
        dev = mos(cv, px, iy, fw, l, nf, "top", bare=range(1, nf + 1, 2))
        for n in range(0, nf + 1, 2):
            strip(cv, dev, n, y0 + h["bar"])
        pair[side] = dev
    first, last = pair["n"], pair["p"]
    cv.box("nsdm", first.x - 0.125, iy - 0.125, last.x + last.width + 0.125, iy + fw + 0.125)
    cv.box("lvtn", first.x - 0.2, iy - 0.2, last.x + last.width + 0.2, iy + fw + 0.2)
    ends = [tail.strips[n] for n in range(1, nf_tail + 1, 2)] + [first.strips[0], last.strips[-1]]
    cv.box("met1", min(ends) - 0.13, y0 + h["bar"], max(ends) + 0.13, y0 + h["bar"] + 0.3)
    input_drain = iy + fw / 2
    for side, spine in (("n", x0 + 0.4), ("p", right - 0.4)):
        dev = pair[side]
        drains = [dev.strips[n] for n in range(1, nf + 1, 2)]
        for dx in drains:
            contact(cv, dx, input_drain)
        cv.box("met2", min(spine, *drains) - 0.16, input_drain - 0.16, max(spine, *drains) + 0.16, input_drain + 0.16)
        cv.via2(spine, input_drain)
    drops.append((gate_n, (first.pads[0][0] + first.pads[0][1]) / 2, first.pad_y))
    drops.append((gate_p, (last.pads[0][0] + last.pads[0][1]) / 2, last.pad_y))

    # loads: diode and cross PMOS on each side
    py = y0 + h["loads"]
    (wd, ld), (wc, lc) = RING["diode"], RING["cross"]
    diode, cross = width_of(h["diode_nf"], ld), width_of(h["cross_nf"], lc)
    gap = (COLUMN - 1.0 - 2 * diode - 2 * cross) / 3
    places = {"diode_p": x0 + 0.5, "cross_p": x0 + 0.5 + diode + gap}
    places["cross_n"] = right - 0.5 - diode - gap - cross
    places["diode_n"] = right - 0.5 - diode
    loads = {}
    for name, px in places.items():
        nf = h["diode_nf"] if name.startswith("diode") else h["cross_nf"]
        fw, l = (h["diode_w"], ld) if name.startswith("diode") else (h["cross_w"], lc)
        dev = mos(cv, px, py, fw, l, nf, "bottom", bare=range(1, nf + 1, 2))
        for n in range(0, dev.nf + 1, 2):
            strip(cv, dev, n, y0 + h["rail"] + 0.2)
        loads[name] = dev
    top = max(h["diode_w"], h["cross_w"])
    cv.box("psdm", places["diode_p"] - 0.125, py - 0.125, places["diode_n"] + diode + 0.125, py + top + 0.125)
    cv.box("lvtn", places["diode_p"] - 0.2, py - 0.2, places["diode_n"] + diode + 0.2, py + top + 0.2)
    load_drain = py + min(h["diode_w"], h["cross_w"]) / 2
    for names, spine in ((("diode_p", "cross_p"), x0 + 0.4), (("cross_n", "diode_n"), right - 0.4)):
        xs = [spine]
        for name in names:
            dev = loads[name]
            for n in range(1, dev.nf + 1, 2):
                contact(cv, dev.strips[n], load_drain)
                xs.append(dev.strips[n])
        cv.box("met2", min(xs) - 0.16, load_drain - 0.16, max(xs) + 0.16, load_drain + 0.16)
        cv.via2(spine, load_drain)
    for name, net in (("diode_p", outp), ("cross_p", outn), ("cross_n", outp), ("diode_n", outn)):
        dev = loads[name]
        drops.append((net, (dev.pads[0][0] + dev.pads[0][1]) / 2, dev.pad_y))
    tap(cv, x0 + 1.0, right - 1.0, y0 + h["rail"] + 0.05, "n")
    cv.box("met1", x0, y0 + h["rail"], right, y0 + h["rail"] + 0.51)
    cv.box("nwell", x0, py - 0.75, right, y0 + h["rail"] + 0.7)

    # spines and their points on the tracks
    # Each spine stops short of the far bank, whose capacitors would sit too close to it.
    cv.box("met3", x0 + 0.2, input_drain - 0.4, x0 + 0.6, y0 + h["height"])
    # The lower bank reaches outn on met4, which loads the tap less than met3 past the tail would.
    cv.box("met3", right - 0.6, y0, right - 0.2, y0 + 0.7)
    cv.box("met4", right - 0.6, y0, right - 0.2, input_drain + 0.2)
    cv.via3(right - 0.4, input_drain)
    cv.box("met3", right - 0.6, input_drain - 0.4, right - 0.2, load_drain + 0.4)
    label_y = y0 + h["tracks"] - 0.5
    cv.label("met3", outp, x0 + 0.4, label_y)
    cv.label("met3", outn, right - 0.4, label_y)
    points = {outp: [(x0 + 0.4, None)], outn: [(right - 0.4, None)]}
    for net, x, y in drops:
        points.setdefault(net, []).append((x, y))
    return points


def channel(cv, y0, points):
    """Give each net a track, sharing tracks between nets whose spans do not overlap, and drop to it"""
    spans = {net: (min(x for x, _ in spots) - 0.2, max(x for x, _ in spots) + 0.2) for net, spots in points.items()}
    tracks = []
    for net in sorted(spans, key=lambda net: spans[net][0]):
        for taken in tracks:
            if all(spans[other][1] + 0.4 < spans[net][0] or spans[net][1] + 0.4 < spans[other][0] for other in taken):
                taken.append(net)
                break
        else:
            tracks.append([net])
    levels = {}
    for n, nets in enumerate(tracks):
        for net in nets:
            levels[net] = y0 + stage_heights()["tracks"] + n * PITCH
    for net, spots in points.items():
        ty = levels[net]
        cv.box("met2", spans[net][0], ty - 0.15, spans[net][1], ty + 0.15)
        for x, y in spots:
            if y is None:
                cv.via2(x, ty)
            else:
                cv.box("met1", x - 0.13, min(y, ty), x + 0.13, max(y, ty))
                cv.via1(x, ty)
    return len(tracks)


# bias

def resistor(cv, x, top, w, l, segments):
    """A res_high_po hanging down from top, in one segment or an even number joined in series, with both ends
    brought to the top on met1. Returns the two end points and the width taken."""
    head = 2.16
    seg = l / segments
    pitch = w + 1.4
    centres = [x + n * pitch + w / 2 for n in range(segments)]
    bottom = top - seg - 2 * head
    for cx in centres:
        cv.box("poly", cx - w / 2, bottom, cx + w / 2, top)
        cv.box("polyres", cx - w / 2, bottom + head, cx + w / 2, top - head)
        for hy in (top - head, bottom):
            for slot in spread(cx - w / 2 + 0.08, cx + w / 2 - 0.08, 0.19, 0.71):
                cv.box("licon", slot, hy + 0.08, slot + 0.19, hy + head - 0.08)
            cv.box("li", cx - max(0.2, w / 2 - 0.08), hy, cx + max(0.2, w / 2 - 0.08), hy + head)
    width = (segments - 1) * pitch + w
    for layer in ("rpm", "psdm", "npc"):
        cv.box(layer, x - 0.2, bottom - 0.2, x + width + 0.2, top + 0.2)

    # series links, alternately at the bottom and the top
    for n in range(segments - 1):
        hy = bottom if n % 2 == 0 else top - head
        cv.box("li", centres[n] - 0.2, hy + 0.6, centres[n + 1] + 0.2, hy + 1.0)
    cv.mcon(centres[0], top - 0.5)
    if segments > 1:
        cv.mcon(centres[-1], top - 0.5)
        return [(centres[0], top - 0.5), (centres[-1], top - 0.5)], width

    # a lone segment's lower end climbs beside it on met1
    riser = x + width + 0.9
    cv.box("li", centres[0] - 0.2, bottom + 0.6, riser + 0.085, bottom + 1.0)
    cv.mcon(riser, bottom + 0.8)
    cv.box("met1", riser - 0.145, bottom + 0.8, riser + 0.145, top - 0.5)
    return [(centres[0], top - 0.5), (riser, top - 0.5)], width + 1.2


def fingers(w, limit):
    """The fewest fingers of at most limit that split w on the 5 nm grid"""
    nf = max(1, -int(-w // limit))
    while abs(w / nf * 200 - round(w / nf * 200)) > 1e-6:
        nf += 1
    return nf


def segments(l, limit):
    if l <= 2.0:
        return 1
    n = 2
    while l / n > limit or abs(l / n * 200 - round(l / n * 200)) > 1e-6:
        n += 2
    return n


BIAS_REACH = 26.0  # widest piece between two side taps


def pieces(devices, limit):
    """Each device as (name, kind, lvt, drain, gate, source, finger width, l, fingers), a wide one split into
    pieces narrow enough for the taps on either side to reach its middle. The pieces are in parallel."""
    for name, kind, lvt, d, g, s, w, l in devices:
        nf = fingers(w, limit)
        most = max(1, int((BIAS_REACH - SD) / (l + SD)))
        count = -(-nf // most)
        for n in range(count):
            share = nf // count + (1 if n < nf % count else 0)
            yield name, kind, lvt, d, g, s, round(w / nf, 3), l, share


def side_tap(cv, x, y0, y1, kind):
    """A vertical tap strip centred on x with met1 over it"""
    cv.box("tap", x - 0.205, y0, x + 0.205, y1)
    cv.box("psdm" if kind == "p" else "nsdm", x - 0.33, y0 - 0.125, x + 0.33, y1 + 0.125)
    # Contacts keep clear of the ends, where the strip may meet a horizontal tap with contacts of its own.
    for cy in spread(y0 + 0.6, y1 - 0.6, 0.17, 0.34):
        cv.box("licon", x - 0.085, cy, x + 0.085, cy + 0.17)
    cv.box("li", x - 0.085, y0 + 0.52, x + 0.085, y1 - 0.52)
    for cy in spread(y0 + 0.6, y1 - 0.6, 0.17, 0.36):
        cv.box("mcon", x - 0.085, cy, x + 0.085, cy + 0.17)
    cv.box("met1", x - 0.13, y0, x + 0.13, y1)


def bias(cv, x0, y0, devices, resistors, outside, west):
    """NMOS and resistors in a row at the bottom, PMOS in a row at the top, and every terminal dropped onto a
    track of the channel between them; NMOS sources on vssa and PMOS sources on vdda go to the rails instead.
    Nets in outside get tracks that run left of x0 by the length given, and the rails run left to west. Returns
    the tracks' heights, the block's top and its right end."""
    limit = BIAS_FINGER
    resistor_limit = BIAS_FINGER
    tallest = max([w / fingers(w, limit) for name, kind, lvt, d, g, s, w, l in devices if kind == "n"]
                  + [l / segments(l, resistor_limit) + 4.32 for name, a, b, w, l in resistors])
    bar_n = y0 + 1.6 + tallest + 0.25
    drops = []

    # NMOS row and resistors
    x = x0 + 2.0
    for name, kind, lvt, d, g, s, fw, l, nf in pieces(devices, limit):
        if kind != "n":
            continue
        dy = bar_n - 0.25 - fw
        # a tap beside each device keeps the tall row within latch-up reach
        side_tap(cv, x - 1.0, y0 + 0.3, bar_n - 0.7, "p")
        dev = mos(cv, x, dy, fw, l, nf, "top", ends=True)
        cv.box("nsdm", dev.x - 0.125, dy - 0.125, dev.x + dev.width + 0.125, dy + fw + 0.125)
        if lvt:
            cv.box("lvtn", dev.x - 0.2, dy - 0.2, dev.x + dev.width + 0.2, dy + fw + 0.2)
        for n, sx in enumerate(dev.strips):
            net = s if n % 2 == 0 else d
            if net == "vssa":
                strip(cv, dev, n, y0 + 0.5)
            else:
                drops.append((net, sx, dev.strip_y[1]))
        drops.append((g, (dev.pads[0][0] + dev.pads[0][1]) / 2, dev.pad_y))
        x += dev.width + 2.0
    x += 0.5
    for name, a, b, w, l in resistors:
        ends, width = resistor(cv, x, bar_n + 0.27, w, l, segments(l, resistor_limit))
        for net, (ex, ey) in zip((a, b), ends):
            drops.append((net, ex, ey))
        x += width + 1.5
    right_n = x
    tap(cv, x0 + 0.5, right_n - 1.0, y0 + 0.3, "p")
    cv.box("met1", west, y0 + 0.25, right_n, y0 + 0.76)

    # one track a net, nets of the NMOS row lowest
    nets = list(dict.fromkeys([net for net, px, py in drops] + list(outside)
                              + [net for name, kind, lvt, d, g, s, w, l in devices for net in (d, g, s)]))
    nets = [net for net in nets if net not in ("vssa", "vdda") or net in outside or net in [n for n, px, py in drops]]
    base = bar_n + 0.27 + 0.8
    heights = {net: base + n * 0.6 for n, net in enumerate(nets)}
    bar_p = base + len(nets) * 0.6 + 0.3
    stubs = [(net, px, py, heights[net]) for net, px, py in drops]

    def clear(net, px, py):
        lo, hi = sorted((py, heights[net]))
        return all(abs(ox - px) > 0.5 or (other == net and abs(ox - px) < 0.01)
                   or not (min(oy, oty) < hi + 0.2 and lo < max(oy, oty) + 0.2) for other, ox, oy, oty in stubs)

    # PMOS row
    x, top = x0 + 1.5, bar_p
    vdda_strips, taps = [], []
    for name, kind, lvt, d, g, s, fw, l, nf in pieces(devices, limit):
        if kind != "p":
            continue
        dy = bar_p + 0.52
        pad_y = bar_p + 0.135
        while True:
            spots = [(s if n % 2 == 0 else d, x + n * (l + SD) + SD / 2) for n in range(nf + 1)] + [(g, x - 0.585)]
            if all(net == "vdda" or clear(net, px, pad_y) for net, px in spots):
                break
            x += 0.1
        dev = mos(cv, x, dy, fw, l, nf, "bottom", ends=True)
        taps.append(x - 1.0)
        cv.box("psdm", dev.x - 0.125, dy - 0.125, dev.x + dev.width + 0.125, dy + fw + 0.125)
        if lvt:
            cv.box("lvtn", dev.x - 0.2, dy - 0.2, dev.x + dev.width + 0.2, dy + fw + 0.2)
        for n, sx in enumerate(dev.strips):
            net = s if n % 2 == 0 else d
            if net == "vdda":
                vdda_strips.append((dev, n))
            else:
                drops.append((net, sx, dev.strip_y[0]))
                stubs.append((net, sx, dev.strip_y[0], heights[net]))
        drops.append((g, (dev.pads[0][0] + dev.pads[0][1]) / 2, dev.pad_y))
        stubs.append((g, drops[-1][1], dev.pad_y, heights[g]))
        top = max(top, dy + fw)
        x += dev.width + 2.0
    taps.append(x - 1.0)
    right_p = x
    rail = top + 0.6
    for dev, n in vdda_strips:
        strip(cv, dev, n, rail + 0.2)
    for tx in taps:
        side_tap(cv, tx, bar_p + 0.75, rail + 0.05, "n")
    tap(cv, x0 + 0.5, right_p - 1.0, rail + 0.05, "n")
    cv.box("met1", west + 0.8, rail, max(right_p, x0 + 3.0), rail + 0.51)
    cv.box("nwell", x0 - 0.2, bar_p - 0.2, right_p + 0.2, rail + 0.8)

    # drops onto the tracks
    spans = {}
    for net, px, py in drops:
        lo, hi = spans.get(net, (px, px))
        spans[net] = (min(lo, px - 0.2), max(hi, px + 0.2))
    for net, start in outside.items():
        spans[net] = (x0 - start, spans.get(net, (x0, x0))[1])
    for net, px, py in drops:
        ty = heights[net]
        cv.box("met1", px - 0.13, min(py, ty), px + 0.13, max(py, ty))
        cv.via1(px, ty)
    for net, (lo, hi) in spans.items():
        cv.box("met2", lo, heights[net] - 0.15, hi, heights[net] + 0.15)

    # supply tracks down and up to their rails
    for net, px, rail_y in (("vssa", x0 - 1.0, y0 + 0.505), ("vdda", x0 - 1.5, rail + 0.255)):
        if net in heights:
            cv.box("met2", px - 0.2, heights[net] - 0.15, spans[net][0], heights[net] + 0.15)
            cv.box("met1", px - 0.13, min(rail_y, heights[net]), px + 0.13, max(rail_y, heights[net]))
            cv.via1(px, heights[net])
    return heights, rail + 0.51, max(right_n, right_p)


BIAS_FINGER = 20.0  # tallest finger in the bias rows

# reference, load copy, replica, amplifier and preset source
# (name, kind, lvt, drain, gate, source, w, l), bodies on the rails
BIAS = [
    ("refdiode", "n", False, "refdiode", "refdiode", "vssa", 24, 4),
    ("refwide", "n", True, "refgate", "refdiode", "refsource", 29.75, 4),
    ("startsense", "n", False, "startsense", "refdiode", "vssa", 1, 1),
    ("startkick", "n", False, "refgate", "startsense", "refdiode", 0.42, 1),
    ("follower", "n", True, "copy", "vtune", "sense", 160, 2),
    ("replicainput", "n", True, "replica", "vdda", "replicatail", 16, 0.3),
    ("replicatail", "n", False, "replicatail", "tailbias", "vssa", 340, 2),
    ("mirrordiode", "n", False, "mirror", "mirror", "vssa", 30, 4),
    ("mirrorout", "n", False, "tailbias", "mirror", "vssa", 30, 4),
    ("presetenable", "n", False, "presetfoot", "preset", "vssa", 40, 0.15),
    ("presetdiode0", "n", True, "vpreset", "vpreset", "presetsense", 80, 2),
    ("presetdiode1", "n", True, "vpreset", "vpreset", "presetsense", 80, 2),
    ("refmirror", "p", True, "refdiode", "refgate", "vdda", 48, 4),
    ("refgate", "p", True, "refgate", "refgate", "vdda", 48, 4),
    ("startload", "p", False, "startsense", "vssa", "vdda", 0.42, 8),
    ("ampsource", "p", True, "ampsource", "refgate", "vdda", 180, 2),
    ("copy", "p", True, "copy", "copy", "copytop", 240, 1),
    ("replicadiode", "p", True, "replica", "replica", "replicatop", 240, 1),
    ("ampreplica", "p", True, "mirror", "replica", "ampsource", 60, 1),
    ("ampcopy", "p", True, "tailbias", "copy", "ampsource", 60, 1),
    ("presetmirror", "p", True, "vpreset", "refgate", "vdda", 106, 4),
]
# res_high_po: (name, one end, other end, w, l)
RESISTORS = [
    ("refres", "refsource", "vssa", 3, 12.6),
    ("slope", "sense", "vssa", 2, 6.5),
    ("copyres", "vdda", "copytop", 4, 1.8),
    ("replicares", "vdda", "replicatop", 4, 1.8),
    ("presetres0", "presetsense", "presetfoot", 1, 6.5),
    ("presetres1", "presetsense", "presetfoot", 1, 6.5),
]
# floor branch, drawn as a block of its own under the bias
FLOOR = [
    ("floor", "n", False, "copy", "floorgate", "vssa", 216, 12),
    ("floordiode", "n", False, "floordiode", "floordiode", "vssa", 24, 12),
    ("presetinvn", "n", False, "presetb", "preset", "vssa", 0.42, 0.15),
    ("floormirror", "p", True, "floordiode", "refgate", "vdda", 48, 4),
    ("floorbypass", "p", True, "floordiode", "presetb", "floorgate", 8, 0.35),
    ("presetinvp", "p", False, "presetb", "preset", "vdda", 0.84, 0.15),
]
FLOOR_RESISTORS = [
    ("floorres0", "floordiode", "floorjoin1", 0.35, 124),
    ("floorres1", "floorjoin1", "floorjoin2", 0.35, 124),
    ("floorres2", "floorjoin2", "floorjoin3", 0.35, 124),
    ("floorres3", "floorjoin3", "floorgate", 0.35, 124),
]
# floor filter, cap_mim_m3_1 from floorgate to vssa: (name, w, l)
FILTER = [
    ("floorcap0", 48, 48),
]


def floor_filter(cv, x, y, units, riser, spine):
    """The filter's MIM units in a row on one shared bottom plate, over bare substrate. The plate reaches the
    vssa spine on a met4 strap along its foot, and the top plates meet on a met4 bar that runs left to the
    floorgate riser. Returns the strap's and the bar's heights and the plate's top."""
    foot = 1.4
    base = y + foot
    width = sum(w for name, w, l in units) + 1.0 * (len(units) - 1)
    right = x + 0.2 + width + 0.2
    cv.box("met3", x, y, right, base + max(l for name, w, l in units) + 0.2)

    # units, each with a row of contacts under the bar
    bar = base + min(l for name, w, l in units) - 0.6
    cx = x + 0.2
    for name, w, l in units:
        cv.box("capm", cx, base, cx + w, base + l)
        for vx in spread(cx + 0.3, cx + w - 0.3, 0.2, 0.4):
            cv.box("via3", vx, bar - 0.1, vx + 0.2, bar + 0.1)
        cx += w + 1.0
    cv.box("met4", riser - 0.2, bar - 0.3, right - 0.4, bar + 0.3)

    # bottom plate to vssa
    strap = y + 0.5
    for vx in spread(x + 0.3, right - 0.3, 0.2, 0.4):
        cv.box("via3", vx, strap - 0.1, vx + 0.2, strap + 0.1)
    cv.box("met4", spine - 0.2, strap - 0.25, right - 0.2, strap + 0.25)
    return strap, bar, base + max(l for name, w, l in units) + 0.2


def ring(layout, top):
    cv = Canvas(layout, top)
    bank_cell = layout.create_cell("vco_bank")
    bank_height = bank(Canvas(layout, bank_cell))
    stage_y = bank_height
    right = 4 * COLUMN
    points = {}
    for index in range(4):
        x0 = ORDER[index] * COLUMN
        for net, spots in stage(cv, x0, stage_y, index).items():
            points.setdefault(net, []).extend(spots)
        above = db.Trans(db.Trans.R0, nm(x0), nm(stage_y + stage_heights()["height"]))
        below = db.Trans(db.Trans.R180, nm(x0 + COLUMN), nm(stage_y))
        top.insert(db.CellInstArray(bank_cell.cell_index(), above))
        top.insert(db.CellInstArray(bank_cell.cell_index(), below))
    used = channel(cv, stage_y, points)
    assert used <= TRACKS, "the channel needs more tracks"

    # rails: every met1 rail of the stages and banks, by height
    rows, _ = bank_rows()
    stage_top = stage_y + stage_heights()["height"]
    vssa = [stage_y + 0.505]
    vdda = [stage_top - 0.545]
    for row in rows.values():
        vssa += [stage_top + row["base"] + 0.505, stage_y - row["base"] - 0.505]
        vdda += [stage_top + row["vdda"] + 0.255, stage_y - row["vdda"] - 0.255]

    # Bias to the right: the filter at the foot, the floor branch over it, and the reference, replica and
    # preset source on top. Nets shared between them climb on met3 risers beside the blocks.
    tail_y = stage_y + 1.615
    cv.box("met2", -0.3, tail_y - 0.15, right + 2.6, tail_y + 0.15)
    spines = {"vssa": right + 0.8, "vdda": right + 1.6, "tailbias": right + 2.4,
              "floorgate": right + 3.2, "refgate": right + 4.0, "copy": right + 4.8, "preset": right + 5.6}
    shared = ("refgate", "copy", "preset")
    bias_x, west = right + 7.2, right + 0.6
    reach = {net: bias_x - x + 0.2 for net, x in spines.items()}
    upper = (BIAS, RESISTORS, {net: reach[net] for net in ("tailbias",) + shared} | {"vtune": 1.0, "vpreset": 1.0})
    lower = (FLOOR, FLOOR_RESISTORS, {net: reach[net] for net in ("floorgate",) + shared})

    # Block rails cross the supply spines, so they must keep clear of the ring's rails and the tail bias
    # line there.
    def place(block, lowest):
        scratch = layout.create_cell("scratch")
        _, height, _ = bias(Canvas(layout, scratch), bias_x, 0, *block, west)
        layout.delete_cell(scratch.cell_index())
        y, levels = lowest, vssa + vdda + [tail_y]
        while not all(abs(y + rail - level) > 0.8 for rail in (0.505, height - 0.255) for level in levels):
            y += 0.1
        return y

    riser = spines["floorgate"]
    strap, bar, filter_top = floor_filter(cv, riser + 1.5, 0.5, FILTER, riser, spines["vssa"])
    lower_y = place(lower, filter_top + 1.0)
    lower_heights, lower_top, _ = bias(cv, bias_x, lower_y, *lower, west)
    upper_y = place(upper, lower_top + 1.0)
    heights, bias_top, _ = bias(cv, bias_x, upper_y, *upper, west)
    for name in ("vtune", "preset", "vpreset"):
        cv.label("met2", name, bias_x - 0.8, heights[name])

    # risers between the blocks, and down to the filter's top plates
    for net in shared:
        x = spines[net]
        cv.via2(x, lower_heights[net])
        cv.via2(x, heights[net])
        cv.box("met3", x - 0.2, lower_heights[net] - 0.2, x + 0.2, heights[net] + 0.2)
    cv.via2(riser, lower_heights["floorgate"])
    cv.box("met3", riser - 0.2, bar - 0.2, riser + 0.2, lower_heights["floorgate"] + 0.2)
    cv.via3(riser, bar)

    # supply and tail bias spines between the ring and the bias
    for name, levels in (("vssa", vssa), ("vdda", vdda)):
        x = spines[name]
        for y in levels:
            cv.box("met1", right - 0.1, y - 0.255, x + 0.2, y + 0.255)
            stack(cv, x, y, 3)
        label_y = (min(levels) + max(levels)) / 2 + (4.0 if name == "vdda" else 0)
        rails = [lower_y + 0.505, upper_y + 0.505] if name == "vssa" else [lower_top - 0.255, bias_top - 0.255]
        for rail in rails:
            stack(cv, x, rail, 3)
        levels = levels + rails + ([strap] if name == "vssa" else [])
        cv.box("met3", x - 0.2, min(levels) - 0.3, x + 0.2, max(levels) + 0.3)
        cv.label("met3", name, x, label_y)
    cv.via3(spines["vssa"], strap)
    x = spines["tailbias"]
    cv.box("met3", x - 0.2, min(tail_y, heights["tailbias"]) - 0.3, x + 0.2, max(tail_y, heights["tailbias"]) + 0.3)
    cv.via2(x, tail_y)
    cv.via2(x, heights["tailbias"])

    # band bits: each bank row's line runs left to its own spine
    lines = {bit: [stage_top + row["band"], stage_y - row["band"]] for bit, row in rows.items()}
    for n, bit in enumerate(sorted(lines)):
        x = -0.9 - 0.8 * n
        levels = lines[bit]
        cv.box("met3", x - 0.2, min(levels) - 0.3, x + 0.2, max(levels) + 0.3)
        for y in levels:
            cv.box("met2", x - 0.2, y - 0.15, 0.1, y + 0.15)
            cv.via2(x, y)
        cv.label("met3", f"band{bit}", x, (min(levels) + max(levels)) / 2 + 4.0 * n)


def picture(gds, png):
    """A plot of the layout in the kit's layer colours"""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # caption on a layer of its own, in the picture only
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    caption = layout.layer(255, 0)
    box = top.bbox()
    text = db.Text(f"vco, drawn layout, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um, layout/vco.py",
                   box.left, box.bottom - 3000)
    text.size = 2500
    top.shapes(caption).insert(text)
    node = lay.LayerPropertiesNode()
    node.source = "255/0@1"
    node.frame_color = node.fill_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), 1200, 760)


def main():
    args = sys.argv[1:]
    png = None
    if "--png" in args:
        png = Path(args.pop(args.index("--png") + 1))
        args.remove("--png")
    out = Path(args[0] if args else "build/gds/vco.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("vco")
    ring(layout, top)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    if png:
        picture(out, png)


if __name__ == "__main__":
    main()
