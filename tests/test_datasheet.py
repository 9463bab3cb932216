import json
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "python"))

from datasheet_data import (DatasheetError, by_corner, by_sample, limit_text, netlist_source,  # noqa: E402
                            read_curves, read_model_points, read_printed, read_table, read_values,
                            run_identity, spread, worst)

S21 = {"name": "s21", "min": 10, "unit": "dB"}
NF = {"name": "nf", "max": 7, "unit": "dB"}


# values.csv

def test_values_known_answer():
    values = read_values(CASES / "ds_values.csv")
    s21 = by_corner(values, "s21")
    assert s21 == {"typ": 15.2, "slow_hot": 10.8, "fast_cold": 18.6}
    assert spread(s21) == (10.8, 15.2, 18.6)
    assert spread(by_corner(values, "power")) == (11.9, 11.9, 11.9)


def test_samples_kept_apart_from_corners():
    values = read_values(CASES / "ds_values.csv")
    assert by_corner(values, "cal_error") == {}
    draws = by_sample(values, "cal_error")
    assert [value for _, value in draws] == [0.03, 1.06, 0.61]
    assert worst(draws, {"name": "cal_error", "max": 5}) == ("slow_cold sample 2", 1.06)


def test_typ_missing_leaves_typical_empty():
    assert spread({"slow_hot": 10.8, "fast_cold": 18.6}) == (10.8, None, 18.6)


@pytest.mark.parametrize("name", ["ds_values_garbled.csv", "ds_values_short.csv", "ds_values_header.csv",
                                  "no_such_values.csv"])
def test_values_bad_file_fails(name):
    with pytest.raises(DatasheetError):
        read_values(CASES / name)


def test_two_figures_at_one_corner_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ns21,typ,15.2,dB,schematic\ns21,typ,15.3,dB,schematic\n")
    with pytest.raises(DatasheetError):
        by_corner(read_values(path), "s21")


# worst, in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_smallest(order):
    figures = dict(list({"typ": 15.2, "slow_hot": 10.8, "fast_cold": 18.6}.items())[::order])
    assert worst(figures, S21) == ("slow_hot", 10.8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_an_upper_limit_is_the_largest(order):
    figures = dict(list({"typ": 5.3, "slow_hot": 6.9, "fast_cold": 4.3}.items())[::order])
    assert worst(figures, NF) == ("slow_hot", 6.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_negative_upper_limit(order):
    figures = dict(list({"typ": -16.7, "slow_hot": -15.4, "slow_cold_bcs": -18.1}.items())[::order])
    assert worst(figures, {"name": "s11", "max": -7}) == ("slow_hot", -15.4)


def test_worst_without_a_limit_fails():
    with pytest.raises(DatasheetError):
        worst({"typ": 1.0}, {"name": "loose"})


def test_limit_text():
    assert limit_text(S21) == "at least 10 dB"
    assert limit_text(NF, with_unit=False) == "at most 7"
    assert limit_text({"name": "cal_error", "max": 5, "unit": "%"}) == "at most 5%"


# table.md

def test_table_status():
    status = read_table(CASES / "ds_table.md")
    assert status["S21 at 60 GHz"] == ["met on the schematic"]
    assert status["largest |delta| from 1 to 120 GHz"] == ["met on the schematic"]
    assert status["S21 over mismatch samples"] == ["missed on the schematic"]
    assert status["model S21 against the transistors"] == ["not measured"]


@pytest.mark.parametrize("name", ["ds_table_garbled.md", "ds_values.csv", "no_such_table.md"])
def test_table_bad_file_fails(name):
    with pytest.raises(DatasheetError):
        read_table(CASES / name)


# curves and printed figures

def test_curves_known_answer():
    curves = read_curves(CASES / "ds_curves.txt", ["frequency", "s21db", "rollett"])
    assert list(curves["frequency"]) == [50e9, 60e9, 70e9]
    assert list(curves["s21db"]) == [12.0, 15.0, 11.0]
    assert list(curves["rollett"]) == [3.0, 2.0, 4.0]


@pytest.mark.parametrize("name, columns", [
    ("ds_curves_garbled.txt", ["frequency", "s21db"]),
    ("ds_curves.txt", ["frequency", "nf_band"]),
    ("no_such_curves.txt", ["frequency"]),
])
def test_curves_bad_file_fails(name, columns):
    with pytest.raises(DatasheetError):
        read_curves(CASES / name, columns)


def test_printed_takes_the_last_figure():
    assert read_printed(CASES / "ds_run.log", "cal_error_pct") == 1.35
    assert read_printed(CASES / "ds_run.log", "code") == 14


@pytest.mark.parametrize("name, figure", [("ds_run.log", "gain_db"), ("ds_run_nan.log", "cal_error_pct"),
                                          ("no_such_run.log", "code")])
def test_printed_missing_or_garbled_fails(name, figure):
    with pytest.raises(DatasheetError):
        read_printed(CASES / name, figure)


def test_model_points_known_answer():
    points = read_model_points(CASES / "ds_model_points.csv")
    assert points["model_s21_db"] == 15.21
    assert points["transistor_s21_db"] == 15.16
    assert list(points["pin_dbm"]) == [-40, -30, -20, -15]
    assert list(points["pout_dbm"]) == [-24.79, -14.795, -5.1, -1.2]


@pytest.mark.parametrize("name", ["ds_model_points_garbled.csv", "ds_model_points_no_transistors.csv",
                                  "ds_values.csv", "no_such_points.csv"])
def test_model_points_bad_file_fails(name):
    with pytest.raises(DatasheetError):
        read_model_points(CASES / name)


def test_netlist_source():
    assert netlist_source(CASES / "ds_cells.spice") == (
        "extracted layout (lna_core), schematic (bias_dac, strongarm) and kit cells (sg13g2_buf_1)")


def test_netlist_source_without_cells_fails():
    with pytest.raises(DatasheetError):
        netlist_source(CASES / "ds_run.log")


# the run's identity

def git(folder, *args):
    subprocess.run(["git", "-C", str(folder), *args], check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "sp.sp").write_text("deck\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "deck")
    return tmp_path


def report(folder, digest):
    path = folder / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": {}, "checks": {},
                                "inputs": {"benches/sp.sp": digest, "build/layout/lna_core.gds": "0" * 64}}))
    return path


