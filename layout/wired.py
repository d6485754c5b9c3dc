"""A cell's schematic, flattened, with the wiring capacitors of its Magic extraction.

python3 layout/wired.py SCHEMATIC CELL EXTRACTED OUT
"""

import re
import sys

KIT_PREFIX = "sky130_"
PARAMETER = re.compile(r"\{(\w+)\}")


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """{name: (ports, defaults, body lines)} of every .subckt in text."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current} has no .ends")
            name = words[1].lower()
            ports = [word.lower() for word in words[2:] if "=" not in word]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            cells[name] = (ports, defaults, [])
            current = name
        elif key == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][2].append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return cells


def flatten(cells, cell, prefix="", nets=None, values=None):
    """Leaf device lines of `cell` with instance paths joined by '_', as Magic names them."""
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell}")
    ports, defaults, body = cells[cell]
    nets = nets or {port: port for port in ports}
    values = {**defaults, **(values or {})}

    def net(name):
        name = name.lower()
        if name in nets:
            return nets[name]
        return "0" if name == "0" else prefix + name

    lines = []
    for line in body:
        words = line.split()
        name = words[0]
        if name[0].lower() != "x":
            raise NetlistError(f"{cell}: {name} is not a subcircuit instance")
        models = [index for index, word in enumerate(words[1:], 1) if "=" not in word
                  and (word.lower() in cells or word.lower().startswith(KIT_PREFIX))]
        if not models:
            raise NetlistError(f"{cell}: {name} names no known subcircuit or kit device")
        at = models[-1]
        model = words[at].lower()
        terminals = [net(word) for word in words[1:at]]
        parameters = dict(word.lower().split("=", 1) for word in words[at + 1:])
        parameters = {key: PARAMETER.sub(lambda match: values[match.group(1)], value)
                      for key, value in parameters.items()}
        if model in cells:
            inner_ports = cells[model][0]
            if len(inner_ports) != len(terminals):
                raise NetlistError(f"{cell}: {name} gives {len(terminals)} nets to {model}, which has {len(inner_ports)}")
            lines += flatten(cells, model, f"{prefix}{name.lower()}_", dict(zip(inner_ports, terminals)), parameters)
        else:
            path = f"{prefix}{name.lower()}" if prefix else name.lower()
            settings = " ".join(f"{key}={value}" for key, value in parameters.items())
            lines.append(f"X{path[1:] if path.startswith('x') else path} {' '.join(terminals)} {model} {settings}".rstrip())
    return lines


def base_model(model):
    return "sky130_fd_pr__res_high_po" if model.startswith("sky130_fd_pr__res_high_po") else model


def roles(model, count):
    """Terminal roles of a kit device; a transistor's drain and source, or a resistor's ends, are alike."""
    if "fet" in model and count == 4:
        return ("sd", "g", "sd", "b")
    if "res_" in model and count == 3:
        return ("end", "end", "body")
    if "cap_mim" in model and count == 2:
        return ("top", "bottom")
    if "cap_var" in model and count == 3:
        return ("g", "well", "b")
    raise NetlistError(f"no terminal roles for {model} with {count} terminals")


def connections(lines):
    """(base model, roles, nets) of every device line."""
    devices = []
    for line in lines:
        words = line.split()
        at = next((index for index, word in enumerate(words) if word.lower().startswith(KIT_PREFIX)), None)
        if at is None:
            raise NetlistError(f"device line {line!r} names no kit device")
        model = base_model(words[at].lower())
        nets = [word.lower() for word in words[1:at]]
        devices.append((model, roles(model, len(nets)), nets))
    return devices


def signature(net, devices, label):
    """What the devices on `net` are and what else they join, by role, with unnamed nets as '?'."""
    entries = set()
    for model, terminal_roles, nets in devices:
        for index, name in enumerate(nets):
            if name != net:
                continue
            others = tuple(sorted((terminal_roles[other], label(nets[other]))
                                  for other in range(len(nets)) if other != index))
            entries.add((model, terminal_roles[index], others))
    return frozenset(entries)


def name_unnamed(extracted_devices, schematic_devices, named):
    """Schematic names for the extraction's unnamed nets.

    Magic names a net after the schematic only where the match fixes it. Nets of identical
    units in parallel (the bank units of one bit) stay unnamed, because any order of the units
    matches. Each is named here by what its devices join, and where units are alike one pair
    is chosen and the rest follows from its neighbours, as a matcher does.
    """
    extracted_nets = {net for _, _, nets in extracted_devices for net in nets}
    schematic_nets = {net for _, _, nets in schematic_devices for net in nets}
    unknown = sorted(extracted_nets - named)
    free = sorted(schematic_nets - named)
    mapping = {}
    while unknown:
        known = {net: net for net in named} | mapping
        found = {}
        for net in unknown:
            found.setdefault(signature(net, extracted_devices, lambda n: known.get(n, "?")), []).append(net)
        wanted = {}
        for net in free:
            wanted.setdefault(signature(net, schematic_devices, lambda n: n if n in named or n in mapping.values()
                                        else "?"), []).append(net)
        pairs = []
        for key, nets in found.items():
            if len(wanted.get(key, [])) != len(nets):
                raise NetlistError(f"unnamed nets {nets} have no like nets in the schematic")
            if len(nets) == 1:
                pairs.append((nets[0], wanted[key][0]))
        if not pairs:
            key = min(found, key=lambda key: (len(found[key]), found[key]))
            pairs = [(found[key][0], wanted[key][0])]
        for net, name in pairs:
            mapping[net] = name
            unknown.remove(net)
            free.remove(name)
    return mapping


def extracted_cell(text, cell):
    """Ports, plain capacitor lines and device lines of `cell` in an extracted netlist."""
    cells = read_subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"the extraction has no subcircuit {cell}")
    ports, _, body = cells[cell]
    return ports, [line for line in body if line[0].lower() == "c"], [line for line in body if line[0].lower() == "x"]


def wired(schematic, cell, extracted):
    cells = read_subcircuits(schematic)
    devices = flatten(cells, cell)
    ports = cells[cell][0]
    extracted_ports, capacitors, extracted_lines = extracted_cell(extracted, cell)
    if extracted_ports != ports:
        raise NetlistError(f"the extraction's ports {extracted_ports} differ from the schematic's {ports}")
    schematic_devices = connections(devices)
    known = set(ports) | {"0"} | {net for _, _, nets in schematic_devices for net in nets}
    extracted_devices = connections(extracted_lines)
    mapping = name_unnamed(extracted_devices, schematic_devices, known & {net for _, _, nets in extracted_devices
                                                                         for net in nets})
    renamed, total = [], 0.0
    for line in capacitors:
        words = line.split()
        if len(words) != 4:
            raise NetlistError(f"capacitor line {line!r} is not 'name net net value'")
        nodes = [mapping.get(node.lower(), node.lower()) for node in words[1:3]]
        for node in nodes:
            if node not in known:
                raise NetlistError(f"the extraction's net {node} is not in the flattened schematic")
        total += float(words[3])
        renamed.append(f"{words[0]} {nodes[0]} {nodes[1]} {words[3]}")
    return ports, devices, renamed, total


def main(argv):
    if len(argv) != 5:
        print(__doc__.splitlines()[-1], file=sys.stderr)
        return 2
    schematic, cell, extracted, out = argv[1:]
    try:
        ports, devices, capacitors, total = wired(open(schematic).read(), cell.lower(), open(extracted).read())
    except (OSError, NetlistError, ValueError) as error:
        print(f"wired.py: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as stream:
        stream.write(f"* {cell}: {schematic} flattened, with the {len(capacitors)} wiring capacitors "
                     f"({total * 1e15:.1f} fF) of its Magic extraction; written by layout/wired.py\n")
        stream.write(f".subckt {cell} {' '.join(ports)}\n")
        stream.write("\n".join(devices + capacitors) + "\n")
        stream.write(f".ends {cell}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
