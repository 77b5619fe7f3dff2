import copy
import dataclasses
import json
import math
import re

import pytest

from ourgauge import bipolar, core, kit, mos, resistor

COMMAND = "python3 -m ourgauge size specs/sky130_3v3.toml"
PAIR = "input pair"
BIAS_EIGHT = pytest.mark.xfail(strict=True, reason="at 8 uA the IBIAS cascode of 3/8 um per unit lies off the mos table, "
                               "so a bias_multiple of 8 that the spec accepts can't be sized")


@pytest.fixture(scope="module")
def design():
    return core.size()


def every_stack(design):
    return [stack for corner in core.EXTREMES for stack in core.stacks(design, corner)]


def floats(value):
    if isinstance(value, float):
        yield value
    elif isinstance(value, dict):
        for item in value.values():
            yield from floats(item)
    elif isinstance(value, list):
        for item in value:
            yield from floats(item)


# headroom

@pytest.mark.parametrize("constant, paired", [("MARGIN", False), ("PAIR_MARGIN", True)])
def test_headroom_limit(design, monkeypatch, constant, paired):
    least = min((stack for stack in every_stack(design) if (stack.name == PAIR) == paired), key=lambda stack: stack.margin)
    base = getattr(core, constant)

    monkeypatch.setattr(core, constant, base + least.margin - 1e-3)
    assert min(stack.margin for stack in core.headroom(design)) == pytest.approx(1e-3, abs=1e-9)

    monkeypatch.setattr(core, constant, base + least.margin + 1e-3)
    with pytest.raises(core.HeadroomError, match=f"^{re.escape(least.name)} at {least.corner} is 1 mV short") as error:
        core.headroom(design)
    assert ";" not in str(error.value)


def test_headroom_names_every_short_stack(design, monkeypatch):
    found = sorted((stack for stack in every_stack(design) if stack.name != PAIR), key=lambda stack: stack.margin)
    first, second, third = found[:3]
    assert second.margin < third.margin
    monkeypatch.setattr(core, "MARGIN", core.MARGIN + (second.margin + third.margin) / 2)
    with pytest.raises(core.HeadroomError) as error:
        core.headroom(design)
    named = [part.split(" is ")[0] for part in str(error.value).split("; ")]
    assert sorted(named) == sorted(f"{stack.name} at {stack.corner}" for stack in (first, second))


@pytest.mark.parametrize("short, other", [("ss", "ff"), ("ff", "ss")])
def test_headroom_checks_each_extreme(design, monkeypatch, short, other):
    sink = design["groups"]["sink"]
    table = mos.vgs

    # 1 V less VGS on the master sink's geometry at one corner leaves the stage-2 sink short there only
    def vgs(device, w, l, current, corner="tt"):
        drop = 1.0 if (device, w, l, corner) == (sink["device"], sink["w"], sink["l"] * sink["series"], short) else 0.0
        return table(device, w, l, current, corner) - drop

    monkeypatch.setattr(mos, "vgs", vgs)
    with pytest.raises(core.HeadroomError, match=rf"^stage-2 sink at {short} is \d+ mV short \(") as error:
        core.headroom(design)
    assert f" at {other} " not in str(error.value)


def test_headroom_covers_both_extremes(design):
    found = core.headroom(design)
    names = {corner: [stack.name for stack in found if stack.corner == corner] for corner in core.EXTREMES}
    assert list(names) == ["ss", "ff"]
    assert names["ss"] == names["ff"]
    assert len(set(names["ss"])) == len(names["ss"]) == 8
    assert design["headroom"] == [dataclasses.asdict(stack) | {"margin": stack.margin} for stack in found]


def test_ibias_cascode_needs_the_drawn_device(design):
    drawn = dict(design, bias_multiple=2)
    cascode = next(device for device in core.devices(drawn) if device["name"] == "MCB")
    for corner, (_, factor) in core.EXTREMES.items():
        stack = next(stack for stack in core.stacks(drawn, corner) if stack.name == "ibias cascode")
        current = 2 * design["current_a"] * factor
        assert stack.needed == pytest.approx(mos.vdsat("pfet", cascode["w"], cascode["l"], current, corner) + core.MARGIN)


@pytest.mark.parametrize("multiple", [1, 2, 3, pytest.param(8, marks=BIAS_EIGHT)])
def test_every_accepted_bias_multiple_has_headroom(design, multiple):
    core.headroom(dict(design, bias_multiple=multiple))


