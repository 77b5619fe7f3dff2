"""Sizing of og_core, the voltage-mode bandgap core, from its loop equations and the kit's tables."""

import dataclasses
import math

from ourgauge import bipolar, kit, mos, resistor

KELVIN = 273.15
ROOM = 27.0
TEMPERATURES = tuple(range(-40, 126, 5))
VDD = 3.3
PORTS = ("VDD", "VSS", "VREF", "IBIAS")

# design targets at the nominal current
SOURCE_OVERDRIVE = 0.8
SOURCE_SIGMA = 0.002
SOURCE_FINGERS = 4
PAIR_SIGMA = 0.30e-3
LOAD_OVERDRIVE_LIMIT = 0.45
SEGMENT_WIDTH = 1.41
ZERO_WIDTH = 0.35
ZERO_SEGMENTS = 5
ROUNDING_PPM = 1.0
# headroom every saturated device keeps above its vdsat, and the input pair above its drain
MARGIN = 0.1
PAIR_MARGIN = 0.15
MIM_DENSITY = 2e-15
# weak pull-up of the start-up circuit, 160 to 200 nA over the corners in the schematic's runs
STARTUP = 0.18e-6
# corners of the headroom check and the current at each against nominal
EXTREMES = {"ss": (-40.0, kit.DERATE[0]), "ff": (125.0, kit.DERATE[1])}


class CoreError(ValueError):
    pass


class HeadroomError(CoreError):
    pass


@dataclasses.dataclass
class Stack:
    name: str
    corner: str
    available: float
    needed: float

    @property
    def margin(self):
        return self.available - self.needed


def _round(value, step=0.01):
    return round(round(value / step) * step, 6)


# temperature behaviour of the ideal loop

def branch_current(unit, r1, celsius, corner="nom", table=None, cards=None):
    """I(T) = dVBE(I, T) / R1(T), solved by iteration; r1 is (segments, w, l)."""
    count, w, l = r1
    ohms = count * resistor.resistance(w, l, celsius, corner, cards)
    current = 1e-6
    for _ in range(20):
        following = bipolar.dvbe(unit, current, celsius, table) / ohms
        if abs(following - current) < 1e-6 * current:
            return following
        current = following
    raise CoreError(f"I = dVBE/R1 did not settle at {celsius} C")


def curves(unit, r1, finger_ratio=1.0, corner="nom", table=None, cards=None):
    """VEB3 at k I and dVBE over temperature, the two terms of VREF."""
    veb3, dvbe = [], []
    for celsius in TEMPERATURES:
        current = branch_current(unit, r1, celsius, corner, table, cards)
        dvbe.append(bipolar.dvbe(unit, current, celsius, table))
        veb3.append(bipolar.veb(unit, finger_ratio * current, celsius, table))
    return veb3, dvbe


def vref_curve(unit, r1, ratio, finger_ratio=1.0, corner="nom", table=None, cards=None, terms=None):
    """VREF over temperature of an ideal loop: VEB3 at k I plus (k R2/R1) dVBE."""
    veb3, dvbe = terms or curves(unit, r1, finger_ratio, corner, table, cards)
    return [(celsius, veb + ratio * delta) for celsius, veb, delta in zip(TEMPERATURES, veb3, dvbe)]


def box_drift(curve):
    """Box-method drift in ppm/K over the curve's span, against the value at 27 C."""
    values = [value for _, value in curve]
    temperatures = [celsius for celsius, _ in curve]
    span = max(temperatures) - min(temperatures)
    at_room = _at_room(curve)
    return (max(values) - min(values)) / (at_room * span) * 1e6


def _at_room(curve):
    """The curve's value at 27 C, interpolated between its neighbours as the drift bench's measure does."""
    points = sorted(curve)
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= ROOM <= t1:
            return v0 + (v1 - v0) * (ROOM - t0) / (t1 - t0)
    raise CoreError(f"the curve from {points[0][0]} to {points[-1][0]} C does not span {ROOM:g} C")


