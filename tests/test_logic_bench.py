"""Reading the encoder benches' output, the flow's slack tables and the router's report."""

import pytest

from glevo import MeasureError, logic_bench

SLACK_TABLES = """\
setup at slow
Group                                   Slack
---------------------------------------------
{first}
{second}

hold at fast
Group                                   Slack
---------------------------------------------
asynchronous                            0.382
eclk                                    -0.041

"""

VIOLATION = """\
violation type: Short
	srcs: net _012_ net _013_
	bbox = ( 20.1, 14.3 ) - ( 20.4, 14.6 ) on Layer met1
"""


def tables(first, second):
    return SLACK_TABLES.format(first=first, second=second)


# testbench figures

def test_counts_are_read_by_name():
    text = "glevo_adc_model: parameters of corner ideal\nchecks = 1525\nfailures = 3\n"
    assert logic_bench.parse_counts(text, ("checks", "failures")) == {"checks": 1525, "failures": 3}


def test_other_lines_with_an_equals_sign_are_left_alone():
    text = "FAIL at 52.990 ns: t = 000000000000100 (1 ones) gave d = 3\nchecks = 8\nfailures = 1\n"
    assert logic_bench.parse_counts(text, ("checks", "failures"))["failures"] == 1


def test_a_missing_count_fails():
    with pytest.raises(MeasureError, match="failures"):
        logic_bench.parse_counts("checks = 10\n", ("checks", "failures"))


def test_a_repeated_count_fails():
    with pytest.raises(MeasureError, match="twice"):
        logic_bench.parse_counts("checks = 10\nfailures = 0\nfailures = 2\n", ("checks", "failures"))


@pytest.mark.parametrize("value", ["x", "-1", "1.5", "3e2"])
def test_a_count_that_is_not_a_whole_number_fails(value):
    with pytest.raises(MeasureError, match="not a count"):
        logic_bench.parse_counts(f"checks = 10\nfailures = {value}\n", ("checks", "failures"))


def test_empty_output_fails():
    with pytest.raises(MeasureError):
        logic_bench.parse_counts("", ("checks", "unknown_outputs"))


# slack

@pytest.mark.parametrize("first, second", [
    ("asynchronous                            2.407", "eclk                                    0.273"),
    ("eclk                                    0.273", "asynchronous                            2.407"),
])
def test_setup_slack_is_the_smallest_group_in_either_order(first, second):
    assert logic_bench.worst_slack(tables(first, second), "setup at slow") == pytest.approx(0.273)


def test_hold_slack_keeps_its_sign_and_comes_from_its_own_section():
    text = tables("asynchronous 2.407", "eclk 0.273")
    assert logic_bench.worst_slack(text, "hold at fast") == pytest.approx(-0.041)


def test_a_missing_section_fails():
    with pytest.raises(MeasureError, match="no 'setup at slow'"):
        logic_bench.worst_slack("hold at fast\nGroup Slack\n---\neclk 0.2\n", "setup at slow")


def test_a_section_without_rows_fails():
    with pytest.raises(MeasureError, match="no slack rows"):
        logic_bench.worst_slack("setup at slow\nGroup   Slack\n-----\n\nhold at fast\n", "setup at slow")


def test_a_garbled_slack_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        logic_bench.worst_slack(tables("asynchronous 2.407", "eclk INF"), "setup at slow")


def test_an_error_in_place_of_the_table_fails():
    text = "setup at slow\n[ERROR STA-0562] report_checks -scenes is not a known keyword or flag.\n"
    with pytest.raises(MeasureError, match="unexpected line"):
        logic_bench.worst_slack(text, "setup at slow")


# routing

def test_no_violations_with_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 4.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert logic_bench.route_violations("", log) == 0


def test_violations_are_counted_from_the_report():
    log = "[INFO DRT-0199]   Number of violations = 2.\n"
    assert logic_bench.route_violations(VIOLATION + VIOLATION, log) == 2


def test_a_router_log_without_a_final_count_fails():
    with pytest.raises(MeasureError, match="no final number"):
        logic_bench.route_violations("", "[INFO DRT-0195] Start detailed routing.\n")


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(MeasureError, match="report lists 0"):
        logic_bench.route_violations("", "[INFO DRT-0199]   Number of violations = 3.\n")


# runs that cannot start

def test_a_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        logic_bench.simulate(str(tmp_path), "absent", ["benches/logic/no_such_bench.sv"])


def test_an_unknown_bench_name_is_refused():
    assert logic_bench.main(["logic_bench", "encoder"]) == 2
