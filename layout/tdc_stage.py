# Vernier stage layout

import os
import sys
from pathlib import Path

import pya

# Device sizes (w, l, ng)
SIZES = {
    "slow_starve": ("9.6u", "0.6u", 2),
    "fast_starve": ("19.2u", "0.6u", 4),
    "dummy_starve": ("4.8u", "0.6u", 1),
    "switch": ("4u", "0.13u", 2),
    "reset_starve": ("8u", "0.3u", 4),
    "ramp_pmos": ("1u", "0.13u", 1),
    "restore_pmos": ("4u", "0.13u", 2),
    "restore_nmos": ("0.4u", "0.13u", 1),
    "clear_nmos": ("0.6u", "0.13u", 1),
    "gate_p": ("0.6u", "0.13u", 2), "gate_n": ("4u", "0.26u", 2),
    "nand_p": ("1.6u", "0.2u", 1), "nand_n": ("1u", "0.13u", 1),
    "arb_clock_p": ("0.3u", "0.13u", 1), "arb_latch_p": ("0.5u", "0.13u", 1),
    "arb_reset_p": ("0.15u", "0.13u", 1), "arb_long_p": ("0.15u", "0.5u", 1), "arb_latch_n": ("0.8u", "0.13u", 1),
    "arb_input_n": ("0.8u", "0.13u", 1), "arb_short_n": ("0.15u", "0.13u", 1),
    "arb_tail_n": ("2u", "0.13u", 4), "arb_inv_p": ("0.3u", "0.13u", 1),
    "arb_db_n": ("0.5u", "0.13u", 1), "arb_s_n": ("0.8u", "0.13u", 1),
    "arb_sn_n": ("0.5u", "0.13u", 1), "arb_q_p": ("1.6u", "0.13u", 1),
    "arb_q_n": ("0.8u", "0.13u", 1), "arb_done_p": ("0.6u", "0.13u", 1),
    "arb_done_n": ("0.3u", "0.13u", 1), "arb_nor_p": ("0.4u", "0.13u", 1),
    "arb_nor_n": ("0.3u", "0.13u", 1),
}

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_stage.gds")

# Layers
POLY, CONT, NWELL, PSD = (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25), M5: (67, 25)}

# Load technology and PCell library
tech = pya.Technology()
tech.load(str(KIT / "tech/sg13g2.lyt"))
sys.path += [str(KIT / "python"), str(KIT / "python/pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401

layout = pya.Layout()
layout.dbu = tech.dbu


def microns(size):
    return float(size.rstrip("u"))


class Device:
    """A placed MOS with strip and gate positions in the parent's um."""

    def __init__(self, cell, kind, size, x, y):
        w, l, ng = SIZES[size] if isinstance(size, str) else size
        variant = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": str(ng)})
        cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        self.x, self.y, self.ng = x, y, ng
        self.length = microns(l)
        self.finger = microns(w) / ng
        # Fingers under 0.3 um are drawn as a dogbone with wider contact pads.
        self.offset = 0.37 if self.finger < 0.3 else 0.34
        self.pitch = self.length + 2 * self.offset - 0.3
        self.top = y + max(self.finger, 0.3)
        self.right = x + ng * self.pitch + 0.3

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, k):
        return self.x + self.offset + k * self.pitch + self.length / 2


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, half):
    box(cell, layer, x - half, y - half, x + half, y + half)