def test_run_of_this_tree(tree):
    import hashlib
    digest = hashlib.sha256(b"deck\n").hexdigest()
    identity = run_identity(report(tree, digest), tree)
    assert identity["verdict"] == "OPEN"
    assert len(identity["commit"]) >= 7
    assert identity["dirty"] == ["report.json"]


def test_run_of_another_tree_fails(tree):
    with pytest.raises(DatasheetError):
        run_identity(report(tree, "0" * 64), tree)


def test_garbled_report_fails(tree):
    (tree / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(DatasheetError):
        run_identity(tree / "report.json", tree)


# the whole script, which must fail plainly on a run folder without its files

def test_script_fails_on_an_empty_run(tmp_path):
    shutil.copy(ROOT / "doc" / "lna_core.png", tmp_path / "lna_core.png")
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--run", str(tmp_path / "none"),
                             "--core-run", str(tmp_path / "none"), "--out", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "report.json: missing" in result.stderr
    assert not (tmp_path / "datasheet.rst").exists()


# the whole script on a stand-in run

S21_AT = {"typ": 15.0, "slow_cold": 13.0, "slow_hot": 10.5, "fast_cold": 18.5, "fast_hot_low": 15.5,
          "fast_cold_wcs": 19.0, "slow_cold_bcs": 12.5}


def stand_in(folder, config, figure):
    """A run folder with every file that the script reads, and figure(spec, corner) for each row."""
    from datasheet_data import read_config
    merged = read_config(ROOT / config)
    corners = [corner["name"] for corner in merged["corner"]]
    rows, table = ["row,where,value,unit,netlist"], ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |",
                                                     "|---|---|---|---|---|---|---|---|"]
    for spec in merged["spec"]:
        places = spec.get("corners", corners)
        if spec.get("samples"):
            places = [f"{place} sample {number}" for place in places for number in (1, 2, 3)]
        for place in places:
            rows.append(f"{spec['name']},{place},{figure(spec, place):g},{spec.get('unit', '')},schematic")
        about = spec["about"].replace("|", "\\|")
        table.append(f"| {about} | limit | 0 | | typ | 0 | 0 | met on the schematic |")
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    (folder / "spec" / "table.md").write_text("\n".join(table) + "\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "figures": {"lna_core.area_um2": 25422.051},
                                                    "checks": {}, "inputs": {}}))
    return corners


def figure_of(spec, place):
    corner = place.split(" sample ")[0]
    if spec["name"] in ("s21", "s21_frozen"):
        return S21_AT[corner]
    if spec["name"] == "model_agreement":
        return 0.05
    # a step without overshoot, whose figure is the simulator's noise
    if spec["name"] == "bias_stability" and corner == "fast_cold":
        return 9.38e-07
    if "min" in spec:
        return spec["min"] + 1
    return spec["max"] - 1


