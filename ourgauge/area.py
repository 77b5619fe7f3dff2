"""og_core's area before layout, from the size of the cell that the kit's generator draws for each device: alone with
its own guard ring, as the first layout drew them, or without it, as the dense blocks draw them."""

import math

from ourgauge import core_table

# a cell's size around its gates or bodies, in um, from the generators' cells (guard ring on)
MOS_PITCH = 0.29
MOS_X = {"pfet": 2.29, "nfet": 2.00}
MOS_Y = {"pfet": 2.97, "nfet": 2.59}
RES_SPACE = 0.48
RES_X = 1.55
RES_Y = 5.71
MIM_X = 2.46
MIM_Y = 1.60
# the generator clamps a plate to its wmax and lmax, so a larger cap is drawn as an array of equal plates
MIM_SIDE = 30.0
# the 8:1 array: five unit pitches and one ring; the pitch is the generator's xstep
PNP_PITCH = {"w3p40": 6.44, "w0p68": 3.72}
PNP_UNIT = {"w3p40": 6.70, "w0p68": 3.98}
# an inner strip of a wider finger would lie beyond the 15 um of LU.2 and LU.3 from the ring's contacts
FINGER_LIMIT = 27.0
MOS_MIN_W = 0.42
# wiring, spacing and the channel on top of the cells, as the area budget of the plan counts them
WIRING = 0.40

# the generators' cells with their guard ring off; a resistor cell is one segment wide plus a pitch for each
# further segment, and 0.69 um segments have no generator entry here, so theirs follow the head of a 1.41 um one
BARE_MOS_X = 0.66
BARE_MOS_Y = {"pfet": 1.01, "nfet": 0.92}
BARE_RES = {0.35: (1.27, 0.83), 0.69: (1.09, 1.17), 1.41: (1.81, 1.89)}
BARE_RES_Y = 4.56
# shared rings, tap stripes, the blocks' routing bands, the gaps between blocks and the tracks, as a share of the
# bare cells: og_core's drawn area over its bare cells in the dense floorplan of the default design
DENSE_WIRING = 0.82


class AreaError(Exception):
    pass


def fold(w, l):
    """(fingers, finger width) of the squarest cell whose every finger stays within FINGER_LIMIT."""
    best = None
    for fingers in range(1, 65):
        finger = round(w / fingers, 2)
        if finger < MOS_MIN_W:
            break
        if abs(finger * fingers - w) > 1e-3 * w or (fingers > 1 and finger > FINGER_LIMIT):
            continue
        width, height = mos_cell("pfet", finger, l, fingers)
        aspect = max(width, height) / min(width, height)
        if best is None or aspect < best[0] - 1e-9:
            best = (aspect, fingers, finger)
    if best is None:
        raise AreaError(f"no folding of W = {w:g} um keeps its fingers within {FINGER_LIMIT:g} um")
    return best[1], best[2]


def mos_cell(kind, w, l, fingers=1):
    return fingers * (l + MOS_PITCH) + MOS_X[kind], w + MOS_Y[kind]


def res_cell(w, l, segments=1):
    return segments * w + (segments - 1) * RES_SPACE + RES_X, l + RES_Y


def mim_cell(w, l):
    columns, rows = math.ceil(w / MIM_SIDE - 1e-9), math.ceil(l / MIM_SIDE - 1e-9)
    return w + columns * MIM_X, l + rows * MIM_Y


def pnp_array(unit):
    side = 4 * PNP_PITCH[unit] + PNP_UNIT[unit]
    return side, side


def cells(design):
    """{part: um2} of every device of og_core drawn as its own generator cell."""
    parts = {}
    for device in core_table.devices(design):
        kind = device["kind"]
        if kind in MOS_X:
            fingers, finger = fold(device["w"], device["l"])
            width, height = mos_cell(kind, finger, device["l"], fingers)
        elif kind == "res_high_po":
            width, height = res_cell(device["w"], device["l"])
        elif kind == "cap_mim_m3_1":
            width, height = mim_cell(device["w"], device["l"])
        elif kind == "pnp":
            width = height = PNP_UNIT[design["unit"]]
        elif kind.startswith("og_pnp8_"):
            width, height = pnp_array(design["unit"])
        else:
            raise AreaError(f"{device['name']}: no cell size for a {kind}")
        parts[device["part"]] = parts.get(device["part"], 0.0) + width * height
    return parts


def bare(design):
    """{part: um2} of every device of og_core as its generator draws it without a ring; CC lies over the resistor
    block and takes no area of its own."""
    parts = {}
    for device in core_table.devices(design):
        kind = device["kind"]
        if kind in MOS_X:
            fingers, finger = fold(device["w"], device["l"])
            width, height = fingers * (device["l"] + MOS_PITCH) + BARE_MOS_X, finger + BARE_MOS_Y[kind]
        elif kind == "res_high_po":
            if device["w"] not in BARE_RES:
                raise AreaError(f"{device['name']}: no cell size for a {device['w']:g} um res_high_po segment")
            width, height = BARE_RES[device["w"]][0], device["l"] + BARE_RES_Y
        elif kind == "cap_mim_m3_1":
            continue
        elif kind == "pnp":
            width = height = PNP_UNIT[design["unit"]]
        elif kind.startswith("og_pnp8_"):
            width, height = pnp_array(design["unit"])
        else:
            raise AreaError(f"{device['name']}: no cell size for a {kind}")
        parts[device["part"]] = parts.get(device["part"], 0.0) + width * height
    return parts


def predict(design):
    """og_core's predicted area in um2: its bare cells and the share of the dense floorplan on top."""
    return sum(bare(design).values()) * (1 + DENSE_WIRING)
