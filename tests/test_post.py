import os

import pytest

import post
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
    ("r.xdut.xshaper.xnet.xrd1.rbody", "differentiator"),
    ("r.xdut.xshaper.xnet.xrsc.rbody", "differentiator"),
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


def write_vrefb(folder, time, moves, rest=1.2):
    """VREFB at rest with a move of the given size (V, either sign) peaking 0.3 us
    after each charge's arrival and gone 1 us later."""
    vrefb = np.full_like(time, rest)
    for charge, move in moves.items():
        x = np.clip((time - post.PULSE_ARRIVALS[charge]) / 0.1e-6, 0, None)
        vrefb += move * x ** 3 * np.exp(-x) / (27 * math.exp(-3))
    write_table(folder / "pulse_vrefb.dat", {"time": time, post.VREFB_NODE: vrefb})


@pytest.mark.parametrize("moves", [{10: -0.0061, 50: -0.0415}, {10: 0.003, 50: -0.037}])
def test_pulse_vrefb_moves_after_each_charge(tmp_path, capsys, moves):
    time = np.arange(0, 60e-6, 2e-9)
    write_vrefb(tmp_path, time, moves)
    values = figures(capsys, post.vrefb_moves, tmp_path)
    for charge, move in moves.items():
        assert values[f"vrefb_move_{charge}fc_mv"] == pytest.approx([abs(move) * 1e3], rel=1e-3)
        assert values[f"vrefb_rest_{charge}fc_v"] == pytest.approx([1.2], abs=1e-9)


def test_pulse_refuses_a_run_without_vrefb(tmp_path):
    time = np.arange(0, 60e-6, 2e-9)
    with pytest.raises(MeasureError, match="VREFB"):
        post.vrefb_moves(str(tmp_path))
    write_table(tmp_path / "pulse_vrefb.dat", {"time": time, "v(xdut.xshaper.vref)": time})
    with pytest.raises(MeasureError, match="VREFB"):
        post.vrefb_moves(str(tmp_path))


def test_pulse_deck_writes_vrefb_from_np_shapers_own_node():
    import netlist
    deck = open(os.path.join(ROOT, "bench", "pulse.spice")).read()
    assert f"wrdata pulse_vrefb.dat {post.VREFB_NODE}" in deck.lower()
    # xdut is np_channel, whose XSHAPER is np_shaper holding the node VREFB
    net = netlist.Netlist(os.path.join(ROOT, "netlist", "np_shaper.spice"),
                          os.path.join(ROOT, "netlist", "np_channel.spice"))
    _, instance, node = post.VREFB_NODE[2:-1].split(".")
    shaper = [element for element in net.subckt("np_channel").elements
              if element.name.lower() == instance]
    assert [element.model for element in shaper] == ["np_shaper"]
    nodes = {node.lower() for element in net.subckt("np_shaper").elements
             for node in element.nodes}
    assert node in nodes


def test_pulse_gain_peaking_and_peak_factor(tmp_path, capsys, monkeypatch):
    # a shaper whose gain over the ideal CR-(RC)^4 is 5
    monkeypatch.setitem(post._SHAPER, "gain", 5.0)
    time = np.arange(0, 60e-6, 2e-9)
    arrival10, arrival50 = post.PULSE_ARRIVALS[10], post.PULSE_ARRIVALS[50]
    # 9.8 mV/fC at 10 fC, 9.5 at 50 fC; CSAO steps 10 mV/fC
    out = 1.1 + crrc4(time, arrival10, 0.098) + crrc4(time, arrival50, 0.475)
    csao = 1.0 - np.where(time >= arrival10, 0.1, 0) - np.where(time >= arrival50, 0.5, 0)
    write_table(tmp_path / "pulse.dat", {"time": time, "v(out)": out, "v(xdut.csao)": csao})
    write_vrefb(tmp_path, time, {10: -0.0061, 50: 0.037})
    light_time = time[time < 8e-6]
    write_table(tmp_path / "pulse_light.dat", {
        "time": light_time, "v(out)": 1.1 + crrc4(light_time, arrival10, 0.101, 210e-9),
        "v(xdut.csao)": csao[time < 8e-6]})
    values = figures(capsys, post.pulse, tmp_path)
    assert values["gain_mv_fc"] == pytest.approx([9.8, 10.1], rel=1e-3)
    assert values["peaking_us"] == pytest.approx([0.8, 0.84], rel=5e-3)
    assert values["csao_mv_fc"] == pytest.approx([10.0], rel=1e-6)
    assert values["shaper_gain"] == [5.0]
    assert values["peak_factor"] == pytest.approx([0.98 / 5.0], rel=1e-3)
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


