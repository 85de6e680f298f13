# ----------------------------------------------------------------------
# headroom.py  Writes the two-tone bench's replica devices
# ----------------------------------------------------------------------
"""Replica devices that give Vds and Vdsat of every current-carrying device.

The filter is simulated from the extracted top level, whose devices are
renumbered, so the bench cannot ask them for Vdsat. Each replica is a kit
device of the same size whose terminals are driven by ideal copies of the
real device's node voltages, so it sits at the same operating point and
loads nothing. The sink and the NMOS cascode of each side are copied as one
stack from the output down, because the node between them has no name in
the extracted netlist.

Nets inside the filter are named as the flat extraction names them
(xdut.xtuned.xfilter.xb_xgm3_sp). signoff renames a deck's probes into that
form only for a block that the deck instantiates itself, and the filter sits
two levels down in the tuned top, so the names are written flat here. The
bench's post (benches/nets.py) fails the run if one of them is not in the
netlist, which includes a run of the schematic filter.

Replica xr_BIQUAD_CELL_NAME copies device xm_NAME of transconductor CELL
in BIQUAD, for example xr_xb_xgm3_tailp.

    python3 benches/headroom.py > benches/twotone_headroom.inc
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# The filter sits in the tuned top, whose own nets carry the bias lines to
# the master, and vcm is a pin of the bench.
TUNED = "xdut.xtuned"
FILTER = f"{TUNED}.xfilter"
CELL = "cells/lavbiq_gm.spice"
BIQUADS = {"xa": "cells/lavbiq_biquad_a.spice", "xb": "cells/lavbiq_biquad_b.spice"}
# Biquad ports as the top level names them
TOP_PORTS = {"xa": {"inp": "inp", "inn": "inn", "outp": f"{FILTER}.midp", "outn": f"{FILTER}.midn"},
             "xb": {"inp": f"{FILTER}.midp", "inn": f"{FILTER}.midn", "outp": "outp", "outn": "outn"}}
BIAS = ("nbias", "pbias", "pcas", "ncas", "vcm")

SINGLE = ("xm_tailp", "xm_tailn", "xm_inp", "xm_inn", "xm_foldp", "xm_foldn", "xm_foldcp", "xm_foldcn",
          "xm_pcasp", "xm_pcasn")
STACKS = {"xm_ncasp": "xm_sinkp", "xm_ncasn": "xm_sinkn"}


def devices():
    """Ports of the transconductor, and its devices: name -> (d, g, s, b, model, sizes)."""
    found, ports = {}, None
    for line in (ROOT / CELL).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("xm_"):
            found[words[0].lower()] = (*words[1:6], " ".join(words[6:]))
    if ports is None:
        raise SystemExit(f"{CELL}: no .subckt line")
    missing = [name for name in (*SINGLE, *STACKS, *STACKS.values()) if name not in found]
    if missing:
        raise SystemExit(f"{CELL}: no device {', '.join(missing)}")
    return ports, found


def cells(biquad):
    """Transconductor instances of a biquad: name -> its connections."""
    found = {}
    for line in (ROOT / BIQUADS[biquad]).read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "lavbiq_gm":
            found[words[0].lower()] = words[1:-1]
    if len(found) != 4:
        raise SystemExit(f"{BIQUADS[biquad]}: expected four transconductors, found {len(found)}")
    return found


def node(biquad, cell, ports, connections, name):
    """Top-level name of a net seen from inside a transconductor."""
    if name in ("vdd", "vss"):
        return name
    if name in ports:
        net = connections[ports.index(name)]
        if net in BIAS:
            return "vcm" if net == "vcm" else f"{TUNED}.{net}"
        if net in TOP_PORTS[biquad]:
            return TOP_PORTS[biquad][net]
        return f"{FILTER}.{biquad}_{net}"
    return f"{FILTER}.{biquad}_{cell}_{name}"


def replicas():
    ports, found = devices()
    lines = []
    for biquad in BIQUADS:
        for cell, connections in cells(biquad).items():
            lines.append(f"* {biquad}.{cell}")
            for device in (*SINGLE, *STACKS):
                tag = f"{biquad}_{cell}_{device[3:]}"
                drain, gate, source, _, model, sizes = found[device]
                sink = STACKS.get(device)
                terminals = {"d": drain, "g": gate}
                if sink:
                    terminals["sg"] = found[sink][1]
                else:
                    terminals["s"] = source
                copies = {}
                for role, net in terminals.items():
                    where = node(biquad, cell, ports, connections, net)
                    if where in ("vdd", "vss"):
                        copies[role] = where
                    else:
                        copies[role] = f"{role}_{tag}"
                        lines.append(f"e{role}_{tag} {role}_{tag} vss {where} vss 1")
                rail = "vdd" if model.endswith("pmos") else "vss"
                if sink:
                    sink_model, sink_sizes = found[sink][4], found[sink][5]
                    sink_tag = f"{biquad}_{cell}_{sink[3:]}"
                    lines.append(f"xr_{tag} {copies['d']} {copies['g']} x_{tag} vss {model} {sizes}")
                    lines.append(f"xr_{sink_tag} x_{tag} {copies['sg']} vss vss {sink_model} {sink_sizes}")
                else:
                    lines.append(f"xr_{tag} {copies['d']} {copies['g']} {copies['s']} {rail} {model} {sizes}")
    return lines


def main():
    print("* Generated by benches/headroom.py from the transconductor and the biquads;")
    print("* rerun it with 'make headroom' after a change to either.")
    for line in replicas():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
