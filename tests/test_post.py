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
    ("r.xdut.xshaper.xnet.xr3.rbody", "sk2"),
    ("m.xdut.xshaper.xa1.xm7.msky130_fd_pr__nfet_01v8", "sk1"),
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


# ---- known answers of each bench's figures, from synthetic waveforms ----

import math  # noqa: E402

import numpy as np  # noqa: E402

import measure  # noqa: E402


def crrc4(time, arrival, amplitude, tau=200e-9):
    """Negative CR-RC^4 pulse whose peak is amplitude, 4 tau after arrival."""
    x = np.clip((time - arrival) / tau, 0, None)
    return -amplitude * x ** 4 * np.exp(-x) / (4 ** 4 * math.exp(-4))


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys, command, folder):
    """Run one post command on a folder; its figures as name -> list of values."""
    capsys.readouterr()
    command(str(folder))
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, number = line.partition(" = ")
        values.setdefault(name, []).append(float(number))
    return values


def strobe(time, edge):
    return np.where(time >= edge, 1.8, 0.0)


def test_pulse_gain_peaking_and_peak_factor(tmp_path, capsys):
    time = np.arange(0, 60e-6, 2e-9)
    arrival10, arrival50 = post.PULSE_ARRIVALS[10], post.PULSE_ARRIVALS[50]
    # 9.8 mV/fC at 10 fC, 9.5 at 50 fC; CSAO steps 10 mV/fC
    out = 1.1 + crrc4(time, arrival10, 0.098) + crrc4(time, arrival50, 0.475)
    csao = 1.0 - np.where(time >= arrival10, 0.1, 0) - np.where(time >= arrival50, 0.5, 0)
    write_table(tmp_path / "pulse.dat", {"time": time, "v(out)": out, "v(xdut.csao)": csao})
    light_time = time[time < 8e-6]
    write_table(tmp_path / "pulse_light.dat", {
        "time": light_time, "v(out)": 1.1 + crrc4(light_time, arrival10, 0.101, 210e-9),
        "v(xdut.csao)": csao[time < 8e-6]})
    values = figures(capsys, post.pulse, tmp_path)
    assert values["gain_mv_fc"] == pytest.approx([9.8, 10.1], rel=1e-3)
    assert values["peaking_us"] == pytest.approx([0.8, 0.84], rel=5e-3)
    assert values["csao_mv_fc"] == pytest.approx([10.0], rel=1e-6)
    assert values["peak_factor"] == pytest.approx([0.98 / post.SHAPER_GAIN], rel=1e-3)
    assert values["gain50_mv_fc"] == pytest.approx([9.5], rel=1e-3)
    assert values["undershoot_pct"] == [0.0]


def test_pulse_refuses_a_rising_pulse(tmp_path):
    time = np.arange(0, 60e-6, 2e-9)
    out = 1.1 - crrc4(time, post.PULSE_ARRIVALS[10], 0.098)
    csao = np.full_like(time, 1.0)
    write_table(tmp_path / "pulse.dat", {"time": time, "v(out)": out, "v(xdut.csao)": csao})
    with pytest.raises(MeasureError):
        post.pulse(str(tmp_path))


def inject_waveforms(time, errors_pct, gain=0.0098):
    """OUT with four external charges of 1, 2, 4, 8 units and then four codes whose
    peaks differ from them by errors_pct; strobes on SEL0..SEL3."""
    out = np.full_like(time, 1.1)
    columns = {}
    for index, units in enumerate(post.INJECT_UNITS):
        external = post.INJECT_EXTERNAL_FIRST + index * post.INJECT_PITCH
        out += crrc4(time, external, gain * units)
        edge = external + 64e-6 - 0.0025e-6
        out += crrc4(time, edge, gain * units * (1 + errors_pct[index] / 100))
        columns[f"v(sel{index})"] = strobe(time, edge - 1e-9)
    return out, columns


@pytest.mark.parametrize("errors", [[1.0, -2.5, 0.5, 2.0], [2.0, 0.5, -2.5, 1.0]])
def test_inject_errors_and_their_worst_in_either_order(tmp_path, capsys, errors):
    time = np.arange(0, 122e-6, 2e-9)
    out, strobes = inject_waveforms(time, errors)
    write_table(tmp_path / "inject.dat", {"time": time, "v(out)": out, **strobes})
    (tmp_path / "replica.txt").write_text("cu_ff = 25.2\ntest_step_v = 0.05\n")
    values = figures(capsys, post.inject, tmp_path)
    for units, error in zip(post.INJECT_UNITS, errors):
        assert values[f"error_code{units}_pct"] == pytest.approx([error], abs=0.02)
    assert values["error_pct"] == pytest.approx([2.5], abs=0.02)
    assert values["unit_ff"] == [25.2]


