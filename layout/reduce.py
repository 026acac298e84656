import argparse
import os
import re
import sys
from collections import defaultdict
from decimal import Decimal

RESISTORS = {"rsil", "rppd", "rhigh"}
BODY_TIE = "1e12"  # Ohm from each resistor body to ground
SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18"}


def fail(text):
    sys.exit(f"reduce: {text}")


def number(text, params=None):
    text = text.strip().lower()
    if params is not None and re.fullmatch(r"\{\w+\}", text):
        if text[1:-1] not in params:
            fail(f"no .param {text[1:-1]}")
        return params[text[1:-1]]
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    return Decimal(match[1]) * Decimal(SCALE.get(match[2], "1"))


def logical_lines(path):
    lines = []
    with open(path) as source:
        for line in source:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    return lines


def subcircuit(lines, cell):
    start = next((n for n, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", line)), None)
    if start is None:
        fail(f"no .subckt {cell}")
    end = next((n for n in range(start, len(lines)) if re.match(r"(?i)\.ends\b", lines[n])), None)
    if end is None:
        fail(f".subckt {cell} has no .ends")
    return lines[start].split()[2:], lines[start + 1:end]


def device(line):
    words = line.split(";")[0].split()
    placed = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], [net.lower() for net in placed[:-1]], placed[-1].lower(), values


# SCHEMATIC

def read_schematic(path, cell):
    ports, body = subcircuit(logical_lines(path), cell)
    with open(path) as source:
        _, verbatim = subcircuit(source.read().split("\n"), cell)
    params, devices = {}, []
    for line in body:
        text = line.split(";")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", text[6:]):
                params[name.lower()] = number(value)
        elif text[0] in "xX":
            devices.append(device(text))
        else:
            fail(f"{path}: cannot read '{text[:60]}'")
    return [port.lower() for port in ports], params, devices, verbatim


# MAGIC'S EXTRACTION

def read_magic(path, cell):
    lines = logical_lines(path)
    if not lines or not lines[0].startswith(f"* {cell}, extracted by Magic"):
        fail(f"{path} is not Magic's extraction of {cell} (run signoff extract)")
    ports, body = subcircuit(lines, cell)
    devices, capacitors, ties = [], [], set()
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0] in "xX":
            devices.append(device(line))
        elif words[0][0] in "cC" and len(words) == 4:
            capacitors.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif words[0].lower().startswith("rfloat") and len(words) == 4 and words[2] == "0":
            ties.add(words[1].lower())
        else:
            fail(f"{path}: cannot read '{line[:60]}'")
    return [port.lower() for port in ports], devices, capacitors, ties


# RESISTOR STRINGS
# LVS merges series resistors, so Magic names no net inside a string of units. Each string
# is walked from a named end, and the k-th inner net gets the schematic's k-th name.

def strings(devices, inner):
    ends, terminals = defaultdict(list), defaultdict(int)
    for index, (_, nets, model, _) in enumerate(devices):
        for net in nets:
            terminals[net] += 1
        if model in RESISTORS:
            ends[nets[0]].append(index)
            ends[nets[1]].append(index)
    for net in inner:
        if len(ends[net]) != 2 or terminals[net] != 2:
            fail(f"the net {net} is missing from the other netlist and is not inside a string of resistors")
    found, used = defaultdict(list), set()
    for start in sorted(set(ends) - inner):
        for index in ends[start]:
            if index in used or not inner & set(devices[index][1][:2]):
                continue
            net, units, nodes = start, [], []
            while True:
                used.add(index)
                a, b = devices[index][1][:2]
                units.append(devices[index][3])
                net = b if a == net else a
                if net not in inner:
                    break
                nodes.append(net)
                index = next(other for other in ends[net] if other != index)
            found[frozenset((start, net))].append((start, units, nodes))
    return found


def size(values, params, key):
    if key not in values:
        fail(f"a resistor has no {key}")
    return number(values[key], params)