def test_tail_needs_the_drawn_devices(design):
    fingers = [device for device in core.devices(design) if device["part"] == "tail"]
    assert len(fingers) == design["tail_multiple"]
    for corner, (_, factor) in core.EXTREMES.items():
        stack = next(stack for stack in core.stacks(design, corner) if stack.name == "tail")
        current = 2 * design["current_a"] * factor / len(fingers)
        assert stack.needed == pytest.approx(mos.vdsat("pfet", fingers[0]["w"], fingers[0]["l"], current, corner) + core.MARGIN)


# box drift

def test_box_drift_by_hand():
    curve = [(-40, 1.20), (0, 1.24), (27, 1.25), (80, 1.23), (125, 1.19)]
    assert core.box_drift(curve) == pytest.approx((1.25 - 1.19) / (1.25 * 165) * 1e6, rel=1e-12)


@pytest.mark.parametrize("early, late", [(1.19, 1.25), (1.25, 1.19)])
def test_box_drift_either_order(early, late):
    curve = [(-40, 1.22), (0, early), (27, 1.20), (100, late), (125, 1.21)]
    assert core.box_drift(curve) == pytest.approx((1.25 - 1.19) / (1.20 * 165) * 1e6, rel=1e-12)


@pytest.mark.parametrize("curve", [[], [(27, 1.2)], [(-40, 1.2), (27, 0.0), (125, 1.2)]])
def test_box_drift_refuses_a_garbled_curve(curve):
    with pytest.raises((ArithmeticError, LookupError, ValueError)):
        core.box_drift(curve)


def test_box_drift_ignores_the_point_order():
    curve = [(-40, 1.20), (27, 1.25), (125, 1.19)]
    assert core.box_drift(curve[::-1]) == pytest.approx(core.box_drift(curve))


# ratio and counts

def v_terms(ratio):
    """VEB3 and dVBE whose VREF is flat at exactly one ratio, so the drift is V-shaped about it."""
    veb3 = [1.2 - 2e-3 * (celsius - 27) for celsius in core.TEMPERATURES]
    dvbe = [0.05 + 2e-3 / ratio * (celsius - 27) for celsius in core.TEMPERATURES]
    return veb3, dvbe


@pytest.mark.parametrize("wanted", [8.1, 10.0, 12.9])
def test_best_ratio_finds_the_least_drift(wanted):
    ratio, drift = core.best_ratio(v_terms(wanted))
    assert ratio == pytest.approx(wanted, abs=1e-6)
    assert drift == pytest.approx(0.0, abs=1e-3)
    assert drift < min(core.box_drift(core.vref_curve(None, None, wanted + step, terms=v_terms(wanted))) for step in (-0.01, 0.01))


@pytest.mark.parametrize("wanted", [7.9, 13.1])
def test_best_ratio_outside_its_search_fails(wanted):
    with pytest.raises(core.CoreError):
        core.best_ratio(v_terms(wanted))


def test_counts_keep_the_rounding(design):
    counts = design["counts"]
    assert 0 <= counts["rounding_ppm"] <= core.ROUNDING_PPM
    assert counts["rounding_ppm"] == pytest.approx(counts["drift_ppm"] - counts["ideal_drift_ppm"])
    assert counts["drift_ppm"] == pytest.approx(design["predicted"]["drift_ppm_per_k"])

    # R2 is the whole count either side of the ideal
    k = counts["m3_fingers"] / counts["m1_fingers"]
    assert counts["r2_segments"] in (math.floor(counts["ideal_ratio"] * counts["r1_segments"] / k),
                                     math.ceil(counts["ideal_ratio"] * counts["r1_segments"] / k))
    assert design["predicted"]["ratio"] == pytest.approx(k * counts["r2_segments"] / counts["r1_segments"])


