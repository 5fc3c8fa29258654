import math
import os
import pathlib
import re
import subprocess

CELL = "zarth_rdff_1"
PORTS = ("d", "clk", "save", "restore", "q", "tvdd", "tvss", "vdd", "vss")
KIT = "ihp-sg13g2"
CORNERS = {
    "tt_1p20V_25C": ("tt", 1.20, 25),
    "ss_1p08V_125C": ("ss", 1.08, 125),
}

# clock slews of the liberty index, 20 to 80 percent
SLEWS_NS = (0.0186, 2.5074)
LOADS_PF = (0.0, 0.3)
FAST_RAMP_NS = SLEWS_NS[0] / 0.6

TAU_RISE = 10e-12
TAU_FALL = 100e-12
BRACKET_FC = (1.0, 300.0)
BISECTION_STEPS = 12
STRIKE_FC = 10.0

RAIL_WINDOW = 0.10
CHARGE_WINDOW = 0.02


class BenchError(Exception):
    pass


# netlist

class Netlist:
    def __init__(self, path):
        self.path = pathlib.Path(path)
        if not self.path.is_file():
            raise BenchError(f"no netlist at {self.path}")
        self.lines = self.path.read_text().splitlines()
        self.start, self.end = self._find_cell()
        self.nodes = self._count_nodes()

    def _find_cell(self):
        start = None
        for index, line in enumerate(self.lines):
            words = line.split()
            if not words:
                continue
            if start is None and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == CELL:
                start = index
            elif start is not None and words[0].lower() == ".ends":
                break
        else:
            raise BenchError(f"{self.path}: no complete .subckt {CELL}")
        ports = self.lines[start].split()[2:]
        follow = start + 1
        while follow < index and self.lines[follow].startswith("+"):
            ports += self.lines[follow][1:].split()
            follow += 1
        ports = [port.lower() for port in ports if "=" not in port]
        if tuple(ports) != PORTS:
            raise BenchError(f"{self.path}: ports of {CELL} are {' '.join(ports)}, expected {' '.join(PORTS)}")
        return start, index

    def body(self):
        return self.lines[self.start + 1:self.end]

    def _count_nodes(self):
        counts = {}
        for line in self.body():
            words = line.split()
            if not words or words[0][0] in "*.+":
                continue
            for word in words[1:]:
                if "=" not in word:
                    counts[word.lower()] = counts.get(word.lower(), 0) + 1
        return counts

    def node(self, name):
        # an extracted net can be split into NAME__N pieces, so take the piece on most terminals
        name = name.lower()
        if name in self.nodes:
            return name
        pieces = sorted(node for node in self.nodes if node.startswith(name + "__"))
        if not pieces:
            raise BenchError(f"{self.path}: no net {name} in {CELL}")
        return max(pieces, key=lambda piece: self.nodes[piece])

    def pieces(self, name):
        name = name.lower()
        return {node for node in self.nodes if node == name or node.startswith(name + "__")}

    def with_lines(self, extra):
        lines = self.lines[:self.end] + extra + self.lines[self.end:]
        return "\n".join(lines) + "\n"


def transistors(netlist):
    """(line index, words) of every kit transistor of the cell"""
    found = []
    for index in range(netlist.start + 1, netlist.end):
        words = netlist.lines[index].split()
        if len(words) >= 6 and words[0][0].lower() in "xm" and words[5].lower().startswith("sg13_lv_"):
            found.append((index, words))
    return found


def stacks_from(netlist, nodes):
    """(line indices, far net) of each run of devices in series from a diffusion on nodes, followed through
    every net that joins exactly two diffusions and no gate or port"""
    devices = transistors(netlist)
    ends, gates = {}, set()
    for _, words in devices:
        for net in (words[1].lower(), words[3].lower()):
            ends.setdefault(net, []).append(words)
        gates.add(words[2].lower())

    def inner(net):
        return len(ends.get(net, [])) == 2 and net not in gates and net not in PORTS

    line_of = {id(words): index for index, words in devices}
    stacks = []
    for index, words in devices:
        diffusions = [words[1].lower(), words[3].lower()]
        if sum(net in nodes for net in diffusions) != 1:
            continue
        current, net = words, diffusions[1] if diffusions[0] in nodes else diffusions[0]
        lines = [index]
        while inner(net):
            current = next((other for other in ends[net] if other is not current), None)
            if current is None:
                break
            lines.append(line_of[id(current)])
            net = current[3].lower() if current[1].lower() == net else current[1].lower()
        stacks.append((lines, net))
    return stacks