def write_power(folder, **levels):
    """A power run at rest: 706 uA from the supply, split 32, 465 and 209 uA."""
    time = np.linspace(0, 10e-6, 1001)
    columns = {"i(vsup)": -706e-6, "v(out)": 1.09, "v(xdut.csao)": 1.01,
               "i(vrept_meter)": 9.9e-6, "i(vrepc_meter)": 10.2e-6,
               "i(vbias_meter)": 32e-6, "i(vcsa_meter)": 465e-6, "i(vshaper_meter)": 209e-6}
    columns.update(levels)
    table = {"time": time}
    table.update({name: np.full_like(time, value) for name, value in columns.items()
                  if value is not None})
    write_table(folder / "power.dat", table)
    (folder / "supply.txt").write_text("vdd_v = 1.8\n")


def test_power_of_a_live_channel(tmp_path, capsys):
    write_power(tmp_path)
    values = figures(capsys, post.power, tmp_path)
    assert values["idd_ua"] == pytest.approx([706.0])
    assert values["power_mw"] == pytest.approx([706e-6 * 1.8e3])
    assert values["idd_bias_ua"] == pytest.approx([32.0])
    assert values["idd_csa_ua"] == pytest.approx([465.0])
    assert values["idd_shaper_ua"] == pytest.approx([209.0])
    assert values["iref_track_ua"] == pytest.approx([9.9])
    assert values["iref_csa_ua"] == pytest.approx([10.2])
    assert values["out_v"] == pytest.approx([1.09])
    assert values["csao_v"] == pytest.approx([1.01])


@pytest.mark.parametrize("levels", [
    {"i(vsup)": 0.5e-3},                                   # current of the wrong sign
    {"i(vrept_meter)": 2e-9, "i(vrepc_meter)": 3e-9},      # dead bias
    {"i(vrept_meter)": 2e-9},                              # tracking reference dead
    {"i(vrepc_meter)": 31e-6},                             # CSA reference run away
    {"v(xdut.csao)": 1.8},                                 # CSAO at its rail
    {"v(out)": 0.02},                                      # OUT latched low
    {"i(vshaper_meter)": 100e-6},                          # the copy is not the channel
    {"i(vrepc_meter)": None},                              # a missing column
])
def test_power_refuses_a_channel_that_is_not_alive(tmp_path, levels):
    write_power(tmp_path, **levels)
    with pytest.raises(MeasureError):
        post.power(str(tmp_path))


def test_power_refuses_a_garbled_run(tmp_path):
    write_power(tmp_path)
    text = (tmp_path / "power.dat").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "power.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        post.power(str(tmp_path))
    (tmp_path / "power.dat").unlink()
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


def write_enc_load(folder, suffix, amplitude, bands, scale=1.0):
    time = np.arange(0, 8e-6, 2e-9)
    write_table(folder / f"enc_pulse{suffix}.dat",
                {"time": time, "v(out)": 1.1 + crrc4(time, post.ENC_ARRIVAL, amplitude)})
    whole = {}
    for band, parts in ENC_DEVICES.items():
        for name, value in parts.items():
            whole[name] = math.hypot(whole.get(name, 0.0), value * scale)
    write_noise(folder / f"enc_parts{suffix}.txt", whole)
    for band, name in post.ENC_BANDS:
        stem, extension = name.rsplit(".", 1)
        write_noise(folder / f"{stem}{suffix}.{extension}",
                    {device: value * scale for device, value in bands[band].items()})


def write_enc_run(folder, amplitude=10e-3, bands=ENC_DEVICES, chip_scale=0.5,
                  temp_c=27.0, rsup_ohm=0.5):
    write_enc_load(folder, "", amplitude, bands)
    write_enc_load(folder, "_chip", amplitude, ENC_DEVICES, chip_scale)
    write(folder / "enc_supply.txt", [f"temp_c = {temp_c}", f"rsup_ohm = {rsup_ohm}"])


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


