import concurrent.futures
import math
import re
import statistics

import pytest

from ourgauge import core, kit, ngspice


UNIT = "w3p40"
CURRENT = 1e-6
SEGMENT_W = 1.41
RATIOS = (1, 4)
DRAWS = (1, -1)
NEWTON_STEPS = 8
FORCED = "q1_forced"


def _chain(prefix, start, end, count, w, l):
    nodes = [start, *(f"{prefix}_{index}" for index in range(1, count)), end]
    return [f"x{prefix}_{index} {nodes[index]} {nodes[index + 1]} 0 sky130_fd_pr__res_high_po w={w} l={l}"
            for index in range(count)]


def _forced_card(draw):
    """The kit's W3p40 subcircuit renamed, with its IS draw fixed at draw sigma and its BF draw at zero."""
    body = kit._subckt(kit.bjt_models().read_text(errors="replace"), kit.UNITS[UNIT].model)
    for term, value in (("is", draw), ("bf", 0)):
        body, count = re.subn(rf"(?i)(\bmm_{term}\s*=\s*\{{[^}}]*?)MC_MM_SWITCH\s*\*\s*AGAUSS\([^)]*\)",
                              rf"\g<1>({value})", body)
        assert count == 1, f"mm_{term} of the kit's card is not a switched AGAUSS draw"
    assert "agauss" not in body.lower()
    return f".subckt {FORCED}{body}.ends {FORCED}"


def _deck(design, draw):
    """The ideal loop of the design's counts with Q1 on the kit's card, or on its copy at a forced draw."""
    current, p = design["current_a"], design["p"]
    counts = design["counts"]
    model = kit.UNITS[UNIT].model
    k = counts["m3_fingers"] / counts["m2_fingers"]
    w, l = counts["segment_w"], counts["segment_l"]
    card = [] if draw is None else [_forced_card(draw)]
    body = [".option reltol=1e-6 vntol=1e-9 abstol=1e-15", *card, f"xq1 0 0 a {model if draw is None else FORCED}",
            *(f"xq2_{index} 0 0 e2 {model}" for index in range(8)), f"xq3 0 0 e3 {model}",
            f"ia 0 a {p * current}", f"ib 0 b {current}", f"i3 0 vref {k * current}",
            *_chain("r1", "b", "e2", counts["r1_segments"], w, l), *_chain("r2", "vref", "e3", counts["r2_segments"], w, l)]

    # ngspice's newton loses the high-gain loop around the pnps, so I is corrected in the control section until
    # v(a) = v(b), each op on fixed currents
    temperatures = " ".join(str(celsius) for celsius in (core.ROOM, *core.TEMPERATURES))
    instance = "q" + model.lower()
    control = [f"let branch = {current}", f"foreach celsius {temperatures}", "option temp=$celsius",
               f"repeat {NEWTON_STEPS}", f"alter ia = {p}*const.branch", "alter ib = const.branch",
               f"alter i3 = {k}*const.branch", "op", "let const.branch = const.branch*(1+(v(a)-v(b))/(v(b)-v(e2)))",
               "end", 'echo "row $celsius"', "let balance = v(a)-v(b)", "let vref = v(vref)", "print balance vref",
               "destroy all", "end", f"showmod q.xq1.{instance} : is xti", f"showmod q.xq3.{instance} : is xti"]
    return "\n".join(["* og_core ideal loop, forced draw of Q1", ngspice.library("tt"), *body, ".control", *control,
                      ".endc", ".end"]) + "\n"


def _parse(text):
    rows, row = {}, None
    for line in text.splitlines():
        if match := re.fullmatch(r"row (\S+)", line.strip()):
            row = rows.setdefault(float(match[1]), {})
        elif row is not None and (match := re.fullmatch(r"(\w+) = (\S+)", line.strip())):
            row[match[1]] = float(match[2])
    assert sorted(rows) == sorted((core.ROOM, *core.TEMPERATURES))
    assert max(abs(row["balance"]) for row in rows.values()) < 1e-6
    cards = []
    for block in re.split(r"(?m)^\s*BJT models.*$", text)[1:]:
        cards.append({key: float(value) for key, value in re.findall(r"(?m)^\s+(is|xti)\s+(\S+)\s*$", block)})
    assert len(cards) == 2 and all(len(card) == 2 for card in cards)
    return {"rows": rows, "q1": cards[0], "q3": cards[1]}


def _slope_ppm(rows):
    """Straight-line slope of VREF over -40 to 125 C in ppm/K of VREF at 27 C."""
    curve = [(celsius, rows[celsius]["vref"]) for celsius in core.TEMPERATURES]
    return statistics.linear_regression(*zip(*curve)).slope / rows[core.ROOM]["vref"] * 1e6


@pytest.fixture(scope="module")
def designs():
    # p = 1 misses the worst-die target, which the tilt terms do not depend on, so it is lifted here
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(core, "WORST_DRIFT_PPM", math.inf)
        return {p: core.point(UNIT, CURRENT, p, SEGMENT_W) for p in RATIOS}


@pytest.fixture(scope="module")
def runs(designs):
    """At each p the kit's card and both forced draws, and the copy without a draw at p = 1, side by side."""
    keys = [(p, draw) for p in RATIOS for draw in (None, *DRAWS)] + [(RATIOS[0], 0)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(keys), 8)) as pool:
        futures = {key: pool.submit(ngspice.run, _deck(designs[key[0]], key[1])) for key in keys}
        return {key: _parse(future.result()) for key, future in futures.items()}


def test_copy_without_draw_is_the_kit_card(runs):
    kit_card, copy = runs[RATIOS[0], None], runs[RATIOS[0], 0]
    assert copy["q1"] == kit_card["q1"]
    for celsius, row in kit_card["rows"].items():
        assert copy["rows"][celsius]["vref"] == pytest.approx(row["vref"], abs=1e-9)


@pytest.mark.parametrize("p", RATIOS)
@pytest.mark.parametrize("draw", DRAWS)
def test_forced_draw_is_the_table_sigma(runs, p, draw):
    # showmod prints five digits, which leaves about 0.5 % of the 0.216 % draw
    sigma = kit.read_table()[UNIT]["sigma_is"]
    run = runs[p, draw]
    for entry in ("is", "xti"):
        used = run["q1"][entry] / run["q3"][entry] - 1
        assert used == pytest.approx(draw * sigma, rel=0.01), entry


@pytest.mark.parametrize("p", RATIOS)
@pytest.mark.parametrize("draw", DRAWS)
def test_q1_tilt_against_forced_draw(designs, runs, p, draw):
    measured = _slope_ppm(runs[p, draw]["rows"]) - _slope_ppm(runs[p, None]["rows"])
    assert draw * core.tilts(designs[p])["q1_is"] == pytest.approx(measured, rel=0.10)
