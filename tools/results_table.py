"""Writes the README's table of results from the values of signoff runs.

    python3 tools/results_table.py signoff/bosun_notch.toml build/signoff/bosun_notch/spec/values.csv \
        signoff/core.toml build/signoff/core/spec/values.csv

Each configuration's rows are taken from it and the file it includes, in that order.
"""

import csv
import sys
import tomllib

CORNERS = ["typical", "slow_cold", "fast_hot"]
SOURCES = {"layout": "extracted", "schematic": "schematic"}


def worst(values, spec):
    """The value nearest to failing its limit."""
    if "min" in spec and "max" not in spec:
        return min(values)
    if "max" in spec and "min" not in spec:
        return max(values)
    middle = (spec["min"] + spec["max"]) / 2
    return max(values, key=lambda value: abs(value - middle))


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def rows_of(config):
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    rows = []
    if "include" in own:
        with open(own["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows + own.get("spec", [])


def table(pairs):
    lines = ["| row | figure | limit | source | typical | slow_cold | fast_hot |",
             "|---|---|---|---|---|---|---|"]
    for config, values_csv in pairs:
        values, sources = {}, {}
        with open(values_csv, newline="") as handle:
            for record in csv.DictReader(handle):
                corner = record["where"].split(" sample")[0]
                if corner not in CORNERS:
                    raise ValueError(f"unknown place {record['where']!r} in {values_csv}")
                values.setdefault((record["row"], corner), []).append(float(record["value"]))
                sources.setdefault(record["row"], set()).add(SOURCES.get(record["netlist"], record["netlist"]))
        for spec in rows_of(config):
            cells = []
            for corner in CORNERS:
                found = values.get((spec["name"], corner))
                cells.append(f"{worst(found, spec):.4g}" if found else "")
            if not any(cells):
                cells = ["no value"] + [""] * (len(CORNERS) - 1)
            source = ", ".join(sorted(sources.get(spec["name"], []))) or "none"
            stretch = " (stretch)" if spec.get("stretch") else ""
            lines.append(f"| {spec['name']}{stretch} | {spec['figure']} | {limit_text(spec)} | {source} | "
                         + " | ".join(cells) + " |")
    return lines


def main(argv):
    if len(argv) < 3 or len(argv) % 2 == 0:
        print("usage: results_table.py CONFIG VALUES_CSV [CONFIG VALUES_CSV ...]", file=sys.stderr)
        return 2
    try:
        lines = table(list(zip(argv[1::2], argv[2::2])))
    except (OSError, KeyError, ValueError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
