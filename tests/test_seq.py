import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import run_seq  # noqa: E402

# Slips in rtl/np_seq.sv, each with the text it replaces
SLIPS = {
    "strobe_eight_cycles": ("assign strobe = ~count[SLOT_BITS - 1];", "assign strobe = ~count[SLOT_BITS - 2];"),
    "strobe_second_half": ("assign strobe = ~count[SLOT_BITS - 1];", "assign strobe = count[SLOT_BITS - 1];"),
    "slots_twice_as_long": ("localparam int SLOT_BITS = 5;", "localparam int SLOT_BITS = 6;"),
    "codes_reversed": ("assign slot = count[SLOT_BITS + 1:SLOT_BITS];",
                       "assign slot = ~count[SLOT_BITS + 1:SLOT_BITS];"),
    "one_stage_synchroniser": ("assign enable = enable_pipe[1];", "assign enable = enable_pipe[0];"),
    "enable_low_keeps_sel": ("""        end else if (!enable) begin
            sel <= '0;
            busy <= 1'b0;""", """        end else if (!enable) begin
            busy <= 1'b0;"""),
}

BUSY_WITHOUT_RESET = ("""        if (!reset_n_sync) begin
            sel <= '0;
            busy <= 1'b0;""", """        if (!reset_n_sync) begin
            sel <= '0;""")


def project_copy(tmp_path, slip=None):
    """rtl/ and tb/ in a folder of their own, with one slip made in the RTL."""
    for folder in ("rtl", "tb"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    if slip:
        path = tmp_path / "rtl" / "np_seq.sv"
        text = path.read_text()
        assert text.count(slip[0]) == 1, "the slip's text is no longer in the RTL"
        path.write_text(text.replace(slip[0], slip[1]))
    return tmp_path


def run_test(folder, test):
    result = subprocess.run([sys.executable, "tb/run_seq.py", test, "--out", "out"],
                            cwd=folder, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


def test_read_figure_takes_one_whole_number():
    assert run_seq.read_figure("np_seq_tb: reset\nfailures = 12\n", "failures") == 12
    assert run_seq.read_figure("failures_gates = 3\nfailures = 0\n", "failures") == 0


@pytest.mark.parametrize("text", ["", "failures = 1\nfailures = 0\n", "failures = x\n", "failures = -1\n",
                                  "failures = 2.5\n"])
def test_read_figure_refuses_missing_repeated_or_garbled_figures(text):
    with pytest.raises(run_seq.SeqError):
        run_seq.read_figure(text, "failures")


def test_bench_passes_the_rtl_and_its_gates(tmp_path):
    code, figures = run_test(project_copy(tmp_path), "bench")
    assert code == 0
    assert figures["failures_rtl"] == 0
    assert figures["failures_gates"] == 0
    assert figures["failures"] == 0


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_bench_catches_each_slip_in_rtl_and_gates(tmp_path, name):
    code, figures = run_test(project_copy(tmp_path, SLIPS[name]), "bench")
    assert code == 0
    assert figures["failures_rtl"] > 0
    assert figures["failures_gates"] > 0


def test_reset_test_passes_the_rtl_and_its_gates(tmp_path):
    code, figures = run_test(project_copy(tmp_path), "reset")
    assert code == 0
    assert figures["unknown_outputs"] == 0


def test_reset_test_catches_a_register_left_out_of_reset(tmp_path):
    code, figures = run_test(project_copy(tmp_path, BUSY_WITHOUT_RESET), "reset")
    assert code == 0
    assert figures["unknown_outputs_rtl"] > 0
    assert figures["unknown_outputs_gates"] > 0


@pytest.mark.parametrize("test", ["bench", "reset"])
def test_rtl_that_does_not_compile_gives_no_figure(tmp_path, test):
    code, figures = run_test(project_copy(tmp_path, ("endmodule", "endmodul")), test)
    assert code != 0
    assert figures == {}


def test_missing_kit_gives_no_figure(tmp_path):
    folder = project_copy(tmp_path)
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run([sys.executable, "tb/run_seq.py", "bench", "--out", "out"],
                            cwd=folder, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
