# ----------------------------------------------------------------------
# test_rules.py             calibration range rules on a run report
# ----------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from yanbal import rules
from yanbal.lna import DAC_BITS, DEFAULT_DAC_CODE, DEFAULT_TRIM_CODE, TRIM_BITS

CASES = Path(__file__).parent / "cases" / "rules"
PENDING = CASES / "pending"


def log(dac_code: int, trim_code: int, supply_ma: float) -> str:
    return (f"dac_code = {dac_code}\nptrim_code = {trim_code}\ngain_imb_db = 0.0852699\n"
            f"gain_imb_ok = 1\nidd_ma = {supply_ma}\ncode_points = 24\n")


def samples(dac_codes: list[int], trim_codes: list[int],
            supplies_ma: list[float] | None = None) -> list[rules.Sample]:
    supplies_ma = supplies_ma or [6.0] * len(dac_codes)
    return [rules.Sample(f"tt_sample_{index + 1}", dac, trim, supply)
            for index, (dac, trim, supply) in enumerate(zip(dac_codes, trim_codes, supplies_ma))]


def run(capsys, *argv: str) -> tuple[int, list[str], str]:
    status = rules.main([str(item) for item in argv])
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


# ----------------------------------------------------------------------
# One sample's log
# ----------------------------------------------------------------------

def test_parse_reads_codes_supply_and_corner():
    sample = rules.parse_log(log(9, 3, 6.1234), "ff_cold_sample_12")
    assert sample == rules.Sample("ff_cold_sample_12", 9, 3, 6.1234)
    assert sample.corner == "ff_cold"


def test_parse_takes_a_nominal_folder_as_its_corner():
    assert rules.parse_log(log(8, 4, 6.0), "tt").corner == "tt"


def test_parse_skips_blank_lines_and_takes_whole_floats():
    text = "\n  dac_code = 8.0\n\nptrim_code=4\nidd_ma = 6.1e0\n\n"
    assert rules.parse_log(text) == rules.Sample("", 8, 4, 6.1)