def best_ratio(terms, low=8.0, high=13.0):
    """The effective ratio k R2/R1 with the least box drift, by golden section."""
    golden = (math.sqrt(5) - 1) / 2
    drift = lambda ratio: box_drift(vref_curve(None, None, ratio, terms=terms))
    a, b = low, high
    for _ in range(80):
        c, d = b - golden * (b - a), a + golden * (b - a)
        if drift(c) < drift(d):
            b = d
        else:
            a = c
    ratio = (a + b) / 2
    if min(ratio - low, high - ratio) < 1e-3 * (high - low):
        raise CoreError(f"the least drift lies at the end of the {low:g} to {high:g} search, at {ratio:.4g}")
    return ratio, drift(ratio)


# resistor counts

def choose_counts(unit, current, table=None, cards=None, segments=range(3, 11), fingers=SOURCE_FINGERS):
    """R1 and R2 segment counts and the M3/M1 finger ratio whose rounding adds the least drift."""
    cards = cards or resistor.card()
    ohms = bipolar.dvbe(unit, current, ROOM, table) / current
    best = None
    for count in segments:
        length = resistor.length_for(SEGMENT_WIDTH, ohms / count, ROOM, cards)
        r1 = (count, SEGMENT_WIDTH, length)
        for q in (fingers - 1, fingers, fingers + 1):
            k = q / fingers
            terms = curves(unit, r1, k, table=table, cards=cards)
            ratio, least = best_ratio(terms)
            for n2 in sorted({math.floor(ratio * count / k), math.ceil(ratio * count / k)}):
                drift = box_drift(vref_curve(unit, r1, k * n2 / count, terms=terms))
                added = drift - least
                # fewest segments first, then M3 equal to M1, then the least drift
                key = (added > ROUNDING_PPM, count + n2, abs(q - fingers), drift)
                if best is None or key < best[0]:
                    best = (key, {"r1_segments": count, "r2_segments": n2, "segment_w": SEGMENT_WIDTH,
                                  "segment_l": length, "m3_fingers": q, "m1_fingers": fingers,
                                  "ideal_ratio": ratio, "ideal_drift_ppm": least, "drift_ppm": drift,
                                  "rounding_ppm": added})
    if best[0][0]:
        raise CoreError(f"no segment count up to {max(segments)} keeps the rounding of R2/R1 within {ROUNDING_PPM} ppm/K")
    return best[1]


# devices

def _source(current, fingers):
    """One source finger: a series stack at the wanted overdrive, long enough for the matching target."""
    for count in range(1, 11):
        l_total = 16.5 * count
        try:
            w = mos.width_for("pfet", l_total, current, SOURCE_OVERDRIVE)
        except mos.MosError:
            continue
        if mos.pair_sigma_current("pfet", w, 16.5, current, count=count) <= SOURCE_SIGMA:
            w_finger = _round(w / fingers)
            if w_finger < 1:
                raise CoreError(f"a source finger of {w / fingers:.3g} um is narrower than 1 um")
            return {"w": w_finger, "l": 16.5, "series": count}
    raise CoreError(f"no stack up to 10 devices gives {SOURCE_SIGMA:.2%} of source matching")


