# Vernier stage layout

import os
import sys
from pathlib import Path

import pya

# Device sizes (w, l, ng)
SIZES = {
    "slow_starve": ("9.6u", "0.6u", 2),
    "fast_starve": ("14.4u", "0.6u", 3),
    "switch": ("8u", "0.13u", 4),
    "reset_starve": ("8u", "0.3u", 2),
    "ramp_pmos": ("1u", "0.13u", 1),
    "restore_pmos": ("6u", "0.13u", 2),
    "restore_nmos": ("1u", "0.13u", 1),
    "clear_nmos": ("0.6u", "0.13u", 1),
    "dummy_starve": ("4.8u", "0.6u", 1),
}

KIT = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tdc_stage.gds")

# Layers
POLY, CONT, NWELL, PSD = (5, 0), (6, 0), (31, 0), (14, 0)
M1, V1, M2, V2, M3, V3, M4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2)}
TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M4: (50, 25)}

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
        w, l, ng = size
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


def via(cell, level, x, y, strip=True):
    """Via from Metal(level) to Metal(level+1); on a contact strip Metal1 is widened."""
    lower, cut, upper = [(M1, V1, M2), (M2, V2, M3), (M3, V3, M4)][level - 1]
    square(cell, cut, x, y, 0.095)
    square(cell, upper, x, y, 0.145)
    if lower == M1:
        if strip:
            box(cell, M1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    else:
        square(cell, lower, x, y, 0.145)


def stack(cell, x, y, top, strip=True):
    """Stacked vias; the middle pads are widened to the minimum metal area."""
    for level in range(1, top):
        via(cell, level, x, y, strip)
    for level in range(2, top):
        box(cell, (M1, M2, M3, M4)[level - 1], x - 0.145, y - 0.25, x + 0.145, y + 0.25)


def label(cell, layer, name, x1, y1, x2, y2):
    box(cell, layer, x1, y1, x2, y2)
    box(cell, PIN[layer], x1, y1, x2, y2)
    cell.shapes(layout.layer(*TEXT[layer])).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


def pcell(cell, name, params, x, y):
    variant = layout.create_cell(name, "SG13_dev", params)
    cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))


# Delay cell column
COLUMN_WIDTH = 6.0
RAIL = 0.78
VDD_RAIL = 15.0
NWELL_BOTTOM = 9.8
TRACK = {"clear": 1.6, "vbn": 2.1, "vrs": 13.4, "vrf": 13.9, "vbp": 14.4}
LINE_TRACKS = {"s0": 3.6, "s1": 4.1, "s2": 4.6, "f0": 5.1, "f1": 5.6, "f2": 6.1}
IN_X, OUT_X = 1.6, 4.8


