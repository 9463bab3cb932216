"""Figures and curves of a sign-off run, read and reduced for the datasheet."""
import csv
import datetime
import hashlib
import json
import math
import pathlib
import re
import subprocess
import tomllib

import numpy as np

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def _need(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


# spec/values.csv

def read_values(path):
    path = _need(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise DatasheetError(f"{path}: header {header} is not {VALUE_COLUMNS}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(VALUE_COLUMNS)}")
            row = dict(zip(VALUE_COLUMNS, fields))
            row["value"] = _number(row["value"], f"{path}:{number}")
            rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: no figures")
    return rows


def is_sample(where):
    return " sample " in where


def by_corner(values, row):
    """Nominal figures of one row, corner to value; mismatch samples are left out."""
    found = {}
    for entry in values:
        if entry["row"] == row and not is_sample(entry["where"]):
            if entry["where"] in found:
                raise DatasheetError(f"row {row} has two figures at {entry['where']}")
            found[entry["where"]] = entry["value"]
    return found


def by_sample(values, row):
    return [(entry["where"], entry["value"]) for entry in values
            if entry["row"] == row and is_sample(entry["where"])]


def spread(figures, typical="typ"):
    """Least, typical and greatest of a row's figures; typical is None where the row skips that corner."""
    if not figures:
        raise DatasheetError("no figures to reduce")
    values = list(figures.values())
    return min(values), figures.get(typical), max(values)


def worst(figures, spec):
    """The figure nearest to failing (or furthest past) the row's limit, as (where, value)."""
    if not figures:
        raise DatasheetError(f"row {spec.get('name')}: no figures")
    items = list(figures.items()) if isinstance(figures, dict) else list(figures)
    if "min" in spec and "max" in spec:
        middle = (spec["min"] + spec["max"]) / 2
        return max(items, key=lambda item: abs(item[1] - middle))
    if "min" in spec:
        return min(items, key=lambda item: item[1])
    if "max" in spec:
        return max(items, key=lambda item: item[1])
    raise DatasheetError(f"row {spec.get('name')}: no limit")


def limit_text(spec, with_unit=True):
    unit = spec.get("unit", "") if with_unit else ""
    if unit and unit != "%":
        unit = " " + unit
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}{unit}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}{unit}")
    if not parts:
        raise DatasheetError(f"row {spec.get('name')}: no limit")
    return " and ".join(parts)


# spec/table.md

def read_table(path):
    """Status of each row, keyed by the row's about text."""
    path = _need(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}: header {header} is not {TABLE_HEADER}")
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip("|"))]
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEADER)}")
        about = cells[0].replace("\\|", "|")
        status.setdefault(about, []).append(cells[7])
    return status


# configuration

def read_config(path):
    """The [[spec]] rows, [[corner]] entries and [[bench]] names of a configuration and its includes."""
    path = _need(path)
    root = path.parent.parent
    config = tomllib.loads(path.read_text())
    merged = {"spec": [], "corner": [], "bench": []}
    for include in [config.get("include")] if isinstance(config.get("include"), str) else config.get("include", []):
        part = read_config_file(root / include)
        for key in merged:
            merged[key] += part.get(key, [])
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def read_config_file(path):
    return tomllib.loads(_need(path).read_text())


# run folders

def read_printed(log, name):
    """The last figure that a run printed under name."""
    log = _need(log)
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match and match[1] == name:
            found = _number(match[2], f"{log}: {name}")
    if found is None:
        raise DatasheetError(f"{log}: no figure {name}")
    return found


def read_curves(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = _need(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DatasheetError(f"{path}: empty")
    header, body = lines[0], lines[1:]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if len(body) < 2:
        raise DatasheetError(f"{path}: {len(body)} data lines")
    table = []
    for number, fields in enumerate(body, start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        table.append([_number(field, f"{path}:{number}") for field in fields])
    data = np.array(table)
    return {column: data[:, header.index(column)] for column in columns}


def read_model_points(path):
    """S21 of the model and the transistors, and the model's compression curve, from model_points.csv."""
    path = _need(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["curve", "x", "y"]:
            raise DatasheetError(f"{path}: header {header} is not ['curve', 'x', 'y']")
        s21, curve = {}, []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 3:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not 3")
            curve_name, x, y = fields
            if curve_name == "s21_db" and x in ("model", "transistors"):
                if x in s21:
                    raise DatasheetError(f"{path}:{number}: a second {x} S21")
                s21[x] = _number(y, f"{path}:{number}")
            elif curve_name == "compression":
                curve.append((_number(x, f"{path}:{number}"), _number(y, f"{path}:{number}")))
            else:
                raise DatasheetError(f"{path}:{number}: unknown line {curve_name},{x}")
    for x in ("model", "transistors"):
        if x not in s21:
            raise DatasheetError(f"{path}: no {x} S21")
    if len(curve) < 2:
        raise DatasheetError(f"{path}: {len(curve)} compression points")
    curve.sort()
    return {
        "model_s21_db": s21["model"],
        "transistor_s21_db": s21["transistors"],
        "pin_dbm": np.array([point[0] for point in curve]),
        "pout_dbm": np.array([point[1] for point in curve]),
    }


def netlist_source(cells_spice):
    """How a bench's cells were simulated, from the header lines of its cells.spice."""
    path = _need(cells_spice)
    extracted, schematic, kit = [], [], []
    for line in path.read_text().splitlines():
        match = re.match(r"^\* (\S+?)(, extracted by Magic)?$", line)
        if not match or match[1] in ("The",):
            continue
        name = match[1]
        if match[2]:
            extracted.append(name)
        elif name.startswith("sg13g2_"):
            kit.append(name)
        else:
            schematic.append(name)
    if not extracted and not schematic:
        raise DatasheetError(f"{path}: names no cell")
    parts = []
    if extracted:
        parts.append("extracted layout (" + ", ".join(extracted) + ")")
    if schematic:
        parts.append("schematic (" + ", ".join(schematic) + ")")
    if kit:
        parts.append("kit cells (" + ", ".join(kit) + ")")
    return " and ".join(parts) if len(parts) < 3 else ", ".join(parts[:-1]) + " and " + parts[-1]


# the run itself

def read_report(path):
    path = _need(path)
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    return report


def run_identity(report_path, root):
    """Commit and date of a run, once its tracked inputs are seen to equal the tree's."""
    report = read_report(report_path)
    root = pathlib.Path(root)
    tracked = set(_git(root, "ls-files").split())
    changed = []
    for name, digest in report["inputs"].items():
        relative = pathlib.Path(name)
        resolved = (root / relative).resolve().relative_to(root.resolve()).as_posix()
        if resolved not in tracked:
            continue
        current = root / resolved
        if not current.is_file() or hashlib.sha256(current.read_bytes()).hexdigest() != digest:
            changed.append(resolved)
    if changed:
        raise DatasheetError(f"{report_path} is not a run of this tree: {', '.join(sorted(changed))} changed since")
    dirty = [line[3:] for line in _git(root, "status", "--porcelain").splitlines()
             if line[:2].strip() and not line[3:].startswith("doc/")]
    stamp = datetime.datetime.fromtimestamp(pathlib.Path(report_path).stat().st_mtime, datetime.timezone.utc)
    return {
        "commit": _git(root, "rev-parse", "--short", "HEAD").strip(),
        "dirty": dirty,
        "date": stamp.strftime("%Y-%m-%d %H:%M UTC"),
        "verdict": report["verdict"],
        "figures": report["figures"],
    }


def _git(root, *args):
    result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True)
    if result.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {result.stderr.strip()}")
    return result.stdout