def test_enc_takes_the_worse_load_in_both_orders(tmp_path, capsys):
    per_electron = 10e-3 * measure.ELECTRON_FC
    total = math.sqrt(sum(v ** 2 for parts in ENC_DEVICES.values() for v in parts.values()))
    # the chip load noisier than the pad, then quieter
    for scale, load_pf in ((3.0, 0.5), (0.5, 20.0)):
        write_enc_run(tmp_path, chip_scale=scale)
        values = figures(capsys, post.enc, tmp_path)
        assert values["enc_pad_e"] == pytest.approx([total / per_electron], rel=1e-3)
        assert values["enc_chip_e"] == pytest.approx([scale * total / per_electron], rel=1e-3)
        assert values["enc_e"] == pytest.approx([max(scale, 1) * total / per_electron],
                                                rel=1e-3)
        assert values["enc_worst_load_pf"] == [load_pf]
        # the plain split belongs to the worse load
        assert values["enc_csa_mid_e"] == pytest.approx(
            [max(scale, 1) * 12e-6 / per_electron], rel=1e-3)
        assert values["enc_csa_mid_chip_e"] == pytest.approx([scale * 12e-6 / per_electron],
                                                            rel=1e-3)


def test_enc_supply_sensitivity(tmp_path, capsys):
    # the 0.5 ohm resistor at 27 C makes 0.0910 nV/rtHz; 1 uV of it at OUT is
    # 1e-6 / 1.602e-6 = 0.624 e, so the sensitivity is 6.86 e per nV/rtHz
    write_enc_run(tmp_path)
    values = figures(capsys, post.enc, tmp_path)
    density = math.sqrt(4 * 1.380649e-23 * 300.15 * 0.5) * 1e9
    assert density == pytest.approx(0.0910, rel=1e-3)
    expected = 1e-6 / (10e-3 * measure.ELECTRON_FC) / density
    assert values["vdd_sensitivity_pad_e_per_nv"] == pytest.approx([expected], rel=1e-3)
    assert values["vdd_sensitivity_chip_e_per_nv"] == pytest.approx([expected / 2], rel=1e-3)
    assert values["vdd_sensitivity_e_per_nv"] == pytest.approx([expected], rel=1e-3)
    # a hot run: the same share of a noisier resistor is a smaller sensitivity
    write_enc_run(tmp_path, temp_c=85.0)
    hot = figures(capsys, post.enc, tmp_path)
    assert hot["vdd_sensitivity_e_per_nv"] == pytest.approx(
        [expected * math.sqrt(300.15 / 358.15)], rel=1e-3)


def test_enc_refuses_a_missing_or_garbled_supply_record(tmp_path):
    write_enc_run(tmp_path)
    (tmp_path / "enc_supply.txt").unlink()
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))
    write(tmp_path / "enc_supply.txt", ["temp_c = 27", "rsup_ohm = half"])
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))
    write(tmp_path / "enc_supply.txt", ["temp_c = 27"])
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))


def test_enc_refuses_a_run_without_the_supply_resistor(tmp_path):
    write_enc_run(tmp_path)
    text = (tmp_path / "enc_parts.txt").read_text().splitlines()
    (tmp_path / "enc_parts.txt").write_text(
        "\n".join(line for line in text if "rsup" not in line) + "\n")
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))


def test_enc_refuses_bands_that_miss_the_whole_run(tmp_path):
    bands = dict(ENC_DEVICES)
    bands["high"] = {"rsup": 1e-6}
    write_enc_run(tmp_path, bands=bands)
    with pytest.raises(MeasureError):
        post.enc(str(tmp_path))


def test_enc_refuses_a_missing_band_at_either_load(tmp_path):
    for name in ("enc_band_high.txt", "enc_band_low_chip.txt", "enc_pulse_chip.dat"):
        write_enc_run(tmp_path)
        (tmp_path / name).unlink()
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


