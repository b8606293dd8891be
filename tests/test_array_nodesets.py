# ============================================================================
# test_array_nodesets.py   The committed nodeset files against their generator
# ============================================================================

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import array_nodesets  # noqa: E402

FILES = {"array_nodesets.inc": "xdac.xarray", "macro_array_nodesets.inc": "xdut.xdac.xarray"}


def test_committed_files_are_the_generator_output():
    for name, prefix in FILES.items():
        assert (ROOT / "benches/parts" / name).read_text() == array_nodesets.text(name, prefix)


def test_every_cell_has_its_logic_nets():
    text = array_nodesets.text("array_nodesets.inc", "xdac.xarray")
    nodes = re.findall(r"^\.nodeset v\((\S+?)\)=", text, re.M)
    assert len(nodes) == len(set(nodes)) == 31 * 8
    for cell in (0, 30):
        for net in ("q", "qb", "swp", "swn", "xlatch_mid", "xlatch_clkb", "xdriver_pullp", "xdriver_pulln"):
            assert f"xdac.xarray.xu{cell}_{net}" in nodes


def test_levels_follow_the_code():
    # cell 5 is on from code 6 up: q high and swp low
    text = array_nodesets.text("array_nodesets.inc", "xdac.xarray")
    assert ".nodeset v(xdac.xarray.xu5_q)={5 < array_code ? vdd : 0}" in text
    assert ".nodeset v(xdac.xarray.xu5_swp)={5 < array_code ? 0 : vdd}" in text
    assert ".nodeset v(xdac.xarray.xu5_xlatch_clkb)={array_clock > 0.5 ? 0 : vdd}" in text
