# ----------------------------------------------------------------------
# test_headroom.py  Replica devices of the two-tone bench
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))
import headroom  # noqa: E402

ROOT = Path(__file__).parent.parent


def generated():
    return subprocess.run([sys.executable, "benches/headroom.py"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def test_committed_copy_is_current():
    # a stale copy would measure devices of another size or on other nets
    assert (ROOT / "benches/twotone_headroom.inc").read_text() == generated()


def test_every_device_of_every_cell_has_one_replica():
    lines = headroom.replicas()
    names = [line.split()[0] for line in lines if line.startswith("xr_")]
    assert len(names) == len(set(names)) == 8 * 14
    for biquad in ("xa", "xb"):
        for cell in ("xgm1", "xgm2", "xgm3", "xgm4"):
            for device in ("tailp", "inn", "foldcn", "pcasp", "ncasn", "sinkp"):
                assert f"xr_{biquad}_{cell}_{device}" in names


def test_replicas_copy_the_sizes_of_the_cell():
    _, devices = headroom.devices()
    lines = {line.split()[0]: line for line in headroom.replicas() if line.startswith("xr_")}
    assert lines["xr_xb_xgm3_tailp"].endswith(devices["xm_tailp"][5])
    assert lines["xr_xa_xgm2_foldp"].endswith(devices["xm_foldp"][5])


def test_inner_nets_use_extracted_names():
    ports, _ = headroom.devices()
    connections = headroom.cells("xb")["xgm3"]
    assert headroom.node("xb", "xgm3", ports, connections, "sp") == "xdut.xtuned.xfilter.xb_xgm3_sp"
    assert headroom.node("xa", "xgm3", ports, headroom.cells("xa")["xgm3"], "sp") == "xdut.xtuned.xfilter.xa_xgm3_sp"
    assert headroom.node("xa", "xgm2", ports, headroom.cells("xa")["xgm2"], "foldn") == "xdut.xtuned.xfilter.xa_xgm2_foldn"
    assert headroom.node("xa", "xgm2", ports, headroom.cells("xa")["xgm2"], "cmfb") == "xdut.xtuned.xfilter.xa_cmfb1"
    assert headroom.node("xb", "xgm3", ports, connections, "inp") == "xdut.xtuned.xfilter.xb_n1p"
    assert headroom.node("xb", "xgm1", ports, headroom.cells("xb")["xgm1"], "inp") == "xdut.xtuned.xfilter.midp"
    assert headroom.node("xb", "xgm4", ports, headroom.cells("xb")["xgm4"], "outp") == "outp"
    assert headroom.node("xb", "xgm4", ports, connections, "pbias") == "xdut.xtuned.pbias"


def test_the_sink_sits_under_its_cascode():
    lines = {line.split()[0]: line.split() for line in headroom.replicas() if line.startswith("xr_")}
    cascode, sink = lines["xr_xb_xgm2_ncasp"], lines["xr_xb_xgm2_sinkp"]
    assert cascode[3] == sink[1] == "x_xb_xgm2_ncasp"
    assert sink[3] == "vss"
