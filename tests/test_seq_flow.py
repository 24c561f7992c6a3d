import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import seq_flow  # noqa: E402

ROUTED = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0,
          "detailedroute__route__wirelength": 1234}


def report(slow_setup, slow_hold, fast_setup, fast_hold):
    return "\n".join([
        "Startpoint: reset_pipe[0]$_DFF_PN0_",
        "           0.69   slack (MET)",
        f"slack slow setup {slow_setup}",
        f"slack slow hold {slow_hold}",
        f"slack fast setup {fast_setup}",
        f"slack fast hold {fast_hold}",
    ]) + "\n"


def test_route_violations_add_drc_errors_and_antenna_nets():
    assert seq_flow.route_violations(ROUTED) == 0
    assert seq_flow.route_violations({**ROUTED, "detailedroute__route__drc_errors": 3}) == 3
    assert seq_flow.route_violations({**ROUTED, "detailedroute__antenna__violating__nets": 2}) == 2


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {**ROUTED, "detailedroute__route__drc_errors": "0"},
    {**ROUTED, "detailedroute__route__drc_errors": -1},
    {**ROUTED, "detailedroute__antenna__violating__nets": 1.5},
    {},
])
def test_route_violations_refuse_missing_or_garbled_metrics(metrics):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.route_violations(metrics)


def test_worst_slacks_pick_the_worse_corner_in_both_orders():
    worst, _ = seq_flow.worst_slacks(report("398.2", "0.22", "399.4", "0.13"))
    assert worst == {"setup": 398.2, "hold": 0.13}
    worst, _ = seq_flow.worst_slacks(report("399.4", "0.13", "398.2", "0.22"))
    assert worst == {"setup": 398.2, "hold": 0.13}


def test_worst_slacks_keep_the_sign():
    worst, by_corner = seq_flow.worst_slacks(report("-1.5", "-0.02", "2.0", "0.1"))
    assert worst == {"setup": -1.5, "hold": -0.02}
    assert by_corner[("fast", "setup")] == 2.0


@pytest.mark.parametrize("text", [
    "",
    report("398.2", "0.22", "399.4", "0.13").replace("slack fast hold 0.13\n", ""),
    report("398.2", "0.22", "399.4", "0.13") + "slack fast hold 0.5\n",
    report("398.2", "0.22", "399.4", "INF"),
    report("398.2", "0.22", "399.4", "1e30"),
    report("398.2", "0.22", "399.4", "nan"),
    report("398.2", "0.22", "399.4", "0.13").replace("slack slow setup", "slack typical setup"),
    report("398.2", "0.22", "399.4", "0.13").replace("slack slow setup 398.2", "slack slow setup"),
])
def test_worst_slacks_refuse_missing_repeated_unconstrained_or_garbled_lines(text):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.worst_slacks(text)


@pytest.mark.parametrize("flow_home", [None, "nowhere"])
def test_a_flow_that_cannot_run_gives_no_figure(tmp_path, flow_home):
    env = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    if flow_home:
        env["FLOW_HOME"] = str(tmp_path / flow_home)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "seq_flow.py"), "--out", str(tmp_path / "out")],
                            env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
