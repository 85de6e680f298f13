# ----------------------------------------------------------------------
# stability.py  CMFB loop probes in the simulated netlist
# ----------------------------------------------------------------------
"""Runs benches/stability.sp on biquads that carry a Middlebrook probe in
each CMFB line.

The probe needs a break in the line from each CMFB amplifier to its loads,
which the product cells must not carry, so this writes copies of the
biquads and the top with the suffix _probed. In each copy the amplifier
drives NODE_amp, a zero-volt source joins NODE_amp to NODE, and a zero-amp
source can push current into NODE. Their AC levels are the parameters
probe_v_TAG and probe_i_TAG, TAG being a1, a2, b1 or b2 (biquad, amplifier).

Each biquad comes from the netlist that signoff hands the bench, so it is
the extracted netlist whenever the block is drawn. There the amplifier's side
of the line is every device that touches it and also a net of the
amplifier's own (named after its instance, such as xcmfb1_cmfbu), while
the folding sources of the transconductors and the wire capacitance stay
on the line.

Once the top level is drawn, the netlist holds one flat lavbiq, whose nets
join the levels with _ (xa_cmfb1, xa_xcmfb1_cmfbu). The four lines are then
broken in a copy of it, lavbiq_probed, and the deck's names of the
schematic (xhi.xa.cmfb1, v.xhi.xa.vprobe_a1) are turned into the flat ones
(xhi.xa_cmfb1, v.xhi.vprobe_a1).

Signoff runs it as a command bench:

    python3 benches/stability.py

with SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR set. It prints the
bench's figures and exits non-zero when the simulation fails.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/stability.sp"
BIQUADS = {"a": ("lavbiq_biquad_a", ROOT / "cells/lavbiq_biquad_a.spice"),
           "b": ("lavbiq_biquad_b", ROOT / "cells/lavbiq_biquad_b.spice")}
TOP = ROOT / "cells/lavbiq.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


class ProbeError(ValueError):
    """The netlist cannot be probed as the bench expects."""


def subcircuits(text):
    """Lines of each subcircuit in a netlist, by lower-case name."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        if current is not None:
            found[current].append(line.rstrip())
        if words and words[0].lower() == ".ends":
            current = None
    return found