def test_counts_take_the_fewest_segments_within_the_rounding():
    segments = range(3, 6)
    chosen = core.choose_counts("w3p40", 1e-6, segments=segments)

    # every candidate, ranked as choose_counts ranks them
    ohms = bipolar.dvbe("w3p40", 1e-6, core.ROOM) / 1e-6
    candidates = []
    for count in segments:
        r1 = (count, core.SEGMENT_WIDTH, resistor.length_for(core.SEGMENT_WIDTH, ohms / count, core.ROOM))
        for q in (core.SOURCE_FINGERS - 1, core.SOURCE_FINGERS, core.SOURCE_FINGERS + 1):
            k = q / core.SOURCE_FINGERS
            terms = core.curves("w3p40", r1, k)
            ratio, least = core.best_ratio(terms)
            for n2 in {math.floor(ratio * count / k), math.ceil(ratio * count / k)}:
                added = core.box_drift(core.vref_curve("w3p40", r1, k * n2 / count, terms=terms)) - least
                candidates.append((added > core.ROUNDING_PPM, count + n2, abs(q - core.SOURCE_FINGERS), count, n2, q))
    best = min(candidates)
    assert not best[0]
    assert (chosen["r1_segments"], chosen["r2_segments"], chosen["m3_fingers"]) == best[3:]
    assert any(candidate[0] and candidate[1] < best[1] for candidate in candidates)


@pytest.mark.parametrize("segments", [range(3, 5), range(4, 2, -1)])
def test_counts_prefer_fewer_segments(monkeypatch, segments):
    # with any rounding allowed the segment count alone decides
    monkeypatch.setattr(core, "ROUNDING_PPM", math.inf)
    counts = core.choose_counts("w3p40", 1e-6, segments=segments)
    k = counts["m3_fingers"] / counts["m1_fingers"]
    assert (counts["r1_segments"], counts["m3_fingers"]) == (3, core.SOURCE_FINGERS + 1)
    assert counts["r2_segments"] == math.floor(counts["ideal_ratio"] * 3 / k)


def test_rounding_limit(monkeypatch):
    segments = range(5, 6)
    chosen = core.choose_counts("w3p40", 1e-6, segments=segments)

    monkeypatch.setattr(core, "ROUNDING_PPM", chosen["rounding_ppm"] * (1 + 1e-9))
    assert core.choose_counts("w3p40", 1e-6, segments=segments) == chosen

    monkeypatch.setattr(core, "ROUNDING_PPM", chosen["rounding_ppm"] * (1 - 1e-9))
    try:
        other = core.choose_counts("w3p40", 1e-6, segments=segments)
    except core.CoreError as error:
        assert "no segment count up to 5" in str(error)
    else:
        assert other["rounding_ppm"] <= core.ROUNDING_PPM
        assert (other["r2_segments"], other["m3_fingers"]) != (chosen["r2_segments"], chosen["m3_fingers"])


def test_no_count_meets_the_rounding(monkeypatch):
    monkeypatch.setattr(core, "ROUNDING_PPM", 1e-9)
    with pytest.raises(core.CoreError, match=re.escape("no segment count up to 3 keeps the rounding of R2/R1 within 1e-09 ppm/K")):
        core.choose_counts("w3p40", 1e-6, segments=range(3, 4))


# refused inputs

def test_xhigh_po_refused():
    with pytest.raises(core.CoreError, match=re.escape("R1 and R2: res_xhigh_po can't carry R1 or R2: ngspice drops "
                                                       "its body temperature coefficient")):
        core.size(resistor_kind="res_xhigh_po")


@pytest.mark.parametrize("kind", ["res_nokit", "high_po", None])
def test_unknown_resistor_refused(kind):
    with pytest.raises(core.CoreError, match=re.escape(f"R1 and R2: unknown resistor {kind!r}, expected one of res_high_po, res_xhigh_po")):
        core.size(resistor_kind=kind)


@pytest.mark.parametrize("arguments, words", [
    ({"unit": "nokit"}, "unknown pnp unit 'nokit'"),
    ({"unit": "W3P40"}, "unknown pnp unit 'W3P40'"),
    ({"unit": "w0p68", "current": 0.7e-6}, "w0p68 at 0.7 uA is outside its window of 0.12 to 0.64 uA"),
    ({"unit": "w0p68", "current": 0.65e-6}, "w0p68 at 0.65 uA is outside its window of 0.12 to 0.64 uA"),
    ({"unit": "w0p68", "current": 0.119e-6}, "w0p68 at 0.119 uA is outside its window of 0.12 to 0.64 uA"),
    ({"unit": "w3p40", "current": 110e-9}, "w3p40 at 0.11 uA is outside its window of 0.12 to 6.4 uA"),
    ({"unit": "w3p40", "current": 6.5e-6}, "w3p40 at 6.5 uA is outside its window of 0.12 to 6.4 uA"),
    ({"current": 0.0}, "w3p40 at 0 uA is outside its window"),
    ({"current": math.nan}, "w3p40 at nan uA is outside its window"),
    ({"bias_multiple": 0}, "the IBIAS multiple 0 is not a whole number of at least 1"),
    ({"bias_multiple": -1}, "the IBIAS multiple -1 is not a whole number of at least 1"),
    ({"bias_multiple": 1.5}, "the IBIAS multiple 1.5 is not a whole number of at least 1"),
    ({"bias_multiple": 1.0}, "the IBIAS multiple 1.0 is not a whole number of at least 1"),
    ({"bias_multiple": "1"}, "the IBIAS multiple '1' is not a whole number of at least 1"),
])
def test_bad_input_refused(arguments, words):
    with pytest.raises(core.CoreError, match=re.escape(words)):
        core.size(**arguments)