def size(unit="w3p40", current=1e-6, table=None, cards=None, bias_multiple=1, resistor_kind="res_high_po"):
    """The sized og_core as one table of groups, the counts and the predicted figures."""
    try:
        resistor.check(resistor_kind)
    except resistor.ResistorError as error:
        raise CoreError(f"R1 and R2: {error}") from None
    if unit not in kit.UNITS:
        raise CoreError(f"unknown pnp unit {unit!r}")
    try:
        bipolar.check_window(unit, current)
    except bipolar.WindowError as error:
        raise CoreError(str(error)) from None
    if not isinstance(bias_multiple, int) or isinstance(bias_multiple, bool) or bias_multiple < 1:
        raise CoreError(f"the IBIAS multiple {bias_multiple!r} is not a whole number of at least 1")
    cards = cards or resistor.card()
    # a missing or garbled mos table stops here, before the width searches that step over sizes it can't give
    mos.vgs("pfet", 4, 20, 1e-6)
    counts = choose_counts(unit, current, table, cards)
    scale = current / 1e-6
    source = _source(current, counts["m1_fingers"])
    aux_w = _round(mos.width_for("pfet", 20, current, SOURCE_OVERDRIVE))
    pair_w = _round(2 * (mos.mismatch("pfet") / PAIR_SIGMA) ** 2 / 20, 1)
    zero_ohms = 550e3 / scale
    groups = {
        "source": {"device": "pfet", **source},
        "cascode": {"device": "pfet", "w": _round(3 * scale), "l": 8, "series": 1},
        "aux": {"device": "pfet", "w": aux_w, "l": 20, "series": 1},
        "pair": {"device": "pfet", "w": pair_w, "l": 20, "series": 1},
        "load": {"device": "nfet", "w": _round(12 * scale), "l": 20, "series": 2},
        "sink": {"device": "nfet", "w": _round(2 * scale), "l": 20, "series": 1},
        "pullup": {"device": "pfet", "w": 0.5, "l": 20, "series": 10},
        "switch": {"device": "nfet", "w": 4, "l": 1, "series": 1},
        "kick": {"device": "nfet", "w": 1, "l": 20, "series": 4},
        "r1": {"device": "res_high_po", "w": counts["segment_w"], "l": counts["segment_l"], "series": counts["r1_segments"]},
        "r2": {"device": "res_high_po", "w": counts["segment_w"], "l": counts["segment_l"], "series": counts["r2_segments"]},
        "rz": {"device": "res_high_po", "w": ZERO_WIDTH,
               "l": resistor.length_for(ZERO_WIDTH, zero_ohms / ZERO_SEGMENTS, ROOM, cards), "series": ZERO_SEGMENTS},
        "rg": {"device": "res_high_po", "w": 1.41, "l": 10, "series": 1},
        "cc": {"device": "cap_mim_m3_1", "w": _round(math.sqrt(6e-12 * scale / MIM_DENSITY), 0.1),
               "l": _round(math.sqrt(6e-12 * scale / MIM_DENSITY), 0.1), "series": 1},
    }
    design = {
        "cell": "og_core",
        "unit": unit,
        "current_a": current,
        "bias_multiple": bias_multiple,
        "m1_fingers": counts["m1_fingers"],
        "m3_fingers": counts["m3_fingers"],
        "tail_multiple": 2,
        "groups": groups,
        "counts": counts,
    }
    design["headroom"] = [dataclasses.asdict(stack) | {"margin": stack.margin} for stack in headroom(design, table)]
    design["predicted"] = predict(design, table, cards)
    return design


# headroom

def _veb(design, celsius, factor, table=None):
    return bipolar.veb(design["unit"], design["current_a"] * factor, celsius, table)


def stacks(design, corner, table=None):
    """Voltage available and needed across every stack at one of the extreme corners."""
    celsius, factor = EXTREMES[corner]
    groups = design["groups"]
    current = design["current_a"] * factor
    fingers = design["m1_fingers"]
    source, cascode, aux, pair, load, sink = (groups[name] for name in ("source", "cascode", "aux", "pair", "load", "sink"))
    # the mos table holds ss at -40 C and ff at 125 C
    vgs = lambda group, amps: mos.vgs(group["device"], group["w"], group["l"] * group["series"], amps, corner)
    vdsat = lambda group, amps: mos.vdsat(group["device"], group["w"], group["l"] * group["series"], amps, corner) \
        if group["series"] == 1 else mos.overdrive(group["device"], group["w"], group["l"] * group["series"], amps, corner)
    a = _veb(design, celsius, factor, table)
    ratio = design["counts"]["r2_segments"] / design["counts"]["r1_segments"] * design["m3_fingers"] / fingers
    vref = bipolar.veb(design["unit"], current * design["m3_fingers"] / fingers, celsius, table) \
        + ratio * bipolar.dvbe(design["unit"], current, celsius, table)
    cascode_source = a + vgs(cascode, current)
    vg = VDD - mos.vgs("pfet", source["w"], source["l"] * source["series"], current / fingers, corner)
    tail = a + mos.vgs("pfet", 16, pair["l"], current * 16 / pair["w"], corner)
    d1 = vgs(load, current)
    o2 = vgs(sink, current)
    bias = design["bias_multiple"] * current
    found = [
        Stack("source", corner, VDD - cascode_source, vdsat(source, current / fingers) + MARGIN),
        Stack("vref cascode", corner, cascode_source - vref, vdsat(cascode, current) + MARGIN),
        Stack("input pair", corner, tail - d1, PAIR_MARGIN),
        Stack("tail", corner, VDD - tail, vdsat(aux, current) + MARGIN),
        Stack("stage-2 load", corner, VDD - o2, vdsat(aux, current) + MARGIN),
        Stack("stage-2 sink", corner, o2, vdsat(load, current) + MARGIN),
        Stack("master sink", corner, vg, vdsat(sink, current) + MARGIN),
        Stack("ibias cascode", corner, cascode_source - mos.vgs("nfet", 2 * design["bias_multiple"], 4, bias, corner),
              vdsat(dict(cascode, w=_round(cascode["w"] * design["bias_multiple"])), bias) + MARGIN),
    ]
    return found