def hwire(cell, layer, x1, x2, y, width=0.2):
    box(cell, layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(cell, layer, x, y1, y2, width=0.2):
    box(cell, layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def poly_contact(cell, x, y):
    square(cell, POLY, x, y, 0.15)
    square(cell, CONT, x, y, 0.08)
    box(cell, M1, x - 0.18, y - 0.13, x + 0.18, y + 0.13)


LEVELS = [(M1, V1, M2), (M2, V2, M3), (M3, V3, M4), (M4, V4, M5)]


def via(cell, level, x, y, strip=True):
    """Via from Metal(level) to Metal(level+1); on a contact strip Metal1 is widened."""
    lower, cut, upper = LEVELS[level - 1]
    square(cell, cut, x, y, 0.095)
    square(cell, upper, x, y, 0.145)
    if lower == M1:
        if strip:
            box(cell, M1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    else:
        square(cell, lower, x, y, 0.145)


def stack(cell, x, y, top, strip=True, bottom=1, flat=False):
    """Stacked vias; the middle pads are widened to the minimum metal area."""
    for level in range(bottom, top):
        via(cell, level, x, y, strip)
    dx, dy = (0.25, 0.145) if flat else (0.145, 0.25)
    for level in range(bottom + 1, top):
        box(cell, (M1, M2, M3, M4, M5)[level - 1], x - dx, y - dy, x + dx, y + dy)


def label(cell, layer, name, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def pcell(cell, name, params, x, y):
    variant = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))


# Stage width and delay row geometry (row coordinates: vss rail at 0, vdd rail at ROW)
WIDTH = 12.9
ROW = 7.0
RAIL = 0.39
LINE_Y, TAP_Y, NMOS_Y = 3.32, 0.9, 0.8
STRAP_X = {"vdd": 0.3, "vbn": 0.94, "vss": 10.11, "vbp": 5.63, "clear": 7.855, "vrs": 9.6, "vrf": 10.62}
NWELL_LEFT, NWELL_RIGHT = 5.91, 3.89
ZONE_X = 4.83
N1_Y = 3.85


def delay_row(kind):
    cell = layout.create_cell(f"tdc_dly_{kind}")

    # Place starving device on the left
    starve = Device(cell, "nmos", f"{kind}_starve", 0.3, NMOS_Y)
    for k in range(0, starve.ng + 1, 2):
        vwire(cell, M1, starve.strip(k), 0, starve.y, 0.16)
    box(cell, POLY, starve.gate(0) - 0.3, starve.top + 0.18, starve.gate(starve.ng - 1) + 0.3, starve.top + 0.48)
    poly_contact(cell, starve.gate(0), starve.top + 0.33)
    stack(cell, starve.gate(0), starve.top + 0.33, 5, False)

    # Fill a slow row with a dummy unit tied to vss, so every row has a like starving array
    if kind == "slow":
        dummy = Device(cell, "nmos", "dummy_starve", 2.85, NMOS_Y)
        for k in (0, 1):
            vwire(cell, M1, dummy.strip(k), 0, dummy.y, 0.16)
        box(cell, POLY, dummy.gate(0) - 0.3, dummy.top + 0.18, dummy.gate(0) + 0.3, dummy.top + 0.48)
        poly_contact(cell, dummy.gate(0), dummy.top + 0.33)
        box(cell, M1, dummy.gate(0) - 0.08, 0, dummy.gate(0) + 0.08, dummy.top + 0.33)

    # Place switch, restoring and clear nmos on the right
    switch = Device(cell, "nmos", "switch", 4.8, NMOS_Y)
    restore_n = Device(cell, "nmos", "restore_nmos", 6.4, NMOS_Y)
    clear_n = Device(cell, "nmos", "clear_nmos", 7.45, NMOS_Y)
    for x in (restore_n.strip(0), clear_n.strip(1)):
        vwire(cell, M1, x, 0, NMOS_Y, 0.16)

    # Join starving drains and switch sources on the x bar
    xs = [starve.strip(k) for k in range(1, starve.ng + 1, 2)] + [switch.strip(0), switch.strip(2)]
    for x in xs:
        via(cell, 1, x, 1.9)
    hwire(cell, M2, min(xs), max(xs), 1.9)

    # Contact switch gates above the row
    box(cell, POLY, switch.gate(0) - 0.065, switch.top + 0.18, switch.gate(1) + 0.065, LINE_Y + 0.15)
    poly_contact(cell, switch.gate(0), LINE_Y)

    # Contact restoring and clear gates above their devices
    for device in (restore_n, clear_n):
        box(cell, POLY, device.gate(0) - 0.065, device.top, device.gate(0) + 0.065, 2.4)
        poly_contact(cell, device.gate(0), 2.4)
    stack(cell, clear_n.gate(0), 2.4, 5, False)

    # Place pmos tier
    reset = Device(cell, "pmos", "reset_starve", 5.14, 4.2)
    ramp = Device(cell, "pmos", "ramp_pmos", 8.4, 4.2)
    restore_p = Device(cell, "pmos", "restore_pmos", 9.45, 4.2)
    box(cell, PSD, reset.x - 0.18, reset.y - 0.3, restore_p.right + 0.18, restore_p.top + 0.3)
    for k in (0, 2, 4):
        box(cell, M1, reset.strip(k) - 0.08, reset.top - 0.1, reset.strip(k) + 0.08, ROW)

    # Contact pmos gates below the tier
    box(cell, POLY, reset.gate(0) - 0.065, 3.72, reset.gate(3) + 0.065, reset.y - 0.18)
    poly_contact(cell, reset.gate(0), 3.87)
    stack(cell, reset.gate(0), 3.87, 5, False, flat=True)
    box(cell, POLY, ramp.gate(0) - 0.065, LINE_Y, ramp.gate(0) + 0.065, ramp.y)
    poly_contact(cell, ramp.gate(0), LINE_Y)
    box(cell, POLY, restore_p.gate(0) - 0.065, N1_Y - 0.15, restore_p.gate(1) + 0.065, restore_p.y - 0.18)
    poly_contact(cell, restore_p.gate(0), N1_Y)

    # Wire in from the left edge to both switch gates
    for x in (switch.gate(0), ramp.gate(0)):
        stack(cell, x, LINE_Y, 4, False, flat=True)
    hwire(cell, M4, 0.1, ramp.gate(0), LINE_Y)

    # Wire y between reset drains and ramp source
    ys = [reset.strip(1), reset.strip(3), ramp.strip(0)]
    for x in ys:
        via(cell, 1, x, 4.6)
    hwire(cell, M2, ys[0], ys[-1], 4.6)

    # Wire n1 from the switch drain to the restoring gates and the ramp drain
    n1_x = 6.3
    via(cell, 1, switch.strip(1), 1.0)
    hwire(cell, M2, switch.strip(1), n1_x, 1.0)
    via(cell, 2, n1_x, 1.0)
    vwire(cell, M3, n1_x, 1.0, N1_Y)
    via(cell, 2, n1_x, 2.4)
    hwire(cell, M2, n1_x, restore_n.gate(0), 2.4)
    via(cell, 1, restore_n.gate(0), 2.4, False)
    via(cell, 2, n1_x, N1_Y)
    hwire(cell, M2, n1_x, restore_p.gate(0), N1_Y)
    via(cell, 1, restore_p.gate(0), N1_Y, False)
    via(cell, 1, ramp.strip(1), 4.45)
    vwire(cell, M2, ramp.strip(1), N1_Y, 4.45)

    # Wire out from the nmos drains to the restoring pmos drain, the right edge and the tap stub
    for x in (restore_n.strip(1), clear_n.strip(0)):
        box(cell, M1, x - 0.08, 1.0, x + 0.08, 1.645)
    box(cell, M1, restore_n.strip(1) - 0.08, 1.355, clear_n.strip(0) + 0.08, 1.645)
    out_x = restore_p.strip(1)
    bridge_x = (restore_n.strip(1) + clear_n.strip(0)) / 2
    via(cell, 1, bridge_x, 1.5, False)
    hwire(cell, M2, bridge_x, out_x, 1.5)
    via(cell, 2, out_x, 1.5)
    stack(cell, out_x, 4.5, 3)
    vwire(cell, M3, out_x, 1.5, 4.5)
    via(cell, 3, out_x, LINE_Y)
    hwire(cell, M4, out_x, WIDTH - 0.1, LINE_Y)

    # Wire the gated rail
    rail = "vrs" if kind == "slow" else "vrf"
    for k in (0, 2):
        via(cell, 1, restore_p.strip(k), 5.6)
    hwire(cell, M2, restore_p.strip(0), restore_p.strip(2), 5.6)
    stack(cell, STRAP_X[rail], 5.6, 5, bottom=2)

    # Draw nwell, left zone only under the rail
    box(cell, NWELL, 0, NWELL_LEFT, ZONE_X, ROW + RAIL)
    box(cell, NWELL, ZONE_X, NWELL_RIGHT, WIDTH, ROW + RAIL)
    return cell, out_x


# Tap gate geometry (delay row coordinates)
GATE_N_X, GATE_P_X, GATE_P_Y = 11.0, 11.1, 4.2
EN_X, EN_Y = 11.47, 2.55
NB_X = 12.6


def tap_gate():
    """NAND2 of tap and enable right of the delay cell; the same cell serves every row."""
    cell = layout.create_cell("tdc_tap_gate")

    # Place the series pull-down (en at vss, tap at nb) and the two pull-ups
    pull_down = Device(cell, "nmos", "gate_n", GATE_N_X, NMOS_Y)
    pull_up = Device(cell, "pmos", "gate_p", GATE_P_X, GATE_P_Y)
    box(cell, PSD, pull_up.x - 0.18, pull_up.y - 0.3, pull_up.right + 0.18, pull_up.top + 0.3)
    vwire(cell, M1, pull_down.strip(0), 0, NMOS_Y, 0.16)
    for k in (0, 2):
        box(cell, M1, pull_up.strip(k) - 0.08, pull_up.top - 0.1, pull_up.strip(k) + 0.08, ROW)

    # Join the enable gates and take them down on Metal3 to the en strap, clear of the out bar
    en_y = pull_down.top + 0.33
    box(cell, POLY, pull_up.gate(0) - 0.065, pull_down.top, pull_up.gate(0) + 0.065, pull_up.y)
    poly_contact(cell, EN_X, en_y)
    stack(cell, EN_X, en_y, 3, False)
    vwire(cell, M3, EN_X, EN_Y, en_y)
    stack(cell, EN_X, EN_Y, 5, bottom=3)

    # Join the tap gates and contact them under the out bar
    tap_x = pull_down.gate(1)
    box(cell, POLY, tap_x - pull_down.length / 2, pull_down.top, tap_x + pull_down.length / 2, LINE_Y + 0.15)
    box(cell, POLY, pull_up.gate(1) - 0.065, LINE_Y - 0.15, pull_up.gate(1) + 0.065, pull_up.y)
    poly_contact(cell, tap_x, LINE_Y)
    stack(cell, tap_x, LINE_Y, 4, False)

    # Wire nb from both drains down to its track
    via(cell, 1, pull_up.strip(1), pull_up.y + 0.15)
    via(cell, 1, pull_down.strip(2), 1.55)
    hwire(cell, M2, pull_down.strip(2), NB_X, 1.55)
    hwire(cell, M2, pull_up.strip(1), NB_X, pull_up.y + 0.15)
    vwire(cell, M2, NB_X, TAP_Y, pull_up.y + 0.15)
    stack(cell, NB_X, TAP_Y, 4, bottom=2)
    return cell


# Band row geometry (row coordinates: vdd rail at 0, vss rail at BAND_ROW)
BAND_ROW = 5.7
PMOS_TOP, NMOS_BOTTOM = 2.51, 4.01
PMOS_VIA, NMOS_VIA = 2.36, 4.16
GATE_Y = {"shared": 3.26, "east": 3.01, "west": 3.51}
BAND_NWELL = 3.2
COLUMN_GAP = 0.21
SPLIT_GAP = 0.25

# Track slots (layer, y): low slots suit pmos drains, high slots nmos drains
LOW = [(M2, 1.75), (M4, 1.75), (M2, 1.25), (M4, 1.25), (M2, 0.75), (M4, 0.75), (M2, 0.25), (M4, 0.25)]
HIGH = [(M2, 4.8), (M4, 4.75)]
MIDDLE = [(M4, 2.25), (M4, 2.75), (M4, 3.25), (M4, 3.75), (M4, 4.25)]


def nand3_columns(name, out):
    """Output NAND3 of tdc_sel3 (series stack out, y1, y2, vss), nb2 column first."""
    y1, y2 = f"{name}.y1", f"{name}.y2"
    # Each column keeps its gate strip clear of a second signal that would have to
    # cross the gate contact.
    return [
        (("nand_p", f"{name}.nb2", [out, "vdd"]), ("nand_n", f"{name}.nb2", ["vss", y2]), "shared"),
        (("nand_p", f"{name}.nb1", ["vdd", out]), ("nand_n", f"{name}.nb1", [y1, y2]), "shared"),
        (("nand_p", f"{name}.nb0", ["vdd", out]), ("nand_n", f"{name}.nb0", [y1, out]), "shared"),
    ]


ARB_COLUMNS = [
    (("arb_q_p", "qn", ["vdd", "q"]), ("arb_q_n", "qn", ["vss", "q"]), "shared"),
    (("arb_done_p", "dp", ["vdd", "done"]), ("arb_done_n", "dp", ["vss", "done"]), "shared"),
    (("arb_nor_p", "s", ["dn", "dm"]), ("arb_nor_n", "s", ["vss", "dp"]), "shared"),
    (("arb_nor_p", "r", ["vdd", "dn"]), ("arb_nor_n", "r", ["vss", "dp"]), "shared"),
    (("arb_inv_p", "s", ["vdd", "qa"]), ("arb_sn_n", "s", ["vss", "qn"]), "shared"),
    (("arb_inv_p", "rb", ["vdd", "r"]), ("arb_s_n", "rb", ["vss", "r"]), "shared"),
    (("arb_inv_p", "sb", ["vdd", "s"]), ("arb_s_n", "sb", ["vss", "s"]), "shared"),
    (("arb_inv_p", "start_tap", ["vdd", "db"]), ("arb_db_n", "start_tap", ["vss", "db"]), "shared"),
    (("arb_reset_p", "stop_tap", ["vdd", "xs"]), ("arb_input_n", "start_tap", ["tail", "xs"]), "split"),
    (("arb_reset_p", "stop_tap", ["vdd", "tail"]), ("arb_tail_n", "stop_tap", ["vss", "tail", "vss", "tail", "vss"]), "shared"),
    (("arb_latch_p", "rb", ["vdd", "sb"]), ("arb_latch_n", "rb", ["xs", "sb"]), "shared"),
    (("arb_clock_p", "stop_tap", ["vdd", "sb"]), ("arb_short_n", "vdd", ["xs", "xr"]), "split"),
    (("arb_latch_p", "sb", ["vdd", "rb"]), ("arb_latch_n", "sb", ["xr", "rb"]), "shared"),
    (("arb_clock_p", "stop_tap", ["vdd", "rb"]), ("arb_input_n", "db", ["tail", "xr"]), "split"),
    (("arb_reset_p", "stop_tap", ["vdd", "xr"]), None, "shared"),
    # q latch
    (("arb_inv_p", "qh", ["qa", "qn"]), ("arb_short_n", "qh", ["vss", "qn"]), "shared"),
    (("arb_long_p", "clr", ["vdd", "qb"]), ("arb_short_n", "clr", ["vss", "qh"]), "shared"),
    (("arb_long_p", "r", ["qb", "qc"]), ("arb_short_n", "r", ["vss", "qh"]), "shared"),
    (("arb_long_p", "qn", ["qc", "qh"]), ("arb_db_n", "qn", ["vss", "qh"]), "shared"),
    # done latch
    (("arb_nor_p", "dh", ["dm", "dp"]), ("arb_short_n", "dh", ["vss", "dp"]), "shared"),
    (("arb_long_p", "clr", ["vdd", "de"]), ("arb_short_n", "clr", ["vss", "dh"]), "shared"),
    (("arb_long_p", "dp", ["de", "dh"]), ("arb_db_n", "dp", ["vss", "dh"]), "shared"),
]


class Band:
    """One row of select and arbiter columns, joined by vertical Metal3 to tracks."""

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.terminals = []

    def terminal(self, net, x, y, strip=True):
        if net == "vdd":
            vwire(self.cell, M1, x, y, 0, 0.16)
        else:
            self.terminals.append((net, x, y, strip))

    def device(self, spec, x, kind):
        size, gate, nets = spec
        w, l, ng = SIZES[size]
        height = max(microns(w) / ng, 0.3)
        y = PMOS_TOP - height if kind == "pmos" else NMOS_BOTTOM
        device = Device(self.cell, kind, size, x, y)
        for k, net in enumerate(nets):
            strip = device.strip(k)
            if net == "vdd" and kind == "pmos":
                box(self.cell, M1, strip - 0.08, 0, strip + 0.08, device.y + 0.1)
            elif net == "vss" and kind == "nmos":
                box(self.cell, M1, strip - 0.08, device.top - 0.1, strip + 0.08, BAND_ROW)
        return device

    def column(self, x, column):
        pspec, nspec, mode = column
        pmos = self.device(pspec, x, "pmos") if pspec else None
        nmos = self.device(nspec, x, "nmos") if nspec else None
        devices = [d for d in (pmos, nmos) if d]
        right = max(d.right for d in devices)

        # Gates
        if mode == "shared":
            gx, gy = x + 0.15, GATE_Y["shared"]
            poly_contact(self.cell, gx, gy)
            box(self.cell, POLY, x, gy - 0.15, max(d.gate(d.ng - 1) for d in devices) + 0.065, gy + 0.15)
            for d in devices:
                for k in range(d.ng):
                    edge = PMOS_TOP if d is pmos else NMOS_BOTTOM
                    box(self.cell, POLY, d.gate(k) - 0.065, gy, d.gate(k) + 0.065, edge)
            self.terminal((pspec or nspec)[1], gx, gy, False)
        else:
            east = right + 0.36
            gy = GATE_Y["east"]
            poly_contact(self.cell, east, gy)
            box(self.cell, POLY, pmos.gate(0) - 0.065, gy - 0.15, east + 0.15, gy + 0.15)
            box(self.cell, POLY, pmos.gate(0) - 0.065, PMOS_TOP, pmos.gate(0) + 0.065, gy)
            self.terminal(pspec[1], east, gy, False)
            west = x - 0.36
            gy = GATE_Y["west"]
            poly_contact(self.cell, west, gy)
            box(self.cell, POLY, west - 0.15, gy - 0.15, nmos.gate(nmos.ng - 1) + 0.065, gy + 0.15)
            for k in range(nmos.ng):
                box(self.cell, POLY, nmos.gate(k) - 0.065, gy, nmos.gate(k) + 0.065, NMOS_BOTTOM)
            self.terminal(nspec[1], west, gy, False)
            right = east + 0.15

        # Strips off the rails
        places = {}
        for d, spec, y in ((pmos, pspec, PMOS_VIA), (nmos, nspec, NMOS_VIA)):
            if d:
                for k, net in enumerate(spec[2]):
                    # Near-minimum strips (dogbones, L 0.2) sit up to 0.07 um out; the via keeps to the
                    # common pitch so that the Metal3 of a shared net lines up.
                    if net not in ("vdd", "vss"):
                        pitch = min(d.pitch, 0.51) if d.pitch < 0.6 else d.pitch
                        places.setdefault(net, []).append((d.x + 0.15 + k * pitch, y))

        # A net on a long pmos strip and on a nmos strip beside it meets on one Metal3 run,
        # so the nmos strip is carried over on Metal1 to avoid a notch between the two.
        for net, points in places.items():
            if len(points) == 2 and 0.01 < abs(points[0][0] - points[1][0]) < 0.5 and points[0][1] != points[1][1]:
                (px, py), (nx, ny) = points
                box(self.cell, M1, min(px, nx) - 0.08, ny - 0.08, max(px, nx) + 0.08, ny + 0.08)
                points[1] = (px, ny)
            for x, y in points:
                self.terminal(net, x, y)
        return right

    def block(self, x, columns):
        for column in columns:
            if column[2] == "split":
                x += 0.51
            # The east gate contact of a split column needs the wider gap.
            x = self.column(x, column) + (SPLIT_GAP if column[2] == "split" else COLUMN_GAP)
        return x

    def route(self, risers):
        """Give every net a track, Metal4 for nets that leave the row, and draw it."""
        nets = {}
        for net, x, y, strip in self.terminals:
            nets.setdefault(net, []).append((x, y, strip))
        order = sorted(nets, key=lambda n: -(max(t[0] for t in nets[n]) - min(t[0] for t in nets[n])))
        placed = []
        verticals = [(net, x, y, y) for net, x, y, _ in self.terminals]
        self.tracks = {}
        for net in order:
            points = nets[net]
            xs = [p[0] for p in points] + ([risers[net]] if net in risers else [])
            x1, x2 = min(xs), max(max(xs), min(xs) + 0.6)
            if x2 > WIDTH - 0.3:
                x1, x2 = min(x1, max(xs) - 0.6), max(xs)
            ys = [p[1] for p in points]
            if min(ys) >= NMOS_VIA - 0.01:
                slots = HIGH + MIDDLE + LOW
            elif max(ys) <= PMOS_VIA + 0.01:
                slots = LOW + MIDDLE + HIGH
            else:
                slots = MIDDLE + LOW + HIGH
            if net in risers:
                slots = [s for s in slots if s[0] == M4]
            for layer, track in slots:
                if any(layer == ol and track == oy and x1 < ox2 + 0.5 and ox1 < x2 + 0.5 for ol, oy, ox1, ox2 in placed):
                    continue
                mine = [(net, x, min(y, track), max(y, track, min(y, track) + 0.55)) for x, y, _ in points]
                if any(other != net and abs(x - ox) < 0.499 and a < ob + 0.5 and oa < b + 0.5
                       for _, x, a, b in mine for other, ox, oa, ob in verticals):
                    continue
                break
            else:
                raise SystemExit(f"{self.cell.name}: no track for {net}")
            placed.append((layer, track, x1, x2))
            verticals += mine
            self.tracks[net] = (layer, track, x1, x2)

            # Draw terminals, verticals and the track
            for x, y, strip in points:
                stack(self.cell, x, y, 3, strip)
                # A short run is drawn at pad width to avoid a notch between its two pads.
                width = 0.29 if abs(y - track) < 0.8 else 0.2
                vwire(self.cell, M3, x, min(y, track), max(y, track, min(y, track) + 0.55), width)
                via(self.cell, 3 if layer == M4 else 2, x, track)
            hwire(self.cell, layer, x1, x2, track, 0.29)
            if net in risers:
                via(self.cell, 4, risers[net], track)

    def rails(self):
        box(self.cell, NWELL, 0, -RAIL, WIDTH, BAND_NWELL)
        box(self.cell, PSD, 0, PMOS_TOP - 1.9, WIDTH, PMOS_TOP + 0.3)


# Stack order: band rows at the bottom, then the delay rows pair by pair, main nearest
LINE_ORDER = ["s0", "f0", "s1", "f1", "s2", "f2"]
# nb risers, each row's nearer the tap gates than those of the rows above, so that no
# riser crosses the nb wire of a row below its own
NB_X_SLOT = {"s0": 8.73, "f0": 6.55, "s1": 4.62, "f1": 3.7, "s2": 2.78, "f2": 1.86}
# Start of each band row, so that every row fits the stage width
BAND_STARTS = [0.74, 0.8, 0.35]
BAND_ROWS = 3
PORTS = ["q", "done", "clr"]


def nb_net(line):
    return f"{'start' if line[0] == 's' else 'stop'}.nb{line[1]}"


def band_rows():
    """Band rows from the bottom: the detectors and q latch, the StrongARM with the d bar inverter and
    done driver, the output NAND3s with the rest of the StrongARM and the done latch."""
    start = nand3_columns("start", "start_tap")
    stop = nand3_columns("stop", "stop_tap")
    arb = ARB_COLUMNS
    return [
        [arb[6], arb[5], arb[3], arb[2], arb[4], arb[15], arb[16], arb[17], arb[18], arb[0]],
        [arb[7], arb[8], arb[9], arb[10], arb[11], arb[12], arb[14], arb[1]],
        stop + start + [arb[13], arb[19], arb[20], arb[21]],
    ]


def band_y(row, y):
    """Stage y of a band row coordinate; odd rows are mirrored."""
    return row * BAND_ROW + y if row % 2 == 0 else (row + 1) * BAND_ROW - y


def delay_y(row, y):
    base = BAND_ROWS * BAND_ROW
    return base + row * ROW + y if row % 2 == 0 else base + (row + 1) * ROW - y


NB_NETS = {nb_net(line): line for line in LINE_ORDER}
ARBITER_INPUTS = ("start_tap", "stop_tap")


def nb_top(line):
    """Top of an nb riser; both lines of a pair run to the higher row, so their loads match."""
    pair = [index for index, other in enumerate(LINE_ORDER) if other[1] == line[1]]
    return max(delay_y(index, TAP_Y) for index in pair)


def choose_risers(spans, wanted):
    """Pick an x for each riser, clear of the straps and of risers that share its height."""
    chosen = {}
    for net in sorted(spans, key=lambda n: (n not in NB_NETS, n not in ARBITER_INPUTS)):
        y1, y2 = spans[net]
        if net in NB_NETS:
            chosen[net] = wanted[net]
            continue
        for step in range(200):
            for x in (wanted[net] + 0.05 * step, wanted[net] - 0.05 * step):
                x = round(x, 2)
                if not 0.6 < x < WIDTH - 0.4 or abs(x - STRAP_X["vss"]) < 0.5:
                    continue
                if all(abs(x - chosen[o]) >= 0.5 or spans[o][1] < y1 - 0.5 or y2 + 0.5 < spans[o][0] for o in chosen):
                    chosen[net] = x
                    break
            if net in chosen:
                break
        else:
            raise SystemExit(f"no riser place for {net} {spans[net]} {wanted[net]:.2f}: {chosen} {spans}")
    return chosen




def build():
    top = layout.create_cell("tdc_stage")

    # Fold the band: start select, arbiter, mirrored stop select
    bands = []
    for index, group in enumerate(band_rows()):
        band = Band(f"tdc_band{index}")
        end = band.block(BAND_STARTS[index], group) - COLUMN_GAP
        if end > WIDTH - 0.1:
            raise SystemExit(f"band row {index} ends at {end:.2f} um")
        band.rails()
        bands.append(band)

    # Find nets that leave their row and give each a riser
    rows_of = {}
    for index, band in enumerate(bands):
        for net, x, y, strip in band.terminals:
            rows_of.setdefault(net, {}).setdefault(index, []).append(x)
    spans, wanted = {}, {}
    for net, rows in rows_of.items():
        if len(rows) > 1 or net in NB_NETS:
            low, high = min(rows) * BAND_ROW, (max(rows) + 1) * BAND_ROW
            if net in NB_NETS:
                high = nb_top(NB_NETS[net])
            spans[net] = (low, high)
            xs = [x for row in rows.values() for x in row]
            wanted[net] = NB_X_SLOT[NB_NETS[net]] if net in NB_NETS else sum(xs) / len(xs)
    risers = choose_risers(spans, wanted)

    # Route and place band rows
    ends = {}
    for index, band in enumerate(bands):
        band.route({net: risers[net] for net in risers if index in rows_of[net]})
        mirror = pya.DTrans.M0 if index % 2 else pya.DTrans.R0
        shift = (index + 1) * BAND_ROW if index % 2 else index * BAND_ROW
        top.insert(pya.DCellInstArray(band.cell.cell_index(), pya.DTrans(mirror, 0, shift)))
        for net in risers:
            if index in rows_of[net]:
                ends.setdefault(net, []).append(band_y(index, band.tracks[net][1]))

    # Place delay rows with their tap gates, and run nb down to the NAND3s
    outs = {}
    gate = tap_gate()
    for index, line in enumerate(LINE_ORDER):
        kind = "slow" if line[0] == "s" else "fast"
        if kind not in outs:
            outs[kind] = delay_row(kind)
        cell, out_x = outs[kind]
        mirror = pya.DTrans.M0 if index % 2 else pya.DTrans.R0
        for placed in (cell, gate):
            top.insert(pya.DCellInstArray(placed.cell_index(), pya.DTrans(mirror, 0, delay_y(index, 0))))
        net = nb_net(line)
        y = delay_y(index, TAP_Y)
        hwire(top, M4, risers[net], NB_X, y)
        via(top, 4, risers[net], y)
        ends[net] += [y, nb_top(line)]
        y = delay_y(index, LINE_Y)
        name = f"{line[0]}_{{}}{line[1]}"
        label(top, M4, name.format("in"), 0, y - 0.1, 0.4, y + 0.1)
        label(top, M4, name.format("out"), WIDTH - 0.4, y - 0.1, WIDTH, y + 0.1)

    # Run each enable on a strap over its pair of rows
    for line in range(3):
        ys = [delay_y(index, EN_Y) for index, name in enumerate(LINE_ORDER) if name[1] == str(line)]
        vwire(top, M5, EN_X, min(ys), max(ys))
        label(top, M5, f"en{line}", EN_X - 0.1, min(ys) - 0.1, EN_X + 0.1, min(ys) + 0.1)

    # Match the tap wires into the arbiter by running the shorter riser on down past its last track
    def wire(net):
        tracks = sum(band.tracks[net][3] - band.tracks[net][2] for band in bands if net in band.tracks)
        return tracks + max(ends[net]) - min(ends[net])

    short, long_ = sorted(ARBITER_INPUTS, key=wire)
    low = min(ends[short]) - (wire(long_) - wire(short))
    for net, x in risers.items():
        if net != short and abs(x - risers[short]) < 0.5 and min(ends[net]) < min(ends[short]) and max(ends[net]) > low - 0.5:
            raise SystemExit(f"{short} cannot run down past {net}")
    if low < 0.1:
        raise SystemExit(f"{short} would need to run down to {low:.2f} um")
    ends[short].append(low)
    for net in ARBITER_INPUTS:
        print(f"{net}: {wire(net):.2f} um")

    # Draw risers
    for net, x in risers.items():
        vwire(top, M5, x, min(ends[net]), max(ends[net]))

    # Label arbiter ports on their lowest tracks
    for net in PORTS:
        index, band = next((index, band) for index, band in enumerate(bands) if net in band.tracks)
        layer, y, x1, x2 = band.tracks[net]
        y = band_y(index, y)
        label(top, layer, net, x1 - 0.1, y - 0.1, x1 + 0.3, y + 0.1)

    # Draw rails and taps, join them by straps
    rails = [band_y(i, 0) for i in range(BAND_ROWS)] + [band_y(i, BAND_ROW) for i in range(BAND_ROWS)]
    rails += [delay_y(i, 0) for i in range(len(LINE_ORDER))] + [delay_y(i, ROW) for i in range(len(LINE_ORDER))]
    supplies = {}
    for y in sorted(set(round(y, 3) for y in rails)):
        rows_vdd = [band_y(i, 0) for i in range(BAND_ROWS)] + [delay_y(i, ROW) for i in range(len(LINE_ORDER))]
        net = "vdd" if any(abs(y - v) < 1e-3 for v in rows_vdd) else "vss"
        supplies[y] = net
        box(top, M1, 0, y - RAIL, WIDTH, y + RAIL)
        # The substrate taps are narrow to keep their pSD clear of nmos gates.
        length, half = ("0.78u", RAIL) if net == "vdd" else ("0.5u", 0.25)
        pcell(top, "ntap1" if net == "vdd" else "ptap1", {"w": f"{WIDTH - 0.6:.2f}u", "l": length}, 0.3, y - half)
        stack(top, STRAP_X[net], y, 5, False)
    for net in ("vdd", "vss"):
        ys = [y for y, n in supplies.items() if n == net]
        vwire(top, M5, STRAP_X[net], min(ys), max(ys))
        label(top, M1, net, 0, ys[0] - RAIL, 0.4, ys[0] + RAIL)

    # Run the bias and clear straps through the delay rows
    low, high = delay_y(0, 0), max(supplies)
    for name in ("vbn", "vbp", "clear", "vrs", "vrf"):
        vwire(top, M5, STRAP_X[name], low, high)
        label(top, M5, name, STRAP_X[name] - 0.1, high - 0.4, STRAP_X[name] + 0.1, high)

    box_ = top.dbbox()
    print(f"tdc_stage: {box_.width():.2f} x {box_.height():.2f} um = {box_.width() * box_.height():.0f} um2")
    return top


if __name__ == "__main__":
    build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS}")