def test_boolean_bias_multiple_refused(design, monkeypatch):
    monkeypatch.setattr(core, "choose_counts", lambda *arguments, **options: dict(design["counts"]))
    with pytest.raises(core.CoreError, match="the IBIAS multiple True"):
        core.size(bias_multiple=True)


def test_window_end_sizes():
    found = core.size("w0p68", 0.64e-6)
    assert (found["unit"], found["current_a"]) == ("w0p68", 0.64e-6)


def test_source_takes_a_longer_stack():
    found = core.size("w0p68", 0.5e-6)
    assert found["groups"]["source"]["series"] > 4


MOS_CASES = {
    "empty": (lambda lines: [], "the header is not"),
    "header": (lambda lines: [lines[0], lines[1].replace("vdsat_1v", "vdsat"), *lines[2:]], "the header is not"),
    "short row": (lambda lines: [*lines[:2], lines[2].rsplit("\t", 1)[0], *lines[3:]], "row 3 has 15 fields, expected 16"),
    "word": (lambda lines: [*lines[:2], lines[2].replace("\t0.89241\t", "\tx\t", 1), *lines[3:]],
             "row 3 holds a figure that is not a number"),
    "zero": (lambda lines: [*lines[:2], lines[2].replace("\t0.89241\t", "\t0\t", 1), *lines[3:]],
             "row 3 holds a figure that is not a positive number"),
    "last row dropped": (lambda lines: lines[:-1], "lacks part of the current sweep"),
}


@pytest.mark.parametrize("case", MOS_CASES)
def test_garbled_mos_table_stops_sizing(design, tmp_path, monkeypatch, case):
    change, words = MOS_CASES[case]
    path = tmp_path / f"mos_{case.replace(' ', '_')}.tsv"
    path.write_text("\n".join(change(mos.TABLE.read_text().splitlines())) + "\n")
    monkeypatch.setattr(mos, "TABLE", path)
    monkeypatch.setattr(core, "choose_counts", lambda *arguments, **options: dict(design["counts"]))
    with pytest.raises(mos.MosError, match=f"^{re.escape(str(path))}: .*{re.escape(words)}"):
        core.size()


def test_missing_mos_table_stops_sizing(design, tmp_path, monkeypatch):
    monkeypatch.setattr(mos, "TABLE", tmp_path / "mos_table.tsv")
    monkeypatch.setattr(core, "choose_counts", lambda *arguments, **options: dict(design["counts"]))
    with pytest.raises(mos.MosError, match=re.escape(f"no mos table at {tmp_path / 'mos_table.tsv'}")):
        core.size()


# sensitivities

def test_sensitivities_by_hand(design):
    unit, current, counts = design["unit"], design["current_a"], design["counts"]
    dvbe = bipolar.dvbe(unit, current, 27.0)
    nf_vt = kit.read_table()[unit]["nf"] * 1.380649e-23 * (27 + 273.15) / 1.602176634e-19
    ratio = design["m3_fingers"] / design["m1_fingers"] * counts["r2_segments"] / counts["r1_segments"]
    expected = {
        "offset_v_per_v": ratio + nf_vt / dvbe,
        "m2_v_per_unit": -(ratio * dvbe + nf_vt) * (1 + nf_vt / dvbe),
        "m3_v_per_unit": ratio * dvbe + nf_vt,
        "r2_v_per_unit": ratio * dvbe,
        "dvbe_v_per_v": ratio + nf_vt / dvbe,
    }
    found = core.sensitivities(design)
    assert found.keys() == expected.keys()
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, rel=1e-6), key
    assert found["offset_v_per_v"] == pytest.approx(10.8, abs=0.05)