def restore_from_bl(netlist):
    """The netlist with the BLB-gated devices of the RESTORE stacks gated by BL, so that a restore writes
    the inverse. The stacks are found by connection from A, so either order of a stack is planted."""
    blb_nodes, bl = netlist.pieces("blb"), netlist.node("bl")
    lines = list(netlist.lines)
    moved = 0
    for index in sorted({index for lines, _ in stacks_from(netlist, netlist.pieces("a")) for index in lines}):
        words = lines[index].split()
        if words[2].lower() in blb_nodes:
            words[2] = bl
            lines[index] = " ".join(words)
            moved += 1
    if moved < 2:
        raise BenchError(f"{netlist.path}: {moved} restore devices gated by BLB in stacks from A, expected at least 2")
    return "\n".join(lines) + "\n"


# decks

def spiceinit(root):
    source = pathlib.Path(root) / "benches/review/.spiceinit"
    if not source.is_file():
        raise BenchError(f"no {source}")
    return source.read_text()


def header(title, corner, include=None, kit=KIT):
    process, _, temperature = CORNERS[corner]
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    models = pathlib.Path(os.environ["PDK_ROOT"]) / kit / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise BenchError(f"no model library at {models}")
    text = f"{title}\n.lib {models} mos_{process}\n.temp {temperature}\n"
    return text + (f".include {include}\n" if include else "")


def supplies(corner, awake=True):
    vdd = CORNERS[corner][1]
    return (f"vvdd vdd 0 {vdd if awake else 0}\nvtvdd tvdd 0 {vdd}\n"
            f"xdut d clk save restore q tvdd 0 vdd 0 {CELL}\n")


def pwl(vdd, start, edges):
    """edges are (time_ns, level, ramp_ns), each ramp starting at its time"""
    points = [(0.0, start)]
    level = start
    for time, new, ramp in sorted(edges):
        if time < points[-1][0]:
            raise BenchError(f"edge at {time} ns overlaps the one before")
        points += [(time, level), (time + ramp, new)]
        level = new
    return "pwl(" + " ".join(f"{time:.6g}n {level * vdd:.6g}" for time, level in points) + ")"


def measures(lines):
    """lines of (name, meas text); every figure is echoed as name = value"""
    text = "".join(f"meas tran {name} {meas}\n" for name, meas in lines)
    return text + "".join(f'echo "{name} = $&{name}"\n' for name, _ in lines)


def capture_deck(corner, netlist, include, new, slew_ns, load_pf):
    vdd = CORNERS[corner][1]
    old = 1 - new
    ramp = slew_ns / 0.6
    rise_old = 1.0
    fall_old = rise_old + ramp + 2.0
    d_change = fall_old + ramp + 6.0
    rise_new = d_change + 2.0
    fall_new = rise_new + ramp + 2.0
    read = fall_new + ramp + 10.0
    a = netlist.node("a")
    clk = pwl(vdd, 0, [(rise_old, 1, ramp), (fall_old, 0, ramp), (rise_new, 1, ramp), (fall_new, 0, ramp)])
    data = pwl(vdd, old, [(d_change, new, FAST_RAMP_NS)])
    load = f"cload q 0 {load_pf}p\n" if load_pf > 0 else ""
    title = f"{CELL} capture of {new} over {old}, {corner}, clock slew {slew_ns} ns, {load_pf} pF on Q"
    return (header(title, corner, include) + supplies(corner) +
            f"vclk clk 0 {clk}\nvd d 0 {data}\nvsave save 0 0\nvrestore restore 0 0\n{load}"
            ".control\n"
            f"tran 5p {read + 0.5:.6g}n 0 5p\n" +
            measures([("q_old", f"find v(q) at={rise_new:.6g}n"),
                      ("a_old", f"find v(xdut.{a}) at={rise_new:.6g}n"),
                      ("q_new", f"find v(q) at={read:.6g}n"),
                      ("a_new", f"find v(xdut.{a}) at={read:.6g}n")]) +
            ".endc\n.end\n")


