import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_fit import FitError, fit, main, read_figures  # noqa: E402

BENCH = ROOT / "build" / "model" / "tb_model_ring" / "tb_model_ring"


def bench_outputs(zero_rise=14.0, zero_fall=18.0):
    """Figures as the blocks bench prints them."""
    ring = []
    for band in range(8):
        low = 5.0 / 1.19 ** band
        ring += [f"band{band}_low_ghz = {low:.6f}", f"band{band}_mid_ghz = {low * 1.145:.6f}",
                 f"band{band}_high_ghz = {low * 1.29:.6f}"]
    dac = ["carry_band = 2", "dac_carry_step_lsb = 1.2"]
    slimmer = ["width_rise_ps = 11.0", "width_fall_ps = 13.0", "pick_latency_ps = 38.5"]
    slimmer += [f"inj_minus_pick_code{code}_ps = {0.5 + 2.5 * code:.2f}" for code in range(8)]
    slimmer += [f"inj_minus_pick_fall_code{code}_ps = {1.5 + 2.6 * code:.2f}" for code in range(8)]
    sampler = [f"sampler_zero_rise_ps = {zero_rise}", f"sampler_zero_fall_ps = {zero_fall}",
               "sampler_mv_per_deg = 8.72665", "sampler_trim_step_mv = 3.1",
               "sampler_t0_true = 30.4", "sampler_offset_worst_mv = -4.2"]
    return "\n".join(ring + dac + slimmer + sampler) + "\n"


def prc_tables(folder, shuffle=False):
    """prc_table.txt of both edges at 4.8 GHz, sines of 2.0 and 1.5 degrees."""
    for edge, amplitude in (("rise", 2.0), ("fall", 1.5)):
        order = list(range(24))
        if shuffle:
            order = order[7:] + order[:7]
        rows = ["position_deg shift_deg pulse_ps"]
        for k in order:
            position = 5.0 + 15.0 * k
            shift = -amplitude * math.sin(math.radians(2 * position))
            rows.append(f"{position:.2f} {shift:.4f} 11.00")
        path = Path(folder) / f"4g8_{edge}" / "prc_table.txt"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(rows) + "\n")
    return Path(folder)


