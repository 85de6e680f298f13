# ----------------------------------------------------------------------
# nets.py  Inner nets named by a deck, checked in its netlist
# ----------------------------------------------------------------------
"""Fails a run whose deck names an inner net that its netlist does not have.

A source whose control node is missing gets a new, empty node of that name,
and with rshunt that node sits at 0 V, so a replica or a copied device would
quietly measure nothing. Each name such as xdut.xa_xgm1_sp or
xdut.xa.xgm1.sp is followed through the instances to the subcircuit that
must hold the net, in the deck's own subcircuits or in the netlist that
signoff wrote for the run.

Run as a bench's post, in the run's folder:

    python3 benches/nets.py [DECK [NETLIST ...]]

DECK defaults to $SIGNOFF_DIR/run.sp and NETLIST to $SIGNOFF_DIR/cells.spice.
"""

import os
import re
import sys
from pathlib import Path

# Node counts of the elements that may stand in a subcircuit
NODES = {"m": 4, "q": 3, "e": 4, "g": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2}
NAME = re.compile(r"(?<![\w.@#])(x\w*(?:\.[\w\[\]]+)+)", re.I)


class NetError(ValueError):
    """A deck names a net that is not there, or a file cannot be read as SPICE."""


def statements(text):
    """Lines of a SPICE text with continuations joined, comments and blanks dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = re.split(r"\s\$\s|;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def element_nodes(words):
    """The nodes of one element line, or of an instance: its nodes and its subcircuit."""
    kind = words[0][0]
    words = [word for word in words if word != "params:"]
    if kind == "a":
        # XSPICE: nodes, vectors of nodes in brackets, then the model
        nodes = [node for word in words[1:-1] for node in re.split(r"[\[\]]", word) if node]
        if len(words) < 3 or not nodes:
            raise NetError(f"element with too few nodes: {' '.join(words)}")
        return nodes, None
    if kind == "x":
        end = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if end < 3:
            raise NetError(f"instance with no nodes: {' '.join(words)}")
        return words[1:end - 1], words[end - 1]
    if kind not in NODES:
        raise NetError(f"element of unknown kind: {' '.join(words)}")
    if len(words) <= NODES[kind]:
        raise NetError(f"element with too few nodes: {' '.join(words)}")
    return words[1:NODES[kind] + 1], None


def read(texts):
    """Subcircuits of the texts, {name: (nets, {instance: subcircuit})}, and
    the instances and element lines of the top level, outside .control."""
    subcircuits, top, current, control = {}, (set(), {}), None, False
    for text in texts:
        for line in statements(text):
            words = line.split()
            first = words[0]
            if first == ".control":
                control = True
            elif first == ".endc":
                control = False
            elif control:
                continue
            elif first == ".subckt":
                if len(words) < 2:
                    raise NetError(f"subcircuit with no name: {line}")
                ports = [word for word in words[2:] if "=" not in word and word != "params:"]
                current = subcircuits[words[1]] = (set(ports), {})
            elif first == ".ends":
                current = None
            elif not first.startswith("."):
                nets, instances = current or top
                nodes, subcircuit = element_nodes(words)
                nets.update(nodes)
                if subcircuit:
                    instances[first] = subcircuit
    return subcircuits, top[1]


def names(deck):
    """Every hierarchical name in the deck, element lines and control lines alike."""
    return sorted({match.group(1).lower() for match in NAME.finditer(deck)})


def missing(deck, netlists):
    """The names of the deck whose net is not in the netlist, and how many were
    checked. A name whose first part is no instance of a subcircuit in these
    files (a kit device) is not checked. The deck's first line is its title."""
    subcircuits, top = read(["\n".join(deck.splitlines()[1:]), *netlists])
    absent, checked = [], 0
    for name in names(deck):
        parts = name.split(".")
        if subcircuits.get(top.get(parts[0])) is None:
            continue
        checked += 1
        nets, instances = subcircuits[top[parts[0]]]
        for part in parts[1:-1]:
            inner = subcircuits.get(instances.get(part))
            if inner is None:
                nets = None
                break
            nets, instances = inner
        if nets is None or parts[-1] not in nets:
            absent.append(name)
    return absent, checked


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck = Path(arguments[0]) if arguments else folder / "run.sp"
    netlists = [Path(path) for path in arguments[1:]] or [folder / "cells.spice"]
    try:
        absent, checked = missing(deck.read_text(), [path.read_text() for path in netlists])
    except (OSError, NetError) as error:
        print(f"nets: {error}", file=sys.stderr)
        return 1
    if absent:
        print(f"nets: {deck.name} names nets that its netlist does not have: {', '.join(absent)}", file=sys.stderr)
        return 1
    if not checked:
        print(f"nets: {deck.name} names no inner net of its circuit", file=sys.stderr)
        return 1
    print(f"nets: all {checked} inner nets named by {deck.name} are in its netlist")
    return 0


if __name__ == "__main__":
    sys.exit(main())
