"""Writes the README's table of results from the values of one signoff run.

    python3 tools/results_table.py build/signoff/bosun_notch/spec/values.csv
"""

import csv
import sys
import tomllib

CORNERS = ["typical", "slow_cold", "fast_hot"]
LIMITS = "signoff/bosun_notch.limits.toml"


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


def main(argv):
    if len(argv) != 2:
        print("usage: results_table.py VALUES_CSV", file=sys.stderr)
        return 2
    with open(LIMITS, "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    values = {}
    with open(argv[1], newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(" sample")[0]
            if corner not in CORNERS:
                print(f"unknown place {record['where']!r}", file=sys.stderr)
                return 1
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    print("| row | figure | limit | typical | slow_cold | fast_hot |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        cells = []
        for corner in CORNERS:
            found = values.get((spec["name"], corner))
            cells.append(f"{worst(found, spec):.4g}" if found else "")
        if not any(cells):
            cells = ["no value"] + [""] * (len(CORNERS) - 1)
        stretch = " (stretch)" if spec.get("stretch") else ""
        print(f"| {spec['name']}{stretch} | {spec['figure']} | {limit_text(spec)} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