def headroom(design, table=None):
    found = [stack for corner in EXTREMES for stack in stacks(design, corner, table)]
    short = [stack for stack in found if stack.margin < 0]
    if short:
        raise HeadroomError("; ".join(f"{stack.name} at {stack.corner} is {-stack.margin * 1e3:.0f} mV short "
                                      f"({stack.available:.3f} V for {stack.needed:.3f} V)" for stack in short))
    return found


# predicted figures

def sensitivities(design, table=None):
    """dVREF per unit error of each term, from the loop equations at 27 C."""
    unit, current = design["unit"], design["current_a"]
    counts = design["counts"]
    k = design["m3_fingers"] / design["m1_fingers"]
    ratio = k * counts["r2_segments"] / counts["r1_segments"]
    dvbe = bipolar.dvbe(unit, current, ROOM, table)
    nf_vt = kit.read_table()[unit]["nf"] * bipolar.thermal_voltage(ROOM) if table is None else \
        table[unit]["nf"] * bipolar.thermal_voltage(ROOM)
    through_r2 = ratio * dvbe + nf_vt
    return {
        # an input error adds to dVBE across R1
        "offset_v_per_v": ratio + nf_vt / dvbe,
        # M2 sets the current through R1 and its own Q2 current
        "m2_v_per_unit": -through_r2 * (1 + nf_vt / dvbe),
        "m3_v_per_unit": through_r2,
        "r2_v_per_unit": ratio * dvbe,
        "dvbe_v_per_v": ratio + nf_vt / dvbe,
    }


def sigma_terms(design, table=None, cards=None):
    cards = cards or resistor.card()
    groups = design["groups"]
    current = design["current_a"]
    source, pair, load = groups["source"], groups["pair"], groups["load"]
    fingers, q = design["m1_fingers"], design["m3_fingers"]
    w_source = source["w"] * fingers
    l_source = source["l"]
    m2 = mos.pair_sigma_current("pfet", w_source, l_source, current, count=source["series"])
    one = mos.sigma_vt("pfet", w_source, l_source, source["series"])
    m3_area = mos.sigma_vt("pfet", source["w"] * q, l_source, source["series"])
    m3 = mos.gm_over_id("pfet", w_source, l_source * source["series"], current) * math.hypot(one, m3_area)
    # the pair's figures at the largest table width and the same current density
    density_w = min(pair["w"], 16)
    gm_pair = mos.gm_over_id("pfet", density_w, pair["l"], current * density_w / pair["w"])
    gm_load = mos.gm_over_id("nfet", load["w"], load["l"] * load["series"], current)
    pair_offset = mos.pair_sigma_vgs("pfet", pair["w"], pair["l"])
    load_offset = mos.pair_sigma_vgs("nfet", load["w"], load["l"], load["series"]) * gm_load / gm_pair
    offset = math.hypot(pair_offset, load_offset)
    r1, r2 = groups["r1"], groups["r2"]
    resistors = math.hypot(resistor.sigma(r1["w"], r1["l"], r1["series"], cards),
                           resistor.sigma(r2["w"], r2["l"], r2["series"], cards))
    sens = sensitivities(design, table)
    terms = {
        "amplifier": (sens["offset_v_per_v"], offset),
        "m2": (abs(sens["m2_v_per_unit"]), m2),
        "m3": (sens["m3_v_per_unit"], m3),
        "r2_r1": (sens["r2_v_per_unit"], resistors),
        "q1_q2": (sens["dvbe_v_per_v"], bipolar.sigma_dvbe_design(design["unit"], current, ROOM, table)),
    }
    return {name: {"sensitivity": s, "sigma": sigma, "vref_sigma_v": s * sigma} for name, (s, sigma) in terms.items()} | {
        "amplifier_parts": {"pair_v": pair_offset, "load_v": load_offset}}


