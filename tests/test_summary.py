import math

import pytest

from syltrimref.summary import code_misses, compare, mean_sigma, read_figures

NAMES = ("code_error", "tempco_ppm", "level_code_error", "level_tempco_ppm")


def write_log(folder, text):
    path = folder / "command.log"
    path.write_text(text)
    return path


def test_read_figures_takes_the_named_values(tmp_path):
    log = write_log(tmp_path, "# a note\ntempco_ppm = 6.1623\ncode = 7\nvref_v = 1.1982\n")
    assert read_figures(log, ["tempco_ppm", "code"]) == {"tempco_ppm": 6.1623, "code": 7.0}


@pytest.mark.parametrize(
    "text, message",
    [
        ("tempco_ppm = 6.1\n", "lacks"),
        ("tempco_ppm = 6.1\ncode = seven\n", "not a number"),
        ("tempco_ppm = nan\ncode = 7\n", "not a finite number"),
        ("tempco_ppm = 6.1\ncode = 7\ncode = 8\n", "twice"),
    ],
    ids=["missing", "garbled", "nan", "twice"],
)
def test_read_figures_refuses_a_bad_log(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_figures(write_log(tmp_path, text), ["tempco_ppm", "code"])


def test_read_figures_refuses_a_missing_log(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        read_figures(tmp_path / "command.log", ["code"])


def test_mean_sigma_known_answer():
    # mean 5, deviations -3 -1 1 3: sum of squares 20 over n - 1 = 3
    mean, sigma = mean_sigma([2.0, 4.0, 6.0, 8.0])
    assert mean == 5.0
    assert sigma == pytest.approx(math.sqrt(20 / 3), rel=1e-12)


def test_mean_sigma_of_equal_values_has_no_spread():
    assert mean_sigma([1.2, 1.2, 1.2]) == (pytest.approx(1.2), pytest.approx(0.0, abs=1e-15))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, None]])
def test_mean_sigma_refuses_too_few_or_bad_values(values):
    with pytest.raises(ValueError):
        mean_sigma(values)


def test_code_misses_counts_each_class():
    assert code_misses([0, 1, 0, 3, 2, 0]) == {"0": 3, "1": 1, "2 or more": 2}


@pytest.mark.parametrize("errors", [[0, -1], [0.5], [], [0, float("inf")]])
def test_code_misses_refuses_impossible_errors(errors):
    with pytest.raises(ValueError):
        code_misses(errors)


def part(code_error, tempco, level_error, level_tempco):
    return dict(zip(NAMES, (code_error, tempco, level_error, level_tempco)))


def test_compare_finds_each_procedures_worst_part_in_both_orders():
    first = {"a": part(0, 6.0, 2, 30.0), "b": part(1, 9.0, 0, 5.0)}
    result = compare(first)
    assert result["heating"] == {"misses": {"0": 1, "1": 1, "2 or more": 0}, "worst_ppm": 9.0,
                                 "worst_at": "b"}
    assert result["level"] == {"misses": {"0": 1, "1": 0, "2 or more": 1}, "worst_ppm": 30.0,
                               "worst_at": "a"}
    second = compare(dict(reversed(list(first.items()))))
    assert second["heating"]["worst_at"] == "b" and second["level"]["worst_at"] == "a"


def test_compare_refuses_a_part_without_the_level_figures():
    with pytest.raises(ValueError, match="level_code_error"):
        compare({"a": {"code_error": 0, "tempco_ppm": 6.0}})


def test_compare_refuses_no_parts():
    with pytest.raises(ValueError):
        compare({})