def injection(node, rail_high, start_ns):
    """Lines for the cell body: a double-exponential pulse of charge qinj towards the opposite rail
    of the node, through a sense source so that the charge can be integrated."""
    current = f"{{qinj/{TAU_FALL - TAU_RISE:.6g}}}"
    ends = "zarth_inject 0" if rail_high else "0 zarth_inject"
    shape = f"exp(0 {current} {start_ns}n {TAU_RISE:.6g} {start_ns}n {TAU_FALL:.6g})"
    return [f"vinject {node} zarth_inject 0", f"iinject {ends} {shape}"]


def hold_deck(corner, include, title, state, control):
    """the core holds state with CLK low after one falling edge, SAVE and RESTORE low"""
    vdd = CORNERS[corner][1]
    clk = pwl(vdd, 1, [(1.0, 0, FAST_RAMP_NS)])
    return (header(title, corner, include) + supplies(corner) +
            f"vclk clk 0 {clk}\nvd d 0 {state * vdd}\nvsave save 0 0\nvrestore restore 0 0\n"
            + control + ".end\n")


def sleep_deck(corner, netlist, include, title, bit, control):
    """VDD, D, CLK, SAVE and RESTORE at 0 V and TVDD at the supply, with the balloon set to bit"""
    vdd = CORNERS[corner][1]
    bl, blb = netlist.node("bl"), netlist.node("blb")
    return (header(title, corner, include) + supplies(corner, awake=False) +
            "vclk clk 0 0\nvd d 0 0\nvsave save 0 0\nvrestore restore 0 0\n"
            f".nodeset v(xdut.{bl})={bit * vdd:.6g} v(xdut.{blb})={(1 - bit) * vdd:.6g}\n"
            + control + ".end\n")


# the balloon nodes are struck in sleep, the core nodes in hold
PARTNERS = {"bl": "blb", "blb": "bl"}
STRIKE_NS = 2.0
SLEEP_STRIKE_NS = 0.5
# a charge close to the critical one leaves the extracted loop near its balance point for a few ns at ss,
# so the bit is read well after that
SETTLE_NS = 10.0
MAX_STEP = "2p"


def asleep(node):
    return node in PARTNERS


def strike_time(node):
    return SLEEP_STRIKE_NS if asleep(node) else STRIKE_NS


def balloon_bit(node, state):
    """the bit of BL while node holds state"""
    return state if node == "bl" else 1 - state


def bisection_deck(corner, netlist, include, node, state, bracket_fc=BRACKET_FC, steps=BISECTION_STEPS):
    """A core node is read with Q, which holds the same bit, and a balloon node with its partner, which
    holds the other."""
    vdd = CORNERS[corner][1]
    probe = netlist.node(node)
    read = strike_time(node) + SETTLE_NS
    flips = "lt" if state else "gt"
    low, high = (charge * 1e-15 for charge in bracket_fc)
    if asleep(node):
        witness, witness_probe, decider = "partner", f"v(xdut.{netlist.node(PARTNERS[node])})", "node_end"
    else:
        witness, witness_probe, decider = "q", "v(q)", "q_end"

    def step(variable):
        return (f"alterparam qinj = ${variable}\nreset\n"
                f"tran 1p {read + 0.5:.6g}n 0 {MAX_STEP}\n"
                f"meas tran {witness}_end find {witness_probe} at={read:.6g}n\n"
                f"meas tran node_end find v(xdut.{probe}) at={read:.6g}n\n"
                f'echo "step qinj = ${variable} {witness}_end = $&{witness}_end node_end = $&node_end"\n'
                f"let flipped = {decider} {flips} {vdd / 2:.6g}\n")

    control = (".param qinj=1f\n.control\n"
               f"set low = {low:.6g}\nset high = {high:.6g}\n"
               + step("low") + 'set low_flipped = "$&flipped"\n'
               + step("high") + 'set high_flipped = "$&flipped"\n'
               # vectors live in the plot of their own analysis, so the decisions are kept as variables
               + "if ($low_flipped eq 0) and ($high_flipped eq 1)\n"
               f"repeat {steps}\n"
               "let middle = ($low + $high) / 2\n"
               'set middle = "$&middle"\n'
               + step("middle") +
               "if flipped\nset high = $middle\nelse\nset low = $middle\nend\n"
               "end\nend\n.endc\n")
    if asleep(node):
        title = f"{CELL} critical charge of {node.upper()} holding {state} in sleep, {corner}"
        return sleep_deck(corner, netlist, include, title, balloon_bit(node, state), control)
    title = f"{CELL} critical charge of {node.upper()} holding {state}, {corner}"
    return hold_deck(corner, include, title, state, control)