def figures_from(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    return read_figures([path])


def test_known_figures_give_known_parameters(tmp_path):
    params = fit(figures_from(tmp_path, bench_outputs()), prc_tables(tmp_path / "prc"), "4g8")
    band2 = [5.0 / 1.19 ** 2 * ratio for ratio in (1, 1.145, 1.29)]
    assert params["frequency_band2_ghz"] == pytest.approx(band2, rel=1e-5)
    assert params["carry_step_lsb"] == [1.2]
    assert params["pulse_width_ps"] == [12.0]
    assert params["pick_latency_ps"] == [38.5]
    assert params["injection_rise_ps"][3] == pytest.approx(8.0)
    assert params["injection_fall_ps"][0] == pytest.approx(1.5)
    assert params["injection_fall_ps"][7] == pytest.approx(1.5 + 2.6 * 7)

    # 8.72665 mV a degree is a 0.5 V sine; the decision is the mean zero after the pick's centre
    # plus half the 12 ps pulse, because the model decides after the pick's rising edge
    assert params["amplitude_v"][0] == pytest.approx(0.5, rel=1e-5)
    assert params["decision_ps"] == [22.0]
    assert params["trim_step_v"][0] == pytest.approx(3.1e-3)
    assert params["t0_true"] == [30.4]

    # rising and falling responses stay apart
    rise = params["response_rise_shift_deg"]
    fall = params["response_fall_shift_deg"]
    assert max(rise) == pytest.approx(2.0 * math.sin(math.radians(100)), abs=1e-4)
    assert max(fall) == pytest.approx(1.5 * math.sin(math.radians(100)), abs=1e-4)


@pytest.mark.parametrize("zeros", [(14.0, 18.0), (18.0, 14.0)])
def test_the_decision_is_the_mean_of_both_zeros_in_either_order(tmp_path, zeros):
    params = fit(figures_from(tmp_path, bench_outputs(*zeros)), prc_tables(tmp_path / "prc"), "4g8")
    assert params["decision_ps"] == [22.0]


def test_response_points_are_sorted_by_position(tmp_path):
    params = fit(figures_from(tmp_path, bench_outputs()), prc_tables(tmp_path / "prc", True), "4g8")
    positions = params["response_rise_position_deg"]
    assert positions == sorted(positions)
    assert positions[0] == pytest.approx(5.0)
    shifts = params["response_rise_shift_deg"]
    assert shifts[0] == pytest.approx(-2.0 * math.sin(math.radians(10.0)), abs=1e-4)


@pytest.mark.parametrize("change, message", [
    (("band3_mid_ghz", "band3_middle_ghz"), "missing figure band3_mid_ghz"),
    (("dac_carry_step_lsb = 1.2", "dac_carry_step_lsb = x1.2"), "not a list of numbers"),
    (("sampler_mv_per_deg = 8.72665", "sampler_mv_per_deg = -8.7"), "must be positive"),
    (("sampler_trim_step_mv = 3.1", "sampler_trim_step_mv = 0"), "must be positive"),
    (("sampler_t0_true = 30.4", "sampler_t0_true = 30.4\nsampler_t0_true = 31"), "given twice"),
    (("inj_minus_pick_fall_code5_ps", "inj_minus_pick_fall_code_5_ps"),
     "missing figure inj_minus_pick_fall_code5_ps"),
    (("pick_latency_ps = 38.5", "pick_latency_ps = 38.5 39"), "pick_latency_ps has 2 values"),
])
def test_a_missing_or_garbled_figure_fails(tmp_path, change, message):
    text = bench_outputs()
    assert change[0] in text
    with pytest.raises(FitError, match=message):
        fit(figures_from(tmp_path, text.replace(*change, 1)), prc_tables(tmp_path / "prc"), "4g8")


@pytest.mark.parametrize("change, message", [
    (("position_deg shift_deg", "shift_deg position_deg"), "header"),
    (("\n50.00", "\n50.0x"), "not a row of numbers"),
    (("20.00 ", "5.00 "), "share a position"),
])
def test_a_garbled_response_table_fails(tmp_path, change, message):
    folder = prc_tables(tmp_path / "prc")
    path = folder / "4g8_fall" / "prc_table.txt"
    text = path.read_text()
    assert change[0] in text
    path.write_text(text.replace(*change, 1))
    with pytest.raises(FitError, match=message):
        fit(figures_from(tmp_path, bench_outputs()), folder, "4g8")


def test_a_missing_response_table_fails(tmp_path):
    folder = prc_tables(tmp_path / "prc")
    (folder / "4g8_rise" / "prc_table.txt").unlink()
    with pytest.raises(OSError):
        fit(figures_from(tmp_path, bench_outputs()), folder, "4g8")


def test_swapped_band_ends_fail(tmp_path):
    text = bench_outputs().replace("band4_low_ghz", "band4_swap_ghz")
    text = text.replace("band4_high_ghz", "band4_low_ghz")
    text = text.replace("band4_swap_ghz", "band4_high_ghz")
    with pytest.raises(FitError, match="band 4 does not rise"):
        fit(figures_from(tmp_path, text), prc_tables(tmp_path / "prc"), "4g8")


def test_main_fails_without_writing_on_a_missing_input(tmp_path):
    out = tmp_path / "params.txt"
    assert main(["--figures", str(tmp_path / "none.txt"), "--prc-dir", str(prc_tables(tmp_path)),
                 "--out", str(out)]) == 1
    assert not out.exists()


def test_the_model_bench_runs_on_a_fitted_file(tmp_path):
    figures = tmp_path / "figures.txt"
    figures.write_text(bench_outputs())
    out = tmp_path / "params.txt"
    assert main(["--figures", str(figures), "--prc-dir", str(prc_tables(tmp_path / "prc")),
                 "--corner", "tt", "--out", str(out)]) == 0
    subprocess.run(["make", "-s", "-f", str(ROOT / "model" / "model.mk"), str(BENCH)], cwd=ROOT,
                   check=True)
    result = subprocess.run([str(BENCH), f"+model_params={out}"], capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"(\d+) passed, 0 failed", result.stdout)
    assert match and int(match.group(1)) > 0


def test_the_file_names_the_command_that_made_it_on_its_first_line(tmp_path):
    figures = tmp_path / "figures.txt"
    figures.write_text(bench_outputs())
    out = tmp_path / "params.txt"
    assert main(["--figures", str(figures), "--prc-dir", str(prc_tables(tmp_path / "prc")),
                 "--corner", "ss", "--out", str(out), "--command",
                 "python3 benches/blocks.py --corner ss --dir build/blocks/ss"]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "# generated by python3 benches/blocks.py --corner ss --dir build/blocks/ss"
    assert lines[1].startswith("# suwquad model at ss")
    assert "pick_latency_ps = 38.5" in lines
    assert sum(line.startswith("pick_latency_ps") for line in lines) == 1
