from pathlib import Path

import pytest

from ourgauge import __main__ as cli

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def test_build_writes_the_committed_views(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert cli.main(["build", "specs/sky130_3v3.toml", "--out", str(tmp_path)]) == 0
    for name in ("og_pnp8_w3p40.sch", "og_pnp8_w0p68.sch", "benches/og_pnp8.sp", "og_pnp8.json"):
        assert (tmp_path / name).read_text() == (ROOT / "design" / name).read_text()


@pytest.mark.parametrize("case, words", [
    ("missing.toml", "no specification"),
    ("spec_garbled.toml", "not valid TOML"),
    ("spec_nokit.toml", "only sky130"),
    ("spec_bad_unit.toml", "pnp.units"),
])
def test_bad_specifications_stop(tmp_path, case, words):
    with pytest.raises(SystemExit, match=words):
        cli.main(["build", str(CASES / case), "--out", str(tmp_path)])