def test_inject_refuses_strobes_out_of_order(tmp_path):
    time = np.arange(0, 122e-6, 2e-9)
    out, strobes = inject_waveforms(time, [0, 0, 0, 0])
    strobes["v(sel0)"], strobes["v(sel1)"] = strobes["v(sel1)"], strobes["v(sel0)"]
    write_table(tmp_path / "inject.dat", {"time": time, "v(out)": out, **strobes})
    (tmp_path / "replica.txt").write_text("cu_ff = 25.2\ntest_step_v = 0.05\n")
    with pytest.raises(MeasureError):
        post.inject(str(tmp_path))


def test_channel_slope_against_the_replica_charge(tmp_path, capsys):
    # Cu 24 fF from the replica's ramp, 50 mV: 1.2 fC a unit; 9.7 mV/fC and 3 mV offset
    time = np.arange(0, 60e-6, 2e-9)
    ramp = np.clip((time - 0.1e-6) * 1e6, 0, 1)
    current = -24e-15 * np.gradient(ramp, time)
    out = np.full_like(time, 1.1)
    columns = {}
    for index, units in enumerate(post.INJECT_UNITS):
        edge = 4e-6 + 16e-6 * index
        out += crrc4(time, edge, (9.7 * units * 1.2 + 3) * 1e-3)
        columns[f"v(sel{index})"] = strobe(time, edge - 1e-9)
    write_table(tmp_path / "channel.dat", {"time": time, "v(out)": out, **columns,
                                           "i(vrep)": current})
    (tmp_path / "replica.txt").write_text("test_step_v = 0.05\n")
    values = figures(capsys, post.channel, tmp_path)
    assert values["unit_ff"] == pytest.approx([24.0], rel=2e-3)
    assert values["burst_gain_mv_fc"] == pytest.approx([9.7], rel=3e-3)
    assert values["burst_offset_mv"] == pytest.approx([3.0], abs=0.05)


def test_power_of_a_known_current(tmp_path, capsys):
    time = np.linspace(0, 10e-6, 1001)
    write_table(tmp_path / "power.dat", {"time": time, "i(vsup)": np.full_like(time, -0.5e-3)})
    (tmp_path / "supply.txt").write_text("vdd_v = 1.8\n")
    values = figures(capsys, post.power, tmp_path)
    assert values["idd_ua"] == pytest.approx([500.0])
    assert values["power_mw"] == pytest.approx([0.9])


def test_power_refuses_a_current_of_the_wrong_sign(tmp_path):
    time = np.linspace(0, 10e-6, 1001)
    write_table(tmp_path / "power.dat", {"time": time, "i(vsup)": np.full_like(time, 0.5e-3)})
    (tmp_path / "supply.txt").write_text("vdd_v = 1.8\n")
    with pytest.raises(MeasureError):
        post.power(str(tmp_path))


def write_loop(folder, name, frequency, loop, ratio=0.3 + 0.1j):
    """Middlebrook's two injection ratios of a known loop gain."""
    voltage = (loop + 1) * (1 + ratio) - 1
    current = (loop + 1) * (1 + 1 / ratio) - 1
    write_table(folder / f"loop_{name}_v.dat", {"frequency": frequency,
                                                "tv_re": voltage.real, "tv_im": voltage.imag})
    write_table(folder / f"loop_{name}_i.dat", {"frequency": frequency,
                                                "ti_re": current.real, "ti_im": current.imag})


def three_pole_loop(frequency, gain=1000, poles=(1e3, 1e6, 3e6)):
    s = 2j * np.pi * frequency
    loop = gain + 0j
    for pole in poles:
        loop = loop / (1 + s / (2 * np.pi * pole))
    return loop


@pytest.mark.parametrize("order", [("buffer", "sk2"), ("sk2", "buffer")])
def test_loops_margins_and_their_least_in_either_order(tmp_path, capsys, order):
    frequency = np.logspace(1, 9, 321)
    weak, strong = order
    # weak: three poles, x = f / 1 MHz, PM = 90 - atan(x) - atan(x/3) at |T| = 1
    loops = {name: three_pole_loop(frequency, 1000, (1e3, 10e6, 30e6)) for name in post.LOOPS}
    loops[weak] = three_pole_loop(frequency)
    for name, loop in loops.items():
        write_loop(tmp_path, name, frequency, loop)
    values = figures(capsys, post.loops, tmp_path)
    weak_pm = measure.phase_margin(frequency, three_pole_loop(frequency))[0]
    assert 30 < weak_pm < 45
    assert values[f"pm_{weak}_deg"] == pytest.approx([weak_pm], abs=0.05)
    assert values[f"pm_{strong}_deg"][0] > 70
    assert values["min_pm_deg"] == pytest.approx([weak_pm], abs=0.05)
    assert values[f"gm_{weak}_db"] == pytest.approx([20 * math.log10(4)], abs=0.05)
    assert values["min_gm_db"] == pytest.approx([20 * math.log10(4)], abs=0.05)
    assert values[f"crossings_{weak}"] == [1.0]


