import argparse
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
JUNCTION = ("ad", "pd", "as", "ps")
TURNED = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {line_number}: a continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))
    return lines


def instance(line_number, tokens):
    model_at = None
    for index, token in enumerate(tokens[1:], 1):
        if "=" in token:
            break
        model_at = index
    if model_at is None or model_at < 3:
        raise NetlistError(f"line {line_number}: '{' '.join(tokens)}' has no nodes and model")
    params = {}
    for token in tokens[model_at + 1:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise NetlistError(f"line {line_number}: bad parameter '{token}'")
        params[key.lower()] = number(value)
    device = {"name": tokens[0], "nodes": tokens[1:model_at], "model": tokens[model_at], "params": params}
    if MOSFET.match(device["model"]):
        if len(device["nodes"]) != 4:
            raise NetlistError(f"line {line_number}: MOSFET {tokens[0]} has {len(device['nodes'])} nodes, not 4")
        missing = [key for key in ("w", "l") + JUNCTION if key not in params]
        if missing:
            raise NetlistError(f"line {line_number}: MOSFET {tokens[0]} has no {', '.join(missing)}")
        count = params.get("m", 1.0)
        if count < 1 or count != int(count) or params.get("mult", count) != count:
            raise NetlistError(f"line {line_number}: MOSFET {tokens[0]} has m {count:g} and mult "
                               f"{params.get('mult', count):g}, which must be one whole number")
        if params.get("nf", 1.0) != 1:
            raise NetlistError(f"line {line_number}: MOSFET {tokens[0]} has nf, give each finger or m instead")
        device["count"] = int(count)
    return device


def parse(text):
    """The cell name, ports, devices and capacitors of a flat SPICE netlist."""
    netlist = {"cell": None, "ports": None, "devices": [], "capacitors": []}
    for line_number, line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if netlist["cell"] is not None or len(tokens) < 2:
                raise NetlistError(f"line {line_number}: a second or empty .subckt")
            netlist["cell"] = tokens[1]
            netlist["ports"] = [token for token in tokens[2:] if "=" not in token]
        elif head in (".ends", ".end"):
            continue
        elif head.startswith("x"):
            netlist["devices"].append(instance(line_number, tokens))
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"line {line_number}: capacitor {tokens[0]} needs two nodes and a value")
            netlist["capacitors"].append((tokens[1], tokens[2], number(tokens[3])))
        else:
            raise NetlistError(f"line {line_number}: cannot read '{line}'")
    if not netlist["devices"]:
        raise NetlistError("the netlist holds no device")
    return netlist


def merge_mosfets(devices):
    """Fingers of one width on the same gate, body and pair of diffusions, in either order, become
    one device of that width with m set to their number. Areas and perimeters are summed on the
    side where they lie and kept per finger."""
    merged, order = {}, []
    for device in devices:
        if not MOSFET.match(device["model"]):
            order.append(device)
            continue
        drain, gate, source, body = device["nodes"]
        params = device["params"]
        key = (device["model"], gate, body, params["l"], params["w"], frozenset((drain, source)))
        if key not in merged:
            merged[key] = {"name": device["name"], "nodes": [drain, gate, source, body], "model": device["model"],
                           "params": {"w": params["w"], "l": params["l"]}, "count": 0,
                           "junction": dict.fromkeys(JUNCTION, 0.0)}
            order.append(merged[key])
        total = merged[key]
        turned = drain != total["nodes"][0]
        for name in JUNCTION:
            total["junction"][name] += device["count"] * params[TURNED[name] if turned else name]
        total["count"] += device["count"]
    for device in order:
        if "junction" in device:
            device["params"].update({name: value / device["count"] for name, value in device.pop("junction").items()})
    return order


def merge_capacitors(capacitors):
    """One capacitor for each pair of nets; zero values and capacitors with both ends on one net go."""
    pairs = {}
    for first, second, value in capacitors:
        if first != second and value != 0:
            key = tuple(sorted((first, second)))
            pairs[key] = pairs.get(key, 0.0) + value
    return [(first, second, value) for (first, second), value in pairs.items()]


