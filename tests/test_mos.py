import concurrent.futures
import math
import os
import statistics
from pathlib import Path

import pytest

from ourgauge import mos, ngspice

CASES = Path(__file__).parent / "cases"
SEED = 7
PAIRS = 400

# off-grid points, each against a fresh run: device, W, L, current, corner
POINTS = {"pfet_tt": ("pfet", 3, 10, 1.3e-6, "tt"), "nfet_ss": ("nfet", 2, 6, 0.7e-6, "ss")}
# overdrive of a diode-connected device at L = 20 um and 1 uA
WANTED = {"pfet": 0.8, "nfet": 0.5}
STACK = (4, 20, 4, 0.25e-6)


def _stack(name, device, w, each, count, current, vds=None):
    """mos.bench with its device split into count in series, every body on the source of the stack."""
    lines = [line for line in mos.bench(name, device, w, each, current, vds) if not line.startswith(f"x{name} ")]
    gate = f"d{name}" if vds is None else f"g{name}"
    nodes = [f"d{name}", *(f"n{name}_{index}" for index in range(1, count)), "0"]
    return lines + [f"x{name}_{index} {nodes[index]} {gate} {nodes[index + 1]} 0 {mos.DEVICES[device]} w={w} l={each} nf=1"
                    for index in range(count)]


def _point_deck(key):
    device, w, l, current, corner = POINTS[key]
    body, control = [], []
    for tag, vds in (("d", None), ("f", 1.0), ("h", 2.0)):
        body += mos.bench(f"{tag}{key}", device, w, l, current, vds)
        control.append(mos.probe(f"{tag}{key}", device, vds))

    def parse(text):
        return {tag: mos.measured(text, f"{tag}{key}", device, vds) for tag, vds in (("d", None), ("f", 1.0), ("h", 2.0))}

    return mos.deck(corner, body, control), parse


def _sizing_deck():
    """Diode-connected devices at the widths width_for gives, and the four-device stacks."""
    body, control = [], []
    widths = {device: mos.width_for(device, 20, 1e-6, wanted) for device, wanted in WANTED.items()}
    for device, w in widths.items():
        body += mos.bench(f"w{device}", device, w, 20, 1e-6)
        control.append(mos.probe(f"w{device}", device))
    w, each, count, current = STACK
    for device in mos.DEVICES:
        body += _stack(f"s{device}", device, w, each, count, current)
        control.append(f"print v(ds{device})")
        for tag, scale in (("low", 0.99), ("high", 1.01)):
            body += _stack(f"{tag}{device}", device, w, each, count, scale * current, 1.0)
            control.append(f"print v(g{tag}{device})")

    def parse(text):
        found = {}
        for device in mos.DEVICES:
            width = mos.measured(text, f"w{device}", device)
            voltages = ngspice.values(text, [f"v(ds{device})", f"v(glow{device})", f"v(ghigh{device})"])
            low, high = abs(voltages[f"v(glow{device})"]), abs(voltages[f"v(ghigh{device})"])
            found[device] = {"w": widths[device], "overdrive": width["vgs"] - width["vth"],
                             "stack_vgs": abs(voltages[f"v(ds{device})"]),
                             "stack_gm_over_id": math.log(1.01 / 0.99) / (high - low)}
        return found

    return mos.deck("tt", body, control), parse


def _monte_carlo_deck():
    """PAIRS pairs of diode-connected W = L = 4 um devices at 2 uA of each type, every instance its own draw."""
    body, control = [], []
    for device in mos.DEVICES:
        for pair in range(PAIRS):
            for side in "ab":
                body += mos.bench(f"{device[0]}{pair}{side}", device, 4, 4, 2e-6)
            control += [f"let difference = v(d{device[0]}{pair}a)-v(d{device[0]}{pair}b)",
                        f'echo "difference_{device}_{pair} = $&difference"']

    def parse(text):
        found = ngspice.values(text, [f"difference_{device}_{pair}" for device in mos.DEVICES for pair in range(PAIRS)])
        return {device: statistics.stdev(found[f"difference_{device}_{pair}"] for pair in range(PAIRS))
                for device in mos.DEVICES}

    return mos.deck("tt_mm", body, control, "mos mismatch", seed=SEED), parse


@pytest.fixture(scope="module")
def runs():
    """Every deck of the file, side by side, one ngspice each."""
    decks = {key: _point_deck(key) for key in POINTS} | {"sizing": _sizing_deck(), "monte_carlo": _monte_carlo_deck()}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(len(decks), os.cpu_count() or 1)) as pool:
        texts = {key: pool.submit(ngspice.run, text) for key, (text, _) in decks.items()}
        return {key: parse(texts[key].result()) for key, (_, parse) in decks.items()}