def _slope_ppm(curve):
    """Straight-line slope of a curve in ppm/K of its value at 27 C."""
    count = len(curve)
    mean_t = sum(t for t, _ in curve) / count
    mean_v = sum(v for _, v in curve) / count
    slope = sum((t - mean_t) * (v - mean_v) for t, v in curve) / sum((t - mean_t) ** 2 for t, _ in curve)
    return slope / _at_room(curve) * 1e6


def perturbed_curve(design, term, amount, table=None, cards=None):
    """VREF(T) of the ideal loop with one error: a constant input offset or dVBE error in V (offset, q1_q2),
    or a relative error of the M2 current, the M3 current or R2 (m2, m3, r2_r1)."""
    unit = design["unit"]
    counts = design["counts"]
    r1 = (counts["r1_segments"], counts["segment_w"], counts["segment_l"])
    k = design["m3_fingers"] / design["m1_fingers"]
    ratio_r = counts["r2_segments"] / counts["r1_segments"]
    if term not in ("offset", "q1_q2", "m2", "m3", "r2_r1", "none"):
        raise CoreError(f"unknown error term {term!r}")
    curve = []
    for celsius in TEMPERATURES:
        ohms = r1[0] * resistor.resistance(r1[1], r1[2], celsius, "nom", cards)
        m2 = 1 + amount if term == "m2" else 1.0
        shift = amount if term in ("offset", "q1_q2") else 0.0
        # the loop forces VEB(I) = m2 I R1 + VEB(m2 I / 8) - shift
        current = 1e-6
        for _ in range(40):
            following = (bipolar.veb(unit, current, celsius, table)
                         - bipolar.veb(unit, m2 * current / 8, celsius, table) + shift) / (m2 * ohms)
            if abs(following - current) < 1e-9 * current:
                break
            current = following
        m3 = k * (1 + amount if term == "m3" else 1.0)
        r2 = ratio_r * ohms * (1 + amount if term == "r2_r1" else 1.0)
        curve.append((celsius, bipolar.veb(unit, m3 * current, celsius, table) + m3 * current * r2))
    return curve


def tilts(design, table=None, cards=None):
    """Change of the straight-line slope of VREF, in ppm/K per mV (offset, q1_q2) or per % (m2, m3, r2_r1)."""
    nominal = _slope_ppm(perturbed_curve(design, "none", 0.0, table, cards))
    found = {}
    for term, amount, per in (("offset", 1e-3, 1.0), ("q1_q2", 1e-3, 1.0), ("m2", 0.01, 1.0), ("m3", 0.01, 1.0),
                              ("r2_r1", 0.01, 1.0)):
        found[term] = (_slope_ppm(perturbed_curve(design, term, amount, table, cards)) - nominal) / per
    return found


def mirrored(group, vsg, corner="tt"):
    """The current a source group carries at a gate-source voltage, by bisection on the mos table."""
    low, high = 1e-9, 20e-6
    for _ in range(60):
        middle = math.sqrt(low * high)
        if mos.vgs(group["device"], group["w"], group["l"] * group["series"], middle, corner) < vsg:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def supply_current(design, celsius, corner="nom", table=None, cards=None):
    """Current from VDD: the three branches, and the master, tail, stage 2 and IBIAS leg that mirror them."""
    counts = design["counts"]
    r1 = (counts["r1_segments"], counts["segment_w"], counts["segment_l"])
    current = branch_current(design["unit"], r1, celsius, corner, table, cards)
    fingers = design["m1_fingers"]
    k = design["m3_fingers"] / fingers
    groups = design["groups"]
    mos_corner = {"nom": "tt", "low": "ff", "high": "ss"}[corner]
    source = groups["source"]
    vsg = mos.vgs("pfet", source["w"], source["l"] * source["series"], current / fingers, mos_corner)
    aux = mirrored(groups["aux"], vsg, mos_corner)
    mirrors = 1 + design["tail_multiple"] + 1 + design["bias_multiple"]
    return (2 + k) * current + mirrors * aux + STARTUP


