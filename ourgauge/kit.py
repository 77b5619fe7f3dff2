"""The kit's device figures, read from its own model cards."""

import dataclasses
import os
import re
from pathlib import Path


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class PnpUnit:
    model: str
    kit_cell: str
    # nominal current window in A, before the corner derating
    window: tuple


UNITS = {
    "w3p40": PnpUnit("sky130_fd_pr__pnp_05v5_W3p40L3p40", "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40", (120e-9, 6.4e-6)),
    "w0p68": PnpUnit("sky130_fd_pr__pnp_05v5_W0p68L0p68", "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68", (120e-9, 0.64e-6)),
}

# core current against nominal at ss, -40 C with high resistors and at ff, 125 C with low ones
DERATE = (0.675, 1.56)


def bjt_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root, "sky130A/libs.tech/combined/continuous/models_bjt.spice")


def _subckt(text, model):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\b(.*?)^\.ends\b", text)
    if not match:
        raise KitError(f"no subcircuit {model} in the model file")
    body = re.sub(r"(?m)^\s*\*.*\n", "", match[1])
    return re.sub(r"\n\s*\+", " ", body)


def _number(expression, parameters, name):
    """Evaluates a card expression made of numbers, parameters, * and /."""
    text = expression.strip().strip("'{}").strip()
    if not re.fullmatch(r"[\w.+\-*/ ]+", text):
        raise KitError(f"{name} = {expression!r} is not a product of numbers and parameters")
    value = 1.0
    for operator, word in re.findall(r"([*/]?)\s*([\w.+\-]+)", text):
        try:
            factor = float(word)
        except ValueError:
            if word.lower() not in parameters:
                raise KitError(f"{name} uses {word}, which the card does not set") from None
            factor = parameters[word.lower()]
        value = value / factor if operator == "/" else value * factor
    return value


def ideality(model, path=None):
    """NF of a PNP unit's card, with the subcircuit's own parameters put in."""
    path = Path(path) if path else bjt_models()
    if not path.is_file():
        raise KitError(f"no model file at {path}")
    body = _subckt(path.read_text(errors="replace"), model)
    parameters = {}
    for name, value in re.findall(r"(?i)\b(\w+)\s*=\s*([-+]?\d[\w.+\-]*)(?=\s|$)", body):
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            pass
    match = re.search(r"(?i)\bnf\s*=\s*('[^']*'|\{[^}]*\}|\S+)", body)
    if not match:
        raise KitError(f"{model}: the card sets no nf")
    value = _number(match[1], parameters, f"{model} nf")
    if not 0.9 < value < 1.2:
        raise KitError(f"{model}: nf = {value} is outside 0.9 to 1.2")
    return value