def write_powerup(folder, out_final=1.1, csao_final=1.0, tau=1e-3, stop=10e-3, step=1e-9,
                  ringing=None):
    """A power-up run: 0.5 us steps, then the rest window (the last 5 us) at
    step; ringing maps (tag, node) to (peak-to-peak V, frequency Hz) there."""
    rest = stop - post.REST_SPAN
    time = np.concatenate([np.linspace(0, rest, 20001)[:-1], np.arange(rest, stop + step / 2, step)])
    columns = {"time": time}
    inside = time >= rest
    for tag, ramp in (("f", 1e-6), ("s", 1e-3)):
        columns[f"v(out{tag})"] = settling(time, 0.2, out_final, tau, ramp)
        columns[f"v(x{tag}.csao)"] = settling(time, 1.7, csao_final, tau, ramp)
        columns[f"v(in{tag})"] = columns[f"v(x{tag}.csao)"] + 0.05
        for node, column in (("out", f"v(out{tag})"), ("csao", f"v(x{tag}.csao)")):
            swing, frequency = (ringing or {}).get((tag, node), (0.0, 1.0))
            columns[column] = columns[column] + np.where(
                inside, swing / 2 * np.sin(2 * np.pi * frequency * time), 0.0)
    write_table(folder / "powerup.dat", columns)


def test_powerup_rest_levels_and_settling(tmp_path, capsys):
    write_powerup(tmp_path)
    values = figures(capsys, post.powerup, tmp_path)
    # lowest and highest of each ramp's rest window, fast then slow
    assert values["out_v"] == pytest.approx([1.1] * 4, abs=2e-3)
    assert values["csao_v"] == pytest.approx([1.0] * 4, abs=2e-3)
    assert values["in_csao_fast_mv"] == pytest.approx([50.0], abs=0.01)
    # what is left of the settling over 5 us: 0.9 V e^-9 x 5 us / 1 ms
    assert values["rest_pp_mv"][0] < 0.01
    assert values["rest_step_ns"] == pytest.approx([1.0], rel=1e-3)
    # OUT, the slower of the two, comes within 20 mV of 1.1 V from 0.2 V after
    # ln(0.9 / 0.02) tau from the end of each ramp
    assert values["settle_fast_ms"] == pytest.approx([math.log(0.9 / 0.02)], rel=2e-3)
    assert values["settle_slow_ms"] == pytest.approx([math.log(0.9 / 0.02)], rel=2e-3)


@pytest.mark.parametrize("tag, node, ramp", [("f", "out", "fast"), ("s", "csao", "slow")])
def test_powerup_reads_an_oscillation_at_rest(tmp_path, capsys, tag, node, ramp):
    # 80 mV peak to peak at 30 MHz about the rest level: its average is the level
    write_powerup(tmp_path, ringing={(tag, node): (0.08, 30e6)})
    values = figures(capsys, post.powerup, tmp_path)
    # a 30 MHz sine read at 1 ns: its peaks within 1 - cos(pi x 30 MHz x 1 ns) = 0.4 %
    assert values["rest_pp_mv"] == pytest.approx([80.0], rel=5e-3)
    assert values[f"{node}_{ramp}_pp_mv"] == pytest.approx([80.0], rel=5e-3)
    final = {"out": 1.1, "csao": 1.0}[node]
    assert values[f"{node}_{ramp}_min_v"] == pytest.approx([final - 0.04], abs=1e-3)
    assert values[f"{node}_{ramp}_max_v"] == pytest.approx([final + 0.04], abs=1e-3)
    assert min(values[f"{node}_v"]) == pytest.approx(final - 0.04, abs=1e-3)
    assert max(values[f"{node}_v"]) == pytest.approx(final + 0.04, abs=1e-3)


def test_powerup_prints_a_false_point_for_the_rows_to_judge(tmp_path, capsys):
    # CSAO held near its upper rail, OUT latched low
    write_powerup(tmp_path, out_final=0.03, csao_final=1.65)
    values = figures(capsys, post.powerup, tmp_path)
    assert max(values["csao_v"]) > post.CSAO_RANGE[1]
    assert min(values["out_v"]) < post.BASELINE_RANGE[0]


@pytest.mark.parametrize("options", [
    {"tau": 4e-3},                 # still moving at the end of the run
    {"stop": 1.5e-3},              # a run too short for the slow ramp
    {"step": 5e-9},                # a rest window too coarse for an oscillation
])
def test_powerup_refuses_an_unsettled_or_coarse_run(tmp_path, options):
    write_powerup(tmp_path, **options)
    with pytest.raises(MeasureError):
        post.powerup(str(tmp_path))