def write_run(tmp_path):
    run = tmp_path / "quolna"
    corners = stand_in(run, "signoff/quolna.toml", figure_of)
    stand_in(tmp_path / "lna_core", "signoff/lna_core.toml", figure_of)
    frequency = np.arange(1e9, 120.5e9, 0.5e9)
    for corner in corners:
        sp = run / "spec" / "sp" / corner
        sp.mkdir(parents=True)
        s21 = S21_AT[corner] - ((frequency - 60e9) / 20e9) ** 2
        lines = [" frequency s21db s11db rollett"] + [f" {f:.10e} {s:.10e} -1.5e+01 2.0e+00"
                                                         for f, s in zip(frequency, s21)]
        (sp / "sp_curves.txt").write_text("\n".join(lines) + "\n")
        (sp / "nf_curve.txt").write_text(" frequency nf_band\n" + "".join(
            f" {f:.10e} {6 + abs(f - 60e9) / 1e10:.10e}\n" for f in (50e9, 55e9, 60e9, 65e9, 70e9)))
        calsim = run / "spec" / "calsim" / corner
        calsim.mkdir(parents=True)
        (calsim / "run.log").write_text("code = 14\ncal_error_pct = 1.35\n")
        model = run / "spec" / "model" / corner
        model.mkdir(parents=True)
        shutil.copy(CASES / "ds_model_points.csv", model / "model_points.csv")
    # dac_compliance runs at the slow, cold corners alone
    for bench, corner in (("sp", "typ"), ("calsim", "typ"), ("startup", "typ"), ("bias_step", "typ"),
                          ("dac_range", "typ"), ("dac_compliance", "slow_cold")):
        (run / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / "ds_cells.spice", run / "spec" / bench / corner / "cells.spice")
    # cs at 1.2 V until the reset release, then 0.5 V during the search, then 0.78 V
    time = np.arange(0, 1.729e-6, 1e-9)
    code = np.where(time > 1.2e-6, 14, 0)
    cs = np.where(time < 1.1e-6, 1.2, np.where(time < 1.3e-6, 0.5, 0.78))
    for corner in ("typ", "slow_cold", "fast_cold"):
        (run / "spec" / "calsim" / corner / "cal_trace.txt").write_text(
            " time code half replica_a reference_a cs_v\n" + "".join(
                f" {t:.10e} {c:.10e} 1 2.0e-03 2.0e-03 {v:.10e}\n" for t, c, v in zip(time, code, cs)))
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(ROOT / "doc" / "lna_core.png", out / "lna_core.png")
    return run, out


def datasheet(tmp_path, run, out):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "datasheet.py"), "--run", str(run),
                           "--core-run", str(tmp_path / "lna_core"), "--out", str(out)],
                          capture_output=True, text=True)


def test_script_on_a_stand_in_run(tmp_path):
    run, out = write_run(tmp_path)
    result = datasheet(tmp_path, run, out)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet.rst").read_text()
    row = next(line for line in text.splitlines() if line.startswith("S21 at 60 GHz  "))
    assert row.split()[4:11] == ["10.5", "15", "19", "dB", "at", "least", "10"]
    assert "slow_hot" in row.split()
    assert "Generated by scripts/datasheet.py" in text
    assert "area is 25,422 um2" in " ".join(text.split())
    assert "- dac_compliance: " in text
    overshoot = next(line for line in text.splitlines() if line.startswith("replica overshoot on the MSB trial step"))
    assert overshoot.split()[7:10] == ["0", "9", "9"]
    assert "e-0" not in text
    pin = next(line for line in text.splitlines() if line.startswith("iref pin voltage from the reset release on, typ"))
    assert "0.500 to 1.200 V (decision at 0.780 V)" in pin
    for name in ("s21", "s11", "nf", "k", "calibration", "model"):
        size = (out / f"datasheet_{name}.png").stat().st_size
        assert 0 < size < 100_000


def test_script_fails_on_a_curve_that_is_not_the_run(tmp_path):
    run, out = write_run(tmp_path)
    curves = run / "spec" / "sp" / "slow_hot" / "sp_curves.txt"
    curves.write_text(curves.read_text().replace(" 6.0000000000e+10 1.0500000000e+01", " 6.0000000000e+10 1.1500000000e+01"))
    result = datasheet(tmp_path, run, out)
    assert result.returncode == 1
    assert "slow_hot/sp_curves.txt does not give the run's S21" in result.stderr
    assert not (out / "datasheet.rst").exists()


def test_script_fails_without_the_model_points(tmp_path):
    run, out = write_run(tmp_path)
    (run / "spec" / "model" / "fast_cold" / "model_points.csv").unlink()
    result = datasheet(tmp_path, run, out)
    assert result.returncode == 1
    assert "model_points.csv: missing" in result.stderr
