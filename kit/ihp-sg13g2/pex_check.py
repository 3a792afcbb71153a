import argparse
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pex  # noqa: E402

# Nets whose capacitance sets S11 and the gain, and the couplings that matter most
NETS = ["rf_in", "b1", "emit", "q1c", "outc", "rf_out"]
COUPLINGS = [("b1", "emit"), ("b1", "q1c")]

# Own netlist against Magic's, as own / Magic (doc/extraction.md gives the reason)
CAP_RATIO = (0.5, 1.5)

# Hand counts of squares and cuts (doc/npn_array.md, doc/extraction.md), ohm, and the
# ratio of the own netlist's figure to the hand count that is accepted
HAND_OHM = {"cin_to_bases": 0.45, "vdd_head_to_pin": 1.50}
OHM_RATIO = (0.67, 1.5)


class CheckError(Exception):
    pass


def spice_number(text):
    try:
        return pex.spice_number(text)
    except pex.PexError as error:
        raise CheckError(str(error)) from None


class Netlist:
    """The elements of one flat subcircuit: devices, resistors and capacitors by node."""

    def __init__(self, path):
        self.path = path
        self.devices, self.resistors, self.capacitors = [], [], []
        try:
            lines = [line for _, line in pex.logical_lines(path)]
        except OSError as error:
            raise CheckError(f"{path}: {error}") from None
        except pex.PexError as error:
            raise CheckError(str(error)) from None
        inside = False
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if inside or hasattr(self, "ports"):
                    raise CheckError(f"{path}: more than one .subckt")
                inside = True
                self.ports = words[2:]
            elif head == ".ends":
                inside = False
            elif not inside:
                raise CheckError(f"{path}: line outside the subcircuit: {line}")
            elif head.startswith("r") and len(words) == 4:
                self.resistors.append((words[1], words[2], spice_number(words[3])))
            elif head.startswith("c") and len(words) == 4:
                self.capacitors.append((words[1], words[2], spice_number(words[3])))
            elif head.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                if len(nodes) < 2:
                    raise CheckError(f"{path}: device not read: {line}")
                self.devices.append((words[0], nodes[-1], nodes[:-1]))
            else:
                raise CheckError(f"{path}: element not read: {line}")
        if not self.devices:
            raise CheckError(f"{path}: no devices")

    @staticmethod
    def net(node):
        return node.split("__")[0]

    def net_capacitance(self):
        """Total wiring capacitance of each net, and of each pair of nets, in fF."""
        total, pairs = {}, {}
        for a, b, farad in self.capacitors:
            na, nb = self.net(a), self.net(b)
            if na == nb:
                continue
            femto = farad * 1e15
            total[na] = total.get(na, 0.0) + femto
            total[nb] = total.get(nb, 0.0) + femto
            key = tuple(sorted((na, nb)))
            pairs[key] = pairs.get(key, 0.0) + femto
        return total, pairs

    def terminals(self, model, index, name_prefix=""):
        """Nodes of terminal index of the devices of a model whose name starts with name_prefix."""
        return [nodes[index] for name, kind, nodes in self.devices
                if kind == model and name.lower().startswith(name_prefix.lower())]


def effective_resistance(resistors, side_a, side_b):
    """Ohms between two groups of nodes, each group tied together, through the resistors."""
    side_a, side_b = set(side_a), set(side_b)
    if not side_a or not side_b:
        raise CheckError("a side of the resistance has no node")

    # a zero-ohm resistor joins its two nodes
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for a, b, ohm in resistors:
        if ohm == 0 and root(a) != root(b):
            parent[root(a)] = root(b)
    if parent:
        resistors = [(root(a), root(b), ohm) for a, b, ohm in resistors if ohm != 0 and root(a) != root(b)]
        side_a, side_b = {root(n) for n in side_a}, {root(n) for n in side_b}
    if side_a & side_b:
        return 0.0
    # only the resistors reached from side a; the rest of the netlist would leave the matrix singular
    neighbours = {}
    for a, b, ohm in resistors:
        neighbours.setdefault(a, set()).add(b)
        neighbours.setdefault(b, set()).add(a)
    reached, todo = set(), list(side_a)
    while todo:
        node = todo.pop()
        if node in reached:
            continue
        reached.add(node)
        if node not in side_b:
            todo.extend(neighbours.get(node, ()))
    if not reached & side_b:
        raise CheckError("the two sides are not joined by resistors")
    resistors = [r for r in resistors if r[0] in reached and r[1] in reached]
    nodes = {}

    def index(node):
        if node in side_a:
            return -1
        if node in side_b:
            return -2
        return nodes.setdefault(node, len(nodes))

    if any(not ohm > 0 for _, _, ohm in resistors):
        raise CheckError("a resistor of no more than 0 ohm")
    edges = [(index(a), index(b), 1.0 / ohm) for a, b, ohm in resistors]
    size = len(nodes) + 1  # the inner nodes and side a; side b is the reference
    matrix = numpy.zeros((size, size))
    drive = numpy.zeros(size)
    drive[size - 1] = 1.0
    for a, b, g in edges:
        ia = size - 1 if a == -1 else (None if a == -2 else a)
        ib = size - 1 if b == -1 else (None if b == -2 else b)
        for i, j in ((ia, ib), (ib, ia)):
            if i is not None:
                matrix[i, i] += g
                if j is not None:
                    matrix[i, j] -= g
    try:
        voltage = numpy.linalg.solve(matrix, drive)
    except numpy.linalg.LinAlgError:
        raise CheckError("the two sides are not joined by resistors") from None
    return float(voltage[size - 1])


