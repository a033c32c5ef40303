import json

import pytest

from flow import orfs


def slack_file(tmp_path, lines):
    path = tmp_path / "corner_slack.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def test_worst_slack_taken_from_either_corner(tmp_path):
    path = slack_file(tmp_path, ["slow setup 2.5", "slow hold 0.30", "fast setup 4.0", "fast hold 0.12"])
    assert orfs.read_slack(path) == (2.5, 0.12)
    path = slack_file(tmp_path, ["slow setup 4.0", "slow hold 0.12", "fast setup 2.5", "fast hold 0.30"])
    assert orfs.read_slack(path) == (2.5, 0.12)


def test_negative_slack_kept_with_its_sign(tmp_path):
    path = slack_file(tmp_path, ["slow setup -0.2", "slow hold 0.1", "fast setup 0.2", "fast hold -0.05"])
    assert orfs.read_slack(path) == (-0.2, -0.05)


@pytest.mark.parametrize("lines", [
    [],
    ["slow setup 2.5", "slow hold 0.3", "fast setup 4.0"],
    ["slow setup 2.5", "slow hold 0.3", "fast setup 4.0", "fast hold nan"],
    ["slow setup 2.5", "slow hold 0.3", "fast setup 4.0", "fast hold 1e+30"],
    ["slow setup 2.5", "slow hold 0.3", "fast setup 4.0", "fast hold ns"],
    ["slow setup 2.5", "slow hold 0.3", "fast setup 4.0", "fast hold 0.1", "typical hold 0.2"],
    ["slow setup 2.5", "slow hold 0.3", "slow hold 0.1", "fast setup 4.0", "fast hold 0.1"],
])
def test_incomplete_or_garbled_slack_fails(tmp_path, lines):
    with pytest.raises(SystemExit):
        orfs.read_slack(slack_file(tmp_path, lines))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        orfs.read_slack(tmp_path / "corner_slack.txt")


def metrics_file(tmp_path, metrics):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    return path


def test_route_violations_add_drc_and_antenna(tmp_path):
    path = metrics_file(tmp_path, {"detailedroute__route__drc_errors": 3,
                                   "detailedroute__antenna__violating__nets": 1})
    assert orfs.route_violations(path) == 4


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
])
def test_missing_route_count_fails(tmp_path, metrics):
    with pytest.raises(SystemExit):
        orfs.route_violations(metrics_file(tmp_path, metrics))


def test_garbled_route_metrics_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(SystemExit):
        orfs.route_violations(path)


def test_derate_must_survive_in_final_constraints(tmp_path):
    path = tmp_path / "6_1_fill.sdc"
    path.write_text("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    orfs.check_derate(path)
    path.write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(SystemExit):
        orfs.check_derate(path)
