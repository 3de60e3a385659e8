# Wilrot core layout

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"

M1, V1, M2, V2, M3, V3, M4, V4, M5, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (89, 44)
LABEL = 5

# ---- rows: rails and tracks (um, row-local) ----
RAIL = {"VDD": 0.4, "VDDH": 1.2, "VSS": 2.0}
B1, B0 = 2.7, 3.4
YDEV = 4.0
T = [12.9 + 0.7 * k for k in range(8)]
H = 18.5                    # slice pitch
GAP = 2.0                   # between device rings: HV n-wells 1.27 apart at least
PIECE = 15.66               # half unit: 2 fF/um2 x (15.66 - 0.025)^2 + perimeter = 0.50 pF
PITCH = PIECE + 2.0          # a via2 tab in each gap: 0.1 to its MIM, 1.34 to the next (capm.11)


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((min(x1, x2), min(y1, y2)), (max(x1, x2), max(y1, y2)), layer=layer[0], datatype=layer[1]))


# via n: (layer, half width) of its cut, the metal below, the metal above
VIAS = {1: ((V1, 0.075), (M1, 0.16), (M2, 0.16)), 2: ((V2, 0.1), (M2, 0.185), (M3, 0.25)),
        3: ((V3, 0.1), (M3, 0.25), (M4, 0.25)), 4: ((V4, 0.4), (M4, 0.6), (M5, 0.8))}


def via(cell, n, x, y):
    for layer, h in VIAS[n]:
        rect(cell, layer, x - h, y - h, x + h, y + h)


def via1(cell, x, y):
    via(cell, 1, x, y)


def via2(cell, x, y):
    via(cell, 2, x, y)


def via3(cell, x, y):
    via(cell, 3, x, y)


def via4(cell, x, y):
    via(cell, 4, x, y)


def stack(cell, x, y, top=M4):
    """met2 up to met3 or met4"""
    via2(cell, x, y)
    if top == M4:
        via3(cell, x, y)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer[0], texttype=LABEL))


class Device:
    """A kit-generated device: its box, ring metal, gate pad and the two diffusion stripes."""

    def __init__(self, cell):
        self.cell = cell
        (self.x1, self.y1), (self.x2, self.y2) = cell.bounding_box()
        m1 = sorted((p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == M1), key=lambda b: b[0][0] + b[1][0])
        self.ring = [m1[0], m1[-1]]
        inner = m1[1:-1]
        self.gate = max(inner, key=lambda b: b[1][1])
        left, right = sorted((b for b in inner if b is not self.gate), key=lambda b: b[0][0])
        self.stripes = [left, right]

    @property
    def width(self):
        return self.x2 - self.x1


class Row:
    """Devices in a row, bottoms at YDEV: gates up to top tracks, stripes and rings down to bottom tracks."""

    def __init__(self, cell, devices):
        self.cell, self.devices, self.x, self.spans, self.gates = cell, devices, 0.0, {}, []

    def span(self, y, net, x1, x2):
        lo, hi = self.spans.get((y, net), (x1, x2))
        self.spans[y, net] = (min(lo, x1), max(hi, x2))

    def place(self, kind, left, right, gate, gate_y, ring=None, y_left=None, y_right=None):
        dev = self.devices[kind]
        x = self.x + GAP / 2 - dev.x1
        dy = YDEV - dev.y1
        self.cell.add(gdstk.Reference(dev.cell, (x, dy)))
        (gx1, gy1), (gx2, gy2) = dev.gate
        cx, top = x + (gx1 + gx2) / 2, gate_y
        w = min(gx2 - gx1, 0.46) / 2
        rect(self.cell, M1, cx - w, gy1 + dy, cx + w, top)
        via1(self.cell, cx, top)
        self.span(top, gate, cx, cx)
        self.gates.append(cx)
        for ((sx1, sy1), (sx2, _)), net, y in ((dev.stripes[0], left, y_left), (dev.stripes[1], right, y_right)):
            y = y if y is not None else (RAIL.get(net) or self.bottom[net])
            rect(self.cell, M1, x + sx1, y, x + sx2, sy1 + dy + 0.3)
            via1(self.cell, x + (sx1 + sx2) / 2, y)
            self.span(y, net, x + (sx1 + sx2) / 2, x + (sx1 + sx2) / 2)
        for (rx1, ry1), (rx2, _) in dev.ring:
            y = RAIL[ring]
            rect(self.cell, M1, x + rx1, y, x + rx2, ry1 + dy + 0.3)
            via1(self.cell, x + (rx1 + rx2) / 2, y)
        self.x += dev.width + GAP
        return x

    def gap(self):
        """x of the gap to the left of the next device"""
        return self.x

    def cross(self, net, y_bottom, y_top, x=None):
        x = self.x if x is None else x
        rect(self.cell, M1, x - 0.16, y_bottom, x + 0.16, y_top)
        via1(self.cell, x, y_bottom)
        via1(self.cell, x, y_top)
        self.span(y_bottom, net, x, x)
        self.span(y_top, net, x, x)

    def tracks(self):
        for (y, net), (x1, x2) in self.spans.items():
            rect(self.cell, M2, x1 - 0.16, y - 0.16, x2 + 0.16, y + 0.16)


