# ---------------------------------------------------------------------------
# test_settled.py   Raw-file reading and nodesets of settled.py
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import settled  # noqa: E402

VARIABLES = [("time", "time"), ("v(a)", "voltage"), ("v(xdut.g)", "voltage"),
             ("v(n.xdut.xcore.xm1.nsg13_lv_pmos#gp)", "voltage"), ("i(vdd)", "current")]
POINTS = [(0.1496, 0.3457, 0.4101, 0.2, 1e-9), (0.15, 0.3457028588827383, 0.41013075972, 0.21, 2e-9)]


def write_raw(path, points=POINTS, variables=VARIABLES):
    lines = ["Title: * kakdif noise testbench", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(variables)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]!r}")
        lines += [f"\t{value!r}" for value in point[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_last_point_of_node_voltages(tmp_path):
    levels = settled.last_levels(write_raw(tmp_path / "settle.raw"))
    assert levels == {"v(a)": 0.3457028588827383, "v(xdut.g)": 0.41013075972}


def test_nodesets_keep_full_precision(tmp_path):
    levels = settled.last_levels(write_raw(tmp_path / "settle.raw"))
    settled.write_nodesets(tmp_path / "settle.nodeset", levels)
    text = (tmp_path / "settle.nodeset").read_text()
    assert ".nodeset v(a)=0.3457028588827383\n" in text
    assert ".nodeset v(xdut.g)=0.41013075972\n" in text
    assert "#" not in text.split("\n", 1)[1]


def test_truncated_raw_fails(tmp_path):
    path = write_raw(tmp_path / "settle.raw")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-2]) + "\n")
    with pytest.raises(settled.RunError):
        settled.last_levels(path)


def test_binary_or_empty_raw_fails(tmp_path):
    path = tmp_path / "settle.raw"
    path.write_text("Title: * kakdif\nNo. Variables: 3\nBinary:\n")
    with pytest.raises(settled.RunError):
        settled.last_levels(path)


def test_no_case_is_a_usage_error(capsys):
    assert settled.main(["benches/noise.sp"]) == 2
    assert "usage" in capsys.readouterr().err
