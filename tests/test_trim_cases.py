import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import sampler_offset  # noqa: E402
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = """[[case]]
name = "ip_path"
buffer = "i"
targets = ["4p8"]
[case.offsets_mv]
"xpath_p.N1_n" = -11.72
"xpath_p.N4_p" = -30.73
"""


def write(tmp_path, text):
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path


def test_a_case_reads_its_offsets_in_volts(tmp_path):
    (case,) = trim.read_cases(write(tmp_path, CASE))
    assert (case.name, case.buffer, case.targets, case.label) == ("ip_path", "i", ("4p8",),
                                                                 "case_ip_path")
    assert case.offsets == pytest.approx({"xpath_p.N1_n": -0.01172, "xpath_p.N4_p": -0.03073})


def test_the_projects_cases_read():
    cases = trim.read_cases()
    assert [case.name for case in cases] == ["ip_path"]
    assert len(cases[0].offsets) == 19


@pytest.mark.parametrize("text, message", [
    ("", "no case"),
    ("[[case]\n", "trim cases"),
    (CASE.replace('"ip_path"', '"ip path"'), "plain name"),
    (CASE.replace('buffer = "i"', 'buffer = "x"'), "not i or q"),
    (CASE.replace('["4p8"]', '["4p9"]'), "targets"),
    (CASE.replace("-11.72", '"-11.72"'), "numbers"),
    (CASE.replace("-11.72", "true"), "numbers"),
    (CASE + CASE.replace("[case.offsets_mv]", "[case.offsets_mv]"), "given twice"),
])
def test_a_garbled_case_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        trim.read_cases(write(tmp_path, text))


def test_a_missing_cases_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="trim cases"):
        trim.read_cases(tmp_path / "none.toml")


def test_a_case_draw_offsets_only_its_own_path(tmp_path):
    (case,) = trim.read_cases(write(tmp_path, CASE))
    cells = trim.case_draw(case)
    assert (cells.buffer_i, cells.buffer_q, cells.ring, cells.bank, cells.detector) == (
        "buffer_case_ip_path", "buffer", "ring", "bank", "detector")
    blocks = sampler_offset.subckt_blocks(cells.text)
    offsets = {}
    for block, lines in blocks.items():
        for line in lines:
            match = re.search(r"delvtrand=(\S+)", line)
            if match and float(match.group(1)) != 0.0:
                offsets[(block, line.split()[0])] = float(match.group(1))
    assert offsets == pytest.approx({("buffer_path_xpath_p_case_ip_path", "N1_n"): -0.01172,
                                     ("buffer_path_xpath_p_case_ip_path", "N4_p"): -0.03073})
    assert "xpath_p" in " ".join(blocks["buffer_case_ip_path"])


def test_a_case_on_a_device_the_buffer_lacks_fails(tmp_path):
    (case,) = trim.read_cases(write(tmp_path, CASE.replace("N4_p", "N9_p")))
    with pytest.raises(MeasureError, match="no FinFET xpath_p.N9_p"):
        trim.case_draw(case)


def figures(label, untrimmed, trimmed, quad=0.0):
    outputs = ("ip", "in", "qp", "qn")
    duty = lambda values: {f"duty_{name}": value for name, value in zip(outputs, values)}
    return trim.Trim(label, "4p8", dict(duty(untrimmed), quad=quad), dict(duty(trimmed), quad=quad),
                     {"duty": dict(zip(outputs, trimmed)), "edge": dict.fromkeys(outputs, 0.0)},
                     trim.Codes(), 0, 1, 4.8e9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_duty_rows_take_the_cases_with_the_seeds_in_either_order(order):
    trims = [figures("seed1", (49.0, 50.0, 50.5, 50.1), (49.8, 50.1, 50.2, 50.3), quad=1.5),
             figures("case_ip_path", (41.5, 49.9, 50.0, 50.2), (47.8, 50.0, 50.1, 50.2),
                     quad=-2.4)][::order]
    found = dict(line.split(" = ") for line in trim.figure_lines(trims))
    assert float(found["duty_min_pct"]) == pytest.approx(47.8)
    assert float(found["duty_max_pct"]) == pytest.approx(50.3)
    assert float(found["duty_untrimmed_min_pct"]) == pytest.approx(41.5)
    assert float(found["duty_untrimmed_max_pct"]) == pytest.approx(50.5)
    assert float(found["quad_error_deg"]) == pytest.approx(2.4)
    assert float(found["trim_4p8_case_ip_path_untrimmed_duty_ip_pct"]) == pytest.approx(41.5)
    assert float(found["trim_4p8_case_ip_path_trimmed_duty_ip_pct"]) == pytest.approx(47.8)