def test_loops_refuse_runs_of_different_sweeps(tmp_path):
    frequency = np.logspace(1, 9, 321)
    for name in post.LOOPS:
        write_loop(tmp_path, name, frequency, three_pole_loop(frequency))
    write_table(tmp_path / "loop_sk1_i.dat", {"frequency": frequency[:-1],
                                              "ti_re": frequency[:-1], "ti_im": frequency[:-1]})
    with pytest.raises(MeasureError):
        post.loops(str(tmp_path))


def write_noise(path, parts):
    """An ngspice noise summary with the given device totals (V rms)."""
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    lines = [f"onoise_total = {total:.9e}"]
    lines += [f"onoise_total_{name} = {value:.9e}" for name, value in parts.items()]
    path.write_text("\n".join(lines) + "\n")


ENC_DEVICES = {
    "low": {"r.xnrf1.xthermal.rnoise": 3e-6, "m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8": 1e-6,
            "r.xdut.xshaper.xnet.xrsn.rbody": 0.5e-6},
    "mid": {"r.xnrf1.xthermal.rnoise": 4e-6, "m.xdut.xcsa.xmin.msky130_fd_pr__pfet_01v8": 12e-6,
            "m.xdut.xshaper.xa1.xm1.msky130_fd_pr__nfet_01v8_lvt": 5e-6},
    "high": {"m.xdut.xshaper.xa2.xm1.msky130_fd_pr__nfet_01v8_lvt": 6e-6, "rsup": 1e-6},
}


def write_enc_run(folder, amplitude=10e-3, bands=ENC_DEVICES):
    time = np.arange(0, 8e-6, 2e-9)
    write_table(folder / "enc_pulse.dat",
                {"time": time, "v(out)": 1.1 + crrc4(time, post.ENC_ARRIVAL, amplitude)})
    whole = {}
    for band, parts in ENC_DEVICES.items():
        for name, value in parts.items():
            whole[name] = math.hypot(whole.get(name, 0.0), value)
    write_noise(folder / "enc_parts.txt", whole)
    for band, name in post.ENC_BANDS:
        write_noise(folder / name, bands[band])


def test_enc_split_by_block_and_band(tmp_path, capsys):
    write_enc_run(tmp_path)
    values = figures(capsys, post.enc, tmp_path)
    # 10 mV for 1 fC: 1.602e-6 V an electron
    per_electron = 10e-3 * measure.ELECTRON_FC
    assert values["uv_per_electron"] == pytest.approx([per_electron * 1e6], rel=1e-3)
    total = math.sqrt(sum(v ** 2 for parts in ENC_DEVICES.values() for v in parts.values()))
    assert values["enc_e"] == pytest.approx([total / per_electron], rel=1e-3)
    assert values["enc_band_mid_e"] == pytest.approx(
        [math.sqrt(4 ** 2 + 12 ** 2 + 5 ** 2) * 1e-6 / per_electron], rel=1e-3)
    assert values["enc_csa_mid_e"] == pytest.approx([12e-6 / per_electron], rel=1e-3)
    assert values["enc_csa_e"] == pytest.approx([math.hypot(1, 12) * 1e-6 / per_electron],
                                                rel=1e-3)
    assert values["enc_sk2_high_e"] == pytest.approx([6e-6 / per_electron], rel=1e-3)
    # the reference buffer's snubber is the buffer's, the supply resistor the bench's
    assert values["enc_buffer_low_e"] == pytest.approx([0.5e-6 / per_electron], rel=1e-3)
    assert values["enc_bench_e"] == pytest.approx([1e-6 / per_electron], rel=1e-3)
    assert values["enc_shaper_other_e"] == [0.0]
    # the shaper's own groups together: buffer 0.5, sk1 5 and sk2 6 uV
    assert values["enc_shaper_e"] == pytest.approx(
        [math.sqrt(0.5 ** 2 + 5 ** 2 + 6 ** 2) * 1e-6 / per_electron], rel=1e-3)
    assert values["enc_shaper_high_e"] == pytest.approx([6e-6 / per_electron], rel=1e-3)
    assert values["enc_shaper_low_e"] == pytest.approx([0.5e-6 / per_electron], rel=1e-3)