@pytest.mark.parametrize("term, key", [
    ("offset", "offset_v_per_v"),
    ("q1_q2", "dvbe_v_per_v"),
    ("m2", "m2_v_per_unit"),
    ("m3", "m3_v_per_unit"),
    ("r2_r1", "r2_v_per_unit"),
])
def test_sensitivities_against_the_loop(design, monkeypatch, term, key):
    # the loop solved at 27 C alone, with a small error either way
    monkeypatch.setattr(core, "TEMPERATURES", (27.0,))
    step = 1e-4
    up = core.perturbed_curve(design, term, step)[0][1]
    down = core.perturbed_curve(design, term, -step)[0][1]
    assert (up - down) / (2 * step) == pytest.approx(core.sensitivities(design)[key], rel=0.01)


def test_unknown_error_term_refused(design):
    with pytest.raises(core.CoreError, match="unknown error term 'nokit'"):
        core.perturbed_curve(design, "nokit", 1e-3)


# device table

def test_device_names_are_unique(design):
    for table in (core.devices(design), core.schematic_devices(design)):
        names = [device["name"] for device in table]
        assert len(names) == len(set(names))


def test_mos_sizes(design):
    fets = [device for device in core.devices(design) if device["kind"] in ("pfet", "nfet")]
    assert fets
    for device in fets:
        assert device["w"] > 0 and device["l"] > 0, device["name"]
        assert set(device["pins"]) == {"D", "G", "S", "B"}, device["name"]


def test_own_cells_take_no_multiplier(design):
    own = [device for device in core.schematic_devices(design) if not device["symbol"].startswith("sky130_fd_pr/")]
    assert [device["symbol"] for device in own] == [f"og_pnp8_{design['unit']}.sym"]
    for device in own:
        assert device["name"].startswith("X")
        assert not {"m", "mult"} & set(device["params"])
    for device in core.devices(design):
        assert "m" not in device and "mult" not in device, device["name"]


@pytest.mark.parametrize("unit", sorted(kit.UNITS))
def test_array_pins(design, unit):
    found = core.devices(dict(design, unit=unit))
    array = [device for device in found if device["part"] == "array"]
    assert len(array) == 1
    assert array[0]["kind"] == f"og_pnp8_{unit}"
    assert array[0]["pins"] == {"E1": "a", "E2": "e2", "VSS": "VSS"}

    # R1 runs from b down to the array's E2
    r1 = [device for device in found if device["part"] == "r1"]
    assert len(r1) == design["counts"]["r1_segments"]
    assert (r1[0]["pins"]["P"], r1[-1]["pins"]["M"]) == ("b", "e2")
    q3 = [device for device in found if device["part"] == "q3"]
    assert {device["model"] for device in q3} == {kit.UNITS[unit].model.removeprefix("sky130_fd_pr__")}


def test_startup_devices(design):
    found = core.devices(design)
    startup = [device for device in found if device["part"] == "startup"]
    names = {device["name"] for device in startup}
    assert "MNOFF" in names
    assert {f"MPU_{index}" for index in range(1, design["groups"]["pullup"]["series"] + 1)} <= names
    assert {f"MNSU_{index}" for index in range(1, design["groups"]["kick"]["series"] + 1)} <= names
    assert next(device for device in startup if device["name"] == "MNOFF")["pins"]["G"] == "VREF"

    without = core.devices(design, startup=False)
    assert without == [device for device in found if device["part"] != "startup"]
    assert not names & {device["name"] for device in core.schematic_devices(design, startup=False)}


# record

def test_record(design):
    first = core.record(design, COMMAND)
    assert list(first)[0] == "generated_by"
    assert first["generated_by"] == COMMAND
    assert json.loads(json.dumps(first)) == first
    assert core.record(copy.deepcopy(design), COMMAND) == first
    for value in floats(first):
        assert float(f"{value:.6g}") == value


def test_record_rounding_is_stable(design):
    def nudged(value):
        if isinstance(value, float):
            return value * (1 + 1e-12)
        if isinstance(value, dict):
            return {key: nudged(item) for key, item in value.items()}
        if isinstance(value, list):
            return [nudged(item) for item in value]
        return value

    assert core.record(nudged(design), COMMAND) == core.record(design, COMMAND)