def strike_deck_at(corner, netlist, include, node, state, charge_fc):
    """one strike of a fixed charge on a core node, echoed as a bisection step"""
    probe = netlist.node(node)
    read = STRIKE_NS + SETTLE_NS
    control = (f".param qinj={charge_fc:.6g}f\n.control\n"
               f"tran 1p {read + 0.5:.6g}n 0 {MAX_STEP}\n"
               f"meas tran q_end find v(q) at={read:.6g}n\n"
               f"meas tran node_end find v(xdut.{probe}) at={read:.6g}n\n"
               f'echo "step qinj = {charge_fc * 1e-15:.6g} q_end = $&q_end node_end = $&node_end"\n'
               ".endc\n")
    title = f"{CELL} strike of {charge_fc:.4g} fC on {node.upper()} holding {state}, {corner}"
    return hold_deck(corner, include, title, state, control)


def charge_deck(corner, netlist, include, node, state, charge_fc):
    read = strike_time(node) + SETTLE_NS
    control = (f".param qinj={charge_fc}f\n.control\n"
               f"tran 1p {read + 0.5:.6g}n 0 {MAX_STEP}\n" +
               measures([("q_integral", f"integ i(v.xdut.vinject) from=0 to={read:.6g}n")]) +
               ".endc\n")
    if asleep(node):
        title = f"{CELL} charge of a {charge_fc} fC pulse into {node.upper()} in sleep, {corner}"
        return sleep_deck(corner, netlist, include, title, balloon_bit(node, state), control)
    title = f"{CELL} charge of a {charge_fc} fC pulse into {node.upper()}, {corner}"
    return hold_deck(corner, include, title, state, control)


# retention sequence, in ns: the balloon is first saved at the inverse, so that the second SAVE
# must overwrite it whatever the operating point left there
FIRST_SAVE_READ = 4.9
CORE_READ = 16.9
RESTORE_AT = 18.0
END_READ = 24.0


def retention_waves(vdd, saved, restore, d_last):
    ramp = FAST_RAMP_NS
    other = 1 - saved
    clk = pwl(vdd, 1, [(1.0, 0, ramp), (6.0, 1, ramp), (8.0, 0, ramp), (13.0, 1, ramp), (15.0, 0, ramp)])
    data = [(5.0, saved, ramp), (12.0, other, ramp)] + ([(16.0, d_last, ramp)] if d_last != other else [])
    save = pwl(vdd, 0, [(2.0, 1, ramp), (4.0, 0, ramp), (9.0, 1, ramp), (11.0, 0, ramp)])
    restore = pwl(vdd, 0, [(RESTORE_AT, 1, ramp), (RESTORE_AT + 2.0, 0, ramp)]) if restore else "0"
    return (f"vclk clk 0 {clk}\nvd d 0 {pwl(vdd, other, data)}\n"
            f"vsave save 0 {save}\nvrestore restore 0 {restore}\n")


def set_up_measures(netlist):
    bl = netlist.node("bl")
    return [("bl_first", f"find v(xdut.{bl}) at={FIRST_SAVE_READ:.6g}n"),
            ("q_before", f"find v(q) at={CORE_READ:.6g}n"),
            ("bl_before", f"find v(xdut.{bl}) at={CORE_READ:.6g}n")]


