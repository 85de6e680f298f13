# ----------------------------------------------------------------------
# test_probed.py  Stability bench netlist against its generator
# ----------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def generated():
    return subprocess.run([sys.executable, "benches/probed.py"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


def test_committed_copy_is_current():
    # a stale copy would probe a filter other than the one the other benches run
    assert (ROOT / "benches/stability_probed.inc").read_text() == generated()


def test_every_cmfb_line_is_broken_once():
    text = generated()
    for tag in ("a1", "a2", "b1", "b2"):
        assert text.count(f"vprobe_{tag} ") == 1
        assert text.count(f"iprobe_{tag} ") == 1
    assert text.count("lavbiq_cmfb") == 4
    assert text.count("_amp nbias pcas lavbiq_cmfb") == 4
