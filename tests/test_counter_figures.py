# ============================================================================
# test_counter_figures.py   tests of the counter flow's figure reader
# ============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import counter_figures

CASES = os.path.join(os.path.dirname(__file__), "cases", "counter_flow")

# Three nets in the form OpenRCX writes: a routed net of three pins, a
# routed port net and a net of one pin.
ROUTED = """*SPEF "ieee 1481-1999"
*DESIGN "freq_counter"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _000_
*2 _001_
*3 _002_
*4 done

*PORTS
done O

*D_NET *1 0.00629537
*CONN
*I *439:A1 I *D sg13g2_o21ai_1
*I *552:D I *D sg13g2_dfrbpq_1
*I *331:Y O *D sg13g2_inv_1
*CAP
1 *439:A1 0.00182319
2 *1:16 0.000914875
3 *439:A1 *338:C 0
*RES
1 *331:Y *1:6 20.5104
2 *1:6 *1:16 47.392
3 *1:16 *552:D 20
4 *1:6 *439:A1 35.4176
*END

*D_NET *4 0.00203815
*CONN
*P done O
*I *371:X O *D sg13g2_buf_1
*CAP
1 done 0.000897912
2 *371:X 0.000897912
*RES
1 *371:X done 49.5128
*END

*D_NET *3 0.0001
*CONN
*I *200:Y O *D sg13g2_inv_1
*CAP
1 *200:Y 0.0001
*RES
*END
"""

# A pin cut off the first net, and no wire on the port net
BROKEN = (ROUTED.replace("3 *1:16 *552:D 20\n", "3 *1:17 *552:D 20\n")
          .replace("*RES\n1 *371:X done 49.5128\n", "*RES\n"))

CUT_SHORT = ROUTED[:ROUTED.index("2 *1:6 *1:16")]


def case(name):
    return os.path.join(CASES, name)


def timing_log(path, corner, setup, hold, pulse_width, clear_race):
    path.write_text(f"corner {corner} setup_ns {setup}\n"
                    f"corner {corner} hold_ns {hold}\n"
                    f"corner {corner} pulse_width_ns {pulse_width}\n"
                    f"corner {corner} clear_race_ns {clear_race}\n")
    return str(path)


def run(tmp_path, slow=None, fast=None, drc="route_drc_four.rpt",
        metrics="route_metrics.json", spef=ROUTED):
    parasitics = tmp_path / "6_final.spef"
    parasitics.write_text(spef)
    return counter_figures.main([
        "--slow", slow or case("sta_slow.log"),
        "--fast", fast or case("sta_fast.log"),
        "--drc", os.path.join(CASES, drc),
        "--metrics", os.path.join(CASES, metrics),
        "--spef", str(parasitics)])


def clean_drc(tmp_path):
    report = tmp_path / "clean.rpt"
    report.write_text("")
    return str(report)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_slacks_are_read():
    text = open(case("sta_slow.log")).read()
    assert counter_figures.corner_slacks(text, "slow") == {
        "setup": 0.4799, "hold": 0.2812, "pulse_width": 0.4538, "clear_race": 1.0382}


def test_worst_is_taken_over_checks_and_corners():
    per_corner = {
        "slow": counter_figures.corner_slacks(open(case("sta_slow.log")).read(), "slow"),
        "fast": counter_figures.corner_slacks(open(case("sta_fast.log")).read(), "fast")}
    assert counter_figures.worst_slack(per_corner, counter_figures.SETUP_CHECKS) == \
        (0.4538, "slow", "pulse_width")
    assert counter_figures.worst_slack(per_corner, counter_figures.HOLD_CHECKS) == \
        (0.1187, "fast", "hold")