def map_strings(magic, schematic, params):
    names = {}
    for key, chains in magic.items():
        if len(chains) != 1 or len(schematic.get(key, [])) != 1:
            fail(f"the resistor strings between {' and '.join(sorted(key))} do not pair up ({len(chains)} drawn, {len(schematic.get(key, []))} in the schematic)")
        (start, units, nodes), (own_start, own_units, own_nodes) = chains[0], schematic[key][0]
        if start != own_start:
            units, nodes = units[::-1], nodes[::-1]
        if len(units) != len(own_units):
            fail(f"the string from {own_start} has {len(units)} units drawn and {len(own_units)} in the schematic")
        for drawn, own in zip(units, own_units):
            for dimension in "wl":
                if abs(size(drawn, {}, dimension) / size(own, params, dimension) - 1) > Decimal("0.01"):
                    fail(f"a unit of the string from {own_start} has {dimension}={drawn[dimension]} drawn and {own[dimension]} in the schematic")
        names.update(zip(nodes, own_nodes))
    if unpaired := sorted(set(schematic) - set(magic), key=sorted):
        fail(f"the resistor string between {' and '.join(sorted(unpaired[0]))} is not drawn")
    return names


# REDUCTION

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cell", default="integrator1")
    parser.add_argument("--magic", default="build/extracted/integrator1.spice")
    parser.add_argument("--schematic", default="circuits/integrator1.spice")
    parser.add_argument("--out", default="build/extracted/integrator1_reduced.spice")
    args = parser.parse_args()
    for path in (args.magic, args.schematic):
        if not os.path.isfile(path):
            fail(f"{path} is missing")

    ports, params, own_devices, own_body = read_schematic(args.schematic, args.cell)
    drawn_ports, devices, capacitors, ties = read_magic(args.magic, args.cell)
    if drawn_ports != ports:
        fail(f"Magic's ports ({' '.join(drawn_ports)}) differ from the schematic's ({' '.join(ports)})")

    own_nets = set(ports) | {net for _, nets, _, _ in own_devices for net in nets}
    drawn_nets = {net for _, nets, _, _ in devices for net in nets} | {net for a, b, _ in capacitors for net in (a, b)}
    touched = {net for _, nets, _, _ in devices for net in nets}
    named = drawn_nets & own_nets

    # Magic leaves each resistor's body a net of its own, tied to ground through 1e15 Ohm.
    # The kit's model already holds the body's capacitance to the substrate, so the body
    # stays floating here, as in Magic's netlist, rather than being lumped onto the
    # resistor's ends. Its tie is BODY_TIE instead, because 1e-15 S is under ngspice's
    # pivot tolerance: Sparse then orders the matrix badly at the operating point, and the
    # modulator's transient took five times as long. At 1e12 Ohm the body floats above 100 Hz.
    bodies = drawn_nets - touched - own_nets
    if stray := sorted(ties - bodies):
        fail(f"Magic ties {stray[0]} to ground, but a device is on it")
    if loose := sorted(bodies - ties):
        fail(f"the net {loose[0]} touches no device and has no path to ground")

    drawn_inner = touched - own_nets
    own_inner = own_nets - named
    names = map_strings(strings(devices, drawn_inner), strings(own_devices, own_inner), params)
    if lost := sorted(drawn_inner - set(names)):
        fail(f"the net {lost[0]} lies in no resistor string that the schematic has")
    names |= {net: net for net in named | bodies}
    if len(set(names.values())) != len(names):
        fail("two of Magic's nets would take one name")

    # WIRING
    merged = defaultdict(Decimal)
    for a, b, farads in capacitors:
        a, b = sorted((names[a], names[b]))
        if a == b:
            fail(f"a capacitor of Magic's would join {a} to itself")
        merged[a, b] += farads
    whole, kept = sum(farads for *_, farads in capacitors), sum(merged.values())
    print(f"reduce: {kept * Decimal('1e15'):.2f} fF of wiring kept of Magic's {whole * Decimal('1e15'):.2f} fF, "
          f"in {len(merged)} capacitors from {len(capacitors)}; {len(drawn_inner)} string nets renamed, {len(bodies)} resistor bodies kept")
    if kept < whole:
        fail("capacitance was lost")

    lines = [f"* generated by layout/reduce.py from {args.magic} and {args.schematic}",
             f".subckt {args.cell} {' '.join(ports)}", *own_body, "", "* WIRING"]
    lines += [f"cw{n} {a} {b} {farads.normalize():E}" for n, ((a, b), farads) in enumerate(sorted(merged.items()))]
    lines += ["", "* RESISTOR BODIES"]
    lines += [f"rfloat{n} {net} 0 {BODY_TIE}" for n, net in enumerate(sorted(bodies))]
    lines += [f".ends {args.cell}", ""]
    temporary = args.out + ".part"
    with open(temporary, "w") as target:
        target.write("\n".join(lines))
    os.replace(temporary, args.out)
    print(f"reduce: wrote {args.out}")


if __name__ == "__main__":
    main()
