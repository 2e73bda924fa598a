# LNA PARASITIC REPORT
# Node names of the extracted netlist are NET__piece, with the bare NET at a port, so
# every node belongs to the net before its first "__".
import argparse
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict, deque

# One BLAS thread: the dense solves are small, and more threads only contend for the
# cores that the other runs share.
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

try:
    import numpy as np
except ImportError:
    print("parasitics: numpy is not installed (python3 -m pip install numpy)", file=sys.stderr)
    sys.exit(1)

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NETLIST = os.path.join(ROOT, "build", "signoff", "lna-layout", "netlists", "lna.spice")
SCHEMATIC = os.path.join(ROOT, "blocks", "lna", "schematic.tcl")
SIZING = os.path.join(ROOT, "blocks", "lna", "lna.sizing")
COUPLINGS = os.path.join(ROOT, "blocks", "lna", "array_couplings.txt")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})([fpanu]?)")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
TERMINALS = {"mos": (4,), "mim": (2,), "res": (2, 3)}


class Refused(Exception):
    pass


def shown(path):
    inside = os.path.relpath(path, ROOT)
    return path if inside.startswith("..") else inside


def net_of(node):
    return node.split("__", 1)[0]


def value_of(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise Refused(f"{where}: unparsed value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


# NETLIST
class Device:
    def __init__(self, name, kind, model, nodes):
        self.name = name
        self.kind = kind
        self.model = model
        self.nodes = nodes

    def nets(self):
        return [net_of(node) for node in self.nodes]


class Netlist:
    def __init__(self, path):
        self.path = path
        self.ports = []
        self.devices = []
        self.resistors = defaultdict(list)  # net -> [(node, node, ohm)]
        self.capacitance = defaultdict(lambda: defaultdict(float))  # net -> net -> F
        self.nodes = set()


def device_kind(model):
    if re.search(r"__[np]fet_", model):
        return "mos"
    if "__cap_mim_" in model:
        return "mim"
    if "__res_" in model:
        return "res"
    return None


def logical_lines(path):
    if not os.path.isfile(path):
        raise Refused(f"no extracted netlist {path}")
    lines = []
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            line = line.split(" $", 1)[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise Refused(f"{path} line {number}: continuation of nothing")
                lines[-1][1].extend(line[1:].split())
                continue
            lines.append((number, line.split()))
    return lines


def read_netlist(path):
    netlist = Netlist(path)
    inside = ended = False
    for number, words in logical_lines(path):
        where = f"{path} line {number}"
        head = words[0].lower()
        if head == ".subckt":
            if inside or ended or len(words) < 2:
                raise Refused(f"{where}: unexpected .subckt")
            inside = True
            netlist.ports = words[2:]
            netlist.nodes.update(netlist.ports)
            continue
        if head == ".ends":
            if not inside or ended:
                raise Refused(f"{where}: unexpected .ends")
            ended = True
            continue
        if head == ".end" and ended:
            continue
        if not inside or ended:
            raise Refused(f"{where}: line outside the subcircuit: {' '.join(words)}")
        if head.startswith("x") or (head.startswith("r") and len(words) > 4):
            read_device(netlist, words, where)
        elif head.startswith("r") and len(words) == 4:
            ohm = value_of(words[3], where)
            if ohm <= 0:
                raise Refused(f"{where}: resistor of {words[3]} ohm")
            a, b = words[1], words[2]
            if net_of(a) != net_of(b):
                raise Refused(f"{where}: resistor between nets {net_of(a)} and {net_of(b)}")
            netlist.resistors[net_of(a)].append((a, b, ohm))
            netlist.nodes.update((a, b))
        elif head.startswith("c") and len(words) == 4:
            farad = value_of(words[3], where)
            if farad < 0:
                raise Refused(f"{where}: negative capacitor {words[3]}")
            a, b = net_of(words[1]), net_of(words[2])
            netlist.nodes.update(words[1:3])
            if a != b:
                netlist.capacitance[a][b] += farad
                netlist.capacitance[b][a] += farad
        else:
            raise Refused(f"{where}: unparsed line: {' '.join(words)}")
    if not ended:
        raise Refused(f"{path} holds no complete subcircuit")
    return netlist


def read_device(netlist, words, where):
    plain = [word for word in words if "=" not in word]
    parameters = words[len(plain):]
    if any("=" not in word for word in parameters) or len(plain) < 3:
        raise Refused(f"{where}: unparsed device: {' '.join(words)}")
    model = plain[-1]
    nodes = plain[1:-1]
    kind = device_kind(model)
    if kind is None:
        raise Refused(f"{where}: unknown device model {model}")
    if len(nodes) not in TERMINALS[kind]:
        raise Refused(f"{where}: {model} with {len(nodes)} terminals")
    netlist.devices.append(Device(plain[0], kind, model, nodes))
    netlist.nodes.update(nodes)


# FEED RESISTANCE
# Resistance of one net's network between two sets of nodes, each set shorted. Only the
# part joined to the first set is solved, because Magic leaves pieces that hang free.
def feed_resistance(resistors, first, second, what):
    first, second = set(first), set(second)
    if not first or not second:
        raise Refused(f"{what}: an empty terminal set")
    if not resistors:
        raise Refused(f"{what}: the net has no wiring resistor (not an rc extraction?)")
    if first & second:
        return 0.0
    index = {}

    def number(node):
        if node in first:
            return 0
        if node in second:
            return 1
        return index.setdefault(node, len(index) + 2)

    # parallel resistors summed as conductances
    conductance = defaultdict(float)
    for a, b, ohm in resistors:
        i, j = number(a), number(b)
        if i != j:
            conductance[(min(i, j), max(i, j))] += 1.0 / ohm
    neighbours = defaultdict(list)
    for i, j in conductance:
        neighbours[i].append(j)
        neighbours[j].append(i)

    reached = {0}
    queue = deque([0])
    while queue:
        for j in neighbours[queue.popleft()]:
            if j not in reached:
                reached.add(j)
                queue.append(j)
    if 1 not in reached:
        raise Refused(f"{what}: no resistive path between the two terminal sets")

    # node 1 is the reference, so row and column 0 of the solve are the first set
    order = [0] + sorted(reached - {0, 1})
    position = {node: k for k, node in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for (i, j), g in conductance.items():
        if i not in reached:
            continue
        for a, b in ((i, j), (j, i)):
            if a != 1:
                matrix[position[a], position[a]] += g
                if b != 1:
                    matrix[position[a], position[b]] -= g
    current = np.zeros(len(order))
    current[0] = 1.0
    try:
        voltage = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError as error:
        raise Refused(f"{what}: singular network ({error})")
    ohm = float(voltage[0])
    if not np.isfinite(ohm) or ohm <= 0:
        raise Refused(f"{what}: singular network (solved {ohm} ohm)")
    return ohm


def port_node(netlist, net):
    if net not in netlist.ports:
        raise Refused(f"{netlist.path}: no port {net}")
    if not any(net in (a, b) for a, b, _ in netlist.resistors[net]):
        raise Refused(f"{netlist.path}: port {net} has no wiring resistor (not an rc extraction?)")
    return net


def terminal_nodes(netlist, devices, net, what):
    nodes = [node for device in devices for node in device.nodes if net_of(node) == net]
    if not nodes:
        raise Refused(f"{netlist.path}: no {what}")
    return nodes


# ALLOWANCE
# The allowance netlist that make allowance simulates, written by the schematic generator,
# as (kind, a, b, value) in the nets of its core: kind c in F, r in ohm.
def read_allowance(sizing, couplings):
    for path, what in ((SCHEMATIC, "schematic generator"), (sizing, "sizing"), (couplings, "array couplings")):
        if not os.path.isfile(path):
            raise Refused(f"no {what} {path}")
    with tempfile.TemporaryDirectory() as scratch:
        path = os.path.join(scratch, "allowance.spice")
        command = ["tclsh", SCHEMATIC, "--sizing", sizing, "--couplings", couplings, "--allowance", path]
        try:
            run = subprocess.run(command, capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise Refused(f"{' '.join(command)}: {error}")
        if run.returncode != 0 or not os.path.isfile(path):
            raise Refused(f"the allowance netlist was not written: {run.stderr.strip() or run.stdout.strip()}")
        with open(path) as handle:
            lines = handle.read().splitlines()
    if "* WIRING" not in lines:
        raise Refused("the allowance netlist has no WIRING section")
    elements = []
    for line in lines[lines.index("* WIRING") + 1:]:
        if line.startswith(".ends"):
            break
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(rf"([cr])\S+ (\S+) (\S+) ({NUMBER})(f?)", line)
        if not match or (match.group(1) == "c") != (match.group(5) == "f"):
            raise Refused(f"unparsed allowance line: {line}")
        kind, a, b = match.group(1, 2, 3)
        value = float(match.group(4)) * (1e-15 if kind == "c" else 1.0)
        if value <= 0:
            raise Refused(f"allowance line without a positive value: {line}")
        elements.append((kind, a, b, value))
    else:
        raise Refused("the allowance netlist's WIRING section has no end")
    return elements


# The core's own nets that are one net in the layout: the Mn gates (gn) are on g, the
# Mn sources (snK) on vss and the Cb top plates (cbK) on spK.
def layout_net(name):
    if name == "gn":
        return "g"
    if re.fullmatch(r"sn\d+", name):
        return "vss"
    match = re.fullmatch(r"cb(\d+)", name)
    if match:
        return f"sp{match.group(1)}"
    return name


# UNITS
# Unit k's x net joins the drains of Mn (gate g, source vss) to the sources of Mc (gate
# gcK), and Magic labels it only where the generator left a label.
class Unit:
    def __init__(self, netlist, k):
        mos = [device for device in netlist.devices if device.kind == "mos"]
        mim = [device for device in netlist.devices if device.kind == "mim"]
        self.k = k
        self.mc = [d for d in mos if "nfet" in d.model and d.nets()[1] == f"gc{k}"]
        xs = set()
        for device in self.mc:
            drain, _, source, _ = device.nets()
            if "rf_out" not in (drain, source):
                raise Refused(f"{netlist.path}: {device.name}, gate on gc{k}, has no terminal on rf_out")
            xs.add(source if drain == "rf_out" else drain)
        if len(xs) != 1:
            raise Refused(f"{netlist.path}: the cascode devices of unit {k} reach x nets {sorted(xs) or 'none'}")
        self.x = xs.pop()
        self.mn = [d for d in mos if "nfet" in d.model and d.nets()[1] == "g"
                   and sorted((d.nets()[0], d.nets()[2])) == sorted((self.x, "vss"))]
        self.mp = [d for d in mos if "pfet" in d.model and d.nets()[1] == f"pg{k}"
                   and sorted((d.nets()[0], d.nets()[2])) == sorted(("rf_out", f"sp{k}"))]
        self.cb = [d for d in mim if d.nets() == [f"sp{k}", "vss"]]
        for devices, what in ((self.mn, "Mn"), (self.mp, "Mp"), (self.cb, "Cb")):
            if not devices:
                raise Refused(f"{netlist.path}: no {what} device in unit {k}")

        def sources(devices, net):
            return [d.nodes[0] if d.nets()[0] == net else d.nodes[2] for d in devices]

        self.mn_sources = sources(self.mn, "vss")
        self.mn_drains = sources(self.mn, self.x)
        self.mc_sources = sources(self.mc, self.x)
        self.mn_gates = [d.nodes[1] for d in self.mn]
        self.mp_sources = sources(self.mp, f"sp{k}")
        self.drains = sources(self.mp, "rf_out") + sources(self.mc, "rf_out")
        self.cb_tops = [d.nodes[0] for d in self.cb]


# REPORT
class Figure:
    def __init__(self, name, extracted, allowance, unit):
        self.name = name
        self.extracted = extracted
        self.allowance = allowance
        self.unit = unit

    def ratio(self):
        return self.extracted / self.allowance

    def verdict(self):
        return "OVER" if self.ratio() > 1.0 else "ok"

    def amount(self, value):
        return f"{value * 1e15:9.2f} fF" if self.unit == "fF" else f"{value:9.4f} ohm"

    def line(self):
        return f"{self.ratio():9.4f}  {self.verdict():4}  {self.name:42} {self.amount(self.extracted)} {self.amount(self.allowance)}"


def capacitance_lines(netlist, net, allowed, figures):
    row = netlist.capacitance[net]
    others = set(row) | {other for pair in allowed if net in pair for other in pair if other != net}
    lines = [f"{net}: {sum(row.values()) * 1e15:.2f} fF to other nets in all"]
    for other in sorted(others, key=lambda other: (-row.get(other, 0.0), other)):
        pair = frozenset((net, other))
        text = f"    {other:20} {row.get(other, 0.0) * 1e15:9.2f} fF"
        if pair in allowed:
            figure = figures[pair]
            text += f" {allowed[pair] * 1e15:9.2f} fF {figure.ratio():8.4f}  {figure.verdict()}"
        else:
            text += "   no allowance"
        lines.append(text)
    return lines


def lna_report(args):
    netlist = read_netlist(args.netlist)
    elements = read_allowance(args.sizing, args.couplings)

    # units of the allowance, found in the layout by topology
    count = len({name for element in elements for name in element[1:3] if re.fullmatch(r"x\d+", name)})
    if count == 0:
        raise Refused("the allowance names no x net")
    units = [Unit(netlist, k) for k in range(count)]
    rename = {}
    for unit in units:
        if re.fullmatch(r"x\d+", unit.x) and unit.x != f"x{unit.k}":
            raise Refused(f"{netlist.path}: the x net of unit {unit.k} is labelled {unit.x}")
        rename[unit.x] = f"x{unit.k}"
    for net in {net_of(node) for node in netlist.nodes}:
        if re.fullmatch(r"x\d+", net) and net not in rename:
            raise Refused(f"{netlist.path}: net {net} is no unit's x net")
    if any(net_of(node) == "0" for node in netlist.nodes):
        raise Refused(f"{netlist.path}: node 0 in the netlist, where vss is the substrate")
    capacitance = defaultdict(lambda: defaultdict(float))
    for a, row in netlist.capacitance.items():
        for b, farad in row.items():
            capacitance[rename.get(a, a)][rename.get(b, b)] += farad
    netlist.capacitance = capacitance
    present = {rename.get(net_of(node), net_of(node)) for node in netlist.nodes}

    # allowance per pair of layout nets, wiring and array couplings together
    nets = ["g", "rf_in", "rf_out"] + [f"x{u.k}" for u in units] + [f"sp{u.k}" for u in units]
    allowed = defaultdict(float)
    feeds = defaultdict(list)
    for kind, a, b, value in elements:
        pair = (layout_net(a), layout_net(b))
        if kind == "c":
            if pair[0] != pair[1]:
                allowed[frozenset(pair)] += value
        else:
            feeds[frozenset((a, b))].append(value)
    allowed = {pair: value for pair, value in allowed.items() if pair & set(nets)}
    for pair in allowed:
        for net in pair:
            if net not in present:
                raise Refused(f"{netlist.path}: no net {net}, which the allowance names")

    def feed_allowance(a, b):
        values = feeds.pop(frozenset((a, b)), None)
        if not values or len(values) != 1:
            raise Refused(f"the allowance has no single resistor from {a} to {b}")
        return values[0]

    # feed resistances and their terminal sets
    cin = [d for d in netlist.devices if d.kind == "mim" and d.nets() == ["g", "rf_in"]]
    if not cin:
        raise Refused(f"{netlist.path}: no Cin (MiM from g to rf_in)")
    feed_rows = []
    figures = {}

    def feed(name, net, first, second, allowance, label):
        what = f"{name} ({net} from {label})"
        ohm = feed_resistance(netlist.resistors[net], first, second, what)
        if allowance is None:
            feed_rows.append(f"    {name:42} {ohm:9.4f} ohm   no allowance")
        else:
            figure = Figure(name, ohm, allowance, "ohm")
            figures[name] = figure
            feed_rows.append(f"    {name:42} {ohm:9.4f} ohm {allowance:9.4f} ohm {figure.ratio():8.4f}  {figure.verdict()}")

    mn_gates = [node for unit in units for node in unit.mn_gates]
    feed("g feed", "g", terminal_nodes(netlist, cin, "g", "Cin top plate"), mn_gates,
         feed_allowance("g", "gn"), "Cin top plates to Mn gates")
    for unit in units:
        feed(f"sp{unit.k} feed", f"sp{unit.k}", unit.mp_sources, unit.cb_tops,
             feed_allowance(f"sp{unit.k}", f"cb{unit.k}"), "Mp sources to Cb top plates")
    vss = port_node(netlist, "vss")
    per_unit = []
    for unit in units:
        allowance = feed_allowance(f"sn{unit.k}", "vss")
        per_unit.append(allowance)
        feed(f"vss feed of Mn sources, unit {unit.k}", "vss", unit.mn_sources, [vss], allowance,
             "Mn sources to the port")
    feed("vss feed of Mn sources, all units", "vss", [node for unit in units for node in unit.mn_sources],
         [vss], 1.0 / sum(1.0 / value for value in per_unit), "Mn sources to the port")
    for unit in units:
        feed(f"x{unit.k} feed", unit.x, unit.mn_drains, unit.mc_sources, None, "Mn drains to Mc sources")
    feed("rf_in feed", "rf_in", [port_node(netlist, "rf_in")],
         terminal_nodes(netlist, cin, "rf_in", "Cin bottom plate"), None, "the port to Cin bottom plates")
    feed("rf_out feed", "rf_out", [port_node(netlist, "rf_out")],
         [node for unit in units for node in unit.drains], None, "the port to Mc and Mp drains")
    if feeds:
        raise Refused(f"the allowance has resistors the report does not know: {sorted(tuple(sorted(p)) for p in feeds)}")

    # capacitance pairs, then every listed net in turn
    for pair, value in allowed.items():
        a, b = sorted(pair, key=lambda net: (net not in nets, nets.index(net) if net in nets else net))
        figures[pair] = Figure(f"{a} to {b}", netlist.capacitance[a].get(b, 0.0), value, "fF")
    by_net = []
    for net in nets:
        by_net += capacitance_lines(netlist, net, allowed, figures)

    ordered = sorted(figures.values(), key=lambda figure: (-figure.ratio(), figure.name))
    over = sum(figure.verdict() == "OVER" for figure in ordered)
    lines = [
        f"LNA wiring parasitics of {shown(args.netlist)}",
        f"allowance of {shown(SCHEMATIC)} on {shown(args.sizing)} and {shown(args.couplings)}",
        "x nets: " + ", ".join(f"x{u.k} = {u.x}" for u in units),
        "",
        "AGAINST THE ALLOWANCE, WORST FIRST",
        f"{'ratio':>9}  {'':4}  {'figure':42} {'extracted':>12} {'allowance':>12}",
    ]
    lines += [figure.line() for figure in ordered]
    lines += ["", "CAPACITANCE TO OTHER NETS, LARGEST FIRST"] + by_net
    lines += ["", "FEED RESISTANCE"] + feed_rows
    lines += ["", f"{over} of {len(ordered)} figures over their allowance"]
    return "\n".join(lines) + "\n"


# Any cell: the capacitance of some nets, and the feed from other nets' ports to every
# device terminal on them, with no allowance.
def cell_report(args):
    netlist = read_netlist(args.netlist)
    nets = {net_of(node) for node in netlist.nodes}
    lines = [f"wiring parasitics of {shown(args.netlist)}"]
    for net in (args.nets or []) + (args.feeds or []):
        if net not in nets:
            raise Refused(f"{netlist.path}: no net {net}")
    for net in args.nets or []:
        lines += [""] + capacitance_lines(netlist, net, {}, {})
    for net in args.feeds or []:
        terminals = terminal_nodes(netlist, netlist.devices, net, f"device terminal on {net}")
        ohm = feed_resistance(netlist.resistors[net], [port_node(netlist, net)], terminals,
                              f"{net} from the port to its device terminals")
        lines += ["", f"{net} feed: {ohm:.4f} ohm from the port to {len(terminals)} device terminals"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance and feed resistance of an extracted netlist")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--couplings", default=COUPLINGS)
    parser.add_argument("--out", help="also write the report to this file")
    parser.add_argument("--nets", nargs="+", help="capacitance of these nets of any cell, with no allowance")
    parser.add_argument("--feeds", nargs="+", help="feed resistance of these nets of any cell, with no allowance")
    args = parser.parse_args()
    for name in ("netlist", "sizing", "couplings"):
        setattr(args, name, os.path.abspath(getattr(args, name)))
    if args.out and os.path.exists(args.out):
        os.remove(args.out)
    try:
        text = cell_report(args) if args.nets or args.feeds else lna_report(args)
    except Refused as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    if args.out:
        os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
        with open(args.out, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
