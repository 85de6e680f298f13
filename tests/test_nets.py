# ----------------------------------------------------------------------
# test_nets.py  Inner nets of a deck, looked up in its netlist
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import nets  # noqa: E402

CASES = Path(__file__).parent / "cases"


def deck():
    return (CASES / "nets_deck.sp").read_text()


def flat():
    return (CASES / "nets_flat.spice").read_text()


def schematic():
    return (CASES / "nets_schematic.spice").read_text()


def test_every_name_of_the_flat_top_is_found():
    assert nets.missing(deck(), [flat()]) == ([], 4)


def test_a_name_the_extraction_lacks_is_reported():
    absent, checked = nets.missing(deck(), [flat().replace("xbias_ng", "net_7_7")])
    assert absent == ["xdut.xbias_ng"] and checked == 4


def test_element_and_control_names_are_both_checked():
    absent, _ = nets.missing(deck().replace("xdut.xa_xgm1_sp", "xdut.xa_xgm1_sq"), [flat()])
    assert absent == ["xdut.xa_xgm1_sq"]
    absent, _ = nets.missing(deck().replace("v(xdut.midp)", "v(xdut.midq)"), [flat()])
    assert absent == ["xdut.midq"]


def test_schematic_names_are_followed_through_the_instances():
    text = deck().replace("xdut.xa_xgm1_sp", "xdut.xa.xgm1.sp").replace("xdut.xbias_ng", "xdut.xbias.ng")
    assert nets.missing(text, [schematic()]) == ([], 4)
    absent, _ = nets.missing(text.replace("xa.xgm1.sp", "xa.xgm2.sp"), [schematic()])
    assert absent == ["xdut.xa.xgm2.sp"]
    absent, _ = nets.missing(text.replace("xdut.xbias.ng", "xdut.xbias.pg"), [schematic()])
    assert absent == ["xdut.xbias.pg"]


def test_a_schematic_name_is_not_found_in_the_flat_top():
    absent, _ = nets.missing(deck().replace("xdut.xa_xgm1_sp", "xdut.xa.xgm1.sp"), [flat()])
    assert absent == ["xdut.xa.xgm1.sp"]


def test_kit_devices_and_their_parameters_are_not_checked():
    assert "xr_a.nsg13_lv_nmos[vds]" not in nets.names(deck())
    assert nets.names(deck()) == ["xdut.midp", "xdut.nbias", "xdut.xa_xgm1_sp", "xdut.xbias_ng"]


def test_continuations_join_and_parameters_are_no_ports():
    subcircuits, top = nets.read([schematic(), "xr a b c d sg13_lv_nmos w=1u\n+ l=1u"])
    assert subcircuits["lavbiq_capbank"][0] == {"vdd", "vss", "p", "n", "lo"}
    assert top == {"xr": "sg13_lv_nmos"}


def test_xspice_vectors_are_nodes():
    text = ".subckt top clk q\nasense [clk q] [dclk dq] bridge\nalogic [dclk] [dq] logic\n.ends"
    subcircuits, _ = nets.read([text])
    assert subcircuits["top"][0] == {"clk", "q", "dclk", "dq"}
    with pytest.raises(nets.NetError, match="too few nodes"):
        nets.read([".subckt top a\nabad bridge\n.ends"])


def test_garbled_lines_are_refused():
    with pytest.raises(nets.NetError, match="unknown kind"):
        nets.missing(deck(), [flat().replace("Cw0 ", "Zw0 ")])
    with pytest.raises(nets.NetError, match="too few nodes"):
        nets.missing(deck(), [flat().replace("Rfloat0 net_1_2 0 1e15", "Rfloat0 net_1_2")])
    with pytest.raises(nets.NetError, match="no nodes"):
        nets.missing(deck(), [flat().replace("X2 midp midn cap_cmim l=16.16u w=16u", "X2 cap_cmim l=16.16u")])


def test_main_fails_on_a_missing_name_a_missing_file_and_no_names(tmp_path, capsys):
    (tmp_path / "run.sp").write_text(deck())
    (tmp_path / "cells.spice").write_text(flat())
    assert nets.main([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")]) == 0
    assert "all 4 inner nets" in capsys.readouterr().out
    (tmp_path / "cells.spice").write_text(flat().replace("midp", "net_3_3"))
    assert nets.main([str(tmp_path / "run.sp"), str(tmp_path / "cells.spice")]) == 1
    assert "xdut.midp" in capsys.readouterr().err
    assert nets.main([str(tmp_path / "run.sp"), str(tmp_path / "absent.spice")]) == 1
    (tmp_path / "plain.sp").write_text("Title\nxdut vdd vss inp inn outp outn vss vcm lavbiq\n.end\n")
    assert nets.main([str(tmp_path / "plain.sp"), str(CASES / "nets_flat.spice")]) == 1
    assert "names no inner net" in capsys.readouterr().err


def test_main_reads_the_run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(deck())
    (tmp_path / "cells.spice").write_text(flat())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert nets.main([]) == 0
