# ---------------------------------------------------------------------------
# test_nodesets.py   Nodesets of the testbenches against the circuit
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import nodesets  # noqa: E402


def test_nodesets_describe_the_cells():
    # A changed cell needs `make nodesets`, because ngspice skips a nodeset
    # on a missing node with a warning alone.
    recorded = nodesets.recorded_hash(nodesets.TARGET.read_text())
    assert recorded is not None, "benches/nodesets.sp holds no circuit hash"
    assert recorded == nodesets.circuit_hash(), "benches/nodesets.sp is older than the cells: run make nodesets"


def test_hash_follows_a_cell_change(tmp_path, monkeypatch):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells/kakdif_core.spice").write_text(".subckt kakdif_core a b\n.ends\n")
    (tmp_path / "benches/settle.sp").write_text("* settle\n")
    monkeypatch.setattr(nodesets, "ROOT", tmp_path)
    before = nodesets.circuit_hash()
    (tmp_path / "cells/kakdif_core.spice").write_text(".subckt kakdif_core a b c\n.ends\n")
    assert nodesets.circuit_hash() != before


def test_missing_hash_is_found():
    assert nodesets.recorded_hash("* kakdif nodesets\n.nodeset v(a)=0.5\n") is None