@pytest.mark.parametrize("text, message", [
    ("dac_code = 8\nidd_ma = 6.1\n", "no ptrim_code"),
    ("ptrim_code = 4\nidd_ma = 6.1\n", "no dac_code"),
    ("dac_code = 8\nptrim_code = 4\n", "no idd_ma"),
    ("dac_code = eight\nptrim_code = 4\nidd_ma = 6.1\n", "line 1 gives dac_code as 'eight'"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = nan\n", "idd_ma as 'nan'"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = 1e999\n", "idd_ma as '1e999'"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = 6.1 mA\n", "line 3 is not"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = 6.1\nsome text\n", "line 4 is not"),
    ("dac_code = 8\ndac_code = 9\nptrim_code = 4\nidd_ma = 6.1\n", "dac_code a second time"),
    ("dac_code = 16\nptrim_code = 4\nidd_ma = 6.1\n", "dac_code = 16 is no code in 0..15"),
    ("dac_code = -1\nptrim_code = 4\nidd_ma = 6.1\n", "dac_code = -1 is no code"),
    ("dac_code = 8.5\nptrim_code = 4\nidd_ma = 6.1\n", "dac_code = 8.5 is no code"),
    ("dac_code = 8\nptrim_code = 8\nidd_ma = 6.1\n", "ptrim_code = 8 is no code in 0..7"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = -0.5\n", "idd_ma = -0.5 is no supply"),
    ("dac_code = 8\nptrim_code = 4\nidd_ma = 0\n", "idd_ma = 0 is no supply"),
    ("", "no dac_code"),
])
def test_parse_refuses_garbled_logs(text, message):
    with pytest.raises(rules.RulesError, match=message):
        rules.parse_log(text)


def test_code_ranges_follow_the_bits():
    assert rules.DAC_CODES == 2 ** DAC_BITS and rules.TRIM_CODES == 2 ** TRIM_BITS


# ----------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------

def test_summary_of_codes_and_ends():
    summary = rules.summarise(samples([0, 15, 15, 4, 9], [7, 0, 7, 3, 7]))
    assert summary.count == 5 and summary.corners == (("tt", 5),)
    assert (summary.median_dac, summary.least_dac, summary.most_dac) == (9.0, 0, 15)
    assert (summary.median_trim, summary.least_trim, summary.most_trim) == (7.0, 0, 7)
    assert summary.dac_ends == (1, 2) and summary.trim_ends == (1, 3)


@pytest.mark.parametrize("dac_codes, trim_codes, median_dac, median_trim", [
    ([3, 11, 8, 5], [1, 6, 2, 7], 6.5, 4.0),
    ([2, 9, 13], [7, 0, 5], 9.0, 5.0),
])
def test_summary_medians_do_not_hang_on_order(dac_codes, trim_codes, median_dac, median_trim):
    forward = rules.summarise(samples(dac_codes, trim_codes))
    backward = rules.summarise(samples(dac_codes[::-1], trim_codes[::-1]))
    assert forward.median_dac == backward.median_dac == median_dac
    assert forward.median_trim == backward.median_trim == median_trim
    assert isinstance(forward.median_dac, float)


@pytest.mark.parametrize("supplies_ma, folder", [
    ([7.5, 6.0, 6.2, 7.4], "tt_sample_1"),
    ([6.0, 6.2, 7.4, 7.5], "tt_sample_4"),
])
def test_summary_finds_the_largest_supply_first_or_last(supplies_ma, folder):
    summary = rules.summarise(samples([8] * 4, [4] * 4, supplies_ma))
    assert summary.supply_ma == 7.5 and summary.supply_folder == folder


def test_summary_gives_a_tied_supply_to_the_first_folder_by_name():
    tied = samples([8] * 3, [4] * 3, [7.5, 6.0, 7.5])
    assert rules.summarise(tied).supply_folder == "tt_sample_1"
    assert rules.summarise(tied[::-1]).supply_folder == "tt_sample_1"


def test_summary_counts_samples_of_each_corner():
    found = [rules.Sample(folder, 8, 4, 6.0)
             for folder in ("ss_hot_sample_2", "ff_cold_sample_1", "tt", "ss_hot_sample_1")]
    assert rules.summarise(found).corners == (("ff_cold", 1), ("ss_hot", 2), ("tt", 1))


def test_summary_refuses_no_samples():
    with pytest.raises(rules.RulesError, match="no samples"):
        rules.summarise([])


# ----------------------------------------------------------------------
# Rule at its bar
# ----------------------------------------------------------------------

@pytest.mark.parametrize("offsets, met", [
    ([-1, -1, -1, -1], True),
    ([1, 1, 1, 1], True),
    ([1, 1, 2, 2], False),
    ([-2, -2, -1, -1], False),
    ([0, 0, 0, 1], True),
])
def test_dac_median_one_code_off_or_just_past(offsets, met):
    summary = rules.summarise(samples([DEFAULT_DAC_CODE + offset for offset in offsets],
                                      [DEFAULT_TRIM_CODE] * 4))
    assert summary.met is met


@pytest.mark.parametrize("offsets, met", [
    ([-1, -1, -1, -1], True),
    ([1, 1, 1, 1], True),
    ([1, 1, 2, 2], False),
    ([-2, -2, -1, -1], False),
])
def test_trim_median_one_code_off_or_just_past(offsets, met):
    summary = rules.summarise(samples([DEFAULT_DAC_CODE] * 4,
                                      [DEFAULT_TRIM_CODE + offset for offset in offsets]))
    assert summary.met is met


@pytest.mark.parametrize("met, reason, word, status", [
    (True, None, "PASS", 0),
    (True, "the DAC is being sized", "FAIL", 1),
    (False, None, "FAIL", 1),
    (False, "the DAC is being sized", "OPEN", 0),
])
def test_verdict_of_each_rule_and_row(met, reason, word, status):
    found, _, code = rules.verdict(met, reason)
    assert (found, code) == (word, status)


def test_verdict_asks_for_a_met_row_to_be_removed():
    assert "must be removed" in rules.verdict(True, "the DAC is being sized")[1]


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def test_pending_rows_read_with_their_reasons():
    rows = rules.parse_pending((PENDING / "with_row").read_text())
    assert rows[rules.KEY] == "the DAC is being sized again"
    assert rows["lna:spec:nf"].startswith("the layout is missing")


@pytest.mark.parametrize("text, message", [
    (f"{rules.KEY}\n", "fewer than 3 words"),
    (f"{rules.KEY}    being resized\n", "row 1 .* fewer than 3 words"),
    (f"lna:spec:nf  the layout is missing\n{rules.KEY}  sized\n", "row 2"),
    (f"{rules.KEY}  the DAC is resized\n{rules.KEY}  the DAC is resized\n", "a second time"),
])
def test_pending_refuses_garbled_rows(text, message):
    with pytest.raises(rules.RulesError, match=message):
        rules.parse_pending(text)


# ----------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------

def test_run_one_code_off_passes(capsys):
    status, lines, _ = run(capsys, CASES / "one_off")
    summary = rules.summarise(rules.read_run(CASES / "one_off"))
    assert summary.median_dac == DEFAULT_DAC_CODE + 1
    assert summary.median_trim == DEFAULT_TRIM_CODE - 1
    assert summary.corners == (("ff_cold", 2), ("ss_hot", 2), ("tt", 1))
    assert summary.dac_ends == (0, 1) and summary.trim_ends == (1, 0)
    assert (summary.supply_ma, summary.supply_folder) == (6.34, "ss_hot_sample_1")
    assert status == 0 and lines[-1] == "RULES PASS"


@pytest.mark.parametrize("case, median_dac, median_trim", [
    ("dac_past", DEFAULT_DAC_CODE + 1.5, DEFAULT_TRIM_CODE),
    ("trim_past", DEFAULT_DAC_CODE, DEFAULT_TRIM_CODE - 1.5),
])
def test_run_just_past_one_code_fails(capsys, case, median_dac, median_trim):
    summary = rules.summarise(rules.read_run(CASES / case))
    assert (summary.median_dac, summary.median_trim) == (median_dac, median_trim)
    status, lines, _ = run(capsys, CASES / case)
    assert status == 1 and lines[-1] == "RULES FAIL"


def test_run_report_gives_figures_before_the_verdict(capsys):
    _, lines, _ = run(capsys, CASES / "one_off")
    text = "\n".join(lines)
    assert "5 from ff_cold (2), ss_hot (2), tt (1)" in text
    assert "median 9, range 8 to 15, 0 at 0000b, 1 at 1111b" in text
    assert "median 3, range 0 to 4, 1 at 000b, 0 at 111b" in text
    assert "largest 6.34 mA, in ss_hot_sample_1" in text
    assert re.search(r"read in \d+\.\d{3} s$", lines[0])


@pytest.mark.parametrize("case, message", [
    ("absent", "is no run folder"),
    ("no_cal", "holds no cal logs"),
    ("no_trim", "ss_hot_sample_1/command.log: no ptrim_code"),
    ("garbled", "ss_hot_sample_1/command.log: line 1 gives dac_code as 'eight'"),
    ("dac_out", "ss_hot_sample_1/command.log: dac_code = 16 is no code"),
    ("negative_supply", "ss_hot_sample_1/command.log: idd_ma = -0.5 is no supply"),
])
def test_run_that_cannot_be_read_fails(capsys, case, message):
    status, lines, error = run(capsys, CASES / case, "--pending", PENDING / "with_row")
    assert status == 1 and lines == ["RULES FAIL"]
    assert message in error


def test_run_with_an_empty_cal_folder_fails(capsys, tmp_path):
    (tmp_path / "spec" / "cal").mkdir(parents=True)
    status, lines, error = run(capsys, tmp_path)
    assert status == 1 and lines == ["RULES FAIL"] and "holds no cal logs" in error


def test_run_with_a_sample_folder_lacking_its_log_fails(capsys, tmp_path):
    shutil.copytree(CASES / "one_off", tmp_path / "run")
    (tmp_path / "run" / "spec" / "cal" / "tt" / "command.log").unlink()
    status, lines, error = run(capsys, tmp_path / "run")
    assert status == 1 and "tt/command.log cannot be read" in error


# ----------------------------------------------------------------------
# Pending rule
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, pending, word, status", [
    ("dac_past", "with_row", "OPEN", 0),
    ("dac_past", "without_row", "FAIL", 1),
    ("one_off", "with_row", "FAIL", 1),
    ("one_off", "without_row", "PASS", 0),
])
def test_pending_row_against_the_rule(capsys, case, pending, word, status):
    found, lines, _ = run(capsys, CASES / case, "--pending", PENDING / pending)
    assert found == status and lines[-1] == f"RULES {word}"


def test_open_rule_prints_figures_and_reason(capsys):
    _, lines, _ = run(capsys, CASES / "dac_past", "--pending", PENDING / "with_row")
    assert lines[-2] == "pending: the DAC is being sized again"
    assert any("median 9.5" in line for line in lines)


def test_met_rule_with_a_row_asks_for_its_removal(capsys):
    _, lines, _ = run(capsys, CASES / "one_off", "--pending", PENDING / "with_row")
    assert "must be removed" in lines[-2]


@pytest.mark.parametrize("pending, message", [
    (PENDING / "two_words", "row 2 (yanbal:rules:default_code) gives a reason of fewer"),
    (PENDING / "absent", "cannot be read"),
])
def test_garbled_or_absent_pending_file_fails(capsys, pending, message):
    status, lines, error = run(capsys, CASES / "one_off", "--pending", pending)
    assert status == 1 and lines == ["RULES FAIL"] and message in error
