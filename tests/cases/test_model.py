# ---------------------------------------------------------------------------
# test_model.py   Block analysis and figures of the model testbench
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from kakdif import measure  # noqa: E402

SHARES = {"d1": 0.4, "sp": 0.4, "sn": 0.2}
LIMITS = {"d1": 60e-12, "sp": 20e-12, "sn": 35e-12}
TRIPS = {"sp": 14e-12, "sn": 30e-12}
P1_IS, P1_SLOPE = 6e-12, 0.033
IBIAS, C0, CFF, CLOOP = 60e-12, 0.02e-12, 1.0e-12, 5.0e-12
VG_HOLD, VDD = 0.6, 1.2

NETLIST = """* cells
.subckt kakdif_diff_unit d g s
xm d g s s sg13_lv_pmos w=1.5u l=3u
.ends kakdif_diff_unit
.subckt kakdif_diff_p1 D1 SP SN A G
* p1 units
xua  D1 A  G  kakdif_diff_unit
xub  D1 A  G  kakdif_diff_unit
xuc  SP A  G  kakdif_diff_unit
xud  SP A
+    G  kakdif_diff_unit
xue  SN A  G  kakdif_diff_unit
xbuf A_BUF A VDD kakdif_diff_unit
.ends kakdif_diff_p1
"""


# ---------------------------------------------------------------------------
# Synthetic block waveforms
# ---------------------------------------------------------------------------

def triangle(time, start, rise, height):
    up = np.clip((time - start) / rise, 0, 1)
    down = np.clip((time - start - rise) / rise, 0, 1)
    return height * (up - down)


def transconductor_wave():
    time = np.arange(0, 206e-3, 20e-6)
    va_off = VG_HOLD + 0.3
    va_end = VG_HOLD - 0.45
    ramp = np.clip((time - 15e-3) / 190e-3, 0, 1)
    va = va_off + triangle(time, 5e-3, 1.5e-3, 0.03) - ramp * (va_off - va_end)
    vg = VG_HOLD + triangle(time, 10e-3, 1.5e-3, 0.03)
    dva, dvg = np.gradient(va, time), np.gradient(vg, time)

    vsg = vg - va
    drive = P1_IS * np.exp(vsg / P1_SLOPE)
    p1 = model.p1_total(vsg, P1_IS, P1_SLOPE, SHARES, LIMITS)
    wave = {"time": time, "v(a)": va, "v(g)": vg, "v(vdd)": np.full_like(time, VDD),
            "i(vg)": IBIAS - p1 - CLOOP * dvg - CFF * (dvg - dva),
            "i(va)": -1e-9 - C0 * dva - CFF * (dva - dvg)}
    for name in ("d1", "sp", "sn"):
        wave[f"v(xcore.{name})"] = np.where(SHARES[name] * drive > LIMITS[name], vg, 0.0)
    wave["v(evp)"] = np.where(SHARES["sp"] * drive < TRIPS["sp"], VDD, 0.0)
    wave["v(evn)"] = np.where(SHARES["sn"] * drive > TRIPS["sn"], VDD, 0.0)
    return wave


def mirror_wave(floor=480e-12, slope=0.09, vg0=0.6, current=1.5e-9):
    time = np.arange(0, 105.1e-3, 50e-6)
    vg = np.where(time < 5.1e-3, 0.0, 0.3 + (time - 5.1e-3) / 100e-3 * 0.6)
    mirror = current * np.exp((vg - vg0) / slope) * (vg > 0)
    return {"time": time, "v(g)": vg, "i(va)": floor - mirror}


