import copy
import json
from pathlib import Path

import pytest

from ourgauge import __main__ as cli
from ourgauge import core

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
DESIGN = ROOT / "design"
CORE_VIEWS = ["og_core.json", "og_core.sch", "og_pnp8_w3p40.sym", "og_pnp8_w0p68.sym"]
BAD = [
    ("missing.toml", "no specification"),
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_nokit.toml", "only sky130"),
    ("spec_bad_unit.toml", "pnp.units"),
    ("spec_core_window.toml", "core.current = '0.7 uA': w0p68 at 0.7 uA is outside its window"),
]


def files(folder):
    return sorted(path.relative_to(folder).as_posix() for path in folder.rglob("*") if path.is_file())


def test_build_writes_the_committed_views(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["build", "specs/sky130_3v3.toml", "--out", str(tmp_path)]) == 0
    for name in ("og_pnp8_w3p40.sch", "og_pnp8_w0p68.sch", "benches/og_pnp8.sp", "og_pnp8.json"):
        assert (tmp_path / name).read_text() == (DESIGN / name).read_text()

    # og_core and its benches
    benches = sorted(path.name for path in (DESIGN / "benches").glob("og_core_*.sp"))
    assert benches
    assert sorted(path.name for path in (tmp_path / "benches").glob("og_core_*.sp")) == benches
    for name in CORE_VIEWS + [f"benches/{bench}" for bench in benches]:
        assert (tmp_path / name).read_text() == (DESIGN / name).read_text(), name
    assert files(tmp_path) == files(DESIGN)


def test_size_writes_the_committed_record(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    assert cli.main(["size", "specs/sky130_3v3.toml", "--out", str(tmp_path)]) == 0
    assert files(tmp_path) == ["og_core.json"]
    found = json.loads((tmp_path / "og_core.json").read_text())
    committed = json.loads((DESIGN / "og_core.json").read_text())
    assert list(found)[0] == "generated_by"
    assert found.pop("generated_by") == "python3 -m ourgauge size specs/sky130_3v3.toml"
    committed.pop("generated_by")
    assert found == committed

    printed = capsys.readouterr().out
    assert f"wrote {tmp_path / 'og_core.json'}" in printed
    least = min(committed["headroom"], key=lambda stack: stack["margin"])
    assert (f"least headroom: {least['name']} at {least['corner']} with {least['resistors']} resistors and "
            f"{least['vdd']:.1f} V, {least['margin'] * 1e3:.0f} mV") in printed


@pytest.mark.parametrize("command", ["build", "size"])
@pytest.mark.parametrize("case, words", BAD)
def test_bad_specifications_stop(tmp_path, command, case, words):
    with pytest.raises(SystemExit, match=words):
        cli.main([command, str(CASES / case), "--out", str(tmp_path)])
    assert files(tmp_path) == []


def test_short_headroom_stops_sizing(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(core, "MARGIN", 0.8)
    with pytest.raises(SystemExit, match=r"^ourgauge: og_core: no design meets its targets: p = 1, 0.69 um segments: "
                                         r".* is \d+ mV short"):
        cli.main(["size", "specs/sky130_3v3.toml", "--out", str(tmp_path)])
    assert files(tmp_path) == []


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_either_order(order):
    design = json.loads((DESIGN / "og_core.json").read_text())
    stacks = copy.deepcopy(design["headroom"])
    least = min(stacks, key=lambda stack: stack["margin"])
    design["headroom"] = stacks[::order]
    assert f"least headroom: {least['name']} at {least['corner']} with {least['resistors']} resistors" in cli.show_core(design)
