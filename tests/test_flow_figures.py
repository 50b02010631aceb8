from pathlib import Path

import pytest

import flow_figures
from flow_figures import FlowReportError

CASES = Path(__file__).resolve().parent / "cases" / "flow"
FILES = {"log": "route.log", "drc": "route_drc.rpt", "lyrdb": "drc.lyrdb", "timing": "timing.rpt"}

TABLES = {
    "slow max": {"asynchronous": 24999.1934, "path delay": 9999.6240, "clk": 14998.9365},
    "slow min": {"asynchronous": 0.6517, "clk": 0.2957},
    "fast max": {"asynchronous": 24999.6895, "path delay": 9999.8496, "clk": 14999.5684},
    "fast min": {"asynchronous": 0.2490, "clk": 0.1244},
}
ELECTRICAL = "max_slew 1\nmax_capacitance 0\nmax_fanout 2\n"


def case(key):
    return (CASES / FILES[key]).read_text()


def inputs(**changed):
    texts = {key: case(key) for key in FILES}
    texts.update(changed)
    return [texts[key] for key in FILES]


def timing_report(changes=None, order=tuple(TABLES), check_setup="", electrical=ELECTRICAL):
    """A timing report in the flow's layout, with some slacks replaced: {("fast min", "clk"): -0.5}."""
    text = "== check_setup\n" + check_setup
    for name in order:
        rows = dict(TABLES[name])
        rows.update({group: slack for (table, group), slack in (changes or {}).items() if table == name})
        text += f"== {name}\nGroup{'Slack':>41}\n{'-' * 46}\n"
        text += "".join(f"{group:<30}{slack:>16.4f}\n" for group, slack in rows.items()) + "\n"
    return text + "== electrical\n" + electrical


def slacks(report):
    return flow_figures.timing_figures(report)[0]


# KNOWN ANSWER
def test_known_answer():
    found = flow_figures.figures(*inputs())
    assert found["violations"] == 9               # 2 routed, 1 antenna, 3 layout, 3 electrical
    assert found["chip_density_items"] == 2
    assert found["slack_slow_ns"] == pytest.approx(0.2957)
    assert found["slack_fast_ns"] == pytest.approx(0.1244)


def test_generated_report_reads_as_the_case():
    assert flow_figures.timing_figures(timing_report()) == flow_figures.timing_figures(case("timing"))


def test_printed_figures(tmp_path, capsys):
    paths = []
    for key, name in FILES.items():
        (tmp_path / name).write_text(case(key))
        paths.append(str(tmp_path / name))
    assert flow_figures.main(["flow_figures.py", *paths]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 9", "slack_slow_ns = 0.2957", "slack_fast_ns = 0.1244", "chip_density_items = 2"]


# WORST SLACK
def test_worst_group_in_both_orders():
    assert slacks(timing_report({("slow min", "asynchronous"): 0.15, ("slow min", "clk"): 0.35}))["slow"] == pytest.approx(0.15)
    assert slacks(timing_report({("slow min", "asynchronous"): 0.35, ("slow min", "clk"): 0.15}))["slow"] == pytest.approx(0.15)


def test_worst_of_setup_and_hold_in_both_orders():
    setup = slacks(timing_report({("fast max", "clk"): -0.5, ("fast min", "clk"): 0.2}))
    hold = slacks(timing_report({("fast max", "clk"): 0.2, ("fast min", "clk"): -0.5}))
    assert setup["fast"] == pytest.approx(-0.5)
    assert hold["fast"] == pytest.approx(-0.5)
    assert setup["slow"] == pytest.approx(0.2957)


def test_corners_kept_apart_in_any_order():
    changes = {("slow min", "clk"): 0.05, ("fast min", "asynchronous"): 0.3, ("fast min", "clk"): 0.4}
    for order in (tuple(TABLES), tuple(reversed(TABLES))):
        found = slacks(timing_report(changes, order))
        assert found["slow"] == pytest.approx(0.05)
        assert found["fast"] == pytest.approx(0.3)


# VIOLATION COUNTS
def test_final_router_and_antenna_counts_are_taken():
    assert flow_figures.antenna_violations(case("log").replace("Found 0 net", "Found 4 net")) == 1
    assert flow_figures.antenna_violations(case("log").replace("Found 1 net", "Found 3 net")) == 3
    clean = case("log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow_figures.route_violations(clean, "") == 0


def test_density_rules_apart_from_the_block():
    assert flow_figures.layout_violations(case("lyrdb")) == (3, 2)


# BAD INPUTS
@pytest.mark.parametrize("missing", FILES)
def test_missing_report_fails(tmp_path, missing):
    paths = []
    for key, name in FILES.items():
        if key != missing:
            (tmp_path / name).write_text(case(key))
        paths.append(str(tmp_path / name))
    assert flow_figures.main(["flow_figures.py", *paths]) == 1


@pytest.mark.parametrize("changed, message", [
    (dict(log=case("log").replace("DRT-0199", "DRT-0000")), "no violation count"),
    (dict(log=case("log").replace("ANT-0002", "ANT-0000")), "no antenna check"),
    (dict(drc=""), "lists 0 violations and its log counts 2"),
    (dict(drc=case("drc") + "garbage\n"), "unreadable line"),
    (dict(lyrdb=case("lyrdb")[:-40]), "not XML"),
    (dict(lyrdb=case("lyrdb").split("<categories>")[0] + "<items></items></report-database>"), "no rules"),
    (dict(timing=case("timing").replace("0.1244", "0.12x4")), "unreadable slack row"),
    (dict(timing=case("timing").replace("== fast min", "== fast hold")), "no section 'fast min'"),
    (dict(timing=timing_report(check_setup="Warning: There are 2 unclocked register/latch pins.\n")), "untimed"),
    (dict(timing=timing_report(electrical="max_slew 0\nmax_capacitance 0\n")), "no max_fanout"),
    (dict(timing=timing_report(electrical="max_slew 0\nmax_capacitance zero\nmax_fanout 0\n")), "unreadable line"),
    (dict(timing=case("timing").replace("== slow min\n", "== slow min\n\n== slow none\n")), "not a slack table"),
    (dict(timing=case("timing") + "== slow max\n"), "appears twice"),
    (dict(timing=""), "no section 'check_setup'"),
])
def test_garbled_report_fails(changed, message):
    with pytest.raises(FlowReportError, match=message):
        flow_figures.figures(*inputs(**changed))


def test_usage():
    assert flow_figures.main(["flow_figures.py"]) == 2
