import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches/rdff"))

import rdff
from rdff import BenchError

BITS = (0, 1)
GROUPS = ("balloon", "save", "restore", "complement", "clock", "core")
KINDS = ("channel", "gate", "junction")

# the sum of the device terminal currents against the supply's own current
SPLIT_WINDOW = 0.01

RAILS = {"tvdd", "tvss", "vdd", "vss"}
CONTROLS = {"clk", "save", "restore"}
BALLOON = {"bl", "blb"}
COMPLEMENTS = {"saveb", "restoreb"}
CORE = {"a", "x", "b", "r", "d", "q"}
NAMED = RAILS | CONTROLS | BALLOON | COMPLEMENTS | CORE | {"clkb"}

KIT_MOS = re.compile(r"sg13_lv_[np]mos")
QUANTITIES = ("ctype", "sdint", "ide", "ise", "ige", "ibe", "igs", "igd", "igb", "ijs", "ijd", "igidl", "igisl", "iavl")


class Device:
    def __init__(self, name, nets, model):
        self.name = name
        self.drain, self.gate, self.source, self.body = nets
        self.model = model

    def channel(self):
        return (self.drain, self.source)

    def path(self, instance):
        return f"@n.{instance}.{self.name}.n{self.model}"


def base(net):
    return re.sub(r"__\d+$", "", net)


def nets_of(found):
    return sorted({net for device in found for net in (device.drain, device.gate, device.source, device.body)})


def balloon_pieces(found, name):
    nets = sorted({net for net in nets_of(found) if base(net) == name})
    if not nets:
        raise BenchError(f"no transistor of {rdff.CELL} on {name.upper()}")
    return nets


# netlist

def elements(netlist):
    lines = []
    for line in netlist.body():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def devices(netlist):
    found = []
    for line in elements(netlist):
        words = [word.lower() for word in line.split()]
        positional = [word for word in words if "=" not in word]
        kind = words[0][0]
        if kind == "c" and len(positional) == 4:
            continue
        if kind == "r" and len(positional) == 4 and base(positional[1]) == base(positional[2]):
            continue
        if kind == "x" and len(positional) == 6 and KIT_MOS.fullmatch(positional[5]):
            found.append(Device(words[0], positional[1:5], positional[5]))
            continue
        raise BenchError(f"{netlist.path}: cannot classify '{line}'")
    if not found:
        raise BenchError(f"{netlist.path}: no kit transistor in {rdff.CELL}")
    return found


# groups

def stacks(found):
    """devices joined through unnamed nets that only channel terminals touch"""
    gates = {base(device.gate) for device in found} | {base(device.body) for device in found}
    owner = list(range(len(found)))

    def root(index):
        while owner[index] != index:
            owner[index] = owner[owner[index]]
            index = owner[index]
        return index

    first = {}
    for index, device in enumerate(found):
        for net in map(base, device.channel()):
            if net in NAMED:
                continue
            if net in gates:
                raise BenchError(f"unknown net {net} drives a gate or a body, so {device.name} cannot be classified")
            if net in first:
                owner[root(index)] = root(first[net])
            else:
                first[net] = index
    joined = {}
    for index, device in enumerate(found):
        joined.setdefault(root(index), []).append(device)
    return list(joined.values())


def group_of(stack):
    names = " ".join(device.name for device in stack)
    outputs = {base(net) for device in stack for net in device.channel()} & (NAMED - RAILS)
    gates = {base(device.gate) for device in stack}
    if outputs and outputs <= BALLOON:
        if gates & CORE:
            return "save"
        if gates & BALLOON and gates <= BALLOON | CONTROLS | COMPLEMENTS:
            return "balloon"
    if outputs & CORE and gates & BALLOON:
        return "restore"
    if outputs and outputs <= COMPLEMENTS and gates <= {"save", "restore"}:
        return "complement"
    if outputs == {"clkb"} and gates == {"clk"}:
        return "clock"
    # the inverter on B is cut while RESTORE is high
    if outputs and outputs <= CORE and gates <= CORE | {"clk", "clkb", "restore", "restoreb"}:
        return "core"
    raise BenchError(f"cannot classify {names}: channel on {' '.join(sorted(outputs)) or 'rails only'}, "
                     f"gates on {' '.join(sorted(gates))}")


def classify(found):
    return {device.name: group_of(stack) for stack in stacks(found) for device in stack}


# deck

def node(net, bit):
    """the name of a cell net in the deck, or None for a port held by a source"""
    if net == "q":
        return f"q{bit}"
    if net == "tvdd":
        return f"tvdd{bit}"
    if net in rdff.PORTS:
        return None
    return f"xbit{bit}.{net}"


def deck(netlist, header, corner, vdd, found):
    ports = {"d": "d", "clk": "clk", "save": "save", "restore": "restore", "tvss": "0", "vdd": "vdd", "vss": "0"}
    lines = [f"{rdff.CELL} TVDD current in sleep, stored 0 and 1, {corner}",
             f".include {header}", f".include {netlist.path}",
             "vvdd vdd 0 0", "vd d 0 0", "vclk clk 0 0", "vsave save 0 0", "vrestore restore 0 0"]
    nodesets = []
    for bit in BITS:
        nets = dict(ports, q=f"q{bit}", tvdd=f"tvdd{bit}")
        lines += [f"vtvdd{bit} tvdd{bit} 0 {vdd}",
                  f"xbit{bit} {' '.join(nets[port] for port in rdff.PORTS)} {rdff.CELL}"]
        for name, level in (("bl", bit), ("blb", 1 - bit)):
            nodesets += [f"v(xbit{bit}.{piece})={level * vdd:g}" for piece in balloon_pieces(found, name)]
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "op"]
    for bit in BITS:
        lines.append(f"print i(vtvdd{bit})")
        lines += [f"print v({node(net, bit)})" for net in nets_of(found) if node(net, bit)]
        lines += [f"print {device.path(f'xbit{bit}')}[{quantity}]" for device in found for quantity in QUANTITIES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def readings(log):
    table = {}
    for name, text in re.findall(r"^(\S+) = (.*)$", log, re.M):
        table.setdefault(name, []).append(text)
    return table


def value(table, name, where):
    found = table.get(name, [])
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} values of {name}")
    return rdff.number(found[0], f"{where}: {name}")