def amplifiers(path):
    """CMFB instances of a biquad schematic: instance name -> its cmfb net."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1].lower() == "lavbiq_cmfb":
            if len(words) != 10:
                raise ProbeError(f"{path.name}: unexpected CMFB instance: {line}")
            found[words[0].lower()] = words[6]
    if len(found) != 2:
        raise ProbeError(f"{path.name}: expected two CMFB amplifiers, found {len(found)}")
    return found


def probe(node, tag):
    return [f"vprobe_{tag} {node} {node}_amp dc 0 ac {{probe_v_{tag}}}",
            f"iprobe_{tag} 0 {node} dc 0 ac {{probe_i_{tag}}}"]


def probed(lines, letter, amps):
    """A biquad with its two CMFB lines broken, from its schematic or its
    extracted netlist. Returns the lines and the probe tags."""
    breaks = {net: (f"{letter}{index + 1}", f"{instance}_") for index, (instance, net) in enumerate(amps.items())}
    return broken(lines, BIQUADS[letter][0], breaks)


def top_instances():
    """Biquad instances of the top schematic: letter -> instance name."""
    found = {}
    for line in TOP.read_text().splitlines():
        words = line.split()
        for letter, (name, _) in BIQUADS.items():
            if words and words[0].lower().startswith("x") and words[-1].lower() == name:
                found[letter] = words[0].lower()
    if sorted(found) != sorted(BIQUADS):
        raise ProbeError(f"{TOP.name}: expected one instance of each biquad, found {sorted(found.values())}")
    return found


def probed_flat(lines):
    """The flat extracted top with the four CMFB lines broken. Returns the
    lines and the probe tags."""
    breaks = {}
    for letter, instance in top_instances().items():
        for index, (amplifier, net) in enumerate(amplifiers(BIQUADS[letter][1]).items()):
            breaks[f"{instance}_{net}"] = (f"{letter}{index + 1}", f"{instance}_{amplifier}_")
    return broken(lines, "lavbiq", breaks)


def is_flat(lines):
    """Whether a lavbiq subcircuit holds its devices directly, as the extraction writes it."""
    names = {name for name, _ in BIQUADS.values()}
    return not any(line.split() and line.split()[-1].lower() in names for line in lines)


def broken(lines, name, breaks):
    """The subcircuit NAME with each line of breaks {net: (tag, amplifier net prefix)}
    broken. Returns the lines and the probe tags."""
    tags = {net: tag for net, (tag, _) in breaks.items()}
    prefixes = {net: prefix for net, (_, prefix) in breaks.items()}
    out, moved = [], {net: 0 for net in breaks}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        first = words[0].lower()
        if first == ".subckt":
            out.append(re.sub(rf"\b{name}\b", f"{name}_probed", line))
            continue
        if first == ".ends":
            for net, tag in tags.items():
                out += probe(net, tag)
            out.append(f".ends {name}_probed")
            continue
        if first.startswith("x") and words[-1].lower() == "lavbiq_cmfb":
            # schematic: the amplifier's own port
            net = words[6]
            words[6] = f"{net}_amp"
            moved[net] += 1
            out.append(" ".join(words))
            continue
        if first.startswith(("x", "m")):
            # extracted device: nets come before the model name
            model = next((i for i, word in enumerate(words) if word.lower().startswith("sg13_")), None)
            if model is not None:
                nets = words[1:model]
                for net, prefix in prefixes.items():
                    if net in nets and any(other.startswith(prefix) for other in nets):
                        words[1:model] = [f"{net}_amp" if other == net else other for other in nets]
                        moved[net] += 1
                        line = " ".join(words)
        out.append(line)
    for net, count in moved.items():
        if count == 0:
            raise ProbeError(f"{name}: nothing drives {net} from its amplifier, so the loop cannot be broken")
    return out, list(tags.values())


def probed_top():
    out = []
    for line in TOP.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            line = re.sub(r"\blavbiq\b", "lavbiq_probed", line)
        elif words and words[-1].lower() in ("lavbiq_biquad_a", "lavbiq_biquad_b"):
            line = line + "_probed"
        out.append(line)
    return out


def probed_netlist(netlist_text):
    """The probed biquads and top, each biquad taken from the given netlist
    where it is there and from its schematic otherwise, or the probed flat top
    where the netlist holds the extracted top level."""
    given = subcircuits(netlist_text)
    if given.get("lavbiq") and is_flat(given["lavbiq"]):
        body, tags = probed_flat(given["lavbiq"])
        head = ".param " + " ".join(f"probe_v_{tag}=0 probe_i_{tag}=0" for tag in tags)
        return [head, ""] + body
    text, tags = [], []
    for letter, (name, path) in BIQUADS.items():
        lines = given.get(name) or subcircuits(path.read_text()).get(name)
        if not lines:
            raise ProbeError(f"no subcircuit {name}")
        body, found = probed(lines, letter, amplifiers(path))
        text += body + [""]
        tags += found
    head = ".param " + " ".join(f"probe_v_{tag}=0 probe_i_{tag}=0" for tag in tags)
    return [head, ""] + text + probed_top()


def flat_names(lines):
    """The deck's schematic names of nets and probes inside the biquads of
    lavbiq_probed, as they stand in the flat top."""
    instances = "|".join(re.escape(words[0]) for words in map(str.split, lines)
                         if len(words) > 1 and words[0].lower().startswith("x") and words[-1].lower() == "lavbiq_probed")
    if not instances:
        raise ProbeError("the deck instantiates no lavbiq_probed")
    biquads = "|".join(top_instances().values())
    probes = re.compile(rf"(?<![\w.])((?:v\.)?(?:{instances})\.)(?:{biquads})\.(vprobe_)", re.I)
    nets = re.compile(rf"(?<![\w.])((?:{instances})\.)({biquads})\.", re.I)
    return [nets.sub(r"\1\2_", probes.sub(r"\1\2", line)) for line in lines]


def deck_body():
    """The bench deck less its title, model, include and supply lines,
    which the run's own header and netlist replace."""
    lines = DECK.read_text().splitlines()[1:]
    keep = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() in (".lib", ".include"):
            continue
        if words and words[0].lower() == ".param" and words[1].lower().startswith("vdd="):
            continue
        keep.append(line)
    return keep


def main():
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"stability: {missing.args[0]} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        text = netlist.read_text()
        probed_lines = probed_netlist(text)
        body = deck_body()
        top = subcircuits(text).get("lavbiq")
        if top and is_flat(top):
            body = flat_names(body)
    except (OSError, ProbeError) as error:
        print(f"stability: {error}", file=sys.stderr)
        return 1
    (folder / "probed.spice").write_text("\n".join(probed_lines) + "\n")
    deck = ["Lavbiq common-mode loop stability, probed netlist",
            f".include {header}", f".include {netlist}", ".include probed.spice", *body]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")

    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        print(f"stability: ngspice failed: {(errors or ['exit ' + str(run.returncode)])[0]}", file=sys.stderr)
        return 1
    figures = [match.group(1, 2) for match in map(FIGURE.match, log.splitlines()) if match]
    if not any(name == "pm_deg" for name, _ in figures):
        print("stability: the run printed no pm_deg", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
