import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_METRIC = "detailedroute__route__drc_errors"

LINE = re.compile(r"^(setup|hold) (\w+) (-?\d+(?:\.\d+)?)$")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def corner_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            raise FigureError(f"{path}:{number}: unparsed line {line!r}")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise FigureError(f"{path}:{number}: unknown corner {corner}")
        if (check, corner) in slacks:
            raise FigureError(f"{path}:{number}: {check} at {corner} given twice")
        slacks[check, corner] = value
    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise FigureError(f"{path}: no {check} slack at the {corner} corner")
    return slacks


def worst_slacks(path):
    slacks = corner_slacks(path)
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON: {error}")
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FigureError(f"{path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FigureError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def figures(slacks_path, route_path):
    worst = worst_slacks(slacks_path)
    return {
        "setup_slack_ns": worst["setup"],
        "hold_slack_ns": worst["hold"],
        "route_violations": route_violations(route_path),
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py SLACKS ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