@pytest.mark.parametrize("key", POINTS)
def test_figures_off_the_grid(runs, key):
    device, w, l, current, corner = POINTS[key]
    diode, fixed, high = runs[key]["d"], runs[key]["f"], runs[key]["h"]
    assert mos.vgs(device, w, l, current, corner) == pytest.approx(diode["vgs"], abs=5e-3)
    assert mos.vgs_at(device, w, l, current, 2.0, corner) == pytest.approx(high["vgs"], abs=5e-3)
    assert mos.overdrive(device, w, l, current, corner) == pytest.approx(diode["vgs"] - diode["vth"], abs=5e-3)
    assert mos.gm_over_id(device, w, l, current, corner) == pytest.approx(fixed["gm"] / current, rel=0.05)
    assert mos.gds(device, w, l, current, corner) == pytest.approx(fixed["gds"], rel=0.05)
    assert mos.vdsat(device, w, l, current, corner) == pytest.approx(fixed["vdsat"], rel=0.10)
    assert mos.vth(device, w, l, corner) == pytest.approx(fixed["vth"], abs=5e-3)


@pytest.mark.parametrize("device", mos.DEVICES)
def test_width_for_gives_its_overdrive(runs, device):
    assert runs["sizing"][device]["overdrive"] == pytest.approx(WANTED[device], abs=20e-3)


@pytest.mark.parametrize("device", mos.DEVICES)
def test_stack_against_one_long_device(runs, device):
    # 4 x 20 um at 0.25 uA, W = 4 um: the stack's VGS sat 19 mV (pfet) and 26 mV (nfet) above the
    # single-device figure, and its gm/ID 1.6 % above and 3.2 % below
    w, each, count, current = STACK
    found = runs["sizing"][device]
    assert mos.vgs(device, w, each * count, current) == pytest.approx(found["stack_vgs"], abs=30e-3)
    assert mos.vgs(device, w, each * count, current) < found["stack_vgs"]
    assert mos.gm_over_id(device, w, each * count, current) == pytest.approx(found["stack_gm_over_id"], rel=0.05)


@pytest.mark.parametrize("device", mos.DEVICES)
def test_pair_sigma_against_monte_carlo(runs, device):
    # seed 7 gave 3.05 mV for the nfet and 4.64 mV for the pfet; the pfet sits 8 % above sqrt(2) sigma(VT)
    # because its VGS moves 1.05 V per volt of delvto at this point
    assert mos.pair_sigma_vgs(device, 4, 4) == pytest.approx(runs["monte_carlo"][device], rel=0.10)


def test_mismatch_terms_from_the_kit():
    assert mos.mismatch("pfet") == pytest.approx(1.2e-2)
    assert mos.mismatch("nfet") == pytest.approx(8.2e-3)
    assert mos.sigma_vt("nfet", 4, 4) == pytest.approx(8.2e-3 / 4)
    assert mos.pair_sigma_vgs("pfet", 4, 4) == pytest.approx(math.sqrt(2) * 1.2e-2 / 4)
    assert mos.sigma_vt("pfet", 4, 20, count=4) == pytest.approx(mos.sigma_vt("pfet", 4, 80))
    assert mos.sigma_vt("pfet", 4, 20, count=4) == pytest.approx(mos.sigma_vt("pfet", 4, 20) / 2)


def test_pair_current_mismatch():
    expected = mos.gm_over_id("pfet", 4, 80, 1e-6) * mos.pair_sigma_vgs("pfet", 4, 20, 4)
    assert mos.pair_sigma_current("pfet", 4, 20, 1e-6, count=4) == pytest.approx(expected)


@pytest.mark.parametrize("files, words", [
    ({"path": CASES / "mos_no_mismatch.spice"}, "no delvto term"),
    ({"global_path": CASES / "mos_unset_switch.spice"}, "is not set in"),
    ({"library_path": CASES / "mos_no_factor.spice"}, "no mismatch_factor"),
    ({"path": CASES / "mos_unset_switch.spice"}, "no subcircuit"),
    ({"path": CASES / "mos_missing.spice"}, "no model file"),
])
def test_bad_kit_files_stop(files, words):
    with pytest.raises(mos.MosError, match=words):
        mos.mismatch("pfet", **files)


@pytest.mark.parametrize("length, expected", [
    (12, (1, 12)), (20, (1, 20)), (20.5, (2, 10.25)), (30, (2, 15)), (40, (2, 20)), (41, (3, 41 / 3)), (200, (10, 20)),
])
def test_series_takes_the_fewest_devices(length, expected):
    assert mos.series(length) == pytest.approx(expected)


@pytest.mark.parametrize("length", [0, 200.01])
def test_series_refuses(length):
    with pytest.raises(mos.MosError, match="outside"):
        mos.series(length)


@pytest.mark.parametrize("device, current", [("nfet", 0.1e-6), ("pfet", 1e-6)])
def test_vgs_at_starts_at_the_lower_drain_voltage(device, current):
    # the nfet's diode-connected VDS is below 1 V here and the pfet's above
    diode = mos.vgs(device, 4, 8, current)
    assert (diode < 1.0) == (device == "nfet")
    lowest = min(diode, 1.0)
    mos.vgs_at(device, 4, 8, current, lowest)
    if diode < 1.0:
        assert mos.vgs_at(device, 4, 8, current, diode) == pytest.approx(diode)
    with pytest.raises(mos.MosError, match="VDS"):
        mos.vgs_at(device, 4, 8, current, lowest - 1e-3)


