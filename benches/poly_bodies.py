"""List the bias block's poly resistor bodies for noise_b_cell, divider bars first.

The drawn bias splits each resistor into bars under extraction names, so the
bars are found by the nets they join. Writes an ngspice script that sets
`bodies`, `divider_bodies` and `body_count`.
"""
import sys
from collections import defaultdict

# nets that a resistor of the bias runs between, divider halves first
RESISTORS = [("vwe", "we_fb"), ("we_fb", "vss"), ("degen", "vss"), ("we_stage1", "we_zero"),
             ("dump_stage1", "dump_zero")]
DIVIDER = 2
INSTANCE = "xbias"


class BodyError(Exception):
    pass


def bias_bars(text):
    """(name, end, end) of every high-resistance poly bar in the bias subcircuit."""
    bars, inside, found = [], False, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = fields[1].lower() == "bias"
            found = found or inside
        elif head == ".ends":
            inside = False
        elif inside and len(fields) >= 5 and fields[4].startswith("sky130_fd_pr__res_high_po"):
            bars.append((fields[0].lower(), fields[1], fields[2]))
    if not found:
        raise BodyError("no .subckt bias in the netlist")
    return bars


def chains(bars):
    """The bars of each resistor in RESISTORS, found as the path of bars between its two nets."""
    graph = defaultdict(list)
    for name, first, second in bars:
        if first != second:
            graph[first].append((name, second))
            graph[second].append((name, first))
    named = {net for pair in RESISTORS for net in pair}
    found = []
    for start, stop in RESISTORS:
        path = walk(graph, start, stop, named)
        if not path:
            raise BodyError(f"no poly resistor joins {start} and {stop}")
        found.append(path)
    return found


def walk(graph, start, stop, named):
    """Bars on a path from start to stop that passes no other named net."""
    stack = [(start, [])]
    seen = {start}
    while stack:
        net, path = stack.pop()
        for name, other in graph[net]:
            if other == stop:
                return path + [name]
            if other in seen or other in named:
                continue
            seen.add(other)
            stack.append((other, path + [name]))
    return []


def script(found):
    bodies = [f"{INSTANCE}.{name}.x0" for path in found for name in path]
    divider = sum(len(path) for path in found[:DIVIDER])
    # the first line makes ngspice's source take the file as commands, not a circuit
    return "\n".join([
        "*ng_script",
        ".control",
        f"set bodies = ( {' '.join(bodies)} )",
        f"set divider_bodies = {divider}",
        f"set body_count = {len(bodies)}",
        ".endc",
        "",
    ])


def main():
    # ngspice's shell command takes > as its own redirection, so the script is an argument
    if len(sys.argv) != 3:
        raise BodyError("usage: poly_bodies.py NETLIST SCRIPT")
    try:
        text = open(sys.argv[1]).read()
    except OSError as error:
        raise BodyError(str(error)) from error
    found = script(chains(bias_bars(text)))
    with open(sys.argv[2], "w") as output:
        output.write(found)


if __name__ == "__main__":
    try:
        main()
    except BodyError as error:
        print(f"poly bodies failed: {error}", file=sys.stderr)
        sys.exit(1)