# split

def terminal_parts(read):
    """(terminal, kind, current into the terminal) of one device. Tunnelling through the oxide is gate
    current at whichever terminal it enters, leakage from drain or source into the body (junction,
    gate-induced and avalanche) is junction current, and the rest is channel current."""
    # the model reports in NMOS sense, and in the order of drain and source that it has chosen
    sign = read["ctype"]
    inner = {"drain": "drain", "source": "source"}
    if read["sdint"] < 0:
        inner = {"drain": "source", "source": "drain"}
    drain_gate = -read["igd"]
    drain_junction = read["iavl"] + read["igidl"] - read["ijd"]
    source_gate = -read["igs"]
    source_junction = read["igisl"] - read["ijs"]
    parts = [("drain", "gate", drain_gate), ("drain", "junction", drain_junction),
             ("drain", "channel", read["ide"] - drain_gate - drain_junction),
             ("source", "gate", source_gate), ("source", "junction", source_junction),
             ("source", "channel", read["ise"] - source_gate - source_junction),
             ("gate", "gate", read["ige"]),
             ("body", "gate", -read["igb"]), ("body", "junction", read["ibe"] + read["igb"])]
    return [(inner.get(terminal, terminal), kind, sign * current) for terminal, kind, current in parts]


def high_nets(table, found, vdd, bit, where):
    """TVDD and every net that sits within the rail window of it"""
    high = {"tvdd"}
    for net in nets_of(found):
        name = node(net, bit)
        if name and name != f"tvdd{bit}" and rdff.at_rail(value(table, f"v({name})", where), 1, vdd):
            high.add(net)
    return high


def split(table, found, groups, high, bit, where):
    """Every device's current into its terminals on the high nets. Capacitors carry no current at DC,
    so these parts add up to the TVDD current whichever nets are taken as high."""
    parts = {(group, kind): 0.0 for group in GROUPS for kind in KINDS}
    for device in found:
        path = device.path(f"xbit{bit}")
        read = {quantity: value(table, f"{path}[{quantity}]", where) for quantity in QUANTITIES}
        expected = -1 if device.model.endswith("pmos") else 1
        if read["ctype"] != expected:
            raise BenchError(f"{where}: {device.name} is an {device.model} of ctype {read['ctype']:g}")
        for terminal, kind, current in terminal_parts(read):
            if getattr(device, terminal) in high:
                parts[groups[device.name], kind] += current
    return parts


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set")
    settings = {name: os.environ[name] for name in names}
    vdd = rdff.number(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g}")
    header = pathlib.Path(settings["SIGNOFF_HEADER"]).resolve()
    if not header.is_file():
        raise BenchError(f"no header at {header}")
    return settings, vdd, header


def main():
    settings, vdd, header = environment()
    netlist = rdff.Netlist(pathlib.Path(settings["SIGNOFF_NETLIST"]).resolve())
    found = devices(netlist)
    groups = classify(found)
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "op"
    table = readings(rdff.run(folder, deck(netlist, header, settings["SIGNOFF_CORNER"], vdd, found), ROOT))

    currents, figures = {}, []
    for bit in BITS:
        where = f"{folder}, stored {bit}"
        for name, level in (("bl", bit), ("blb", 1 - bit)):
            for piece in balloon_pieces(found, name):
                volts = value(table, f"v(xbit{bit}.{piece})", where)
                if not rdff.at_rail(volts, level, vdd):
                    raise BenchError(f"{where}: {piece.upper()} at {volts:.4g} V, not within "
                                     f"{rdff.RAIL_WINDOW:.0%} of {level * vdd:g} V")
        total = -value(table, f"i(vtvdd{bit})", where)
        high = high_nets(table, found, vdd, bit, where)
        print(f"stored {bit}: nets at the TVDD level {' '.join(sorted(high))}")
        parts = split(table, found, groups, high, bit, where)
        summed = sum(parts.values())
        if not total > 0 or abs(summed / total - 1) > SPLIT_WINDOW:
            raise BenchError(f"{where}: the device currents add up to {summed * 1e9:.6g} nA against "
                             f"{total * 1e9:.6g} nA from TVDD, more than {SPLIT_WINDOW:.0%} apart")
        currents[bit] = total
        figures += [(f"bit{bit}_current_na", total), (f"bit{bit}_split_na", summed)]
        figures += [(f"bit{bit}_{kind}_na", sum(parts[group, kind] for group in GROUPS)) for kind in KINDS]
        figures += [(f"bit{bit}_{group}_{kind}_na", parts[group, kind]) for group in GROUPS for kind in KINDS]

    worst = max(BITS, key=lambda bit: currents[bit])
    print(f"worst_bit = {worst}")
    for name, current in [("bit_current_na", currents[worst])] + figures:
        # adding zero turns a rounded -0 into 0
        print(f"{name} = {round(current * 1e9, 6) + 0.0:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"sleep_leak: {error}", file=sys.stderr)
        sys.exit(1)
