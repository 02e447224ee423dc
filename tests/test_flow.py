import pytest

from vitrim import flow

# the detailed router's report after one iteration on vitrim_wake
ROUTE_REPORT = """violation type: Metal Spacing
\tsrcs: net:_21_
\tbbox = (52.2150, 34.1200) - (52.4200, 34.2950) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:count\\[4\\]
\tbbox = (54.6150, 35.8450) - (54.8200, 36.0200) on Layer Metal2
violation type: Short
\tsrcs: net:net4 net:_29_
\tbbox = (78.3400, 62.0600) - (78.5450, 62.3050) on Layer Metal3
"""

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""

KLAYOUT_REPORT = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>M1.b</name><description>Min. Metal1 space or notch = 0.18</description></category>
  <category><name>M1.j/k</name><description>Global Metal1 density [%] = 35.0 .. 60.0</description></category>
  <category><name>M2Fil.h/k</name>
   <description>Metal2 and Metal2:filler coverage ratio for any 800 x 800 um2 chip area [%] = 25.00 .. 75.00</description>
  </category>
 </categories>
 <items>
  <item><category>'M1.j/k'</category><cell>vitrim_wake</cell></item>
  <item><category>'M1.b'</category><cell>vitrim_wake</cell></item>
  <item><category>'M2Fil.h/k'</category><cell>vitrim_wake</cell></item>
  <item><category>'M1.b'</category><cell>vitrim_wake</cell></item>
 </items>
</report-database>
"""

KLAYOUT_LOG = "Number of DRC errors: 4\nRuntime in seconds: 1.1\n"

TIMING_LOG = """read_db 6_final.odb
setup_slack_ns = 99.643806
hold_slack_ns = 0.127807
setup_slack_fast_ns = 99.738976
hold_slack_slow_ns = 0.313362
derate_late = 1.050000144076026
derate_early = 0.9499991238368933
"""

LEAKAGE_FAST_LOG = "leakage_nw = 26.075689163462812\ncells = 59\n"
LEAKAGE_SLOW_LOG = "leakage_nw = 50.526665518191294\ncells = 59\n"


def test_route_count_agrees_with_the_log():
    assert flow.route_violations(ROUTE_REPORT, ROUTE_LOG) == 3
    clean = ROUTE_LOG.replace("violations = 3.", "violations = 0.")
    assert flow.route_violations("", clean) == 0


def test_route_fails_on_disagreement_or_an_unfinished_router():
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_REPORT.replace("violation type", "violation"), ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations("", ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations(ROUTE_REPORT, "[INFO DRT-0195] Start 0th optimization iteration.\n")


def test_antenna_takes_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 2
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_klayout_leaves_out_the_chip_level_density_rules():
    assert flow.klayout_violations(KLAYOUT_REPORT, KLAYOUT_LOG) == (2, 2)


def test_klayout_fails_on_a_garbled_or_mismatched_report():
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(KLAYOUT_REPORT[:300], KLAYOUT_LOG)
    with pytest.raises(flow.FlowError):
        flow.klayout_violations("<report-database></report-database>", KLAYOUT_LOG)
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(KLAYOUT_REPORT, "Number of DRC errors: 3\n")
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(KLAYOUT_REPORT, "")


def test_derate_is_the_smaller_side():
    assert flow.derate_pct(1.05, 0.95) == 5.0
    assert flow.derate_pct(1.10, 0.95) == 5.0
    assert flow.derate_pct(1.05, 0.90) == 5.0
    assert flow.derate_pct(1.02, 0.95) == 2.0
    assert flow.derate_pct(1.0, 1.0) == 0.0


def test_figures_fail_when_missing_or_garbled():
    assert flow.figures(TIMING_LOG, ["hold_slack_ns"]) == {"hold_slack_ns": 0.127807}
    with pytest.raises(flow.FlowError):
        flow.figures(TIMING_LOG.replace("hold_slack_ns = 0.127807", ""), ["hold_slack_ns"])
    with pytest.raises(flow.FlowError):
        flow.figures(TIMING_LOG.replace("0.127807", "garbage"), ["hold_slack_ns"])
    with pytest.raises(flow.FlowError):
        flow.figures(TIMING_LOG.replace("0.127807", "nan"), ["hold_slack_ns"])


def write_run(reports, logs):
    reports.mkdir()
    logs.mkdir()
    (reports / "5_route_drc.rpt").write_text(ROUTE_REPORT)
    (reports / "6_drc.lyrdb").write_text(KLAYOUT_REPORT)
    (logs / "5_2_route.log").write_text(ROUTE_LOG)
    (logs / "6_drc.log").write_text(KLAYOUT_LOG)
    (logs / "timing.log").write_text(TIMING_LOG)
    (logs / "leakage_fast.log").write_text(LEAKAGE_FAST_LOG)
    (logs / "leakage_slow.log").write_text(LEAKAGE_SLOW_LOG)


def test_main_prints_the_known_figures(tmp_path, capsys):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    write_run(reports, logs)
    flow.main([str(reports), str(logs)])
    printed = capsys.readouterr().out
    assert "violations = 7\n" in printed
    assert "klayout_density = 2\n" in printed
    assert "setup_slack_ns = 99.64\n" in printed
    assert "hold_slack_ns = 0.1278\n" in printed
    assert "derate_pct = 5\n" in printed
    assert "leakage_nw = 26.08\n" in printed
    assert "leakage_slow_nw = 50.53\n" in printed
    assert "cells = 59\n" in printed


@pytest.mark.parametrize("missing", ["5_route_drc.rpt", "5_2_route.log", "6_drc.lyrdb", "6_drc.log",
                                     "timing.log", "leakage_fast.log", "leakage_slow.log"])
def test_main_fails_on_a_missing_report(tmp_path, capsys, missing):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    write_run(reports, logs)
    for folder in (reports, logs):
        (folder / missing).unlink(missing_ok=True)
    with pytest.raises(flow.FlowError):
        flow.main([str(reports), str(logs)])
    assert capsys.readouterr().out == ""


def test_main_fails_when_the_leakage_sessions_disagree(tmp_path):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    write_run(reports, logs)
    (logs / "leakage_slow.log").write_text(LEAKAGE_SLOW_LOG.replace("59", "58"))
    with pytest.raises(flow.FlowError):
        flow.main([str(reports), str(logs)])
