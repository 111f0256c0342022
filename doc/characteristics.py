"""Print the datasheet's electrical characteristics table from signoff's spec/values.csv files.

usage: python3 doc/characteristics.py RUN_NAME CONFIG.toml VALUES.csv[=VIEW] [VALUES.csv[=VIEW] ...]

VIEW, where given, names the netlists of a file's rows in place of signoff's own word for them.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def load_rows(config_path):
    """Rows of a configuration and of the files it includes, by name."""
    config = tomllib.loads(Path(config_path).read_text())
    rows = {}
    include = config.get("include")
    if include:
        rows.update(load_rows(include))
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def load_values(paths):
    """Values by row: a list of (where, value, unit, netlist)."""
    values = {}
    for item in paths:
        path, _, view = str(item).partition("=")
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
            if missing:
                raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
            for record in reader:
                try:
                    value = float(record["value"])
                except ValueError:
                    raise ValueError(f"{path}: row {record['row']} at {record['where']}: "
                                     f"value {record['value']!r} is not a number")
                values.setdefault(record["row"], []).append(
                    (record["where"], value, record["unit"], view or record["netlist"]))
    return values


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = " and ".join(parts)
    if spec.get("statistic"):
        text = f"{spec['statistic']} {text}"
    return text


def corner_of(where):
    return re.split(r"[ ,]", where)[0]


def table(run_name, rows, values):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   * - {heading}" if index == 0 else f"     - {heading}"
              for index, heading in enumerate(
                  ["Row", "Limit", "Unit", "Minimum", "Typical (tt)", "Maximum", "Where", "View", "Run"])]
    for name, spec in rows.items():
        records = values.get(name)
        if not records:
            cells = [name, limit_text(spec), spec.get("unit", ""), "", "", "", "no value", "", run_name]
        else:
            numbers = [value for _, value, _, _ in records]
            typical = [value for where, value, _, _ in records if corner_of(where) == "tt"]
            places = sorted({corner_of(where) for where, _, _, _ in records},
                            key=lambda corner: CORNERS.index(corner) if corner in CORNERS else 99)
            samples = sum(1 for where, _, _, _ in records if "sample" in where)
            where_text = records[0][0] if len(records) == 1 else ", ".join(places)
            if samples:
                where_text = f"{where_text}, {samples} samples"
            views = sorted({netlist for _, _, _, netlist in records})
            cells = [name, limit_text(spec), spec.get("unit", ""), f"{min(numbers):.4g}",
                     f"{typical[0]:.4g}" if len(typical) == 1 else "", f"{max(numbers):.4g}",
                     where_text, ", ".join(views), run_name]
        if spec.get("stretch"):
            cells[0] += " (stretch)"
        lines += [f"   * - {cell}" if index == 0 else f"     - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        raise SystemExit(__doc__)
    rows = load_rows(argv[2])
    values = load_values(argv[3:])
    print(table(argv[1], rows, values))


if __name__ == "__main__":
    main(sys.argv)
