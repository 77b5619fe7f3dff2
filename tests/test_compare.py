import json

import pytest

from ourgauge import compare

HEADER = "row,where,value,unit,netlist"


def _files(tmp_path, vref=1.2354, drift=22.3, rows=None):
    design = tmp_path / "og_core.json"
    design.write_text(json.dumps({"generated_by": "test", "predicted": {"vref_v": vref, "drift_ppm_per_k": drift}}))
    values = tmp_path / "values.csv"
    lines = rows if rows is not None else ["vref,tt,1.2354,V,schematic", "core_drift,tt,22.3,ppm/K,schematic"]
    values.write_text("\n".join([HEADER, *lines]) + "\n")
    return design, values


@pytest.mark.parametrize("vref, passed", [(1.2354 * 1.0199, True), (1.2354 * 1.0201, False),
                                          (1.2354 * 0.9801, True), (1.2354 * 0.9799, False)])
def test_vref_just_inside_and_past_the_limit(tmp_path, vref, passed):
    lines, result = compare.compare(*_files(tmp_path, vref=vref))
    assert result is passed, lines


@pytest.mark.parametrize("drift, passed", [(32.29, True), (32.31, False), (12.31, True), (12.29, False)])
def test_drift_just_inside_and_past_the_limit(tmp_path, drift, passed):
    lines, result = compare.compare(*_files(tmp_path, drift=drift))
    assert result is passed, lines


def test_figures_are_read_at_the_typical_corner_on_the_named_netlist(tmp_path):
    rows = ["vref,ss_cold,1.30,V,schematic", "vref,tt,1.2354,V,schematic", "vref,tt,1.10,V,layout",
            "core_drift,tt,22.3,ppm/K,schematic", "core_drift,ff_hot,50,ppm/K,schematic"]
    assert compare.measured(_files(tmp_path, rows=rows)[1]) == (1.2354, 22.3)
    assert compare.measured(_files(tmp_path, rows=rows + ["core_drift,tt,25,ppm/K,layout"])[1], "layout") == (1.10, 25.0)


def test_the_line_names_both_figures_and_their_sense(tmp_path):
    lines, result = compare.compare(*_files(tmp_path, vref=1.2600, drift=20.3))
    assert result is True
    assert "VREF predicted 1.2600 V, signoff 1.2354 V, +1.99 %" in lines[0]
    assert "drift predicted 20.30 ppm/K, signoff 22.30 ppm/K, -2.00 ppm/K" in lines[1]


@pytest.mark.parametrize("rows, words", [
    (["core_drift,tt,22.3,ppm/K,schematic"], "0 vref rows"),
    (["vref,tt,1.2,V,schematic", "vref,tt,1.3,V,schematic", "core_drift,tt,22.3,ppm/K,schematic"], "2 vref rows"),
    (["vref,tt,high,V,schematic", "core_drift,tt,22.3,ppm/K,schematic"], "is not a number"),
    ([], "not a signoff values table"),
])
def test_missing_or_garbled_values_fail(tmp_path, capsys, rows, words):
    design, values = _files(tmp_path, rows=rows)
    if not rows:
        values.write_text("garbled\n")
    assert compare.main([str(design), str(values)]) == 1
    assert words in capsys.readouterr().out


def test_missing_files_fail(tmp_path, capsys):
    design, values = _files(tmp_path)
    assert compare.main([str(tmp_path / "none.json"), str(values)]) == 1
    assert "no design table" in capsys.readouterr().out
    assert compare.main([str(design), str(tmp_path / "none.csv")]) == 1
    assert "no signoff values" in capsys.readouterr().out
    design.write_text("{")
    assert compare.main([str(design), str(values)]) == 1
    assert "no predicted" in capsys.readouterr().out


def test_pass_prints_both_lines(tmp_path, capsys):
    design, values = _files(tmp_path)
    assert compare.main([str(design), str(values)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 3 and out[-1] == "compare: pass"


def _area(tmp_path, predicted, drawn):
    design, values = _files(tmp_path)
    table = json.loads(design.read_text())
    table["predicted"]["area_um2"] = predicted
    design.write_text(json.dumps(table))
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {"og_core.area_um2": drawn}}))
    return design, values, report


@pytest.mark.parametrize("predicted, passed", [(10990, True), (11010, False), (9010, True), (8990, False)])
def test_area_just_inside_and_past_the_limit(tmp_path, predicted, passed):
    design, values, report = _area(tmp_path, predicted, 10000)
    lines, result = compare.compare(design, values, report=report)
    assert result is passed, lines


def test_area_line_gives_its_sense(tmp_path):
    design, values, report = _area(tmp_path, 48269, 52001)
    lines, result = compare.compare(design, values, report=report)
    assert result is True
    assert lines[-1] == "og_core area: predicted 48269 um2, signoff 52001 um2, -7.2 % (limit 10 %)"


@pytest.mark.parametrize("figures, words", [
    ({}, "no figure og_core.area_um2"),
    ({"og_core.area_um2": "big"}, "is not an area"),
    ({"og_core.area_um2": 0}, "is not an area"),
])
def test_missing_or_garbled_area_fails(tmp_path, capsys, figures, words):
    design, values, report = _area(tmp_path, 45269, 52001)
    report.write_text(json.dumps({"figures": figures}))
    assert compare.main([str(design), str(values), "--report", str(report)]) == 1
    assert words in capsys.readouterr().out


def test_missing_report_or_prediction_fails(tmp_path, capsys):
    design, values, report = _area(tmp_path, 45269, 52001)
    assert compare.main([str(design), str(values), "--report", str(tmp_path / "none.json")]) == 1
    assert "no signoff report" in capsys.readouterr().out
    report.write_text("{")
    assert compare.main([str(design), str(values), "--report", str(report)]) == 1
    assert "no figure" in capsys.readouterr().out
    design, values = _files(tmp_path)
    report.write_text(json.dumps({"figures": {"og_core.area_um2": 52001}}))
    assert compare.main([str(design), str(values), "--report", str(report)]) == 1
    assert "no predicted area_um2" in capsys.readouterr().out