def rails(cell, x1, x2, y0=0.0):
    for y in RAIL.values():
        rect(cell, M2, x1, y0 + y - 0.24, x2, y0 + y + 0.24)


def check_tracks(spans):
    by_y = {}
    for (y, net), (x1, x2) in spans.items():
        by_y.setdefault(round(y, 3), []).append((x1, x2, net))
    for y, found in by_y.items():
        found.sort()
        for (a1, a2, an), (b1, b2, bn) in zip(found, found[1:]):
            if b1 - a2 < 0.32 + 0.14:
                sys.exit(f"tracks {an} and {bn} overlap at y = {y}")


def level_shifter(devices):
    """wilrot_ls: input inverter, cross-coupled pair, OFF hold"""
    cell = gdstk.Cell("wilrot_ls")
    row = Row(cell, devices)
    row.bottom = {"INB": B0, "OFFB": B0, "NX": B0, "OUTB": B0, "OUT": B1}
    row.place("d_mip", "VDD", "INB", "IN", T[1], ring="VDD")
    row.place("d_min", "INB", "VSS", "IN", T[1], ring="VSS")
    row.cross("INB", B0, T[0])
    row.place("d_n5", "VSS", "OUT", "INB", T[0], ring="VSS")       # MN1
    row.place("d_n2", "OUT", "VSS", "OFF", T[2], ring="VSS")       # MN3
    row.place("d_n075", "VSS", "OFFB", "OFF", T[2], ring="VSS")    # MN4
    row.place("d_p075", "OFFB", "VDDH", "OFF", T[2], ring="VDDH")  # MP4
    row.cross("OFFB", B0, T[0])
    row.place("d_n5", "VSS", "NX", "OFFB", T[0], ring="VSS")       # MN5
    row.place("d_n5", "NX", "OUTB", "IN", T[1], ring="VSS")        # MN2
    row.cross("OUT", B1, T[0])
    out_x = row.gap()
    row.place("d_pl2", "OUTB", "VDDH", "OUT", T[0], ring="VDDH")   # MP2
    row.cross("OUTB", B0, T[0])
    outb_x = row.gap()
    row.place("d_pl2", "VDDH", "OUT", "OUTB", T[0], ring="VDDH")   # MP1
    row.span(T[1], "IN", 0, 0)
    row.span(T[2], "OFF", 0, row.x)
    check_tracks(row.spans)
    row.tracks()
    rails(cell, 0, row.x)
    return cell, row.x, out_x, outb_x


def transmission_gate(devices):
    """wilrot_tg: nfet and three pfets in parallel"""
    cell = gdstk.Cell("wilrot_tg")
    row = Row(cell, devices)
    row.bottom = {"A": B0, "B": B1}
    row.place("d_tgn", "A", "B", "EN", T[0], ring="VSS")
    for _ in range(3):
        row.place("d_tgp", "A", "B", "ENB", T[1], ring="VDDH")
    check_tracks(row.spans)
    row.tracks()
    rails(cell, 0, row.x)
    return cell, row.x, row.gates