def restore_deck(corner, netlist, include, saved, restore=True):
    vdd = CORNERS[corner][1]
    a = netlist.node("a")
    title = f"{CELL} restore of {saved} against the loop, {corner}" + ("" if restore else ", no RESTORE pulse")
    return (header(title, corner, include) + supplies(corner) +
            retention_waves(vdd, saved, restore, 1 - saved) +
            f".control\ntran 5p {END_READ + 0.5:.6g}n 0 5p\n" +
            measures(set_up_measures(netlist) +
                     [("a_end", f"find v(xdut.{a}) at={END_READ:.6g}n"),
                      ("q_end", f"find v(q) at={END_READ:.6g}n")]) +
            ".endc\n.end\n")


def strike_deck(corner, netlist, include, node, charge_fc=STRIKE_FC):
    """balloon at 1, core at 0 and D at 1 with CLK low, the node struck towards TVSS at RESTORE_AT"""
    vdd = CORNERS[corner][1]
    a, bl, blb, struck = netlist.node("a"), netlist.node("bl"), netlist.node("blb"), netlist.node(node)
    title = f"{CELL} {charge_fc} fC strike on {node.upper()}, balloon at 1, core at 0, {corner}"
    window = f"from={RESTORE_AT - 0.5:.6g}n to={END_READ:.6g}n"
    return (header(title, corner, include) + supplies(corner) + f".param qinj={charge_fc}f\n" +
            retention_waves(vdd, 1, False, 1) +
            # with MAX_STEP the transient aborts at the last edge of D, so this deck keeps 1 ps
            f".control\ntran 1p {END_READ + 0.5:.6g}n 0 1p\n" +
            measures(set_up_measures(netlist) +
                     [("node_least", f"min v(xdut.{struck}) {window}"),
                      ("bl_least", f"min v(xdut.{bl}) {window}"),
                      ("blb_most", f"max v(xdut.{blb}) {window}"),
                      ("a_most", f"max v(xdut.{a}) {window}"),
                      ("q_end", f"find v(q) at={END_READ:.6g}n"),
                      ("bl_end", f"find v(xdut.{bl}) at={END_READ:.6g}n")]) +
            ".endc\n.end\n")


SLEEP_WATCH_NS = 6.0


def sleep_strike_deck(corner, netlist, include, node, charge_fc=STRIKE_FC):
    """balloon at 1 in sleep, the node struck towards TVSS at SLEEP_STRIKE_NS"""
    a, bl, blb, struck = netlist.node("a"), netlist.node("bl"), netlist.node("blb"), netlist.node(node)
    before = SLEEP_STRIKE_NS - 0.1
    end = SLEEP_STRIKE_NS + SLEEP_WATCH_NS
    window = f"from={before:.6g}n to={end:.6g}n"
    title = f"{CELL} {charge_fc} fC strike on {node.upper()} in sleep, balloon at 1, {corner}"
    control = (f".param qinj={charge_fc}f\n.control\ntran 1p {end + 0.5:.6g}n 0 {MAX_STEP}\n" +
               measures([("bl_before", f"find v(xdut.{bl}) at={before:.6g}n"),
                         ("blb_before", f"find v(xdut.{blb}) at={before:.6g}n"),
                         ("a_before", f"find v(xdut.{a}) at={before:.6g}n"),
                         ("node_least", f"min v(xdut.{struck}) {window}"),
                         ("bl_least", f"min v(xdut.{bl}) {window}"),
                         ("blb_most", f"max v(xdut.{blb}) {window}"),
                         ("a_most", f"max v(xdut.{a}) {window}"),
                         ("bl_end", f"find v(xdut.{bl}) at={end:.6g}n"),
                         ("blb_end", f"find v(xdut.{blb}) at={end:.6g}n")]) +
               ".endc\n")
    return sleep_deck(corner, netlist, include, title, 1, control)


def pulse_peak_fraction():
    """peak of exp(-t/tau_fall) - exp(-t/tau_rise)"""
    time = TAU_RISE * TAU_FALL / (TAU_FALL - TAU_RISE) * math.log(TAU_FALL / TAU_RISE)
    return math.exp(-time / TAU_FALL) - math.exp(-time / TAU_RISE)