def test_enc_refuses_bands_that_miss_the_whole_run(tmp_path):
    bands = dict(ENC_DEVICES)
    bands["high"] = {"rsup": 1e-6}
    write_enc_run(tmp_path, bands=bands)
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))


def test_enc_refuses_a_missing_band(tmp_path):
    write_enc_run(tmp_path)
    (tmp_path / "enc_band_high.txt").unlink()
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))


def test_every_enc_group_prefix_names_a_real_instance():
    # a prefix that names nothing in the channel is a grouping slip
    import test_enc_twins
    netlists = sorted((test_enc_twins.ROOT / "netlist").glob("*.spice"))
    cells, _ = test_enc_twins.parse(netlists)
    paths = test_enc_twins.instance_paths(cells, "np_channel", "xdut")
    paths += [name for name in ("xnrf", "xnleak", "xnsf", "xnpf", "xnhf", "xnvf",
                                "xnbf")]
    for group, prefixes in post.ENC_GROUPS:
        for prefix in prefixes:
            assert any((path + ".").startswith(prefix) or path.startswith(prefix)
                       for path in paths), f"{group}: {prefix} names no instance"


def csa_pulse_values(margins):
    lines = ["csao_rest_v = 1.01", "idd_ua = 476", "csa_mv_fc = 9.9", "gain1_mv_fc = 10.1",
             "gain50_mv_fc = 9.8", "rise10_ns = 37", "rise50_ns = 31.7", "strobe_up_mv = 106"]
    for state in post.CSA_PULSE_STATES:
        for device, margin in zip(post.CSA_PULSE_DEVICES, margins):
            lines.append(f"margin_{state}_{device}_mv = {margin}")
    return lines


@pytest.mark.parametrize("margins", [[151, 400, 380, 835, 234, 892, -12],
                                     [-12, 400, 380, 835, 234, 892, 151]])
def test_csa_pulse_picks_the_least_margin_in_either_order(tmp_path, capsys, margins):
    write(tmp_path / "csa_pulse.txt", csa_pulse_values(margins))
    values = figures(capsys, post.csa_pulse, tmp_path)
    for state in post.CSA_PULSE_STATES:
        assert values[f"margin_{state}_mv"] == [-12.0]
    assert values["rise_ns"] == [37.0]


def test_csa_pulse_picks_the_slower_rise_in_either_order(tmp_path, capsys):
    lines = csa_pulse_values([100] * 7)
    swapped = [line.replace("rise10_ns = 37", "rise10_ns = 31.7").replace(
        "rise50_ns = 31.7", "rise50_ns = 37") for line in lines]
    write(tmp_path / "csa_pulse.txt", swapped)
    assert figures(capsys, post.csa_pulse, tmp_path)["rise_ns"] == [37.0]


@pytest.mark.parametrize("change", [("csao_rest_v = 1.01", "csao_rest_v = 1.71"),
                                    ("rise50_ns = 31.7", "rise50_ns = "),
                                    ("strobe_up_mv = 106", "")])
def test_csa_pulse_refuses_a_false_point_or_a_garbled_file(tmp_path, change):
    lines = [line.replace(*change) for line in csa_pulse_values([100] * 7)]
    write(tmp_path / "csa_pulse.txt", [line for line in lines if line])
    with pytest.raises(MeasureError):
        post.csa_pulse(str(tmp_path))


def settling(time, start, final, tau, ramp_end):
    """A level that starts at start and settles to final with tau after ramp_end."""
    return final + (start - final) * np.exp(-np.clip(time - ramp_end, 0, None) / tau)


def write_powerup(folder, out_final=1.1, csao_final=1.0, tau=1e-3, stop=10e-3):
    time = np.linspace(0, stop, 20001)
    columns = {"time": time}
    for tag, ramp in (("f", 1e-6), ("s", 1e-3)):
        columns[f"v(out{tag})"] = settling(time, 0.2, out_final, tau, ramp)
        columns[f"v(x{tag}.csao)"] = settling(time, 1.7, csao_final, tau, ramp)
        columns[f"v(in{tag})"] = columns[f"v(x{tag}.csao)"] + 0.05
    write_table(folder / "powerup.dat", columns)


