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


TIMED_SDC = """###############################################################################
# Created by write_sdc
###############################################################################
current_design np_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_output_delay 100.0000 -clock [get_clocks {clk}] -add_delay [get_ports {busy}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


def test_timing_terms_read_period_and_derates():
    assert seq_flow.timing_terms(TIMED_SDC) == (500.0, 0.95, 1.05)
    seq_flow.check_timing_terms(500.0, 0.95, 1.05)
    seq_flow.check_timing_terms(500.0, 0.9, 1.1)


@pytest.mark.parametrize("terms", [(250.0, 0.95, 1.05), (1000.0, 0.95, 1.05), (500.0, 1.05, 0.95),
                                   (500.0, 0.975, 1.025), (500.0, 1.0, 1.0)])
def test_check_timing_terms_refuses_another_period_or_a_smaller_derate(terms):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.check_timing_terms(*terms)


@pytest.mark.parametrize("sdc", [
    TIMED_SDC.replace("set_timing_derate -late 1.0500\n", ""),
    TIMED_SDC.replace("create_clock", "# create_clock"),
    TIMED_SDC + "set_timing_derate -early 0.9000\n",
    TIMED_SDC.replace("-early 0.9500", "-early zero"),
    "",
])
def test_timing_terms_refuse_missing_repeated_or_garbled_lines(sdc):
    with pytest.raises(seq_flow.FlowError):
        seq_flow.timing_terms(sdc)


def test_corner_libraries_come_from_the_flow_config(tmp_path):
    for name in ("slow.lib", "fast.lib"):
        (tmp_path / name).write_text("library (x) { }\n")
    config = "export CORNERS = slow fast\nexport SLOW_LIB_FILES = $(PDK_ROOT)/slow.lib\nexport FAST_LIB_FILES = $(PDK_ROOT)/fast.lib\n"
    libraries = seq_flow.corner_libraries(config, str(tmp_path))
    assert libraries == {"slow": str(tmp_path / "slow.lib"), "fast": str(tmp_path / "fast.lib")}
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_libraries(config.replace("FAST_LIB_FILES", "TYPICAL_LIB_FILES"), str(tmp_path))
    with pytest.raises(seq_flow.FlowError):
        seq_flow.corner_libraries(config.replace("fast.lib", "none.lib"), str(tmp_path))


def test_corner_libraries_of_the_project_exist():
    with open(os.path.join(ROOT, "flow", "config.mk")) as handle:
        libraries = seq_flow.corner_libraries(handle.read(), os.environ["PDK_ROOT"])
    assert "ss_" in libraries["slow"] and "ff_" in libraries["fast"]
