import json

import pytest

from sherot import flow, record, units

POWER = """\
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential           2.8707e-06 6.4403e-08 5.4521e-09 2.9405e-06  34.4%
Combinational        2.2894e-06 2.0193e-06 2.5131e-08 4.3338e-06  50.7%
Clock                5.6307e-07 5.2498e-07 1.8160e-07 1.2696e-06  14.9%
Macro                0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
Pad                  0.0000e+00 0.0000e+00 0.0000e+00 0.0000e+00   0.0%
----------------------------------------------------------------
Total                5.7221e-06 2.6088e-06 2.1218e-07 8.5431e-06 100.0%
                          67.0%      30.5%       2.5%
"""


def route_log(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


def test_route_violations_read_the_final_count_not_an_iteration(tmp_path):
    log = route_log(tmp_path, {"detailedroute__route__drc_errors__iter:0": 49, "detailedroute__route__drc_errors": 3})
    assert flow.route_violations(log) == 3


@pytest.mark.parametrize("metrics", [{"detailedroute__route__drc_errors__iter:0": 0},
                                     {"detailedroute__route__drc_errors": None},
                                     {"detailedroute__route__drc_errors": "0"},
                                     {"detailedroute__route__drc_errors": 0.5}])
def test_route_violations_without_a_count_fail(tmp_path, metrics):
    with pytest.raises(record.RecordError):
        flow.route_violations(route_log(tmp_path, metrics))


def test_a_missing_or_garbled_route_log_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no such log"):
        flow.route_violations(tmp_path / "5_2_route.json")
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(record.RecordError, match="not JSON"):
        flow.route_violations(tmp_path / "5_2_route.json")


def test_figures_are_read_from_the_log_among_other_lines():
    log = "[INFO] x = 3\nsetup_slack_ns = 24.3361\nhold_slack_ns = -0.0500\nearliest_output_ns = 0.6000\n"
    assert flow.read_figures(log, flow.TIMING) == {"setup_slack_ns": 24.3361, "hold_slack_ns": -0.05,
                                                   "earliest_output_ns": 0.6}


@pytest.mark.parametrize("log, message", [("setup_slack_ns = 1\nhold_slack_ns = 2\n", "no earliest_output_ns"),
                                          ("setup_slack_ns = 1\nhold_slack_ns = 2\nearliest_output_ns = x\n",
                                           "not a number"),
                                          ("setup_slack_ns = 1\nsetup_slack_ns = 2\n", "twice")])
def test_a_missing_garbled_or_repeated_figure_fails(log, message):
    with pytest.raises(record.RecordError, match=message):
        flow.read_figures(log, flow.TIMING)


def test_power_is_the_total_in_microwatts():
    assert flow.total_power_uw(POWER) == pytest.approx(8.5431)


@pytest.mark.parametrize("text", [POWER.replace("(Watts)", ""),
                                  POWER.replace("Total                5.7221e-06", "Total"),
                                  POWER.replace("8.5431e-06", "8.5431e-O6"),
                                  POWER + POWER,
                                  ""])
def test_a_garbled_power_report_fails(text):
    with pytest.raises(record.RecordError):
        flow.total_power_uw(text)


def test_activity_counts_each_bit_over_the_repeated_record():
    assert flow.code_activity([0, 1, 2, 3], bits=3) == [(1.0, 0.5), (0.5, 0.5), (0.0, 0.0)]
    assert flow.code_activity([4, 0, 0, 0], bits=3)[2] == (0.5, 0.25)


def test_the_top_bit_of_the_full_scale_tone_moves_twice_a_cycle():
    activity = flow.code_activity(units.tone_codes(amplitude=255.5))
    assert activity[8][0] == 2 * 193 / 4096
    assert all(duty == pytest.approx(0.5, abs=1e-3) for _, duty in activity)


def test_activity_script_sets_every_code_bit_and_holds_the_controls_high():
    lines = flow.activity_tcl([0, 511]).splitlines()
    assert lines[0] == "set_power_activity -input_ports {code[0]} -activity 1.000000 -duty 0.500000 -clock clk"
    assert len(lines) == 10 and all(f"{{code[{bit}]}}" in lines[bit] for bit in range(9))
    assert lines[9] == "set_power_activity -input_ports {dem_en dem_acc rst_n} -activity 0 -duty 1"


def test_the_worst_corner_is_taken_in_either_order():
    slow = {"setup_slack_ns": 24.3, "hold_slack_ns": 0.9, "earliest_output_ns": 1.4}
    fast = {"setup_slack_ns": 24.7, "hold_slack_ns": 0.1, "earliest_output_ns": 0.6}
    for corners in [{"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}]:
        figures = flow.worst_of(corners)
        assert (figures["setup_slack_ns"], figures["hold_slack_ns"], figures["earliest_output_ns"]) == (24.3, 0.1, 0.6)
        assert figures["hold_slack_slow_ns"] == 0.9 and figures["hold_slack_fast_ns"] == 0.1


def test_an_output_moving_under_half_a_nanosecond_fails(capsys):
    figures = {"drc_violations": 0, "earliest_output_ns": 0.6}
    assert flow.report(figures) == 0
    assert capsys.readouterr().out == "drc_violations = 0\nearliest_output_ns = 0.6\n"
    assert flow.report({**figures, "earliest_output_ns": 0.45}) == 1
    assert "earliest_output_ns = 0.45" in capsys.readouterr().out