PROBE_HZ = 1e9
# the nodes of the hold strike: balloon at 1, core at 0
HOLD_STRIKE_LEVELS = {"bl": 1, "blb": 0, "a": 0, "r": 0, "x": 1, "b": 1}


def capacitance_deck(corner, netlist, include, node):
    """The capacitance of node, from the imaginary part of its admittance at PROBE_HZ, at the operating point
    of the hold strike (D at 1, CLK, SAVE and RESTORE low)."""
    vdd = CORNERS[corner][1]
    probe = netlist.node(node)
    nodeset = " ".join(f"v(xdut.{netlist.node(name)})={level * vdd:.6g}" for name, level in HOLD_STRIKE_LEVELS.items())
    levels = "".join(f'let level = v(xdut.{netlist.node(name)})\necho "{name}_level = $&level"\n'
                     for name in ("bl", "a"))
    title = f"{CELL} capacitance of {node.upper()} in the hold strike, {corner}"
    return (header(title, corner, include) + supplies(corner) +
            f"vclk clk 0 0\nvd d 0 {vdd}\nvsave save 0 0\nvrestore restore 0 0\n"
            f"iprobe 0 xdut.{probe} dc 0 ac 1\n"
            f".nodeset {nodeset}\n"
            ".control\nop\n" + levels +
            f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}\n"
            f"let node_capacitance = imag(1 / v(xdut.{probe})) / (2 * pi * {PROBE_HZ:g})\n"
            'echo "node_capacitance = $&node_capacitance"\n'
            ".endc\n.end\n")


THRESHOLD_CURRENT = 1e-6
LUMP_STRIKE_NS = 0.1
LUMP_END_NS = 1.5


def on_device_deck(corner, netlist, node, gate, capacitance):
    """The PMOS fingers that hold node high while gate is low, copied out of the cell: first the gate swept
    with the full supply across them, then the drain with the gate at 0 V. Then the fingers hold a lumped
    node of the given capacitance (F) against the pulse, once at STRIKE_FC and in a bisection of the least
    charge whose drop reaches the threshold."""
    vdd = CORNERS[corner][1]
    node_pieces, gate_pieces = netlist.pieces(node), netlist.pieces(gate)
    fingers = []
    for words in (line.split() for line in netlist.body()):
        if len(words) < 6 or words[0][0].lower() not in "xm" or words[5].lower() != "sg13_lv_pmos":
            continue
        if words[2].lower() in gate_pieces and (words[1].lower() in node_pieces or words[3].lower() in node_pieces):
            fingers.append(" ".join(words[5:]))
    if not fingers:
        raise BenchError(f"{netlist.path}: no sg13_lv_pmos from {gate.upper()} on {node.upper()}")
    if not capacitance > 0:
        raise BenchError(f"{netlist.path}: a node capacitance of {capacitance:g} F")
    devices = "".join(f"xdrain{index} drain 0 tvdd tvdd {finger}\nxgate{index} full gate tvdd tvdd {finger}\n"
                      f"xlump{index} lump 0 tvdd tvdd {finger}\n"
                      for index, finger in enumerate(fingers))
    pulse = (f"exp(0 {{qinj/{TAU_FALL - TAU_RISE:.6g}}} {LUMP_STRIKE_NS}n {TAU_RISE:.6g} "
             f"{LUMP_STRIKE_NS}n {TAU_FALL:.6g})")
    low, high = (charge * 1e-15 for charge in BRACKET_FC)

    def lumped(variable):
        return (f"alterparam qinj = ${variable}\nreset\n"
                f"tran 1p {LUMP_END_NS:g}n 0 1p\n"
                "meas tran lump_least min v(lump)\n"
                f"let drop = {vdd} - lump_least\n")

    def step(variable):
        return (lumped(variable) +
                f'echo "opening qinj = ${variable} drop = $&drop"\n'
                "let opened = drop ge $threshold\n")

    title = f"{CELL} PMOS holding {node.upper()} high, {corner}"
    return (header(title, corner) +
            f"vtvdd tvdd 0 {vdd}\nvdrain drain 0 {vdd}\nvgate gate 0 {vdd}\nvfull full 0 0\n" + devices +
            f"clump lump 0 {capacitance:.6g}\niinject lump 0 {pulse}\n.param qinj={STRIKE_FC:g}f\n"
            ".control\n"
            f"dc vgate {vdd} 0 -1m\n"
            f"meas dc gate_on when i(vfull)={THRESHOLD_CURRENT:g} cross=1\n"
            f"let threshold = {vdd} - gate_on\n"
            'echo "threshold = $&threshold"\n'
            # each analysis opens a new plot, so the threshold is carried as a variable
            'set drain_open = "$&gate_on"\n'
            'set threshold = "$&threshold"\n'
            f"dc vdrain {vdd} 0 -1m\n"
            # the end point is read by index, because at=0 can fall just past the last swept point
            "let currents = i(vdrain)\n"
            "let i_saturated = currents[length(currents) - 1]\n"
            "meas dc i_open find i(vdrain) at=$drain_open\n"
            'echo "i_saturated = $&i_saturated"\n'
            'echo "i_open = $&i_open"\n'
            f"set strike = {STRIKE_FC * 1e-15:.6g}\n"
            + lumped("strike") +
            'echo "lumped_drop = $&drop"\n'
            f"set low = {low:.6g}\nset high = {high:.6g}\n"
            + step("low") + 'set low_opened = "$&opened"\n'
            + step("high") + 'set high_opened = "$&opened"\n'
            "if ($low_opened eq 0) and ($high_opened eq 1)\n"
            f"repeat {BISECTION_STEPS}\n"
            "let middle = ($low + $high) / 2\n"
            'set middle = "$&middle"\n'
            + step("middle") +
            "if opened\nset high = $middle\nelse\nset low = $middle\nend\n"
            "end\nend\n"
            ".endc\n.end\n")


