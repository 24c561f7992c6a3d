import pytest

import post
from measure import MeasureError


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")


def test_noise_parts_keeps_device_totals(tmp_path):
    path = tmp_path / "parts.txt"
    write(path, [
        "onoise_total = 5.0",
        "onoise_total_m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8 = 3.0",
        "onoise_total_m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8_id = 2.9",
        "onoise_total_m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8_1overf = 0.7",
        "onoise_total_r.xnrf1.xthermal.rnoise = 4.0",
    ])
    total, parts = post.noise_parts(path)
    assert total == 5.0
    assert sorted(parts.values()) == [3.0, 4.0]


def test_noise_parts_reads_both_of_ngspices_separators(tmp_path):
    path = tmp_path / "parts.txt"
    write(path, [
        "inoise_total = 9.0",
        "onoise_total = 13.0",
        "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8 = 5.0",
        "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf = 4.0",
        "onoise_total.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.id = 3.0",
        "onoise_total_r.xdut.xcsa.xrf1.rend1 = 12.0",
        "onoise_total_r.xdut.xcsa.xrf1.rend1_thermal = 12.0",
        "onoise_total_r.xdut.xcsa.xrf10.rend1_1overf = 0.0",
    ])
    total, parts = post.noise_parts(path)
    assert total == 13.0
    assert parts == {"m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": 5.0,
                     "r.xdut.xcsa.xrf1.rend1": 12.0,
                     "r.xdut.xcsa.xrf10.rend1_1overf": 0.0}


def test_noise_parts_refuses_a_sum_that_misses_the_total(tmp_path):
    path = tmp_path / "parts.txt"
    write(path, ["onoise_total = 5.0", "onoise_total_r.xnrf1.xthermal.rnoise = 4.0"])
    with pytest.raises(MeasureError):
        post.noise_parts(path)


def test_noise_parts_refuses_garbled_and_missing_input(tmp_path):
    path = tmp_path / "parts.txt"
    write(path, ["onoise_total = five"])
    with pytest.raises(MeasureError):
        post.noise_parts(path)
    with pytest.raises(MeasureError):
        post.noise_parts(tmp_path / "none.txt")


@pytest.mark.parametrize("device, group", [
    ("r.xnrf7.xthermal.rnoise", "rf"),
    ("r.xnleak.rnoise", "leakage"),
    ("m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8", "csa"),
    ("r.xdut.xshaper.xnet.xrd.rbody", "differentiator"),
    ("r.xdut.xshaper.xnet.xr1.rbody", "sk1"),
    ("r.xdut.xshaper.xnet.xra2.rbody", "sk2"),
    ("m.xdut.xshaper.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt", "sk2"),
    ("m.xdut.xshaper.xbuf.xm3.msky130_fd_pr__nfet_01v8", "buffer"),
    ("m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8", "bias"),
    ("rsup", "bench"),
])
def test_group_of_reads_the_instance_path(device, group):
    assert post.group_of(device) == group


def test_unit_charges_refuse_a_missing_or_absurd_replica(tmp_path):
    write(tmp_path / "replica.txt", ["cu_ff = 25.1", "test_step_v = 0.05"])
    assert post.unit_charges(str(tmp_path)) == (25.1, 0.05)
    write(tmp_path / "replica.txt", ["cu_ff = 25.1e-15", "test_step_v = 0.05"])
    with pytest.raises(MeasureError):
        post.unit_charges(str(tmp_path))
    write(tmp_path / "replica.txt", ["test_step_v = 0.05"])
    with pytest.raises(MeasureError):
        post.unit_charges(str(tmp_path))


def test_main_fails_on_an_empty_run_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for command in post.COMMANDS:
        assert post.main(["post.py", command]) == 1
    assert post.main(["post.py", "nothing"]) == 2


def test_csa_return_ratio_of_an_ideal_integrator():
    # amplifier of gain A from IN to CSAO, Cf from CSAO to IN, Cdet at IN
    import numpy as np
    frequency = np.logspace(1, 9, 400)
    s = 2j * np.pi * frequency
    gain, cf, cdet = 1e4, 100e-15, 10e-12
    yf = s * cf
    # KCL at IN with 1 A in: V_in (s Cdet + yf) - V_out yf = 1 and V_out = -A V_in
    v_in = 1 / (s * cdet + yf * (1 + gain))
    v_out = -gain * v_in
    loop = post.csa_return_ratio(v_out, yf)
    expected = gain * yf / (yf + s * cdet)
    assert np.allclose(loop, expected, rtol=1e-9)


def test_ramp_capacitance_of_a_known_replica():
    import numpy as np
    time = np.linspace(0, 2e-6, 2001)
    voltage = np.clip((time - 0.1e-6) * 1e6, 0, 1)
    current = -25e-15 * np.gradient(voltage, time)
    assert post.ramp_capacitance_ff(time, current) == pytest.approx(25.0, rel=1e-3)
    with pytest.raises(MeasureError):
        post.ramp_capacitance_ff(time[:2], current[:2])


@pytest.mark.parametrize("level, fails", [(1.1, False), (-0.9, True), (2.7, True), (0.3, True)])
def test_check_baseline_refuses_a_false_operating_point(level, fails):
    import numpy as np
    time = np.linspace(0, 2e-6, 401)
    out = np.full_like(time, level)
    if fails:
        with pytest.raises(MeasureError):
            post.check_baseline(time, out)
    else:
        assert post.check_baseline(time, out) == pytest.approx(level)