def test_powerup_rows_are_the_windows_of_post():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "newpeak.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name, window in (("powerup_out", post.BASELINE_RANGE), ("powerup_csao", post.CSAO_RANGE)):
        assert (rows[name]["min"], rows[name]["max"]) == window
    assert rows["powerup_ripple"]["figure"] == "powerup.rest_pp_mv"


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


# ---- bias loops and start-up ripple ----

def positive_loop(frequency, gain=0.3, pole=5e6):
    """A beta multiplier's loop: T = -gain / (1 + s / pole), |T| below 1."""
    return -gain / (1 + 2j * frequency / pole)


def write_bias_op(folder, **levels):
    values = {"iref_track_a": 9.9e-6, "iref_csa_a": 10.2e-6, "out_v": 1.09, "csao_v": 1.01}
    values.update(levels)
    write(folder / "bias_op.txt", [f"{name} = {value}" for name, value in values.items()
                                   if value is not None])


def write_bias_loops(folder, loops):
    frequency = np.logspace(1, 9, 801)
    for name in post.BIAS_LOOPS:
        write_loop(folder, name, frequency, loops[name](frequency))
    return frequency


def test_bias_loop_of_known_loops(tmp_path, capsys):
    write_bias_op(tmp_path)
    loops = {"csa_ref": three_pole_loop, "csa_ref_pad": three_pole_loop,
             "track": positive_loop, "track_pad": positive_loop}
    frequency = write_bias_loops(tmp_path, loops)
    values = figures(capsys, post.bias_loop, tmp_path)
    margin, crossing = measure.phase_margin(frequency, three_pole_loop(frequency))
    assert 30 < margin < 45
    assert values["pm_csa_ref_deg"] == pytest.approx([margin], abs=0.05)
    assert values["ugf_csa_ref_mhz"] == pytest.approx([crossing / 1e6], rel=1e-3)
    # 180 deg of lag at sqrt(1 MHz x 3 MHz + ...): |T| = 1/4 there, 12.04 dB
    assert values["gm_csa_ref_db"] == pytest.approx([20 * math.log10(4)], abs=0.05)
    assert values["t0_csa_ref"] == pytest.approx([1000], rel=1e-3)
    # the positive loop: no unity crossing, no phase margin, |T| = 0.3 at most
    assert "pm_track_deg" not in values
    assert values["crossings_track"] == [0.0]
    assert values["t0_track"] == pytest.approx([-0.3], rel=1e-4)
    assert values["gm_track_db"] == pytest.approx([-20 * math.log10(0.3)], abs=0.01)
    assert values["min_pm_deg"] == pytest.approx([margin], abs=0.05)
    assert values["min_gm_db"] == pytest.approx([-20 * math.log10(0.3)], abs=0.01)
    assert values["iref_track_ua"] == pytest.approx([9.9])
    assert values["iref_csa_ua"] == pytest.approx([10.2])


def strong_loop(frequency):
    return three_pole_loop(frequency, 1000, (1e3, 10e6, 30e6))


@pytest.mark.parametrize("weak", ["csa_ref", "csa_ref_pad"])
def test_bias_loop_least_phase_margin_in_either_order(tmp_path, capsys, weak):
    write_bias_op(tmp_path)
    loops = {"csa_ref": strong_loop, "csa_ref_pad": strong_loop,
             "track": lambda f: positive_loop(f, 0.1), "track_pad": lambda f: positive_loop(f, 0.1)}
    loops[weak] = three_pole_loop
    frequency = write_bias_loops(tmp_path, loops)
    values = figures(capsys, post.bias_loop, tmp_path)
    weak_pm = measure.phase_margin(frequency, three_pole_loop(frequency))[0]
    strong_pm = measure.phase_margin(frequency, strong_loop(frequency))[0]
    assert strong_pm > weak_pm + 20
    assert values[f"pm_{weak}_deg"] == pytest.approx([weak_pm], abs=0.05)
    assert values["min_pm_deg"] == pytest.approx([weak_pm], abs=0.05)
    # the loop with the least phase margin also has the least gain margin here
    assert values["min_gm_db"] == pytest.approx([20 * math.log10(4)], abs=0.05)


