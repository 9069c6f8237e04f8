import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "build" / "model" / "tb_model_ring" / "tb_model_ring"


def sine(amplitude, start=3.0, points=24):
    positions = [start + 360.0 * i / points for i in range(points)]
    return positions, [-amplitude * math.sin(math.radians(2.0 * p)) for p in positions]


def entries():
    """A whole parameter file with values unlike the defaults."""
    values = {f"frequency_band{band}_ghz": [4.0 / 1.2 ** (band - 1) * r for r in (1.0, 1.125, 1.25)]
              for band in range(8)}
    rise_positions, rise_shifts = sine(2.5)
    fall_positions, fall_shifts = sine(1.0)
    values.update({
        "carry_step_lsb": [1.3],
        "pulse_width_ps": [10.0],
        "response_rise_position_deg": rise_positions,
        "response_rise_shift_deg": rise_shifts,
        "response_fall_position_deg": fall_positions,
        "response_fall_shift_deg": fall_shifts,
        "pick_latency_ps": [40.0],
        "injection_rise_ps": [2.0 * code for code in range(8)],
        "injection_fall_ps": [2.0 * code + 0.5 for code in range(8)],
        "decision_ps": [18.0],
        "amplitude_v": [0.4],
        "trim_step_v": [3.0e-3],
        "t0_true": [31.0],
        "noise_v": [0.0],
        "rx_delay_ps": [25.0],
        "div2_delay_ps": [12.0],
        "buffer_delay_ps": [55.0],
        "duty_step_ps": [0.7],
        "skew_step_ps": [0.4],
        "detector_tau_ps": [900.0],
        "comparator_offset_v": [0.002],
        "comparator_decision_ps": [25.0],
    })
    values.update({f"detector_offset_mode{mode}_chop{chop}_pct": [0.1 * (mode + 1) * (1 - 2 * chop)]
                   for mode in range(6) for chop in range(2)})
    return values


def write(path, values, replace=None):
    lines = ["# corner fit for the model testbench"]
    for name, numbers in values.items():
        text = " ".join(f"{number:.9g}" for number in numbers)
        lines.append(f"{name} = {text}")
    text = "\n".join(lines) + "\n"
    if replace:
        text = text.replace(*replace)
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def bench():
    subprocess.run(["make", "-s", "-f", str(ROOT / "model" / "model.mk"), str(BENCH)], cwd=ROOT,
                   check=True)
    return BENCH


def run(bench, path):
    return subprocess.run([str(bench), f"+model_params={path}"], capture_output=True, text=True,
                          timeout=300)


def test_a_whole_file_sets_the_tables_and_the_bench_passes(bench, tmp_path):
    result = run(bench, write(tmp_path / "fit.txt", entries()))
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"\d+ passed, 0 failed", result.stdout), result.stdout

    # band 1 runs 4.0, 4.5 and 5.0 GHz, and the carry step tilts each 32-code segment by
    # 0.3 LSB about its middle
    lsb_low, lsb_high = 0.5 / 256, 0.5 / 255
    expected = {0: 4.0 + 0.15 * lsb_low, 256: 4.5 + 0.15 * lsb_low,
                511: 5.0 - 0.15 * lsb_high}
    for code, ghz in expected.items():
        match = re.search(rf"free running at band 1 code {code}: ([0-9.]+) GHz", result.stdout)
        assert match, result.stdout
        assert float(match.group(1)) == pytest.approx(ghz, abs=2e-6)

    # mean of a 2.5 and a 1.0 degree sine, largest at the sample nearest 45 degrees (48)
    match = re.search(r"mean response ([-0-9.]+) to ([-0-9.]+) degrees, lock range ([0-9.]+) MHz",
                      result.stdout)
    assert match, result.stdout
    peak = 1.75 * math.sin(math.radians(96.0))
    assert float(match.group(1)) == pytest.approx(-peak, abs=1e-3)
    assert float(match.group(2)) == pytest.approx(peak, abs=1e-3)
    assert float(match.group(3)) == pytest.approx(4.5 * 1e3 * 2 * peak / 360, rel=1e-3)


@pytest.mark.parametrize("replace, message", [
    (("decision_ps = 18", "decision = 18"), "decision_ps appears 0 times"),
    (("frequency_band3_ghz = ", "frequency_band3_ghz = 2.5 "), "expected 3"),
    (("amplitude_v = 0.4", "amplitude_v = 0.4x"), "not a number"),
    (("t0_true = 31", "t0_true = "), "t0_true has no value"),
    (("noise_v = 0", "noise_v = 0\nnoise_v = 0"), "noise_v appears 2 times"),
])
def test_a_garbled_file_stops_the_run(bench, tmp_path, replace, message):
    result = run(bench, write(tmp_path / "fit.txt", entries(), replace))
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_falling_response_positions_out_of_order_stop_the_run(bench, tmp_path):
    values = entries()
    values["response_fall_position_deg"] = list(reversed(values["response_fall_position_deg"]))
    result = run(bench, write(tmp_path / "fit.txt", values))
    assert result.returncode != 0
    assert "fall response positions must rise" in result.stdout + result.stderr


def test_a_missing_file_stops_the_run(bench, tmp_path):
    result = run(bench, tmp_path / "none.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