def totals(devices):
    found = {}
    for device in devices:
        if MOSFET.match(device["model"]):
            drain, gate, source, body = device["nodes"]
            key = (device["model"], f"gate {gate}, body {body}, l {device['params']['l']:g}, "
                                    f"{' and '.join(sorted({drain, source}))}")
            size = device["params"]["w"] * device["count"]
        else:
            values = ", ".join(f"{name} {value:g}" for name, value in sorted(device["params"].items()))
            key = (device["model"], f"{' '.join(device['nodes'])}, {values}")
            size = 1.0
        found[key] = found.get(key, 0.0) + size
    return found


def differences(extracted, schematic):
    """Devices whose total width (MOSFETs) or count (others) differs by more than 1% between the
    two netlists, by net name."""
    ours, theirs = totals(extracted), totals(schematic)
    found = []
    for key in sorted(set(ours) | set(theirs)):
        here, there = ours.get(key, 0.0), theirs.get(key, 0.0)
        if abs(here - there) > 0.01 * max(here, there):
            found.append(f"{key[0]} on {key[1]}: {here:g} extracted, {there:g} in the schematic")
    return found


def nets_of(devices, capacitors):
    nets = set()
    for device in devices:
        nets.update(device["nodes"])
    for first, second, _ in capacitors:
        nets.update((first, second))
    return nets


def write(cell, ports, devices, capacitors):
    lines = [f"* {cell}, extracted by Magic, parallel fingers merged", f".subckt {cell} {' '.join(ports)}"]
    for index, device in enumerate(devices):
        params = device["params"]
        if MOSFET.match(device["model"]):
            text = " ".join(f"{name}={params[name]:.6g}" for name in JUNCTION)
            text += f" w={params['w']:.6g} l={params['l']:.6g}"
            # m multiplies the device in ngspice, and mult scales the kit's mismatch to the whole width
            if device["count"] > 1:
                text += f" m={device['count']} mult={device['count']}"
        else:
            text = " ".join(f"{name}={value:.6g}" for name, value in params.items())
        lines.append(f"X{index} {' '.join(device['nodes'])} {device['model']} {text}")
    for index, (first, second, value) in enumerate(capacitors):
        lines.append(f"C{index} {first} {second} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the parallel fingers of a flat Magic extraction")
    parser.add_argument("extracted", help="netlist from Magic's ext2spice, one line a finger")
    parser.add_argument("schematic", help="the cell's schematic, for its name, port order and sizes")
    parser.add_argument("output")
    args = parser.parse_args(argv)

    try:
        with open(args.extracted) as handle:
            extracted = parse(handle.read())
        with open(args.schematic) as handle:
            schematic = parse(handle.read())
        if schematic["cell"] is None:
            raise NetlistError(f"{args.schematic} has no .subckt line")
        devices = merge_mosfets(extracted["devices"])
        capacitors = merge_capacitors(extracted["capacitors"])
        nets = nets_of(devices, capacitors)
        absent = [port for port in schematic["ports"] if port not in nets]
        if absent:
            raise NetlistError(f"port {', '.join(absent)} is on no extracted net")
        text = write(schematic["cell"], schematic["ports"], devices, capacitors)
        with open(args.output, "w") as handle:
            handle.write(text)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1

    # A layout that differs from its schematic is still written, because LVS is what judges it.
    for line in differences(devices, schematic["devices"]):
        print(f"merge_parallel: warning: {line}", file=sys.stderr)
    unknown = sorted(nets - nets_of(schematic["devices"], []))
    if unknown:
        print(f"merge_parallel: warning: nets not in the schematic: {' '.join(unknown)}", file=sys.stderr)

    fingers = sum(device["count"] for device in extracted["devices"] if MOSFET.match(device["model"]))
    kept = sum(1 for device in devices if MOSFET.match(device["model"]))
    print(f"{schematic['cell']}: {fingers} MOSFET fingers merged into {kept} devices, {len(capacitors)} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