@pytest.mark.parametrize("track_gain, least", [(0.5, "track"), (0.1, "csa_ref")])
def test_bias_loop_least_gain_margin_in_either_order(tmp_path, capsys, track_gain, least):
    write_bias_op(tmp_path)
    loops = {"csa_ref": three_pole_loop, "csa_ref_pad": strong_loop,
             "track": lambda f: positive_loop(f, track_gain),
             "track_pad": lambda f: positive_loop(f, track_gain)}
    write_bias_loops(tmp_path, loops)
    values = figures(capsys, post.bias_loop, tmp_path)
    expected = {"track": -20 * math.log10(0.5), "csa_ref": 20 * math.log10(4)}[least]
    assert values["min_gm_db"] == pytest.approx([expected], abs=0.05)
    assert values[f"gm_{least}_db"] == pytest.approx([expected], abs=0.05)


def test_bias_loop_gives_an_oscillating_loop_negative_margins(tmp_path, capsys):
    # three poles with 1e5 of gain: the lag passes 180 deg at 1.2 MHz where
    # |T| is still above 1, and the phase margin is negative
    write_bias_op(tmp_path)
    loops = {name: strong_loop for name in post.BIAS_LOOPS}
    loops["csa_ref"] = lambda f: three_pole_loop(f, 1e5)
    frequency = write_bias_loops(tmp_path, loops)
    values = figures(capsys, post.bias_loop, tmp_path)
    unstable = three_pole_loop(frequency, 1e5)
    assert values["min_pm_deg"][0] < -20
    # at 180 deg of lag (sqrt(1 MHz x 3 MHz) x 1.15 or so) |T| is 1e5 / 1000 / 4 = 25
    lag = measure.phase_lag(unstable)
    index = int(np.argmin(np.abs(lag - 180)))
    assert values["gm_csa_ref_db"] == pytest.approx(
        [-20 * math.log10(abs(unstable[index]))], abs=0.2)
    assert values["min_gm_db"] == values["gm_csa_ref_db"]
    assert values["min_gm_db"][0] < -25


@pytest.mark.parametrize("levels", [
    {"iref_track_a": 1e-9},      # tracking reference dead
    {"iref_csa_a": 1e-9},        # CSA reference dead
    {"csao_v": 1.79},            # CSAO at its rail
    {"out_v": None},             # a missing level
])
def test_bias_loop_refuses_a_false_operating_point(tmp_path, levels):
    write_bias_op(tmp_path, **levels)
    loops = {name: three_pole_loop for name in post.BIAS_LOOPS}
    write_bias_loops(tmp_path, loops)
    with pytest.raises(MeasureError):
        post.bias_loop(str(tmp_path))


def test_bias_loop_refuses_a_missing_or_garbled_loop(tmp_path):
    write_bias_op(tmp_path)
    loops = {name: three_pole_loop for name in post.BIAS_LOOPS}
    write_bias_loops(tmp_path, loops)
    (tmp_path / "loop_track_pad_i.dat").unlink()
    with pytest.raises(MeasureError):
        post.bias_loop(str(tmp_path))
    write_bias_loops(tmp_path, loops)
    (tmp_path / "loop_csa_ref_v.dat").write_text("frequency tv_re tv_im\n10 1 nan\n20 1 0\n")
    with pytest.raises(MeasureError):
        post.bias_loop(str(tmp_path))


def test_bias_loop_refuses_a_loop_that_never_falls_through_1(tmp_path):
    write_bias_op(tmp_path)
    loops = {name: three_pole_loop for name in post.BIAS_LOOPS}
    loops["track"] = lambda f: -3.0 + 0 * f
    write_bias_loops(tmp_path, loops)
    with pytest.raises(MeasureError):
        post.bias_loop(str(tmp_path))


def test_the_probe_recovers_a_known_positive_loop(tmp_path):
    from test_noise_bench import copy_case, run_deck
    # the known loop's VCCS turned over and cut to 50 uS: T = -0.49 at DC
    text = copy_case("known_loop.spice", tmp_path, {"G1 A 0 FB 0 1m": "G1 0 A FB 0 50u"})
    run_deck(text, tmp_path)
    table = measure.read_table(tmp_path / "loop.dat")
    frequency = table["frequency"]
    loop = measure.middlebrook(table["tv_re"] + 1j * table["tv_im"],
                               table["ti_re"] + 1j * table["ti_im"])
    s = 2j * np.pi * frequency
    feedback = 1 / (1 / 10e3 + s * 10e-12)
    output = 1 / (1 / 1e6 + s * 1e-9)
    load = 10e3 + feedback
    exact = -50e-6 / (1 / output + 1 / load) * feedback / load
    assert np.max(np.abs(loop / exact - 1)) < 1e-4
    margin = post.loop_margins(frequency, loop)
    assert margin[0] is None and margin[2] == 0
    assert margin[3] == pytest.approx(-20 * math.log10(abs(exact[0])), abs=0.01)
    assert abs(exact[0]) == pytest.approx(50e-6 * 1e6 * 20e3 / 1.02e6 / 2, rel=1e-3)


