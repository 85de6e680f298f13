# ----------------------------------------------------------------------
# test_stability.py  CMFB loop probes of the stability bench
# ----------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import stability  # noqa: E402

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def probed_b(text):
    lines = stability.subcircuits(text)["lavbiq_biquad_b"]
    return stability.probed(lines, "b", stability.amplifiers(stability.BIQUADS["b"][1]))


def test_schematic_lines_are_broken_once_each():
    text = "\n".join(stability.probed_netlist(""))
    for tag in ("a1", "a2", "b1", "b2"):
        assert text.count(f"vprobe_{tag} ") == 1
        assert text.count(f"iprobe_{tag} ") == 1
    assert text.count("_amp nbias pcas lavbiq_cmfb") == 4
    assert "lavbiq_probed" in text


def test_extracted_amplifier_devices_move_and_loads_stay():
    body, tags = probed_b((CASES / "extracted_biquad_b.spice").read_text())
    devices = {line.split()[0]: line.split() for line in body if line.startswith(("X", "C"))}
    assert tags == ["b1", "b2"]
    assert devices["X1"][1] == "cmfb1_amp"
    assert devices["X2"][2] == "cmfb1_amp"
    assert devices["X3"][1] == "cmfb1_amp"
    assert devices["X6"][1] == "cmfb2_amp"
    assert devices["X4"][2] == "cmfb1" and devices["X5"][2] == "cmfb1" and devices["X7"][2] == "cmfb2"
    assert devices["Cw1"][1] == "cmfb1"
    assert body[0].startswith(".subckt lavbiq_biquad_b_probed ")
    assert body[-1] == ".ends lavbiq_biquad_b_probed"
    assert "vprobe_b1 cmfb1 cmfb1_amp dc 0 ac {probe_v_b1}" in body


def test_the_netlist_biquad_b_replaces_its_schematic():
    text = "\n".join(stability.probed_netlist((CASES / "extracted_biquad_b.spice").read_text()))
    assert "X3 cmfb1_amp vcm xcmfb1_srcr" in text
    assert text.count("subckt lavbiq_biquad_b_probed") == 1


def test_both_netlist_biquads_replace_their_schematics():
    extracted = (CASES / "extracted_biquad_b.spice").read_text()
    text = "\n".join(stability.probed_netlist(extracted.replace("lavbiq_biquad_b", "lavbiq_biquad_a") + extracted))
    assert text.count("subckt lavbiq_biquad_a_probed") == text.count("subckt lavbiq_biquad_b_probed") == 1
    assert text.count("X3 cmfb1_amp vcm xcmfb1_srcr") == 2
    assert "vprobe_a2 cmfb2 cmfb2_amp dc 0 ac {probe_v_a2}" in text
    assert "_amp nbias pcas lavbiq_cmfb" not in text


def test_a_line_that_no_amplifier_drives_is_refused():
    text = (CASES / "extracted_biquad_b.spice").read_text().replace("xcmfb2_srcr", "net_9_9")
    with pytest.raises(stability.ProbeError, match="cmfb2"):
        probed_b(text)


