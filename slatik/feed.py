"""Resistance of a gate feed in an extracted netlist, at DC.

The extraction names the pieces of a net NET__SUFFIX. The feed resistance is the
mean voltage of the gate terminals of the net's devices when the pin (the node named
NET alone) is held at 0 V and each gate terminal draws an equal share of 1 A: the
resistance that a gate current spread evenly over the fingers sees.
"""
from pathlib import Path


class FeedError(ValueError):
    pass


def read_feed(path, net):
    """The net's resistors (node, node, ohm) and the gate nodes of its devices."""
    path = Path(path)
    if not path.is_file():
        raise FeedError(f"no extracted netlist {path}")
    resistors = []
    gates = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise FeedError(f"{path}:{number}: cannot read resistor line {line!r}")
            try:
                value = float(words[3])
            except ValueError:
                raise FeedError(f"{path}:{number}: cannot read resistor line {line!r}") from None
            if value <= 0:
                raise FeedError(f"{path}:{number}: resistor of {value} ohm")
            first, second = words[1:3]
            if _piece(first, net) and _piece(second, net):
                resistors.append((first, second, value))
            elif _piece(first, net) or _piece(second, net):
                raise FeedError(f"{path}:{number}: a resistor joins {net} to another net: {line!r}")
        elif kind == "X":
            if len(words) < 6:
                raise FeedError(f"{path}:{number}: cannot read device line {line!r}")
            # drain, gate, source, bulk, model
            if _piece(words[2], net):
                gates.append(words[2])
    if not gates:
        raise FeedError(f"{path}: no device has its gate on {net}")
    return resistors, gates


def _piece(node, net):
    return node == net or node.startswith(f"{net}__")


def feed_resistance(path, net):
    """Mean gate-terminal voltage, in ohm, for 1 A spread evenly over the gates."""
    resistors, gates = read_feed(path, net)
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} | set(gates))
    if net not in nodes:
        raise FeedError(f"{path}: no resistor reaches the pin {net}")
    free = [node for node in nodes if node != net]
    index = {node: position for position, node in enumerate(free)}
    size = len(free)
    matrix = [[0.0] * size for _ in range(size)]
    for first, second, value in resistors:
        conductance = 1.0 / value
        for node, other in ((first, second), (second, first)):
            if node == net:
                continue
            row = index[node]
            matrix[row][row] += conductance
            if other != net:
                matrix[row][index[other]] -= conductance
    current = [0.0] * size
    for gate in gates:
        if gate != net:
            current[index[gate]] += 1.0 / len(gates)
    voltages = _solve(matrix, current, path, net)
    return sum(voltages[index[gate]] if gate != net else 0.0 for gate in gates) / len(gates)


def _solve(matrix, vector, path, net):
    """Gaussian elimination with partial pivoting; a node cut off from the pin is an error."""
    size = len(vector)
    rows = [row[:] + [value] for row, value in zip(matrix, vector)]
    scale = max((abs(value) for row in matrix for value in row), default=1.0) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-12 * scale:
            raise FeedError(f"{path}: part of {net} has no resistive path to the pin")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for position in range(column, size + 1):
                    rows[row][position] -= factor * rows[column][position]
    result = [0.0] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][position] * result[position] for position in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result