def test_powerup_rest_levels_and_settling(tmp_path, capsys):
    write_powerup(tmp_path)
    values = figures(capsys, post.powerup, tmp_path)
    assert values["out_v"] == pytest.approx([1.1, 1.1], abs=2e-3)
    assert values["csao_v"] == pytest.approx([1.0, 1.0], abs=2e-3)
    assert values["in_csao_fast_mv"] == pytest.approx([50.0], abs=0.01)
    # OUT, the slower of the two, comes within 20 mV of 1.1 V from 0.2 V after
    # ln(0.9 / 0.02) tau from the end of each ramp
    assert values["settle_fast_ms"] == pytest.approx([math.log(0.9 / 0.02)], rel=2e-3)
    assert values["settle_slow_ms"] == pytest.approx([math.log(0.9 / 0.02)], rel=2e-3)


@pytest.mark.parametrize("options", [
    {"csao_final": 1.65},          # CSAO held at its upper rail
    {"out_final": 0.03},           # OUT latched low
    {"tau": 4e-3},                 # still moving at the end of the run
    {"stop": 1.5e-3},              # a run too short for the slow ramp
])
def test_powerup_refuses_a_wrong_or_unsettled_point(tmp_path, options):
    write_powerup(tmp_path, **options)
    with pytest.raises(MeasureError):
        post.powerup(str(tmp_path))


@pytest.mark.parametrize("errors", [[0.4, -1.9, 0.7, 1.2], [1.2, 0.7, -1.9, 0.4]])
def test_csa_inject_worst_bit_in_either_order(tmp_path, capsys, errors):
    write(tmp_path / "csa_inject.txt", ["cu_ff = 25.1"] + [
        f"error_pct_bit{bit} = {error}" for bit, error in enumerate(errors)])
    values = figures(capsys, post.csa_inject, tmp_path)
    assert values["error_pct"] == [1.9]
    assert values["error_pct_bit2"] == [errors[2]]


def test_csa_inject_refuses_a_missing_bit(tmp_path):
    write(tmp_path / "csa_inject.txt", ["cu_ff = 25.1"] + [
        f"error_pct_bit{bit} = 0.5" for bit in range(3)])
    with pytest.raises(MeasureError):
        post.csa_inject(str(tmp_path))


def write_csa_loop(path, gain):
    """A CSA of open-loop gain -gain (poles at 2 kHz, 100 MHz and 200 MHz) with
    Cf || 50 Mohm and 10 pF at IN, driven by 1 A into IN, as the csa_loop deck
    writes it."""
    import numpy as np
    frequency = np.logspace(1, 9, 800)
    s = 2j * np.pi * frequency
    amplifier = gain / ((1 + s / (2 * np.pi * 2e3)) * (1 + s / (2 * np.pi * 100e6))
                        * (1 + s / (2 * np.pi * 200e6)))
    yf = s * 100e-15 + 1 / 50e6
    v_in = 1 / (s * 10e-12 + yf * (1 + amplifier))
    v_out = -amplifier * v_in
    rows = ["frequency csao_re csao_im in_re in_im yf_re yf_im"]
    rows += [" ".join(f"{x:.12e}" for x in (f, o.real, o.imag, i.real, i.imag, y.real, y.imag))
             for f, o, i, y in zip(frequency, v_out, v_in, yf)]
    write(path / "csa_loop.dat", rows)


def test_csa_loop_of_a_known_one_pole_csa(tmp_path, capsys):
    write_csa_loop(tmp_path, 5e4)
    values = figures(capsys, post.csa_loop, tmp_path)
    # the feedback factor is flat at Cf/(Cf + Cdet) above Rf Cf's corner, so T
    # crosses near 5e4 x 2 kHz x 100 fF / 10.1 pF = 0.99 MHz, where the first
    # pole gives 89.9 deg of lag, the two high poles 0.85 deg and Rf's
    # conductance against Cf (atan(20 nS / 2 pi 0.99 MHz 100 fF)) 1.8 deg more
    crossing = 5e4 * 2e3 * 100e-15 / 10.1e-12
    assert values["ugf_mhz"][0] == pytest.approx(crossing / 1e6, rel=0.02)
    assert values["pm_deg"][0] == pytest.approx(180 - 89.9 - 0.85 - 1.8, abs=0.3)
    # 180 deg of lag at sqrt(100 MHz x 200 MHz) = 141 MHz, where |T| is about
    # 0.99 MHz / 141 MHz / (sqrt(3) sqrt(1.5)): 49.6 dB of gain margin
    assert values["gm_db"][0] == pytest.approx(49.6, abs=0.5)
    assert values["gm_mhz"][0] == pytest.approx(141.4, rel=0.02)


def test_csa_loop_refuses_a_csa_that_does_not_invert(tmp_path):
    write_csa_loop(tmp_path, -5e4)
    with pytest.raises(MeasureError):
        post.csa_loop(str(tmp_path))