def write_startup(folder, ripples=None, step=1e-9, cores=None):
    """Replica currents of a start-up run: 10 uA, a 30 MHz ripple of the given
    peak-to-peak (uA) in each ramp's last window, coarse steps elsewhere; each
    reference's core current (uA) in the middle of its window unless given."""
    ripples = ripples or {}
    cores = cores or {}
    pieces = [np.arange(0, 180e-6, 1e-6)]
    pieces.append(np.arange(180e-6, 200e-6 + step / 2, step))
    pieces.append(np.arange(201e-6, 1.18e-3, 1e-6))
    pieces.append(np.arange(1.18e-3, 1.2e-3 + step / 2, step))
    time = np.concatenate(pieces)
    columns = {"time": time}
    for (reference, ramp), column in post.STARTUP_REPLICAS.items():
        start, stop = post.STARTUP_WINDOWS[ramp]
        swing = ripples.get((reference, ramp), 0.0) * 1e-6 / 2
        inside = (time >= start) & (time <= stop)
        columns[column] = 10e-6 + np.where(inside, swing * np.sin(2 * np.pi * 30e6 * time
                                                                  + 0.3), 0.0)
    for (reference, ramp), column in post.STARTUP_CORES.items():
        middle = sum(post.CORE_WINDOWS[reference]) / 2
        columns[column] = np.full_like(time, cores.get((reference, ramp), middle * 1e6) * 1e-6)
    write_table(folder / "startup_ripple.dat", columns)


def test_startup_ripple_of_a_quiet_reference(tmp_path, capsys):
    write_startup(tmp_path)
    values = figures(capsys, post.startup, tmp_path)
    assert values["ripple_ua"] == pytest.approx([0.0], abs=1e-9)
    assert values["ripple_step_ns"] == pytest.approx([1.0], rel=1e-3)


@pytest.mark.parametrize("ripples, worst", [
    ({("csa", "fast"): 77.0, ("track", "slow"): 26.0}, 77.0),
    ({("csa", "fast"): 26.0, ("track", "slow"): 77.0}, 77.0),
    ({("csa", "slow"): 0.3, ("track", "fast"): 0.8}, 0.8),
])
def test_startup_ripple_worst_in_either_order(tmp_path, capsys, ripples, worst):
    write_startup(tmp_path, ripples)
    values = figures(capsys, post.startup, tmp_path)
    # a 30 MHz sine read at 1 ns: its peaks within 1 - cos(pi x 30 MHz x 1 ns) = 0.4 %
    assert values["ripple_ua"] == pytest.approx([worst], rel=5e-3)
    for (reference, ramp), ripple in ripples.items():
        assert values[f"ripple_{reference}_{ramp}_ua"] == pytest.approx([ripple], rel=5e-3)


def test_startup_refuses_a_coarse_step(tmp_path):
    write_startup(tmp_path, step=5e-9)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_refuses_a_missing_or_garbled_run(tmp_path):
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))
    write_startup(tmp_path)
    lines = (tmp_path / "startup_ripple.dat").read_text().splitlines()
    (tmp_path / "startup_ripple.dat").write_text(
        "\n".join([lines[0].replace("i(vcreps_meter)", "i(vother)")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))
    (tmp_path / "startup_ripple.dat").write_text("\n".join(lines[:200]) + "\n")
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path))


def test_startup_core_currents_after_both_ramps(tmp_path, capsys):
    cores = {("csa", "fast"): 3.1, ("csa", "slow"): 3.2, ("track", "fast"): 2.4,
             ("track", "slow"): 2.5}
    write_startup(tmp_path, cores=cores)
    values = figures(capsys, post.startup, tmp_path)
    # the row's figure holds both ramps, in the order fast, slow
    assert values["core_csa_ua"] == pytest.approx([3.1, 3.2], rel=1e-9)
    assert values["core_track_ua"] == pytest.approx([2.4, 2.5], rel=1e-9)
    assert values["core_track_slow_ua"] == pytest.approx([2.5], rel=1e-9)
    assert values["ripple_ua"] == pytest.approx([0.0], abs=1e-9)