def _density_current(w, l, density):
    return density * w / l


@pytest.mark.parametrize("call, words", [
    (lambda: mos.vgs("pfet", 0.999, 8, 1e-6), "W = "),
    (lambda: mos.vgs("pfet", 16.001, 8, 1e-6), "W = "),
    (lambda: mos.vgs("pfet", 4, 0.999, 1e-6), "L = "),
    (lambda: mos.vgs("pfet", 4, 200.001, 1e-6), "L = "),
    (lambda: mos.vgs("nfet", 4, 8, _density_current(4, 8, mos.DENSITIES[0]) * 0.999), "per square"),
    (lambda: mos.vgs("nfet", 4, 8, _density_current(4, 8, mos.DENSITIES[-1]) * 1.001), "per square"),
    (lambda: mos.vgs_at("nfet", 4, 8, 1e-6, mos.HIGHEST_VDS + 1e-3), "VDS"),
    (lambda: mos.vgs_at("pfet", 4, 2, 20e-6 * 2, 2.0), "knee"),
    (lambda: mos.gds("nfet", 4, 40, 1e-6), "stack"),
    (lambda: mos.vdsat("nfet", 4, 40, 1e-6), "stack"),
    (lambda: mos.vgs_at("nfet", 4, 40, 1e-6, 1.5), "stack"),
    (lambda: mos.vgs("nmos", 4, 8, 1e-6), "unknown device"),
    (lambda: mos.vgs("nfet", 4, 8, 1e-6, "typical"), "unknown corner"),
    (lambda: mos.sigma_vt("pmos", 4, 8), "unknown device"),
    (lambda: mos.vgs("nfet", 4, 8, 0), "not positive"),
])
def test_points_off_the_table_stop(call, words):
    with pytest.raises(mos.MosError, match=words):
        call()


def test_grid_edges_are_taken():
    mos.vgs("pfet", 1, 1, _density_current(1, 1, mos.DENSITIES[0]))
    mos.vgs("pfet", 16, 20, _density_current(16, 20, mos.DENSITIES[-1]))
    mos.vgs("nfet", 16, 200, _density_current(16, 200, mos.DENSITIES[-1]))


@pytest.mark.parametrize("current", [1e-6, 2e-6])
def test_width_for_reaches_the_narrowest_width(current):
    # at 1 uA the table's narrowest width bounds the search, at 2 uA its highest current density
    narrow = max(mos.NARROWEST, current * 20 / mos.DENSITIES[-1])
    assert (narrow == mos.NARROWEST) == (current == 1e-6)
    most = mos.overdrive("pfet", narrow, 20, current)
    assert mos.width_for("pfet", 20, current, most) == pytest.approx(narrow, rel=1e-6)
    with pytest.raises(mos.MosError, match="overdrive"):
        mos.width_for("pfet", 20, current, most + 1e-3)


def test_width_for_falls_with_overdrive():
    assert mos.width_for("pfet", 20, 1e-6, 1.0) < mos.width_for("pfet", 20, 1e-6, 0.8)


def test_committed_table_reads():
    assert mos.TABLE.read_text().splitlines()[0] == mos.GENERATED
    table = mos.read_table()
    assert set(table) == {(device, corner) for device in mos.DEVICES for corner in mos.CORNERS}
    point = table[("pfet", "tt")][(4, 8)][8]
    assert point["diode"]["vgs"] > point["diode"]["vth"] > 0.5


def _drop_corner(text, corner):
    return "\n".join(line for line in text.splitlines() if line.split("\t")[1:2] != [corner])


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("\tvgs_diode\t", "\tvgs\t"), "header"),
    (lambda text: "", "header"),
    (lambda text: text.replace("0.89241", "0.8924l", 1), "not a number"),
    (lambda text: _drop_corner(text, "ss"), "no rows for pfet at corner ss"),
    (lambda text: text.replace("pfet\ttt\t27\t4\t1\t", "pfet\ttt\t25\t4\t1\t", 1), "at 25 C"),
    (lambda text: text.replace("pfet\ttt\t27\t4\t1\t", "pfet\ttt\t27\t4\t1.5\t", 1), "not on the grid"),
    (lambda text: text.replace("pfet\ttt\t27\t4\t1\t4e-08\t", "pfet\ttt\t27\t4\t1\t5e-08\t", 1), "not on the grid"),
    (lambda text: text + text.splitlines()[2] + "\n", "repeats"),
    (lambda text: text.replace("\t0.89241\t", "\t", 1), "fields"),
    (lambda text: text.replace("\t0.89241\t", "\t-0.89241\t", 1), "positive"),
    (lambda text: "\n".join(text.splitlines()[:3] + text.splitlines()[4:]), "lacks part"),
])
def test_bad_tables_stop(tmp_path, change, words):
    path = tmp_path / "mos_table.tsv"
    path.write_text(change(mos.TABLE.read_text()))
    with pytest.raises(mos.MosError, match=words):
        mos.read_table(path)


def test_missing_table_stops(tmp_path):
    with pytest.raises(mos.MosError, match="no mos table"):
        mos.read_table(tmp_path / "mos_table.tsv")