def test_only_figure_lines_are_figures():
    assert stability.FIGURE.match("pm_deg = 7.0128e+01").group(1, 2) == ("pm_deg", "7.0128e+01")
    assert stability.FIGURE.match("fc_a1_hi            =  5.2737e+05")
    assert not stability.FIGURE.match("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
    assert not stability.FIGURE.match("pm_deg = nan")


def test_outside_signoff_it_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "benches/stability.py"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 2
    assert "SIGNOFF_NETLIST" in run.stderr


# ----------------------------------------------------------------------
# Flat extracted top level
# ----------------------------------------------------------------------

def flat_top():
    return (CASES / "extracted_lavbiq.spice").read_text()


def test_flat_top_breaks_the_four_lines_in_one_copy():
    text = stability.probed_netlist(flat_top())
    devices = {line.split()[0]: line.split() for line in text if line.startswith(("X", "C"))}
    assert text[0] == ".param probe_v_a1=0 probe_i_a1=0 probe_v_a2=0 probe_i_a2=0 " \
                      "probe_v_b1=0 probe_i_b1=0 probe_v_b2=0 probe_i_b2=0"
    assert sum(line.startswith(".subckt lavbiq_probed ") for line in text) == 1
    assert text[-1] == ".ends lavbiq_probed"
    assert devices["X1"][1] == "xa_cmfb1_amp" and devices["X2"][2] == "xa_cmfb1_amp"
    assert devices["X4"][1] == "xa_cmfb2_amp"
    assert devices["X6"][1] == "xb_cmfb1_amp" and devices["X8"][1] == "xb_cmfb2_amp"
    assert devices["X3"][2] == "xa_cmfb1" and devices["X5"][2] == "xa_cmfb2"
    assert devices["X7"][2] == "xb_cmfb1" and devices["X9"][2] == "xb_cmfb2"
    assert devices["Cw0"][1] == "xa_cmfb1" and devices["Cw1"][1] == "xb_cmfb2"
    assert "vprobe_b2 xb_cmfb2 xb_cmfb2_amp dc 0 ac {probe_v_b2}" in text
    assert "iprobe_a1 0 xa_cmfb1 dc 0 ac {probe_i_a1}" in text
    assert not any("lavbiq_biquad" in line for line in text)


def test_flat_top_line_that_no_amplifier_drives_is_refused():
    with pytest.raises(stability.ProbeError, match="xb_cmfb1"):
        stability.probed_netlist(flat_top().replace("xb_xcmfb1_srcr", "net_9_9"))


def test_flat_top_without_a_line_is_refused():
    with pytest.raises(stability.ProbeError, match="xa_cmfb2"):
        stability.probed_netlist(flat_top().replace("xa_cmfb2", "xa_cmfb9"))


def test_a_top_of_biquad_instances_is_not_flat():
    text = (ROOT / "cells/lavbiq.spice").read_text()
    assert not stability.is_flat(stability.subcircuits(text)["lavbiq"])
    assert stability.is_flat(stability.subcircuits(flat_top())["lavbiq"])


def test_deck_names_turn_flat():
    lines = ["xhi vdd vss a b c d vss e lavbiq_probed",
             "xlo vdd vss a b c d vdd e lavbiq_probed",
             "let tv_hi = -v(xhi.xa.cmfb1_amp) / v(xhi.xa.cmfb1)",
             "let tv_lo = -v(xlo.xb.cmfb2_amp) / v(xlo.xb.cmfb2)",
             "let iy_hi = v.xhi.xb.vprobe_b1#branch",
             "let iy_lo = v.xlo.xa.vprobe_a2#branch",
             "let t_hi = (ac1.tv_hi * ti_hi - 1)"]
    flat = stability.flat_names(lines)
    assert flat[:2] == lines[:2]
    assert flat[2] == "let tv_hi = -v(xhi.xa_cmfb1_amp) / v(xhi.xa_cmfb1)"
    assert flat[3] == "let tv_lo = -v(xlo.xb_cmfb2_amp) / v(xlo.xb_cmfb2)"
    assert flat[4] == "let iy_hi = v.xhi.vprobe_b1#branch"
    assert flat[5] == "let iy_lo = v.xlo.vprobe_a2#branch"
    assert flat[6] == lines[6]


def test_deck_names_of_the_real_deck_all_turn_flat():
    flat = "\n".join(stability.flat_names(stability.deck_body()))
    assert "xhi.xa_cmfb1_amp" in flat and "v.xlo.vprobe_b2#branch" in flat
    assert not re.search(r"x(hi|lo)\.x[ab]\.", flat)


def test_a_deck_without_the_probed_top_is_refused():
    with pytest.raises(stability.ProbeError, match="lavbiq_probed"):
        stability.flat_names(["xdut vdd vss a b c d vss e lavbiq", "let x = v(xdut.xa.cmfb1)"])