def mim(cell, x, y, s, tie=False):
    """cap_mim_m3_1 of s x s um at (x, y): met3 bottom plate, met4 top plate"""
    rect(cell, M3, x - 0.2, y - 0.2, x + s + 0.2, y + s + 0.2)
    rect(cell, CAPM, x, y, x + s, y + s)
    rect(cell, M4, x + 0.2, y + 0.2, x + s - 0.2, y + s - 0.2)
    n = int((s - 0.8) // 1.0) + 1
    off = (s - (n - 1) * 1.0) / 2
    for i in range(n):
        for j in range(n):
            cx, cy = x + off + i * 1.0, y + off + j * 1.0
            rect(cell, V3, cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)


def detector(devices):
    """VDD-presence detector: pull-up, sensing nfet, two inverters, start-up caps"""
    cell = gdstk.Cell("wilrot_det")
    row = Row(cell, devices)
    t = {"DA": 15.5, "VSSG": 16.2, "VDDG": 16.9, "DB": 17.6, "OFFC": 18.6}
    row.bottom = {"DA": B0, "DB": B0, "OFF": B1}
    row.place("d_dp", "VDDH", "DA", "VSS", t["VSSG"], ring="VDDH")     # MDP
    row.place("d_dn", "DA", "VSS", "VDD", t["VDDG"], ring="VSS")       # MDN
    row.cross("DA", B0, t["DA"])
    row.place("d_p075", "VDDH", "DB", "DA", t["DA"], ring="VDDH")      # MDI1P
    row.place("d_n075", "DB", "VSS", "DA", t["DA"], ring="VSS")        # MDI1N
    row.cross("DB", B0, t["DB"])
    row.place("d_p3", "VDDH", "OFF", "DB", t["DB"], ring="VDDH")       # MDI2P
    row.place("d_n15", "OFF", "VSS", "DB", t["DB"], ring="VSS")        # MDI2N
    # start-up caps: CDB (DB / VSS), CDA (DA / VDDH), COFF (OFF / VDDH)
    caps = []
    for top_net, bottom_net, s in (("DB", "VSS", 4.85), ("DA", "VDDH", 4.85), ("OFF", "VDDH", 9.85)):
        x = row.x + GAP / 2 + 0.2
        mim(cell, x, YDEV + 0.2, s)
        # bottom plate tab down to its rail
        rail = RAIL[bottom_net]
        rect(cell, M3, x, rail - 0.25, x + 0.6, YDEV + 0.2)
        via2(cell, x + 0.3, rail)
        # top plate tab up
        tx = x + s - 0.8
        caps.append((top_net, tx, YDEV + s - 0.5))
        row.x += s + 0.4 + GAP
    for top_net, tx, y in caps:
        if top_net == "OFF":
            rect(cell, M4, tx - 0.3, y, tx + 0.3, t["OFFC"] + 0.3)
            continue
        rect(cell, M4, tx - 0.3, y, tx + 0.3, t[top_net] + 0.25)
        stack(cell, tx, t[top_net])
        row.span(t[top_net], top_net, tx, tx)
    row.span(t["VSSG"], "VSS", 0, 0)
    row.span(t["VDDG"], "VDD", 0, 0)
    row.span(B1, "OFF", 0, 0)
    check_tracks(row.spans)
    row.tracks()
    rails(cell, 0, row.x)
    return cell, row.x, t, caps


def build(out_path):
    devlib = gdstk.read_gds(str(BUILD / "devices.gds"))
    devices = {c.name: Device(c) for c in devlib.cells if c.name.startswith("d_")}
    lib = gdstk.Library("wilrot", unit=1e-6, precision=1e-9)
    for c in devlib.cells:
        if c.name != "devices":
            lib.add(c)
    ls, w_ls, ls_out, ls_outb = level_shifter(devices)
    tg, w_tg, tg_gates = transmission_gate(devices)
    det, w_det, det_t, det_caps = detector(devices)
    lib.add(ls, tg, det)

    # ---- unit slice: shifters P, N, O; gates P, N; OUT switch ----
    sl = gdstk.Cell("wilrot_slice")
    lib.add(sl)
    for k in range(3):
        sl.add(gdstk.Reference(ls, (k * w_ls, 0)))
    x_tgp, x_tgn = 3 * w_ls, 3 * w_ls + w_tg
    sl.add(gdstk.Reference(tg, (x_tgp, 0)), gdstk.Reference(tg, (x_tgn, 0)))
    row = Row(sl, devices)
    row.x = 3 * w_ls + 2 * w_tg
    row.bottom = {"BOT": B1, "OUTC": B0}
    row.place("d_n5", "BOT", "OUTC", "GO", T[5], ring="VSS")
    x_end = row.x
    # tracks: t3 SN then GN, t4 GNB, t5 SO then GO, t6 GP, t7 GPB
    track = {"GN": T[3], "GNB": T[4], "GO": T[5], "GP": T[6], "GPB": T[7]}
    for k, (out, outb) in enumerate((("GP", "GPB"), ("GN", "GNB"), ("GO", None))):
        x = k * w_ls + ls_out
        rect(sl, M1, x - 0.16, T[0], x + 0.16, track[out])
        via1(sl, x, track[out])
        row.span(track[out], out, x, x)
        if outb:
            x = k * w_ls + ls_outb
            rect(sl, M1, x - 0.16, T[0], x + 0.16, track[outb])
            via1(sl, x, track[outb])
            row.span(track[outb], outb, x, x)
    gate_at = {"GP": x_tgp + tg_gates[0], "GPB": x_tgp + tg_gates[1], "GN": x_tgn + tg_gates[0], "GNB": x_tgn + tg_gates[1], "GO": row.gates[0]}
    for x0, en, enb in ((x_tgp, "GP", "GPB"), (x_tgn, "GN", "GNB")):
        for x, net, y0 in ((x0 + tg_gates[0], en, T[0]), (x0 + tg_gates[1], enb, T[1])):
            rect(sl, M1, x - 0.16, y0, x + 0.16, track[net])
            via1(sl, x, track[net])
            row.span(track[net], net, x, x)
    # inputs SN, SO from the left edge, jogged down to their shifter's IN track
    x_left = -11.0
    for k, y in ((1, T[3]), (2, T[5])):
        x = k * w_ls
        rect(sl, M1, x - 0.16, T[1], x + 0.16, y)
        via1(sl, x, T[1])
        via1(sl, x, y)
        row.span(y, ("S", k), x_left, x)
    rect(sl, M2, x_left, T[1] - 0.16, 0.16, T[1] + 0.16)
    # switched terminals: VINP, VINN, BOT, OUT
    x_vinp = x_tgp + tg_gates[2]
    x_vinn = x_tgn + tg_gates[2]
    x_out = x_end + 0.5
    x_bot = x_out + 1.5
    x_sh = x_bot + 2.5
    row.span(B0, "VINP", x_tgp, x_vinp)
    row.span(B0, "VINN", x_tgn + 1.0, x_vinn)
    row.span(B0, "OUTC", x_out, x_out)
    row.span(B1, "BOT", x_tgp + 1.0, x_bot)
    stack(sl, x_vinp, B0)
    stack(sl, x_vinn, B0)
    stack(sl, x_out, B0)
    rect(sl, M2, x_bot - 0.16, B1, x_bot + 0.16, B0)
    via2(sl, x_bot, B0)
    # the B0 tracks of both gates run into the region of the other cells only where they are
    # their own: A of the P gate is VINP, A of the N gate is VINN
    check_tracks(row.spans)
    row.tracks()
    # OFF and rails to the left buses, rails to the right VSS bus
    rect(sl, M2, x_left, T[2] - 0.16, 0.16, T[2] + 0.16)
    rails(sl, x_left, x_sh + 0.8)
    rails(sl, 3 * w_ls, x_end)
    bus = {"VSS": -9.5, "VDDH": -7.0, "VDD": -4.5, "OFF": -2.0}
    for net in ("VSS", "VDDH", "VDD"):
        stack(sl, bus[net], RAIL[net])
    stack(sl, bus["OFF"], T[2])
    stack(sl, x_sh, RAIL["VSS"])

    # ---- top cell ----
    top = gdstk.Cell("wilrot_core")
    lib.add(top)
    Y0 = 20.0
    y_det = Y0 - 19.5
    top.add(gdstk.Reference(det, (0, y_det)))
    for j in range(8):
        top.add(gdstk.Reference(sl, (0, Y0 + j * H)))
    y_top = Y0 + 8 * H
    # detector to the left buses
    rect(top, M2, x_left, y_det + B1 - 0.16, 0.16, y_det + B1 + 0.16)
    rect(top, M2, x_left, y_det + det_t["VSSG"] - 0.16, 0.16, y_det + det_t["VSSG"] + 0.16)
    rect(top, M2, x_left, y_det + det_t["VDDG"] - 0.16, 0.16, y_det + det_t["VDDG"] + 0.16)
    rails(top, x_left, 0, y_det)
    for net in ("VSS", "VDDH", "VDD"):
        stack(top, bus[net], y_det + RAIL[net])
    stack(top, bus["VSS"], y_det + det_t["VSSG"])
    stack(top, bus["VDD"], y_det + det_t["VDDG"])
    stack(top, bus["OFF"], y_det + B1)
    # COFF top plate to the OFF bus on met4
    for net, tx, y in det_caps:
        if net == "OFF":
            yy = y_det + det_t["OFFC"]
            rect(top, M4, bus["OFF"] - 0.8, yy - 0.3, tx + 0.3, yy + 0.3)
    # left buses
    for net, x in bus.items():
        w = 0.8 if net == "OFF" else 1.0
        rect(top, M4, x - w, y_det, x + w, y_top)
        if net != "OFF":
            label(top, net, M4, x, y_top - 1.0)
    # VINP, VINN up to the top edge, OUT down to the lead channel
    y_lead = y_det - 4.0
    rect(top, M4, x_vinp - 0.8, Y0, x_vinp + 0.8, y_top)
    rect(top, M4, x_vinn - 0.8, Y0, x_vinn + 0.8, y_top)
    label(top, "VINP", M4, x_vinp, y_top - 1.0)
    label(top, "VINN", M4, x_vinn, y_top - 1.0)
    rect(top, M4, x_out - 0.5, y_lead - 0.4, x_out + 0.5, y_top - H + B0 + 0.5)
    # right VSS shield bus, between the switches and the capacitor array
    rect(top, M4, x_sh - 0.8, y_lead + 0.7, x_sh + 0.8, y_top)
    # ports on the slice inputs, and the gate lines for probes
    for j in range(8):
        y = Y0 + j * H
        label(top, f"SP{j}", M2, x_left + 0.2, y + T[1])
        label(top, f"SN{j}", M2, x_left + 0.2, y + T[3])
        label(top, f"SO{j}", M2, x_left + 0.2, y + T[5])
        for net, x in gate_at.items():
            label(top, f"{net}{j}", M2, x, y + track[net])

    # ---- capacitor array: 4 x 4 half units in common centroid, a ring of dummies ----
    unit_of = [[0, 1, 2, 3], [4, 5, 6, 7], [7, 6, 5, 4], [3, 2, 1, 0]]
    x_fan = x_sh + 2.5
    x_arr = x_fan + 8 * 1.2 + 2.0 + PITCH          # left edge of inner column 0
    y_arr = Y0 + 4 * H - 2 * PITCH + 0.8           # bottom edge of inner row 0
    bot_y = {j: Y0 + j * H + B0 for j in range(8)}
    used = []
    lines = {j: [] for j in range(8)}
    for r in range(-1, 5):
        for c in range(-1, 5):
            x, y = x_arr + c * PITCH, y_arr + r * PITCH
            mim(top, x, y, PIECE)
            dummy = not (0 <= r < 4 and 0 <= c < 4)
            if dummy:
                continue
            j = unit_of[r][c]
            # BOT line on met2 under the row, from the fan to this piece: above the band of the VG
            # stubs and the VG lead, then below it
            for k in range(20):
                ly = y + PIECE / 2 + (2.6 + (k % 10) * 0.7) * (1 if k < 10 else -1)
                far = all(abs(ly - bot_y[i]) > 1.0 for i in range(8) if i > j)
                free = all(abs(ly - u) > 0.7 for u in used)
                if far and free and y + 1.0 < ly < y + PIECE - 1.0:
                    break
            else:
                sys.exit(f"no room for the line of unit {j} at row {r}")
            used.append(ly)
            lines[j].append(ly)
            x_j = x_fan + j * 1.2
            # via2 in the gap: capm.8 keeps it 0.1 um off the MIM
            rect(top, M2, x_j - 0.16, ly - 0.16, x - 0.25, ly + 0.16)
            rect(top, M3, x - 0.45, ly - 0.25, x, ly + 0.25)
            rect(top, V2, x - 0.35, ly - 0.1, x - 0.15, ly + 0.1)
            rect(top, M2, x - 0.435, ly - 0.16, x - 0.065, ly + 0.16)
            stack(top, x_j, ly)
    for j in range(8):
        x_j = x_fan + j * 1.2
        ys = lines[j] + [bot_y[j]]
        rect(top, M4, x_j - 0.25, min(ys) - 0.25, x_j + 0.25, max(ys) + 0.25)
        rect(top, M3, x_bot - 0.2 + 0.0, bot_y[j] - 0.2, x_j + 0.25, bot_y[j] + 0.2)
        via3(top, x_j, bot_y[j])
    # top plates (VG): a met4 stub on every side of every inner piece, to the middle of the gap,
    # so that neighbours join and every piece has the same plate outline over its bottom plate
    g = (PITCH - PIECE) / 2
    for r in range(4):
        for c in range(4):
            x, y = x_arr + c * PITCH, y_arr + r * PITCH
            mx, my = x + PIECE / 2, y + PIECE / 2
            rect(top, M4, x - g, my - 2.0, x + PIECE + g, my + 2.0)
            rect(top, M4, mx - 2.0, y - g, mx + 2.0, y + PIECE + g)
    # dummies: both plates on VSS, joined along the ring on met3 and met4
    ring = [(r, -1) for r in range(-1, 5)] + [(4, c) for c in range(0, 5)] + [(r, 4) for r in range(3, -2, -1)] + [(-1, c) for c in range(3, -2, -1)]
    for (r1, c1), (r2, c2) in zip(ring, ring[1:]):
        x1, y1 = x_arr + c1 * PITCH + PIECE / 2, y_arr + r1 * PITCH + PIECE / 2
        x2, y2 = x_arr + c2 * PITCH + PIECE / 2, y_arr + r2 * PITCH + PIECE / 2
        mx, my = (x1 + x2) / 2, (y1 + y2) / 2
        if r1 == r2:
            rect(top, M3, x1, my - 1.0, x2, my + 1.0)
            if (r1, min(c1, c2)) == (-1, 1):
                continue
            rect(top, M4, x1, my - 1.0, x2, my + 1.0)
        else:
            rect(top, M3, mx - 1.0, y1, mx + 1.0, y2)
            rect(top, M4, mx - 1.0, y1, mx + 1.0, y2)
        via3(top, mx, my)
    # the bottom dummy row is open at the centre, where VG leaves the array
    x_mid = x_arr + 2 * PITCH - (PITCH - PIECE) / 2
    # ---- leads to the OTA: OUT, VSS shield, VG, side by side on met4 ----
    x_right = x_arr + 5 * PITCH
    y_vss, y_vg = y_lead + 0.9, y_lead + 1.8
    rect(top, M4, x_out - 0.5, y_lead - 0.4, x_right, y_lead + 0.4)
    xd = x_arr - PITCH + PIECE / 2
    rect(top, M4, x_sh - 0.8, y_vss - 0.2, x_right, y_vss + 0.2)
    rect(top, M4, x_mid - 0.4, y_vg - 0.4, x_right, y_vg + 0.4)
    rect(top, M4, x_mid - 0.4, y_vg - 0.4, x_mid + 0.4, y_arr + PIECE / 2 + 2.0)
    # dummy ring down to the VSS lead
    rect(top, M4, xd - 0.8, y_vss - 0.2, xd + 0.8, y_arr - PITCH + 1.0)
    label(top, "OUT", M4, x_right - 1.0, y_lead)
    label(top, "VG", M4, x_right - 1.0, y_vg)
    lib.write_gds(str(out_path))
    return top


if __name__ == "__main__":
    BUILD.mkdir(parents=True, exist_ok=True)
    build(BUILD / "wilrot_core.gds")
