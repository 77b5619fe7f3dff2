"""Figures of the kit's poly resistors, read from their model cards."""

import dataclasses
import os
import re
from pathlib import Path

MODELS = {"res_high_po": "sky130_fd_pr__res_high_po", "res_xhigh_po": "sky130_fd_pr__res_xhigh_po"}
# resistors whose body temperature coefficient ngspice keeps; xhigh_po's body depends on v(), which drops it
TRACKED = ("res_high_po",)
CORNERS = {"nom": "parameters_res_nom.spice", "high": "parameters_res_high.spice", "low": "parameters_res_low.spice"}
WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)


class ResistorError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Card:
    sheet: dict
    head: float
    body_dw: float
    narrow: float
    head_dw: float
    length_dl: float
    tc1: float
    tc2: float
    tnom: float
    mismatch: float


def _folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ResistorError("PDK_ROOT is not set")
    return Path(root, "sky130A/libs.tech/combined/continuous")


def _read(path):
    if not path.is_file():
        raise ResistorError(f"no model file at {path}")
    return path.read_text(errors="replace")


def _number(pattern, text, what):
    match = re.search(pattern, text)
    if not match:
        raise ResistorError(f"the kit sets no {what}")
    try:
        return float(match[1])
    except ValueError:
        raise ResistorError(f"{what} = {match[1]!r} is not a number") from None


def card(folder=None):
    """The res_high_po card as ngspice evaluates it, with its corner sheet resistances."""
    folder = Path(folder) if folder else _folder()
    models = _read(folder / "models_resistors.spice")
    match = re.search(r"(?ims)^\.subckt\s+sky130_fd_pr__res_high_po\s+r0 r1 b\b(.*?)^\.ends\b", models)
    if not match:
        raise ResistorError("no subcircuit sky130_fd_pr__res_high_po in the model file")
    body = match[1]
    sheet = {}
    for corner, name in CORNERS.items():
        text = _read(folder / name)
        match = re.search(r"(?m)^\.param\s+sw_sky130_fd_pr__res_high_po_rs\s*=\s*\{([\d.]+)\s*\+\s*corner_factor\*\s*([-\d.eE+]+)\}", text)
        if not match:
            raise ResistorError(f"{name}: no sw_sky130_fd_pr__res_high_po_rs of the form {{R+corner_factor*D}}")
        sheet[corner] = float(match[1]) + float(match[2])
    global_text = _read(folder / "models_global.spice")
    return Card(
        sheet=sheet,
        head=_number(r"rhead_ps\s*=\s*([\d.]+)", body, "rhead_ps"),
        body_dw=_number(r"rbody_dw\s*=\s*\{([-\d.]+)\+sw_polycd", body, "rbody_dw"),
        narrow=_number(r"weff\s*=\s*\{w\+rbody_dw-([\d.]+)\*max\(0\.69-w,0\)", body, "weff"),
        head_dw=_number(r"rhead r0 rb rhead_model w\s*=\s*\{weff\+([\d.]+)\}", body, "the head width"),
        length_dl=_number(r"leff\s*=\s*\{l\+([\d.]+)\}", body, "leff"),
        tc1=_number(r"tc1sky130_fd_pr__res_generic_pobody\s*=\s*([-\d.eE+]+)", models, "tc1 of the body"),
        tc2=_number(r"tc2sky130_fd_pr__res_generic_pobody\s*=\s*([-\d.eE+]+)", models, "tc2 of the body"),
        tnom=_number(r"tc2 = \{tc2sky130_fd_pr__res_generic_pobody\} tnom = ([\d.]+)", body, "tnom"),
        mismatch=_number(r"sw_mm_sky130_fd_pr__res_high_po\s*=\s*([\d.eE+-]+)", global_text, "sw_mm_sky130_fd_pr__res_high_po"),
    )


def check(kind):
    if kind not in MODELS:
        raise ResistorError(f"unknown resistor {kind!r}, expected one of {', '.join(MODELS)}")
    if kind not in TRACKED:
        raise ResistorError(f"{kind} can't carry R1 or R2: ngspice drops its body temperature coefficient, "
                            f"so its drift in simulation is not the silicon's")
    return kind


def resistance(w, l, celsius=27, corner="nom", kit=None):
    """One res_high_po segment: a head and a body, the body moved to a temperature."""
    kit = kit or card()
    if corner not in kit.sheet:
        raise ResistorError(f"unknown resistor corner {corner!r}")
    if w < 0.35 or l <= 0:
        raise ResistorError(f"w = {w} um and l = {l} um are not a res_high_po segment")
    weff = w + kit.body_dw - kit.narrow * max(0.69 - w, 0)
    dt = celsius - kit.tnom
    body = kit.sheet[corner] * (l + kit.length_dl) / weff * (1 + kit.tc1 * dt + kit.tc2 * dt * dt)
    return body + kit.head / (weff + kit.head_dw)


def length_for(w, ohms, celsius=27, kit=None):
    """The body length of a segment with the given resistance, to 0.01 um."""
    kit = kit or card()
    low, high = 0.01, 2000.0
    if resistance(w, low, celsius, kit=kit) > ohms:
        raise ResistorError(f"{ohms:.4g} Ohm is below the head resistance of a {w} um segment")
    for _ in range(100):
        middle = (low + high) / 2
        if resistance(w, middle, celsius, kit=kit) < ohms:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


def sigma(w, l, count, kit=None):
    """Relative one-sigma error of count segments in series, from the body's mismatch term."""
    kit = kit or card()
    return kit.mismatch / (w * l * count) ** 0.5