@pytest.mark.parametrize("slow_setup, fast_setup, slow_hold, fast_hold, setup, hold", [
    (0.30, 0.90, 0.05, 0.40, "0.3000", "0.0500"),
    (0.90, 0.30, 0.40, 0.05, "0.3000", "0.0500"),
    (-0.20, 0.90, 0.40, -0.10, "-0.2000", "-0.1000"),
])
def test_worst_corner_in_either_order(tmp_path, capsys, slow_setup, fast_setup,
                                      slow_hold, fast_hold, setup, hold):
    slow = timing_log(tmp_path / "slow.log", "slow", slow_setup, slow_hold, 2.0, 2.0)
    fast = timing_log(tmp_path / "fast.log", "fast", fast_setup, fast_hold, 2.0, 2.0)
    assert run(tmp_path, slow, fast, drc=clean_drc(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"setup_slack_ns = {setup}" in lines
    assert f"hold_slack_ns = {hold}" in lines


def test_pulse_width_and_clear_race_count(tmp_path, capsys):
    slow = timing_log(tmp_path / "slow.log", "slow", 0.5, 0.3, -0.02, 0.4)
    fast = timing_log(tmp_path / "fast.log", "fast", 0.9, 0.2, 0.6, -0.01)
    assert run(tmp_path, slow, fast, drc=clean_drc(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.0200" in lines
    assert "hold_slack_ns = -0.0100" in lines


@pytest.mark.parametrize("log, corner", [
    ("sta_no_path.log", "slow"),
    ("sta_cut_short.log", "slow"),
    ("sta_fast.log", "slow"),
])
def test_unusable_timing_log_fails(log, corner):
    with pytest.raises(counter_figures.FigureError):
        counter_figures.corner_slacks(open(case(log)).read(), corner)


def test_missing_timing_log_fails(tmp_path, capsys):
    assert run(tmp_path, slow=str(tmp_path / "absent.log")) == 1
    assert "cannot read" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def test_drc_report_is_counted():
    assert counter_figures.drc_count(open(case("route_drc_four.rpt")).read()) == 4
    assert counter_figures.drc_count("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(counter_figures.FigureError):
        counter_figures.drc_count(open(case("route_drc_garbled.rpt")).read())


def test_drc_report_and_metrics_must_agree(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "route metrics 0" in capsys.readouterr().err


def test_metrics_without_drc_count_fail(tmp_path):
    metrics = tmp_path / "metrics.json"
    metrics.write_text('{"detailedroute__route__net": 3}')
    with pytest.raises(counter_figures.FigureError):
        counter_figures.route_metrics(metrics.read_text())
    with pytest.raises(counter_figures.FigureError):
        counter_figures.route_metrics("{ not json")


def test_routed_nets_are_whole():
    nets = counter_figures.spef_nets(ROUTED)
    assert len(nets) == 3
    assert counter_figures.open_nets(nets) == (0, 0)


def test_unrouted_and_open_nets_are_found():
    nets = counter_figures.spef_nets(BROKEN)
    assert counter_figures.open_nets(nets) == (1, 1)


def test_figures_of_a_clean_route(tmp_path, capsys):
    assert run(tmp_path, drc=clean_drc(tmp_path)) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 0.4538", "hold_slack_ns = 0.1187",
                          "violations = 0"]


def test_violations_add_up(tmp_path, capsys):
    metrics = tmp_path / "metrics.json"
    metrics.write_text('{"detailedroute__route__net": 5, "detailedroute__route__drc_errors": 4}')
    assert run(tmp_path, metrics=str(metrics), spef=BROKEN) == 0
    # 4 DRC, 1 net without wire, 2 nets of the router missing, 1 open
    assert capsys.readouterr().out.splitlines()[-1] == "violations = 8"


@pytest.mark.parametrize("spef", [CUT_SHORT, "{}", ""])
def test_garbled_spef_fails(tmp_path, capsys, spef):
    assert run(tmp_path, drc=clean_drc(tmp_path), spef=spef) == 1
    assert "error:" in capsys.readouterr().err


def test_missing_route_report_fails(tmp_path, capsys):
    assert run(tmp_path, drc=str(tmp_path / "5_route_drc.rpt")) == 1
    assert "cannot read" in capsys.readouterr().err
