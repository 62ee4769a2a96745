"""Merges the fingers of an extracted cell back into the schematic's transistors.

Magic extracts every finger of a multi-finger transistor as a device of its own, which makes the
extracted core four to five times slower to simulate than its schematic. The fingers that share
gate, bulk, model, length and source/drain nets are merged into the schematic's devices with
those terminals, with the summed width and junction areas, so that each schematic instance keeps
its own mismatch draw. Dummies (every terminal on one net) are dropped. Resistors and
capacitors pass through as extracted, and so do parasitic capacitors to ground and those of 1 fF
or more between two nets. A smaller coupling capacitor is split into two of the same value to
ground, one at each end: the hundreds of them (under 3% of the capacitance) fill in the sparse
matrix, and ngspice's factorisation then takes thirty times as long.

    python3 tools/merge_fingers.py EXTRACTED SCHEMATIC CELL OUTPUT

SCHEMATIC is a SPICE file whose .include lines (relative to the working folder) bring in the
cell and its leaf subcircuits.
"""

import os
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
WIDTH_TOLERANCE = 0.01
COUPLING_FLOOR = 1e-15


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def logical_lines(path):
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise NetlistError(f"{path}: continuation with nothing before it")
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return lines


def subcircuits(path, found=None):
    """Every .subckt in a file and the files it includes: name -> (ports, body lines)."""
    found = {} if found is None else found
    current = None
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            subcircuits(words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def parameters(words):
    return {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}


class Mos:
    def __init__(self, name, nets, model, values):
        self.name, self.model = name, model
        self.drain, self.gate, self.source, self.bulk = nets
        self.width = number(values["w"])
        self.length = number(values["l"])
        self.fingers = int(number(values.get("ng", "1")))
        self.values = values

    def key(self):
        return (self.model, round(self.length * 1e9), self.gate, self.bulk, frozenset((self.drain, self.source)))


def mos_line(words):
    nets = [word.lower() for word in words[1:5]]
    return Mos(words[0], nets, words[5].lower(), parameters(words[6:]))


def flatten(library, cell, prefix="", nets=None):
    """Transistors of a cell, flattened with Magic's names (x1/n becomes x1_n)."""
    ports, body = library[cell]
    nets = {port: port for port in ports} if nets is None else nets
    devices = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        target = positional[-1]
        local = positional[:-1]

        def net(name):
            return nets.get(name, prefix + name)

        if target in MOS_MODELS:
            device = mos_line([prefix + words[0].lower()] + [net(name) for name in local] + [target]
                              + [w for w in words if "=" in w])
            devices.append(device)
        elif target in library:
            inner_ports = library[target][0]
            if len(inner_ports) != len(local):
                raise NetlistError(f"{words[0]} gives {len(local)} nets to {target}, which has {len(inner_ports)}")
            instance = prefix + words[0].lower() + "_"
            devices += flatten(library, target, instance, {port: net(name) for port, name in zip(inner_ports, local)})
    return devices


def merge(extracted_lines, schematic_devices, ground):
    wanted = {}
    for device in schematic_devices:
        wanted.setdefault(device.key(), []).append(device)
    fingers = {}
    passed = []
    for line in extracted_lines:
        words = line.split()
        if words[0].lower().startswith("x") and len(words) > 5 and words[5].lower() in MOS_MODELS:
            finger = mos_line(words)
            if len({finger.drain, finger.gate, finger.source, finger.bulk}) == 1:
                continue
            if finger.key() not in wanted:
                raise NetlistError(f"{finger.name}: no schematic transistor on {finger.drain} {finger.gate} {finger.source} {finger.bulk}")
            fingers.setdefault(finger.key(), []).append(finger)
        elif words[0][0] in "cC" and ground not in words[1:3] and number(words[3]) < COUPLING_FLOOR:
            passed += [f"{words[0]}a {words[1]} {ground} {words[3]}", f"{words[0]}b {words[2]} {ground} {words[3]}"]
        else:
            passed.append(line)
    missing = [devices[0].name for key, devices in wanted.items() if key not in fingers]
    if missing:
        raise NetlistError(f"no extracted fingers for {', '.join(missing)}")

    merged = []
    for key, devices in sorted(wanted.items(), key=lambda item: item[1][0].name):
        group = fingers[key]
        drawn = sum(finger.width for finger in group)
        meant = sum(device.width for device in devices)
        if abs(drawn / meant - 1) > WIDTH_TOLERANCE:
            raise NetlistError(f"{devices[0].name}: fingers add up to {drawn * 1e6:.4g} um, schematic {meant * 1e6:.4g} um")
        if len(group) % len(devices) or len({(d.width, d.fingers) for d in devices}) != 1:
            raise NetlistError(f"{devices[0].name}: {len(group)} fingers do not split into {len(devices)} equal devices")
        share = len(group) // len(devices)
        for index, device in enumerate(devices):
            chunk = group[index * share:(index + 1) * share]
            area = {device.drain: 0.0, device.source: 0.0}
            perimeter = {device.drain: 0.0, device.source: 0.0}
            for finger in chunk:
                for net, side in ((finger.drain, "d"), (finger.source, "s")):
                    area[net] += number(finger.values.get(f"a{side}", "0"))
                    perimeter[net] += number(finger.values.get(f"p{side}", "0"))
            width = sum(finger.width for finger in chunk)
            merged.append(
                f"X{device.name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model}"
                f" w={width * 1e6:.6g}u l={device.length * 1e6:.6g}u ng={len(chunk)}"
                f" ad={area[device.drain] * 1e12:.6g}p as={area[device.source] * 1e12:.6g}p"
                f" pd={perimeter[device.drain] * 1e6:.6g}u ps={perimeter[device.source] * 1e6:.6g}u pre_layout=0")
    return merged, passed


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-4], file=sys.stderr)
        return 2
    extracted, schematic, cell, output = argv[1:]
    ground = "vss"
    try:
        library = subcircuits(schematic)
        if cell not in library:
            raise NetlistError(f"{schematic}: no subcircuit {cell}")
        drawn = subcircuits(extracted)
        if cell not in drawn:
            raise NetlistError(f"{extracted}: no subcircuit {cell}")
        if ground not in drawn[cell][0]:
            raise NetlistError(f"{extracted}: {cell} has no port {ground}")
        merged, passed = merge(drawn[cell][1], flatten(library, cell), ground)
    except NetlistError as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(output, "w") as handle:
        handle.write(f"* {cell}, extracted by Magic, fingers merged by tools/merge_fingers.py; generated, do not edit\n")
        handle.write(f".subckt {cell} {' '.join(drawn[cell][0])}\n")
        for line in merged + passed:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