@pytest.mark.parametrize("reference, ramp, level", [
    ("track", "fast", 0.0),      # dead
    ("track", "slow", 0.5),      # half, at its window's low end
    ("csa", "fast", 0.5),
    ("csa", "slow", 1.5),        # half again, above
])
def test_startup_gives_no_ripple_for_a_dead_or_half_reference(tmp_path, capsys, reference,
                                                              ramp, level):
    low, high = post.CORE_WINDOWS[reference]
    current = {0.0: 0.0, 0.5: low / 2, 1.5: high * 1.5}[level] * 1e6
    # a quiet dead line: the ripple that it would read is small
    write_startup(tmp_path, {(reference, ramp): 0.01, ("csa", "slow"): 0.02},
                  cores={(reference, ramp): current})
    values = figures(capsys, post.startup, tmp_path)
    assert "ripple_ua" not in values
    assert f"ripple_{reference}_{ramp}_ua" not in values
    assert values[f"core_{reference}_{ramp}_ua"] == pytest.approx([current], abs=1e-9)
    # the other references' ripple is still printed
    others = [key for key in post.STARTUP_REPLICAS if key != (reference, ramp)]
    assert all(f"ripple_{other[0]}_{other[1]}_ua" in values for other in others)


def test_startup_windows_are_the_rows_of_the_configuration():
    import tomllib
    with open(os.path.join(ROOT, "signoff", "newpeak.toml"), "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for reference in ("csa", "track"):
        row = rows[f"reference_{reference}"]
        assert row["figure"] == f"startup.core_{reference}_ua"
        low, high = post.CORE_WINDOWS[reference]
        assert (row["min"], row["max"]) == pytest.approx((low * 1e6, high * 1e6), rel=1e-12)


def test_shaper_gain_follows_the_netlist():
    import shaper_network
    design = shaper_network.netlist_design()
    assert post.shaper_gain() == design["shaper_gain"]
    assert post.shaper_gain() == pytest.approx(design["k1"] * design["network_gain"], rel=1e-12)


def test_shaper_gain_fails_on_a_garbled_netlist(tmp_path, monkeypatch):
    import shaper_network
    from netlist import NetlistError

    def garbled(path=None):
        raise NetlistError("no subcircuit np_shaper_net in the netlist")

    monkeypatch.setattr(post, "_SHAPER", {})
    monkeypatch.setattr(shaper_network, "netlist_design", garbled)
    with pytest.raises(MeasureError):
        post.shaper_gain()


@pytest.mark.parametrize("bow, expected", [
    (4e-4, (1 - 0.98 / 0.996) * 100),     # the gain falls with charge: positive
    (-4e-4, (1 - 1.02 / 1.004) * 100),    # the gain rises with charge: negative
    (0.0, 0.0),
])
def test_linearity_compression_and_inl(tmp_path, capsys, bow, expected):
    time = np.arange(0, 150e-6, 5e-9)
    out = np.full_like(time, 1.2)
    for index, charge in enumerate(post.LINEARITY_CHARGES):
        arrival = post.LINEARITY_FIRST + index * post.LINEARITY_PITCH
        out += crrc4(time, arrival, 0.01 * charge * (1 - bow * charge))
    write_table(tmp_path / "linearity.dat", {"time": time, "v(out)": out})
    values = figures(capsys, post.linearity, tmp_path)
    assert values["amplitude_50fc_mv"] == pytest.approx([500 * (1 - 50 * bow)], rel=1e-3)
    assert values["compression_pct"] == pytest.approx([expected], abs=0.02)


def test_linearity_refuses_a_missing_pulse(tmp_path):
    time = np.arange(0, 150e-6, 5e-9)
    out = np.full_like(time, 1.2) + crrc4(time, post.LINEARITY_FIRST, 0.01)
    write_table(tmp_path / "linearity.dat", {"time": time, "v(out)": out})
    with pytest.raises(MeasureError):
        post.linearity(str(tmp_path))