def predict(design, table=None, cards=None):
    cards = cards or resistor.card()
    counts = design["counts"]
    r1 = (counts["r1_segments"], counts["segment_w"], counts["segment_l"])
    k = design["m3_fingers"] / design["m1_fingers"]
    ratio = k * counts["r2_segments"] / counts["r1_segments"]
    curve = vref_curve(design["unit"], r1, ratio, k, table=table, cards=cards)
    terms = sigma_terms(design, table, cards)
    sigma = math.sqrt(sum(term["vref_sigma_v"] ** 2 for name, term in terms.items() if name != "amplifier_parts"))
    return {
        "ratio": ratio,
        "vref_v": _at_room(curve),
        "drift_ppm_per_k": box_drift(curve),
        "current_tt_a": supply_current(design, ROOM, "nom", table, cards),
        "current_ff_hot_a": supply_current(design, 125.0, "low", table, cards) * 1.0,
        "sigma_v": sigma,
        "sigma_terms": terms,
        "tilt_ppm_per_k": tilts(design, table, cards),
        "device_area_um2": area(design),
        "area_um2": _cell_area(design),
    }


def _cell_area(design):
    from ourgauge import area as cells
    return cells.predict(design)


def area(design):
    """Gate, body and plate area of every device in the table, before wiring and spacing."""
    return sum(device["w"] * device["l"] for device in devices(design) if "w" in device)


# the cell's devices, in the form every view reads

SYMBOLS = {"pfet": "pfet_g5v0d10v5", "nfet": "nfet_g5v0d10v5", "res_high_po": "res_high_po",
           "cap_mim_m3_1": "cap_mim_m3_1", "pnp": "pnp_05v5"}


def _mos(name, group, pins, part):
    return {"name": name, "kind": group["device"], "part": part, "pins": pins, "w": group["w"], "l": group["l"]}


def _stack(prefix, group, drain, gate, source, bulk, part, fingers=1, inner=None):
    """Fingers of series devices from source to drain; the device next to the drain is the last."""
    found = []
    for finger in range(1, fingers + 1):
        below = source
        for index in range(1, group["series"] + 1):
            tag = f"{prefix}_{finger}_{index}" if fingers > 1 else f"{prefix}_{index}"
            if group["series"] == 1:
                tag = f"{prefix}_{finger}" if fingers > 1 else prefix
            net = drain if index == group["series"] else (inner or prefix.lower()) + (f"_{finger}_{index}" if fingers > 1 else f"_{index}")
            pins = {"D": net, "G": gate, "S": below, "B": bulk}
            found.append(_mos(tag, group, pins, part))
            below = net
    return found


def _chain(prefix, group, start, end, part):
    found = []
    for index in range(1, group["series"] + 1):
        net = end if index == group["series"] else f"{prefix.lower()}_{index}"
        found.append({"name": f"{prefix}_{index}", "kind": group["device"], "part": part,
                      "pins": {"P": start, "M": net, "B": "VSS"}, "w": group["w"], "l": group["l"]})
        start = net
    return found