# runs

def run(folder, deck, root, cell_text=None, ngspice="ngspice"):
    """Runs one deck in its own folder and returns the log. cell_text, when given, is written
    as cell.spice beside the deck."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(root))
    if cell_text is not None:
        (folder / "cell.spice").write_text(cell_text)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([str(ngspice), "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except OSError as error:
        raise BenchError(f"cannot start ngspice in {folder}: {error}")
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} in {folder}")
    check_log(log, folder)
    return log


def check_log(log, where):
    # ngspice exits with 0 after a failed measure or an aborted transient, so the log is read for both
    errors = re.findall(r"^\s*(Error.*|.* failed!)\s*$", log, re.M)
    errors += re.findall(r"Timestep too small.*|simulation\(s\) aborted", log)
    if errors:
        raise BenchError(f"ngspice reports '{errors[0].strip()}' in {where}")


def figures(log, names, where):
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (.*)$", log, re.M)
        if len(found) != 1:
            raise BenchError(f"{where}: {len(found)} lines of {name}")
        values[name] = number(found[0], f"{where}: {name}")
    return values


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: cannot read '{text.strip()}'")
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: cannot read '{text.strip()}'")
    return value


# judgement

def at_rail(value, level, vdd, window=RAIL_WINDOW):
    """value lies within window of the rail of level (0 or 1)"""
    return value >= (1 - window) * vdd if level else value <= window * vdd


def charge_agrees(measured, analytic, window=CHARGE_WINDOW):
    if not analytic > 0:
        return False
    return abs(measured / analytic - 1) <= window


def flipped(record, state, vdd, where, partner=False):
    """Whether a strike of (charge, witness end, node end) flipped a node that held state. The witness is Q,
    which holds the node's bit, or the balloon partner, which holds the other."""
    charge, witness_end, node_end = record
    witness = 1 - state if partner else state
    if at_rail(witness_end, 1 - witness, vdd) and at_rail(node_end, 1 - state, vdd):
        return True
    if at_rail(witness_end, witness, vdd) and at_rail(node_end, state, vdd):
        return False
    name = "partner" if partner else "Q"
    raise BenchError(f"{where}: undecided at {charge * 1e15:.4g} fC, {name} {witness_end:.4g} V, node {node_end:.4g} V")