def write_wave(path, wave, rows=None):
    names = list(wave)
    data = np.column_stack([wave[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in data[:rows]]
    path.write_text("\n".join(lines) + "\n")
    return path


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def test_shares_count_p1_units_only():
    shares, counts = model.p1_shares(NETLIST)
    assert counts == {"d1": 2, "sp": 2, "sn": 1}
    assert shares == pytest.approx(SHARES)


def test_shares_follow_a_moved_unit():
    shares, counts = model.p1_shares(NETLIST.replace("xub  D1 A", "xub  SN A"))
    assert counts == {"d1": 1, "sp": 2, "sn": 2}
    assert shares["sn"] == pytest.approx(0.4)


def test_shares_fail_without_the_subcircuit():
    with pytest.raises(model.ModelError):
        model.p1_shares(NETLIST.replace(".ends kakdif_diff_p1", ""))
    with pytest.raises(model.ModelError):
        model.p1_shares(NETLIST.replace("xue  SN A  G  kakdif", "xue  SN A  VDD  kakdif"))


# ---------------------------------------------------------------------------
# Block analysis
# ---------------------------------------------------------------------------

def test_mirror_parameters_known_answer():
    found = model.mirror_parameters(mirror_wave())
    assert found["ifloor"] == pytest.approx(480e-12, rel=1e-3)
    assert found["slope"] == pytest.approx(0.09, rel=2e-3)
    expected = 0.6 + 0.09 * math.log((1e-9 + 480e-12) / 1.5e-9)
    assert found["vg0"] == pytest.approx(expected, abs=2e-4)
    assert found["i0"] == pytest.approx(1e-9 + 480e-12, rel=1e-3)


def test_mirror_slope_scales():
    assert model.mirror_parameters(mirror_wave(slope=0.045))["slope"] == pytest.approx(0.045, rel=2e-3)


def test_mirror_fails_when_the_current_is_never_reached():
    with pytest.raises(model.ModelError):
        model.mirror_parameters(mirror_wave(current=1e-11))


def test_transconductor_parameters_known_answer():
    found = model.transconductor_parameters(transconductor_wave(), SHARES, VG_HOLD)
    assert found["ibias"] == pytest.approx(IBIAS, rel=1e-3)
    assert found["c0"] == pytest.approx(C0, rel=0.05)
    assert found["cff"] == pytest.approx(CFF, rel=0.01)
    assert found["cloop"] == pytest.approx(CLOOP, rel=0.01)
    assert found["p1_slope"] == pytest.approx(P1_SLOPE, rel=0.01)
    assert found["p1_is"] == pytest.approx(P1_IS, rel=0.05)
    assert found["ilim"] == pytest.approx(LIMITS["d1"], rel=0.03)
    assert found["sink_sp"] == pytest.approx(LIMITS["sp"], rel=0.03)
    assert found["sink_sn"] == pytest.approx(LIMITS["sn"], rel=0.03)
    assert found["trip_sp"] == pytest.approx(TRIPS["sp"], rel=0.02)
    assert found["trip_sn"] == pytest.approx(TRIPS["sn"], rel=0.02)
    assert found["limit_fit_pct"] < 1


def test_transconductor_fails_without_a_trip():
    wave = transconductor_wave()
    wave["v(evn)"] = np.zeros_like(wave["time"])
    with pytest.raises(model.ModelError):
        model.transconductor_parameters(wave, SHARES, VG_HOLD)


def test_truncated_block_file_fails(tmp_path):
    path = write_wave(tmp_path / "mirror.txt", mirror_wave(), rows=1000)
    with pytest.raises(measure.MeasureError):
        measure.load(str(path), ["v(g)", "i(va)"], 0.0, model.MIRROR_END)


def test_garbled_block_file_fails(tmp_path):
    path = write_wave(tmp_path / "mirror.txt", mirror_wave())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.load(str(path), ["v(g)", "i(va)"], 0.0, model.MIRROR_END)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_figures_parse_in_order():
    text = "note: step 1\nflagged = 2\nresponse_ms = 1.02\nresponse_ms = 0.78\n"
    assert model.parse_figures(text) == {"flagged": [2.0], "response_ms": [1.02, 0.78]}


@pytest.mark.parametrize("line", ["response_ms: 1.0", "response_ms = fast", "response_ms = nan", "Error: x"])
def test_unparsed_or_bad_line_fails(line):
    with pytest.raises(model.ModelError):
        model.parse_figures(f"flagged = 2\n{line}\n")


def test_response_error_takes_the_worse_step_in_either_order():
    transistor = {"response_ms": [1.0, 0.8]}
    assert model.response_error(transistor, {"response_ms": [1.1, 0.8]}) == pytest.approx(10)
    assert model.response_error(transistor, {"response_ms": [1.0, 0.6]}) == pytest.approx(25)
    assert model.response_error({"response_ms": [0.8, 1.0]}, {"response_ms": [0.6, 1.0]}) == pytest.approx(25)


def test_response_error_needs_matching_steps():
    with pytest.raises(model.ModelError):
        model.response_error({"response_ms": [1.0, 0.8]}, {"response_ms": [1.0]})
    with pytest.raises(model.ModelError):
        model.response_error({}, {})


def test_stimulus_is_set_once():
    body = ".param background = 1n\n.param step = 200p\niph vpd a {background+step}\n"
    assert model.set_stimulus(body, "80p", "50p").splitlines()[:2] == [".param background = 80p",
                                                                         ".param step = 50p"]
    with pytest.raises(model.ModelError):
        model.set_stimulus(".param step = 200p\n", "80p", "50p")


def test_model_deck_replaces_the_channel():
    parameters = {name: 1.0 for name in model.MODEL_PARAMETERS}
    _, body, post = model.step_decks("80p", "50p", parameters)
    assert not model.CHANNEL_INCLUDE.search(body)
    assert "kakdif_loop kakdif" in body and ".param background = 80p" in body
    assert post.split()[:3] == ["python3", "kakdif/measure.py", "step"]