def rails(cell, width):
    box(cell, M1, 0, 0, width, RAIL)
    pcell(cell, "ptap1", {"w": f"{width - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0)
    box(cell, M1, 0, VDD_RAIL, width, VDD_RAIL + RAIL)
    pcell(cell, "ntap1", {"w": f"{width - 0.4:.2f}u", "l": "0.78u"}, 0.2, VDD_RAIL)
    box(cell, NWELL, 0, NWELL_BOTTOM, width, VDD_RAIL + RAIL + 0.24)


def delay_column(kind, line):
    cell = layout.create_cell(f"tdc_dly_{kind}_{line}")
    rails(cell, COLUMN_WIDTH)

    # Place starving device and switch
    starve = Device(cell, "nmos", SIZES[f"{kind}_starve"], 0.3, 1.2)
    switch = Device(cell, "nmos", SIZES["switch"], 0.3, 7.3)

    # Tie starving sources to vss, join its drains and the switch sources on the x bar
    for k in range(0, starve.ng + 1, 2):
        vwire(cell, M1, starve.strip(k), RAIL - 0.1, starve.y, 0.16)
    drains = [starve.strip(k) for k in range(1, starve.ng + 1, 2)]
    sources = [switch.strip(k) for k in range(0, switch.ng + 1, 2)]
    for x in drains:
        box(cell, M1, x - 0.08, starve.top, x + 0.08, 6.86)
    for x in sources:
        box(cell, M1, x - 0.08, 6.66, x + 0.08, switch.y)
    box(cell, M1, min(drains + sources) - 0.08, 6.66, max(drains + sources) + 0.08, 6.86)

    # Join starving gates to vbn
    box(cell, POLY, starve.gate(0) - 0.3, starve.top + 0.18, starve.gate(starve.ng - 1) + 0.3, 6.48)
    poly_contact(cell, starve.gate(0), 6.33)
    stack(cell, starve.gate(0), 6.33, 3, False)
    vwire(cell, M3, starve.gate(0), TRACK["vbn"], 6.33)
    via(cell, 3, starve.gate(0), TRACK["vbn"])

    # Join switch gates to in
    box(cell, POLY, switch.gate(0) - 0.065, switch.top + 0.18, switch.gate(switch.ng - 1) + 0.065, 9.78)
    poly_contact(cell, switch.gate(0), 9.63)
    via(cell, 1, switch.gate(0), 9.63, False)

    # Switch drains onto n1
    n1_x = 4.05
    for k in range(1, switch.ng + 1, 2):
        via(cell, 1, switch.strip(k), 8.3)
    hwire(cell, M2, switch.strip(1), n1_x, 8.3)
    via(cell, 2, n1_x, 8.3)

    # Place restoring and clear nmos
    restore_n = Device(cell, "nmos", SIZES["restore_nmos"], 3.9, 1.2)
    clear_n = Device(cell, "nmos", SIZES["clear_nmos"], 4.92, 1.2)
    vwire(cell, M1, restore_n.strip(0), RAIL - 0.1, restore_n.y, 0.16)
    vwire(cell, M1, clear_n.strip(1), RAIL - 0.1, clear_n.y, 0.16)
    box(cell, M1, restore_n.strip(1) - 0.08, restore_n.top, restore_n.strip(1) + 0.08, 3.1)
    box(cell, M1, clear_n.strip(0) - 0.08, clear_n.top, clear_n.strip(0) + 0.08, 3.1)
    box(cell, M1, restore_n.strip(1) - 0.08, 2.855, clear_n.strip(0) + 0.08, 3.145)

    # Contact their gates beside the active, over the source strips
    for device, side in ((restore_n, 0), (clear_n, 1)):
        x = device.strip(side)
        box(cell, POLY, device.gate(0) - 0.065, device.top, device.gate(0) + 0.065, 2.9)
        box(cell, POLY, min(x, device.gate(0)) - 0.15, 2.6, max(x, device.gate(0)) + 0.15, 2.9)
        poly_contact(cell, x, 2.75)
    stack(cell, restore_n.strip(0), 2.75, 3, False)
    stack(cell, clear_n.strip(1), 2.75, 3, False)
    vwire(cell, M3, clear_n.strip(1), TRACK["clear"], 2.75)
    via(cell, 3, clear_n.strip(1), TRACK["clear"])

    # Place pmos row
    reset = Device(cell, "pmos", SIZES["reset_starve"], 0.3, 10.6)
    ramp = Device(cell, "pmos", SIZES["ramp_pmos"], 2.36, 10.6)
    restore_p = Device(cell, "pmos", SIZES["restore_pmos"], 3.57, 10.6)
    box(cell, PSD, reset.x - 0.18, reset.y - 0.3, restore_p.right + 0.18, reset.top + 0.3)

    # Tie reset starving sources to vdd
    for k in (0, 2):
        box(cell, M1, reset.strip(k) - 0.08, reset.top, reset.strip(k) + 0.08, VDD_RAIL + 0.1)

    # Contact pmos gates below the row
    box(cell, POLY, reset.gate(0) - 0.15, 10.12, reset.gate(1) + 0.15, 10.42)
    poly_contact(cell, reset.gate(0), 10.27)
    stack(cell, reset.gate(0), 10.27, 3, False)
    vwire(cell, M3, reset.gate(0), 10.27, TRACK["vbp"])
    via(cell, 3, reset.gate(0), TRACK["vbp"])
    poly_contact(cell, ramp.gate(0), 10.27)
    box(cell, POLY, ramp.gate(0) - 0.065, 10.27, ramp.gate(0) + 0.065, ramp.y)
    via(cell, 1, ramp.gate(0), 10.27, False)
    box(cell, POLY, restore_p.gate(0) - 0.065, 10.12, restore_p.gate(1) + 0.065, 10.42)
    box(cell, POLY, n1_x - 0.15, 10.12, restore_p.gate(1) + 0.065, 10.42)
    poly_contact(cell, n1_x, 10.27)
    stack(cell, n1_x, 10.27, 3, False)

    # Wire in to both switch gates and the line track
    hwire(cell, M2, switch.gate(0), ramp.gate(0), 9.63)
    vwire(cell, M2, ramp.gate(0), 9.63, 10.27)
    via(cell, 2, IN_X, 9.63)
    vwire(cell, M3, IN_X, LINE_TRACKS[line], 9.63)
    via(cell, 3, IN_X, LINE_TRACKS[line])

    # Wire y between reset drain and ramp source
    via(cell, 1, reset.strip(1), 11.1)
    via(cell, 1, ramp.strip(0), 11.1)
    hwire(cell, M2, reset.strip(1), ramp.strip(0), 11.1)

    # Wire n1 through the ramp drain, restoring gates and the switch drains
    via(cell, 1, ramp.strip(1), 11.1)
    hwire(cell, M2, ramp.strip(1), n1_x, 11.1)
    via(cell, 2, n1_x, 11.1)
    vwire(cell, M3, n1_x, 2.75, 11.1)

    # Wire out from the nmos drains to the restoring pmos drain and the line track
    stack(cell, OUT_X, 3.0, 3, False)
    vwire(cell, M3, OUT_X, 3.0, 12.0)
    via(cell, 2, OUT_X, 12.0)
    via(cell, 1, restore_p.strip(1), 12.0)
    hwire(cell, M2, restore_p.strip(1), OUT_X, 12.0)
    via(cell, 3, OUT_X, LINE_TRACKS[line])

    # Wire the gated rail
    rail = "vrs" if kind == "slow" else "vrf"
    for k in (0, 2):
        via(cell, 1, restore_p.strip(k), 12.9)
    hwire(cell, M2, restore_p.strip(0), restore_p.strip(2), 12.9)
    via(cell, 2, restore_p.strip(2), 12.9)
    vwire(cell, M3, restore_p.strip(2), 12.9, TRACK[rail])
    via(cell, 3, restore_p.strip(2), TRACK[rail])
    return cell


# Select and arbiter devices (w, l, ng)
BAND_SIZES = {
    "sel_en_p": ("0.3u", "0.13u", 1), "sel_en_n": ("0.15u", "0.13u", 1),
    "sel_tap_p": ("0.3u", "0.13u", 1), "sel_tap_n": ("0.15u", "0.13u", 1),
    "sel_gate_p": ("0.5u", "0.13u", 1), "sel_gate_n": ("0.5u", "0.13u", 1),
    "sel_out_p": ("1.4u", "0.13u", 1), "sel_out_n": ("0.7u", "0.13u", 1),
    "arb_clock_p": ("0.4u", "0.13u", 1), "arb_latch_p": ("0.8u", "0.13u", 1),
    "arb_reset_p": ("0.15u", "0.13u", 1), "arb_latch_n": ("1.2u", "0.13u", 1),
    "arb_input_n": ("1.2u", "0.13u", 1), "arb_short_n": ("0.15u", "0.13u", 1),
    "arb_tail_n": ("3u", "0.13u", 3), "arb_inv_p": ("0.3u", "0.13u", 1),
    "arb_db_n": ("0.8u", "0.13u", 1), "arb_s_n": ("1.2u", "0.13u", 1),
    "arb_sn_n": ("0.5u", "0.13u", 1), "arb_out_p": ("1.6u", "0.13u", 1),
    "arb_out_n": ("0.8u", "0.13u", 1), "arb_nor_p": ("0.6u", "0.13u", 1),
    "arb_nor_n": ("0.5u", "0.13u", 1),
}

# Band rows: vdd rail at the bottom, pmos tops and nmos bottoms on the channel
BAND_VSS = 6.2
PMOS_TOP, NMOS_BOTTOM = 2.9, 4.6
PMOS_VIA, NMOS_VIA = 2.75, 4.75
GATE_Y = {"shared": 3.75, "east": 3.45, "west": 4.05}

# Band tracks (layer, y)
BAND_TRACKS = {
    "en0": (M4, 0.3), "en1": (M4, 0.8), "en2": (M4, 1.3),
    "s_out0": (M4, 1.8), "s_out1": (M4, 2.3), "s_out2": (M4, 2.8),
    "f_out0": (M4, 3.3), "f_out1": (M4, 3.8), "f_out2": (M4, 4.3),
    "start_tap": (M4, 4.8), "stop_tap": (M4, 5.3),
    "vdd": (M1, 0.39),
}
SEL_TRACKS = {"enb": (M2, 5.4), "tb": (M2, 5.9), "mux": (M2, 6.4)}
ARB_TRACKS = {
    "rb": (M2, 0.4), "sb": (M2, 0.9), "dn": (M2, 1.4), "db": (M2, 1.9),
    "xs": (M2, 5.4), "xr": (M2, 5.9), "tail": (M2, 6.4),
    "s": (M2, 5.4), "dp": (M2, 5.9), "r": (M2, 6.4), "sn": (M2, 6.9),
    "q": (M4, 5.8), "done": (M4, 6.3),
}


def sel3_columns(name, out, inputs):
    """Columns of tdc_sel3: (pmos, nmos, gate mode), each device (size, gate, strip nets)."""
    columns = []
    tb, enb, mux = f"{name}.tb", f"{name}.enb", f"{name}.mux"
    for i in range(3):
        columns += [
            (("sel_tap_p", inputs[i], ["vdd", f"{tb}{i}"]), ("sel_tap_n", inputs[i], ["vss", f"{tb}{i}"]), "shared"),
            (("sel_en_p", f"en{i}", ["vdd", f"{enb}{i}"]), ("sel_en_n", f"en{i}", ["vss", f"{enb}{i}"]), "shared"),
            (("sel_gate_p", f"{enb}{i}", [f"{tb}{i}", mux]), ("sel_gate_n", f"en{i}", [f"{tb}{i}", mux]), "split"),
        ]
    columns.append((("sel_out_p", mux, ["vdd", out]), ("sel_out_n", mux, ["vss", out]), "shared"))
    return columns


ARB_COLUMNS = [
    (("arb_out_p", "sn", ["vdd", "q"]), ("arb_out_n", "sn", ["vss", "q"]), "shared"),
    (("arb_out_p", "dp", ["vdd", "done"]), ("arb_out_n", "dp", ["vss", "done"]), "shared"),
    (("arb_nor_p", "s", ["dn", "dp"]), ("arb_nor_n", "s", ["vss", "dp"]), "shared"),
    (("arb_nor_p", "r", ["vdd", "dn"]), ("arb_nor_n", "r", ["vss", "dp"]), "shared"),
    (("arb_inv_p", "s", ["vdd", "sn"]), ("arb_sn_n", "s", ["vss", "sn"]), "shared"),
    (("arb_inv_p", "rb", ["vdd", "r"]), ("arb_s_n", "rb", ["vss", "r"]), "shared"),
    (("arb_inv_p", "sb", ["vdd", "s"]), ("arb_s_n", "sb", ["vss", "s"]), "shared"),
    (("arb_inv_p", "start_tap", ["vdd", "db"]), ("arb_db_n", "start_tap", ["vss", "db"]), "shared"),
    (("arb_reset_p", "stop_tap", ["vdd", "xs"]), ("arb_input_n", "start_tap", ["tail", "xs"]), "split"),
    (("arb_reset_p", "stop_tap", ["vdd", "tail"]), ("arb_tail_n", "stop_tap", ["vss", "tail", "vss", "tail"]), "shared"),
    (("arb_latch_p", "rb", ["vdd", "sb"]), ("arb_latch_n", "rb", ["xs", "sb"]), "shared"),
    (("arb_clock_p", "stop_tap", ["vdd", "sb"]), ("arb_short_n", "vdd", ["xs", "xr"]), "split"),
    (("arb_latch_p", "sb", ["vdd", "rb"]), ("arb_latch_n", "sb", ["xr", "rb"]), "shared"),
    (("arb_clock_p", "stop_tap", ["vdd", "rb"]), ("arb_input_n", "db", ["tail", "xr"]), "split"),
    (("arb_reset_p", "stop_tap", ["vdd", "xr"]), None, "shared"),
]


class Band:
    """Device columns under the delay row, joined by vertical Metal3 to tracks."""

    def __init__(self, cell):
        self.cell = cell
        self.taps = {}
        self.verticals = []

    def terminal(self, net, x, y, tracks, strip=True):
        base = net.split(".")[-1]
        layer, track = tracks.get(base.rstrip("012"), tracks.get(base, BAND_TRACKS.get(base, (None, None))))
        if layer is None:
            raise SystemExit(f"no track for {net}")
        if layer == M1:
            vwire(self.cell, M1, x, y, track, 0.16)
            return
        stack(self.cell, x, y, 3, strip)
        # A short run is drawn at pad width to avoid a notch between its two pads.
        width = 0.29 if abs(y - track) < 0.8 else 0.2
        vwire(self.cell, M3, x, min(y, track), max(y, track, min(y, track) + 0.55), width)
        if layer == M4:
            via(self.cell, 3, x, track)
        else:
            via(self.cell, 2, x, track)
        self.verticals.append((net, x, min(y, track), max(y, track)))
        self.taps.setdefault((net, layer, track), []).append(x)

    def device(self, spec, x, kind):
        size, gate, nets = spec
        size = BAND_SIZES[size]
        height = max(microns(size[0]) / size[2], 0.3)
        y = PMOS_TOP - height if kind == "pmos" else NMOS_BOTTOM
        device = Device(self.cell, kind, size, x, y)
        for k, net in enumerate(nets):
            strip = device.strip(k)
            if net == "vdd" and kind == "pmos":
                box(self.cell, M1, strip - 0.08, 0.7, strip + 0.08, device.y + 0.1)
            elif net == "vss" and kind == "nmos":
                box(self.cell, M1, strip - 0.08, device.top - 0.1, strip + 0.08, BAND_VSS + 0.1)
        return device

    def column(self, x, column, tracks):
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
            self.terminal((pspec or nspec)[1], gx, gy, tracks, False)
        else:
            east = right + 0.36
            gy = GATE_Y["east"]
            poly_contact(self.cell, east, gy)
            box(self.cell, POLY, pmos.gate(0) - 0.065, gy - 0.15, east + 0.15, gy + 0.15)
            box(self.cell, POLY, pmos.gate(0) - 0.065, PMOS_TOP, pmos.gate(0) + 0.065, gy)
            self.terminal(pspec[1], east, gy, tracks, False)
            west = x - 0.36
            gy = GATE_Y["west"]
            poly_contact(self.cell, west, gy)
            box(self.cell, POLY, west - 0.15, gy - 0.15, nmos.gate(nmos.ng - 1) + 0.065, gy + 0.15)
            for k in range(nmos.ng):
                box(self.cell, POLY, nmos.gate(k) - 0.065, gy, nmos.gate(k) + 0.065, NMOS_BOTTOM)
            self.terminal(nspec[1], west, gy, tracks, False)
            right = east + 0.15

        # Strips off the rails
        for d, spec, y in ((pmos, pspec, PMOS_VIA), (nmos, nspec, NMOS_VIA)):
            if d:
                for k, net in enumerate(spec[2]):
                    # Dogbone strips sit 0.06 um out; the via keeps to the common pitch
                    # so that the Metal3 of a shared net lines up.
                    if net not in ("vdd", "vss"):
                        self.terminal(net, d.x + 0.15 + k * min(d.pitch, 0.51), y, tracks)
        return right

    def block(self, x, columns, tracks):
        for column in columns:
            if column[2] == "split":
                x += 0.51
            x = self.column(x, column, tracks) + 0.38
        return x

    def tracks(self):
        segments = []
        for (net, layer, y), xs in self.taps.items():
            if layer != M1:
                x1, x2 = min(xs), max(max(xs), min(xs) + 0.6)
                hwire(self.cell, layer, x1, x2, y)
                segments.append((net, layer, y, x1, x2))
        for i, (net, layer, y, x1, x2) in enumerate(segments):
            for other, olayer, oy, ox1, ox2 in segments[i + 1:]:
                if net != other and layer == olayer and abs(y - oy) < 0.45 and x1 < ox2 + 0.5 and ox1 < x2 + 0.5:
                    raise SystemExit(f"track {net} at {y} meets {other}")
        return segments

    def check(self):
        """Refuse Metal3 verticals of different nets that come closer than 0.21 um."""
        for i, (net, x, y1, y2) in enumerate(self.verticals):
            for other, ox, oy1, oy2 in self.verticals[i + 1:]:
                if net != other and abs(x - ox) < 0.499 and y1 < oy2 + 0.5 and oy1 < y2 + 0.5:
                    raise SystemExit(f"Metal3 {net} at {x:.2f} meets {other} at {ox:.2f}")


def dummy_column(width):
    cell = layout.create_cell("tdc_dly_dummy")
    rails(cell, width)
    dummy = Device(cell, "nmos", SIZES["dummy_starve"], 0.3, 1.2)
    for k in (0, 1):
        vwire(cell, M1, dummy.strip(k), RAIL - 0.1, dummy.y, 0.16)
    # Tie the gate to vss through Metal1 over the channel, so LVS drops the device.
    box(cell, POLY, dummy.gate(0) - 0.3, dummy.top, dummy.gate(0) + 0.3, 6.48)
    poly_contact(cell, dummy.gate(0), 6.33)
    box(cell, M1, dummy.gate(0) - 0.08, RAIL - 0.1, dummy.gate(0) + 0.08, 6.33)
    return cell


# Common-centroid order of the delay cells
LINE_ORDER = ["s0", "f1", "f2", "s2", "s1", "f0"]
DUMMY_WIDTH = 1.9
BAND_START = 1.0


def build():
    top = layout.create_cell("tdc_stage")
    band = Band(top)

    # Place band: start select, arbiter, mirrored stop select
    x = band.block(BAND_START, sel3_columns("start", "start_tap", ["s_out0", "s_out1", "s_out2"]), SEL_TRACKS)
    arb_start = x
    x = band.block(x, ARB_COLUMNS, ARB_TRACKS)
    arb_end = x
    x = band.block(x, sel3_columns("stop", "stop_tap", ["f_out0", "f_out1", "f_out2"])[::-1], SEL_TRACKS)
    band_end = x

    # Merge the pSD of neighbouring pmos
    box(top, PSD, BAND_START - 0.5, 1.0, band_end, PMOS_TOP + 0.3)

    # Size the stage
    row_width = DUMMY_WIDTH * 2 + COLUMN_WIDTH * len(LINE_ORDER)
    drops = [band_end + 0.3 + 0.5 * i for i in range(6)]
    width = round(max(row_width + 3.2, drops[-1] + 0.9), 1)
    origin = BAND_VSS

    # Place delay row
    dummy_left = dummy_column(DUMMY_WIDTH)
    top.insert(pya.DCellInstArray(dummy_left.cell_index(), pya.DTrans(0, origin)))
    columns = {}
    for i, line in enumerate(LINE_ORDER):
        kind = "slow" if line[0] == "s" else "fast"
        column = delay_column(kind, line)
        columns[line] = DUMMY_WIDTH + i * COLUMN_WIDTH
        top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(columns[line], origin)))
    right = DUMMY_WIDTH + len(LINE_ORDER) * COLUMN_WIDTH
    dummy_right = dummy_column(width - right)
    top.insert(pya.DCellInstArray(dummy_right.cell_index(), pya.DTrans(right, origin)))

    # Run straps through the stage
    for name in ("clear", "vbn", "vrs", "vrf", "vbp"):
        hwire(top, M4, 0, width, origin + TRACK[name])
        label(top, M4, name, 0, origin + TRACK[name] - 0.1, 0.4, origin + TRACK[name] + 0.1)

    # Run line inputs and outputs to opposite edges
    for line, x in columns.items():
        y = origin + LINE_TRACKS[line]
        net = f"{line[0]}_{{}}{line[1]}"
        hwire(top, M4, 0, x + IN_X, y)
        hwire(top, M4, x + OUT_X, width, y)
        label(top, M4, net.format("in"), 0, y - 0.1, 0.4, y + 0.1)
        label(top, M4, net.format("out"), width - 0.4, y - 0.1, width, y + 0.1)

    # Drop the taps to the selects
    for drop, line in zip(drops, ["s0", "s1", "s2", "f0", "f1", "f2"]):
        net = f"{line[0]}_out{line[1]}"
        y = origin + LINE_TRACKS[line]
        via(top, 3, drop, y)
        layer, track = BAND_TRACKS[net]
        vwire(top, M3, drop, track, y)
        via(top, 3, drop, track)
        band.taps[(net, layer, track)].append(drop)
        band.verticals.append((net, drop, track, y))

    # Run enables through the band
    for name in ("en0", "en1", "en2"):
        band.taps[(name, M4, BAND_TRACKS[name][1])] += [0, width]
        y = BAND_TRACKS[name][1]
        label(top, M4, name, 0, y - 0.1, 0.4, y + 0.1)

    # Match the tap wires with a stub on the shorter one
    start = band.taps[("start_tap", M4, BAND_TRACKS["start_tap"][1])]
    stop = band.taps[("stop_tap", M4, BAND_TRACKS["stop_tap"][1])]
    start_length, stop_length = max(start) - min(start), max(stop) - min(stop)
    if start_length < stop_length:
        start.append(min(start) + stop_length)
    else:
        stop.append(max(stop) - start_length)
    band.check()
    segments = band.tracks()
    lengths = {net: x2 - x1 for net, _, _, x1, x2 in segments if net.endswith("_tap")}
    print(f"tap wires: start {lengths['start_tap']:.2f} um, stop {lengths['stop_tap']:.2f} um")

    # Label arbiter outputs
    for name in ("q", "done"):
        layer, y = ARB_TRACKS[name]
        x = min(band.taps[(name, layer, y)])
        label(top, layer, name, x - 0.1, y - 0.1, x + 0.3, y + 0.1)

    # Draw band rails and join vdd to the delay row
    box(top, M1, 0, 0, width, RAIL)
    pcell(top, "ntap1", {"w": f"{width - 0.4:.2f}u", "l": "0.78u"}, 0.2, 0)
    box(top, NWELL, 0, 0, width, 3.6)
    for x in (0.4, width - 0.3):
        stack(top, x, 0.39, 3)
        vwire(top, M3, x, 0.39, origin + VDD_RAIL + 0.39)
        stack(top, x, origin + VDD_RAIL + 0.39, 3)
    label(top, M1, "vdd", 0, 0, 0.4, RAIL)
    label(top, M1, "vss", 0, origin, 0.4, origin + RAIL)
    print(f"tdc_stage: {width:.1f} x {origin + VDD_RAIL + RAIL:.2f} um, arbiter {arb_start:.1f} to {arb_end:.1f}")
    return top


if __name__ == "__main__":
    build()
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    print(f"wrote {GDS}")
