import pytest

from flow import run


def path(slack, corner="slow", tag=None):
    tag = tag or ("MET" if slack >= 0 else "VIOLATED")
    return f"""Startpoint: state[0]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: lo[0] (output port clocked by clk)
Path Group: clk
Path Type: max
Corner: {corner}
-----------------------------------------------------------------------------
                                 20.79   data required time
                                -20.29   data arrival time
-----------------------------------------------------------------------------
                                 {slack:5.2f}   slack ({tag})

"""


def finish_report(setup_paths, hold_paths):
    rule = "=" * 74
    dashes = "-" * 74
    return (
        f"\n{rule}\nfinish report_worst_slack\n{dashes}\nworst slack max 0.49\n\n"
        f"{rule}\nfinish report_checks -path_delay min\n{dashes}\n{''.join(hold_paths)}"
        f"{rule}\nfinish report_checks -path_delay max\n{dashes}\n{''.join(setup_paths)}"
        f"{rule}\nfinish report_checks -path_delay max reg to reg\n{dashes}\n{path(9.99)}"
    )


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 43.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
Total wire length = 5521 um.
"""


@pytest.mark.parametrize("order", [(0.49, 17.72), (17.72, 0.49)])
def test_setup_takes_the_worst_path_in_either_order(order):
    report = finish_report([path(order[0]), path(order[1], "fast")], [path(0.12, "fast")])
    assert run.timing_figures(report) == (0.49, 0.12)


@pytest.mark.parametrize("order", [(0.24, 0.12), (0.12, 0.24)])
def test_hold_takes_the_worst_path_in_either_order(order):
    report = finish_report([path(0.49)], [path(order[0], "fast"), path(order[1], "slow")])
    assert run.timing_figures(report) == (0.49, 0.12)


def test_negative_slack_reads_negative():
    report = finish_report([path(-0.35), path(2.0)], [path(-0.07, "fast")])
    assert run.timing_figures(report) == (-0.35, -0.07)


def test_violation_printed_as_zero_stays_negative():
    report = finish_report([path(0.0, tag="VIOLATED")], [path(0.12)])
    setup, _ = run.timing_figures(report)
    assert setup < 0


def test_route_violations_after_the_last_iteration():
    assert run.route_violations(ROUTE_LOG.format(last=0)) == 0
    assert run.route_violations(ROUTE_LOG.format(last=7)) == 7


def test_missing_section_fails():
    report = finish_report([path(0.49)], [path(0.12)])
    cut = report.split("finish report_checks -path_delay max\n")[0]
    with pytest.raises(run.ReportError):
        run.timing_figures(cut)


def test_section_without_slack_fails():
    with pytest.raises(run.ReportError):
        run.timing_figures(finish_report(["No paths found.\n"], [path(0.12)]))


def test_garbled_slack_fails():
    garbled = path(0.49).replace(" 0.49   slack (MET)", " 0.4 9  slack (MET)")
    with pytest.raises(run.ReportError):
        run.timing_figures(finish_report([garbled, path(2.0)], [path(0.12)]))


def test_path_without_corner_fails():
    single = path(0.49).replace("Corner: slow\n", "")
    with pytest.raises(run.ReportError):
        run.timing_figures(finish_report([single], [path(0.12)]))


def test_route_log_without_count_fails():
    with pytest.raises(run.ReportError):
        run.route_violations("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(run.ReportError):
        run.route_violations("[INFO DRT-0199]   Number of violations = 3.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.ReportError):
        run.read_report(tmp_path / "6_finish.rpt")
