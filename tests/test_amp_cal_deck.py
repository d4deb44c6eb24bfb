import math

import pytest

from tidra import spice

DECK = spice.ROOT / "benches/amp_cal.sp"
DECAY = 3e6  # 1/s, so that a window in the wrong place reads a different peak


def full_scale_section():
    text = DECK.read_text()
    start = text.index("* FULL SCALE, BAND A")
    return text[start:text.index("* CALIBRATION, BAND A")]


def run_full_scale(tmp_path, code_drop=120e-9, vb_slope=2e4):
    if code_drop is None:
        code = "Vcode CODE3 0 pwl(0 0 0.5n 0 0.6n 1.2)"
    else:
        code = f"Vcode CODE3 0 pwl(0 0 0.5n 0 0.6n 1.2 {code_drop} 1.2 {code_drop + 0.1e-9} 0)"
    deck = "\n".join([
        "full-scale reading of amp_cal on known waveforms",
        f"Vcp CP 0 sin(0.9 0.65 1e9 0 {DECAY})",
        f"Vcn CN 0 sin(0.9 -0.65 1e9 0 {DECAY})",
        "Vep EP 0 0",
        f"Vvb VB 0 pwl(0 1.0 1u {1.0 + vb_slope * 1e-6})",
        code,
        "Vdco VDCO 0 0.9",
        "Rload VDCO 0 900",
        ".control",
        full_scale_section(),
        ".endc",
        ".end",
    ]) + "\n"
    text, _ = spice.run(deck, tmp_path, "full_scale")
    return spice.figures(text)


def test_full_scale_is_read_in_the_10_ns_before_the_code_drop(tmp_path):
    found = run_full_scale(tmp_path)
    window_start = 120.05e-9 - 11e-9
    assert found["amp_fullscale_pk_v"] == pytest.approx(1.3 * math.exp(-DECAY * window_start), rel=5e-3)
    assert found["vce_fullscale_pk_v"] == pytest.approx(0.9 + 0.65 * math.exp(-DECAY * window_start), rel=3e-3)


@pytest.mark.parametrize("slope, drift", [(2e4, 0.2), (-2e4, -0.2)])
def test_vb_drift_keeps_its_size_and_sign(tmp_path, slope, drift):
    found = run_full_scale(tmp_path, vb_slope=slope)
    assert found["vb_fullscale_drift_mv"] == pytest.approx(drift, rel=0.02)


def test_code_that_never_drops_gives_no_full_scale(tmp_path):
    try:
        found = run_full_scale(tmp_path, code_drop=None)
    except spice.SimulationError:
        return
    assert "amp_fullscale_pk_v" not in found