def within(value, reference, bounds):
    ratio = value / reference if reference else float("inf")
    return bounds[0] <= ratio <= bounds[1], ratio


def check(own_path, magic_path):
    """Returns (lines, failures)."""
    own, magic = Netlist(own_path), Netlist(magic_path)
    lines, failures = [], []

    own_total, own_pairs = own.net_capacitance()
    magic_total, magic_pairs = magic.net_capacitance()
    lines.append(f"{'capacitance':<14}{'own fF':>10}{'Magic fF':>10}{'ratio':>8}")
    compared = []
    for name in NETS:
        if name not in magic_total:
            raise CheckError(f"{magic_path}: no capacitance on {name}")
        compared.append((name, f"capacitance of {name}", own_total.get(name, 0.0), magic_total[name]))
    for a, b in COUPLINGS:
        key = tuple(sorted((a, b)))
        if key not in magic_pairs:
            raise CheckError(f"{magic_path}: no coupling between {a} and {b}")
        compared.append((f"{a}-{b}", f"coupling {a} to {b}", own_pairs.get(key, 0.0), magic_pairs[key]))
    for label, what, value, reference in compared:
        good, ratio = within(value, reference, CAP_RATIO)
        lines.append(f"{label:<14}{value:>10.1f}{reference:>10.1f}{ratio:>8.2f}")
        if not good:
            failures.append(f"{what} {value:.1f} fF against Magic's {reference:.1f} fF")
    own_sum, magic_sum = sum(own_total.values()) / 2, sum(magic_total.values()) / 2
    lines.append(f"{'all nets':<14}{own_sum:>10.1f}{magic_sum:>10.1f}{own_sum / magic_sum:>8.2f}")

    # resistance against the hand counts
    plates = own.terminals("cap_cmim", 0, "xxcin_")
    bases = own.terminals("npn13G2", 1, "xxq1_")
    rl = [nodes for name, kind, nodes in own.devices if name.lower() == "xxrl"]
    if len(plates) != 2 or not bases or len(rl) != 1:
        raise CheckError(f"{own_path}: Cin's plates, Q1's bases or RL not found")
    figures = {
        "cin_to_bases": effective_resistance(own.resistors, plates, bases),
        "vdd_head_to_pin": effective_resistance(own.resistors, [n for n in rl[0] if own.net(n) == "vdd"], ["vdd"]),
    }
    lines.append(f"{'resistance':<16}{'own ohm':>10}{'hand ohm':>10}{'ratio':>8}")
    for name, value in figures.items():
        good, ratio = within(value, HAND_OHM[name], OHM_RATIO)
        lines.append(f"{name:<16}{value:>10.3f}{HAND_OHM[name]:>10.3f}{ratio:>8.2f}")
        if not good:
            failures.append(f"{name} {value:.3f} ohm against the hand count of {HAND_OHM[name]} ohm")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="the own netlist of lna_core against Magic's and the hand counts")
    parser.add_argument("--own", required=True)
    parser.add_argument("--magic", required=True)
    args = parser.parse_args(argv)
    try:
        lines, failures = check(args.own, args.magic)
    except CheckError as error:
        print(f"pex check: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"pex check: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