def step_records(log, where, partner=False):
    """(charge, witness end, node end) of every step line of a strike log"""
    witness = "partner" if partner else "q"
    records = []
    for line in re.findall(r"^step .*$", log, re.M):
        match = re.fullmatch(rf"step qinj = (\S+) {witness}_end = (\S*) node_end = (\S*)", line.strip())
        if not match:
            raise BenchError(f"{where}: garbled line '{line.strip()}'")
        records.append(tuple(number(text, f"{where}: '{line.strip()}'") for text in match.groups()))
    return records


def read_strike(log, state, vdd, charge_fc, where="strike", partner=False):
    """whether the one strike of a strike_deck_at log flipped the node"""
    records = step_records(log, where, partner)
    if len(records) != 1:
        raise BenchError(f"{where}: {len(records)} step lines, expected 1")
    if abs(records[0][0] * 1e15 / charge_fc - 1) > 1e-4:
        raise BenchError(f"{where}: strike of {records[0][0] * 1e15:.6g} fC, expected {charge_fc:.6g} fC")
    return flipped(records[0], state, vdd, where, partner)


def rebuild(records, decide, bracket_fc, steps, where, words):
    """Follows a bisection from its records, whose first item is the charge, and returns the least charge
    that decide takes and the greatest that it refuses, in fC. words name a taken and a refused step."""
    yes, no = words
    if len(records) < 2:
        raise BenchError(f"{where}: {len(records)} step lines, the bracket ends are missing")
    low, high = (charge * 1e-15 for charge in bracket_fc)
    for record, end in zip(records[:2], (low, high)):
        if abs(record[0] / end - 1) > 1e-4:
            raise BenchError(f"{where}: bracket end {record[0] * 1e15:.4g} fC, expected {end * 1e15:.4g} fC")
    ends = decide(records[0]), decide(records[1])
    if ends != (False, True):
        text = {(True, True): f"both ends {yes}", (False, False): f"both ends {no}",
                (True, False): f"the ends {yes} the wrong way"}
        raise BenchError(f"{where}: the bracket {bracket_fc[0]:g} fC to {bracket_fc[1]:g} fC does not bracket, {text[ends]}")
    if len(records) != 2 + steps:
        raise BenchError(f"{where}: {len(records) - 2} bisection steps, expected {steps}")
    for record in records[2:]:
        middle = (low + high) / 2
        if abs(record[0] / middle - 1) > 1e-4:
            raise BenchError(f"{where}: step at {record[0] * 1e15:.6g} fC, expected {middle * 1e15:.6g} fC")
        if decide(record):
            high = record[0]
        else:
            low = record[0]
    return high * 1e15, low * 1e15


def read_bisection(log, state, vdd, bracket_fc=BRACKET_FC, steps=BISECTION_STEPS, where="bisection", partner=False):
    """Rebuilds the bisection from its step lines. Returns (critical charge, last held charge) in fC."""
    records = step_records(log, where, partner)
    return rebuild(records, lambda record: flipped(record, state, vdd, where, partner), bracket_fc, steps, where,
                   ("flip", "hold"))


def read_opening(log, threshold, bracket_fc=BRACKET_FC, steps=BISECTION_STEPS, where="opening"):
    """Rebuilds the bisection of the lumped node from its opening lines. Returns (least charge whose drop
    reaches threshold, greatest charge short of it) in fC."""
    records = []
    for line in re.findall(r"^opening .*$", log, re.M):
        match = re.fullmatch(r"opening qinj = (\S+) drop = (\S*)", line.strip())
        if not match:
            raise BenchError(f"{where}: garbled line '{line.strip()}'")
        records.append(tuple(number(text, f"{where}: '{line.strip()}'") for text in match.groups()))
    return rebuild(records, lambda record: record[1] >= threshold, bracket_fc, steps, where, ("open", "stay shut"))


def least(results):
    """the least of (label, value) pairs, the first of equal values"""
    if not results:
        raise BenchError("no results to take the least of")
    best = results[0]
    for result in results[1:]:
        if result[1] < best[1]:
            best = result
    return best
