"""Encoder flow report parsing"""

import json

import pytest

from benches.enc_flow import (FlowError, flow_variables, read_report, require_empty,
                              route_violations, worst_slack_ns)

DRC_REPORT = """\
violation type: Metal Spacing
\tsrcs: net:_014_
\tbbox = (26.8100, 33.6200) - (27.0700, 33.7150) on Layer met1
violation type: Short
\tsrcs: net:_020_ net:_031_
\tbbox = (12.4300, 20.1150) - (12.5700, 20.2850) on Layer met2
"""


def timing_report(slacks, path_type="max"):
    checks = [{"type": "check", "path_group": "clk", "path_type": path_type,
               "startpoint": f"start{index}", "endpoint": f"end{index}", "slack": slack}
              for index, slack in enumerate(slacks)]
    return json.dumps({"checks": checks})


def test_flow_variables_are_read():
    text = ("RESULTS_DIR: /tmp/work/results/sky130hd/urbis_enc/base\n"
            "SLOW_LIB_FILES: /pdk/ss.lib\n")
    values = flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert values["RESULTS_DIR"] == "/tmp/work/results/sky130hd/urbis_enc/base"
    assert values["SLOW_LIB_FILES"] == "/pdk/ss.lib"


def test_missing_flow_variable_fails():
    with pytest.raises(FlowError, match="FAST_LIB_FILES"):
        flow_variables("SLOW_LIB_FILES: /pdk/ss.lib\nFAST_LIB_FILES: \n",
                       ["SLOW_LIB_FILES", "FAST_LIB_FILES"])


def test_route_violations_are_counted():
    assert route_violations(DRC_REPORT) == 2
    assert route_violations(DRC_REPORT.split("violation type: Short")[0]) == 1


def test_clean_route_report_is_empty():
    assert route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(FlowError, match="line 1"):
        route_violations("\tsrcs: net:_014_\n")
    with pytest.raises(FlowError, match="line 4"):
        route_violations(DRC_REPORT.replace("violation type: Short", "Short"))


def test_slack_is_given_in_ns():
    assert worst_slack_ns(timing_report([9.149e-09]), "max") == pytest.approx(9.149)
    assert worst_slack_ns(timing_report([-2.5e-10], "min"), "min") == pytest.approx(-0.25)


def test_worst_slack_found_in_either_order():
    assert worst_slack_ns(timing_report([1.5e-09, -3.0e-10]), "max") == pytest.approx(-0.3)
    assert worst_slack_ns(timing_report([-3.0e-10, 1.5e-09]), "max") == pytest.approx(-0.3)
    assert worst_slack_ns(timing_report([2.0e-09, 1.0e-09], "min"), "min") == pytest.approx(1.0)
    assert worst_slack_ns(timing_report([1.0e-09, 2.0e-09], "min"), "min") == pytest.approx(1.0)


def test_timing_report_without_paths_fails():
    with pytest.raises(FlowError, match="no paths"):
        worst_slack_ns(timing_report([]), "max")


def test_timing_report_of_other_paths_fails():
    with pytest.raises(FlowError, match="not max paths"):
        worst_slack_ns(timing_report([1e-09], "min"), "max")


def test_garbled_timing_report_fails():
    with pytest.raises(FlowError, match="unreadable"):
        worst_slack_ns(timing_report([1e-09])[:-20], "max")
    with pytest.raises(FlowError, match="unreadable"):
        worst_slack_ns(json.dumps({"checks": [{"path_type": "max"}]}), "max")
    with pytest.raises(FlowError, match="unreadable"):
        worst_slack_ns(timing_report(["MET"]), "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="cannot read"):
        read_report(tmp_path / "5_route_drc.rpt")


def test_nonempty_check_fails(tmp_path):
    path = tmp_path / "check_setup.txt"
    path.write_text("")
    require_empty(path, "check_setup")
    path.write_text("Warning: There is 1 unconstrained endpoint.\n  code[0]\n")
    with pytest.raises(FlowError, match="unconstrained endpoint"):
        require_empty(path, "check_setup")