def devices(design, startup=True):
    """Every device of og_core with its pins, sizes and part; the array is one own subcell."""
    groups = design["groups"]
    p, q, k = design["m1_fingers"], design["m3_fingers"], design["bias_multiple"]
    aux = groups["aux"]
    found = []

    # sources, their cascodes (gates on A) and the master
    for name, drain, fingers in (("M1", "a", p), ("M2", "b", p), ("M3", "VREF", q)):
        top = name.lower() + "d"
        found += _stack(f"MP{name[1]}", groups["source"], top, "vg", "VDD", "VDD", name.lower(), fingers, inner=name.lower())
        cascode = dict(groups["cascode"], w=_round(groups["cascode"]["w"] * fingers / p))
        found.append(_mos(f"MC{name[1]}", cascode, {"D": drain, "G": "a", "S": top, "B": "VDD"}, "cascode"))
    found += _stack("MPM", aux, "vg", "vg", "VDD", "VDD", "master")

    # IBIAS leg
    found += _stack("MPB", aux, "mbd", "vg", "VDD", "VDD", "ibias", k)
    cascode = dict(groups["cascode"], w=_round(groups["cascode"]["w"] * k))
    found.append(_mos("MCB", cascode, {"D": "IBIAS", "G": "a", "S": "mbd", "B": "VDD"}, "ibias"))

    # error amplifier: pmos pair with its wells on the tail, nmos mirror, second stage
    found += _stack("MPT", aux, "tail", "vg", "VDD", "VDD", "tail", design["tail_multiple"])
    found.append(_mos("MPA", groups["pair"], {"D": "o1", "G": "a", "S": "tail", "B": "tail"}, "pair"))
    found.append(_mos("MPB2", groups["pair"], {"D": "d1", "G": "b", "S": "tail", "B": "tail"}, "pair"))
    found += _stack("MND", groups["load"], "d1", "d1", "VSS", "VSS", "load")
    found += _stack("MNO", groups["load"], "o1", "d1", "VSS", "VSS", "load")
    found += _stack("MNS", groups["load"], "o2", "o1", "VSS", "VSS", "stage2")
    found += _stack("MPL", aux, "o2", "vg", "VDD", "VDD", "stage2")
    found += _chain("RZ", groups["rz"], "o2", "cz", "compensation")
    found.append({"name": "CC", "kind": "cap_mim_m3_1", "part": "compensation", "pins": {"c0": "o1", "c1": "cz"},
                  "w": groups["cc"]["w"], "l": groups["cc"]["l"]})

    # master sink, driven through RG, where the loop bench breaks the loop
    found += _chain("RG", groups["rg"], "o2", "gn", "sink")
    found += _stack("MNM", groups["sink"], "vg", "gn", "VSS", "VSS", "sink")

    # start-up: a weak pull-up holds s high until VREF turns MOFF on
    if startup:
        found += _stack("MPU", groups["pullup"], "s", "VSS", "VDD", "VDD", "startup")
        found.append(_mos("MNOFF", groups["switch"], {"D": "s", "G": "VREF", "S": "VSS", "B": "VSS"}, "startup"))
        found += _stack("MNSU", groups["kick"], "vg", "s", "VSS", "VSS", "startup")

    # bipolars and resistors
    found.append({"name": "XQ", "kind": f"og_pnp8_{design['unit']}", "part": "array",
                  "pins": {"E1": "a", "E2": "e2", "VSS": "VSS"}})
    model = kit.UNITS[design["unit"]].model.removeprefix("sky130_fd_pr__")
    found.append({"name": "Q3", "kind": "pnp", "part": "q3", "model": model,
                  "pins": {"collector": "VSS", "base": "VSS", "emitter": "e3"}})
    found.append({"name": "Q3D", "kind": "pnp", "part": "q3", "model": model,
                  "pins": {"collector": "VSS", "base": "VSS", "emitter": "VSS"}})
    found += _chain("R1", groups["r1"], "b", "e2", "r1")
    found += _chain("R2", groups["r2"], "VREF", "e3", "r2")
    return found


def schematic_devices(design, startup=True):
    """The device table in the form the xschem writer takes."""
    found = []
    for device in devices(design, startup):
        kind = device["kind"]
        if kind in ("pfet", "nfet"):
            symbol = f"sky130_fd_pr/{SYMBOLS[kind]}.sym"
            params = {"W": device["w"], "L": device["l"], "nf": 1, "mult": 1, "model": SYMBOLS[kind], "spiceprefix": "X"}
        elif kind == "res_high_po":
            symbol = "sky130_fd_pr/res_high_po.sym"
            params = {"W": device["w"], "L": device["l"], "model": "res_high_po", "spiceprefix": "X", "mult": 1}
        elif kind == "cap_mim_m3_1":
            symbol = "sky130_fd_pr/cap_mim_m3_1.sym"
            params = {"W": device["w"], "L": device["l"], "MF": 1, "model": "cap_mim_m3_1", "spiceprefix": "X"}
        elif kind == "pnp":
            symbol = "sky130_fd_pr/pnp_05v5.sym"
            params = {"model": device["model"], "m": 1, "spiceprefix": "X"}
        else:
            symbol = f"{kind}.sym"
            params = {}
        name = device["name"] if kind != f"og_pnp8_{design['unit']}" or device["name"].startswith("X") else "X" + device["name"]
        found.append({"name": name, "symbol": symbol, "pins": device["pins"], "params": params})
    return found


def record(design, command):
    """design/og_core.json: sizes, counts, headroom and predicted figures, rounded for a stable file."""
    def tidy(value):
        if isinstance(value, float):
            return float(f"{value:.6g}")
        if isinstance(value, dict):
            return {key: tidy(item) for key, item in value.items()}
        if isinstance(value, list):
            return [tidy(item) for item in value]
        return value
    return {"generated_by": command, **tidy(design)}
