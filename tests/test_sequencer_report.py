import os
import subprocess
import sys

from run_cases import run_tests

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "sequencer_report.py")
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def run(slow="sequencer_timing_slow.txt", fast="sequencer_timing_fast.txt",
        drc="sequencer_route_drc.rpt", metrics="sequencer_route.json",
        layout="sequencer_layout_density.lyrdb"):
    arguments = [case(slow), case(fast), case(drc), case(metrics), case(layout)]
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines())}


def fails(result, words):
    assert result.returncode != 0 and result.stdout == "", result
    assert words in result.stderr, result.stderr


def known_reports():
    # two router violations and one antenna net; a negative hold slack and two electrical
    # violations at the fast corner pass through as figures
    result = run()
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values == {"setup_slack_slow_ns": 198.1934, "hold_slack_slow_ns": 0.6464,
                      "setup_slack_fast_ns": 199.1245, "hold_slack_fast_ns": -0.0125,
                      "violations": 3, "layout_drc_violations": 0, "density_violations": 2,
                      "electrical_violations": 2}, values


def clean_route():
    result = run(drc="sequencer_route_clean.rpt", metrics="sequencer_route_clean.json")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["violations"] == 0, result.stdout


def layout_violations_counted():
    # three block rule violations join the router's three; four density ones are reported apart
    result = run(layout="sequencer_layout_drc.lyrdb")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["violations"] == 6, values
    assert values["layout_drc_violations"] == 3 and values["density_violations"] == 4, values


def missing_layout_drc_fails():
    fails(run(layout="no_such_drc.lyrdb"), "cannot read")


def garbled_layout_drc_fails():
    fails(run(layout="sequencer_layout_garbled.lyrdb"), "not a KLayout report database")


def unknown_layout_rule_fails():
    fails(run(layout="sequencer_layout_unknown_rule.lyrdb"), "unknown rule 'V9.z'")


def missing_report_fails():
    fails(run(drc="no_such_report.rpt"), "cannot read")


def missing_timing_fails():
    fails(run(fast="no_such_timing.txt"), "cannot read")


def swapped_corners_fail():
    fails(run(slow="sequencer_timing_fast.txt", fast="sequencer_timing_slow.txt"), "not the slow corner")


def garbled_slack_fails():
    fails(run(slow="sequencer_timing_garbled.txt"), "unreadable number")


def constraint_warnings_fail():
    fails(run(slow="sequencer_timing_warnings.txt"), "check_setup gave 1 warnings")


def unconstrained_slack_fails():
    fails(run(slow="sequencer_timing_unconstrained.txt"), "no constrained setup path")


def garbled_route_report_fails():
    fails(run(drc="sequencer_route_garbled.rpt"), "unparsed line")


def skipped_antenna_check_fails():
    fails(run(metrics="sequencer_route_skipped.json"), "no count under detailedroute__antenna__violating__nets")


def report_and_metrics_disagree():
    fails(run(drc="sequencer_route_clean.rpt"), "lists 0 violations and its metrics 2")


def metrics_not_json_fails():
    fails(run(metrics="sequencer_route_drc.rpt"), "not JSON")


CASES_RUN = [known_reports, clean_route, missing_report_fails, missing_timing_fails,
             swapped_corners_fail, garbled_slack_fails, constraint_warnings_fail,
             unconstrained_slack_fails, garbled_route_report_fails, skipped_antenna_check_fails,
             report_and_metrics_disagree, metrics_not_json_fails, layout_violations_counted,
             missing_layout_drc_fails, garbled_layout_drc_fails, unknown_layout_rule_fails]

if __name__ == "__main__":
    run_tests(CASES_RUN, "sequencer_report")
