import numpy as np
import pytest

from conftest import write_wave
from design.chop import chop_figures as cf
from measure.waveform import MeasureError


# CROSSINGS AND SETTLING

def test_crossings_of_a_sine():
    t = np.linspace(0, 2e-6, 20001)
    y = np.sin(2 * np.pi * 1e6 * t)
    assert cf.crossings(t, y, 0.5, +1) == pytest.approx([1 / 12 * 1e-6, 13 / 12 * 1e-6], abs=1e-10)
    assert cf.crossings(t, y, 0.5, -1) == pytest.approx([5 / 12 * 1e-6, 17 / 12 * 1e-6], abs=1e-10)


def test_first_crossing_without_one_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        cf.first_crossing(t, t, 2.0, +1, 0.0)


def test_settle_time_of_an_exponential():
    tau = 2.5e-6
    t = np.linspace(0, 30e-6, 30001)
    y = 1.8 * (1 - np.exp(-t / tau))
    assert cf.settle_time(t, y, 1.8) == pytest.approx(tau * np.log(100), rel=1e-3)
    with pytest.raises(MeasureError):
        cf.settle_time(t[:5000], y[:5000], 1.8)


# ON-RESISTANCE

VOLTS = np.linspace(0.5, 1.3, 81)


@pytest.mark.parametrize("peak", [0.7, 1.1])
def test_ron_figures_find_the_peak(peak):
    ron = 1e3 * (1 + 4 * np.exp(-((VOLTS - peak) / 0.1) ** 2))
    figures = cf.ron_figures(VOLTS, ron, 1.8)
    assert figures["max_kohm"] == pytest.approx(5.0, rel=1e-6)
    assert figures["max_at_v"] == pytest.approx(peak)
    assert figures["mid_kohm"] == pytest.approx(1 + 4 * np.exp(-((0.9 - peak) / 0.1) ** 2), rel=1e-6)


def test_ron_peak_outside_the_input_range_is_not_counted():
    ron = 1e3 * (1 + 4 * np.exp(-((VOLTS - 1.3) / 0.02) ** 2))
    assert cf.ron_figures(VOLTS, ron, 1.8)["max_kohm"] == pytest.approx(1.0, rel=1e-3)


def test_efold_voltage_of_an_exponential_conductance():
    ron = 1e4 * np.exp(-(VOLTS - 0.5) / 0.05)
    figures = cf.ron_figures(VOLTS, ron, 1.62)
    assert figures["efold_mid_mv"] == pytest.approx(50, rel=1e-2)
    assert figures["efold_min_mv"] == pytest.approx(50, rel=1e-2)


def test_efold_picks_the_steepest_part():
    ron = np.where(VOLTS < 0.9, 1e4 * np.exp(-(VOLTS - 0.5) / 0.2), 1e4 * np.exp(-0.4 / 0.2 - (VOLTS - 0.9) / 0.05))
    figures = cf.ron_figures(VOLTS, ron, 1.62)
    assert figures["efold_min_mv"] == pytest.approx(50, rel=2e-2)
    assert figures["efold_min_at_v"] > 0.9
    assert figures["efold_mid_mv"] == pytest.approx(200, rel=2e-2)


@pytest.mark.parametrize("volts, ron", [
    (np.linspace(0.7, 1.3, 61), np.full(61, 1e3)),     # misses 0.6 V
    (VOLTS, -np.full(81, 1e3)),                       # sign of a reversed source
    (VOLTS[::-1], np.full(81, 1e3)),                  # sweep runs down
    (VOLTS[:3], np.full(3, 1e3)),                     # too short
])
def test_ron_figures_reject_bad_sweeps(volts, ron):
    with pytest.raises(MeasureError):
        cf.ron_figures(volts, ron, 1.8)


# PHASES

def trapezoid(t, rise, fall, high, edge=0.3e-9):
    up = np.clip((t - rise) / edge, 0, 1)
    down = np.clip((fall - t) / edge, 0, 1)
    return high * np.minimum(up, down)


def phases(t, first_off, second_on, vddf=1.8):
    gate1 = trapezoid(t, -1.0, first_off, vddf)
    gate2 = trapezoid(t, second_on, 1.0, vddf)
    return gate1, vddf - gate1, gate2, vddf - gate2


T = np.linspace(0, 400e-9, 40001)


@pytest.mark.parametrize("order", ["ph1 first", "ph2 first"])
def test_phase_gap_known(order):
    gate1, bar1, gate2, bar2 = phases(T, 100e-9, 170e-9)
    on1, on2 = cf.phase_on(gate1, bar1, 1.8), cf.phase_on(gate2, bar2, 1.8)
    if order == "ph2 first":
        on1, on2 = on2, on1
    gap, overlap = cf.phase_gap(T, on1, on2)
    assert overlap is None
    assert gap == pytest.approx(70e-9 + 2 * cf.ON_LOW * 0.3e-9, abs=0.01e-9)


def test_phase_overlap_is_caught():
    gate1, bar1, gate2, bar2 = phases(T, 170e-9, 100e-9)
    gap, overlap = cf.phase_gap(T, cf.phase_on(gate1, bar1, 1.8), cf.phase_on(gate2, bar2, 1.8))
    assert gap < 0
    assert overlap == pytest.approx(100e-9, abs=0.1e-9)


def test_pmos_alone_on_counts_as_overlap():
    gate1, bar1, gate2, bar2 = phases(T, 100e-9, 170e-9)
    bar2 = np.where((T > 50e-9) & (T < 60e-9), 0.0, bar2)
    gap, overlap = cf.phase_gap(T, cf.phase_on(gate1, bar1, 1.8), cf.phase_on(gate2, bar2, 1.8))
    assert gap < 0 and overlap == pytest.approx(50e-9, abs=0.02e-9)


def test_power_on_overlap_against_the_input():
    t = np.linspace(0, 4e-6, 4001)
    channel = np.full(t.size, 0.8)
    vddf = np.minimum(t / 2e-6, 1.0) * 1.6
    gate1, bar1 = vddf, np.zeros(t.size)
    gate2, bar2 = np.zeros(t.size), vddf
    end = cf.last_overlap(t, cf.device_on(gate1, bar1, channel), cf.device_on(gate2, bar2, channel))
    assert end == pytest.approx(0.5 / 1.6 * 2e-6, abs=2e-9)
    assert cf.last_overlap(t, cf.device_on(gate1, bar1, channel), np.zeros(t.size, bool)) is None


# EDGES, DIPS AND INJECTION

def edge_record(delays, rises):
    """One input edge per 100 ns, outputs as linear ramps of the given delay and 10-90 % time."""
    t = np.linspace(0, 100e-9 * len(delays) + 50e-9, 200001)
    wave = {"v(vddf)": np.full(t.size, 1.8), "v(ph1in)": np.zeros(t.size), "v(ph2in)": np.zeros(t.size)}
    wave["v(ph1)"] = np.zeros(t.size)
    edges = []
    for k, (delay, rise) in enumerate(zip(delays, rises)):
        start = 100e-9 * (k + 0.5)
        going_up = k % 2 == 0
        wave["v(ph1in)"] = np.where(t >= start, 1.8 if going_up else 0.0, wave["v(ph1in)"])
        ramp = np.clip((t - (start + delay)) / (rise / 0.8) + 0.5, 0, 1)
        step = 1.8 * ramp if going_up else 1.8 * (1 - ramp)
        wave["v(ph1)"] = np.where(t >= start - 20e-9, step, wave["v(ph1)"])
        edges.append((start, 1, going_up))
    wave["v(ph1b)"] = 1.8 - wave["v(ph1)"]
    return t, wave, edges


@pytest.mark.parametrize("delays", [(0.3e-9, 0.5e-9), (0.5e-9, 0.3e-9)])
def test_edge_timing_takes_the_worst(delays):
    t, wave, edges = edge_record(delays, (0.4e-9, 0.2e-9))
    delay, transition = cf.edge_timing(t, wave, edges)
    assert delay == pytest.approx(0.5e-9, abs=0.01e-9)
    assert transition == pytest.approx(0.4e-9, abs=0.01e-9)


def test_input_edges_after_start():
    t, wave, _ = edge_record((0.3e-9,) * 4, (0.2e-9,) * 4)
    edges = cf.input_edges(t, wave, 100e-9, 1.8)
    assert [rising for time, phase, rising in edges] == [False, True, False]
    assert [time for time, phase, rising in edges] == pytest.approx([150e-9, 250e-9, 350e-9], abs=2e-12)


@pytest.mark.parametrize("dips", [(2e-3, 3e-3), (3e-3, 2e-3)])
def test_edge_dips_by_kind(dips):
    t = np.linspace(0, 1e-6, 100001)
    vddf = np.full(t.size, 1.8)
    edges = []
    for k, (time, phase, rising) in enumerate([(200e-9, 1, False), (300e-9, 2, True), (600e-9, 1, False),
                                               (700e-9, 2, True)]):
        depth = dips[k % 2] if k < 2 else dips[k % 2] / 2
        vddf -= depth * np.exp(-((t - time - 10e-9) / 3e-9) ** 2)
        edges.append((time, phase, rising))
    result = cf.edge_dips(t, vddf, edges)
    assert max(result["ph1_off"]) == pytest.approx(dips[0], rel=1e-3)
    assert max(result["ph2_on"]) == pytest.approx(dips[1], rel=1e-3)
    assert min(result["ph1_off"]) == pytest.approx(dips[0] / 2, rel=1e-3)


def test_injection_from_known_steps():
    t = np.linspace(0, 1e-6, 10001)
    a = 0.9 + np.where(t > 200e-9, -1e-3, 0.0) + np.where(t > 600e-9, 3e-3, 0.0)
    b = 0.9 + np.where(t > 200e-9, 2e-3, 0.0) + np.where(t > 600e-9, -4e-3, 0.0)
    edges = [(200e-9, 1, False), (400e-9, 2, True), (600e-9, 2, False)]
    charges = cf.injection(t, {"v(a)": a, "v(b)": b}, edges, capacitance=0.5e-12)
    assert charges == pytest.approx({"a_ph1_off": -0.5e-15, "b_ph1_off": 1.0e-15, "a_ph2_off": 1.5e-15,
                                     "b_ph2_off": -2.0e-15}, rel=1e-6)
    with pytest.raises(MeasureError):
        cf.injection(t, {"v(a)": a, "v(b)": b}, edges[:1])


def test_whole_period_needs_two_turn_offs():
    assert cf.whole_period([(1.0, 1, False), (2.0, 2, False), (3.0, 1, False)]) == (1.0, 3.0)
    with pytest.raises(MeasureError):
        cf.whole_period([(1.0, 1, False), (2.0, 1, True)])


# COMMANDS

def test_static_current(tmp_path, capsys):
    t = np.linspace(0, 30e-6, 301)
    write_wave(tmp_path / "static.txt", {"time": t, "i(vdd)": np.full(t.size, -52e-12),
                                         "i(vcm)": np.full(t.size, -67e-12)})
    assert cf.main(["static", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "supply_current_na = 0.052\n" in out and "bridge_current_na = 0.067\n" in out


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_static_bad_input_fails(tmp_path, case, capsys):
    t = np.linspace(0, 30e-6 if case != "short" else 5e-6, 301)
    if case != "missing":
        write_wave(tmp_path / "static.txt", {"time": t, "i(vdd)": np.full(t.size, -5e-11),
                                             "i(vcm)": np.full(t.size, 0.0)})
    if case == "garbled":
        text = (tmp_path / "static.txt").read_text().splitlines()
        text[50] = text[50][:20]
        (tmp_path / "static.txt").write_text("\n".join(text) + "\n")
    assert cf.main(["static", str(tmp_path)]) == 2
    assert capsys.readouterr().out == ""


def test_ac_of_a_first_order_filter(tmp_path, capsys):
    f = np.logspace(2, 8, 601)
    corner = 64e3
    gain = -10 * np.log10(1 + (f / corner) ** 2)
    write_wave(tmp_path / "ac.txt", {"frequency": f, "gain_db": gain})
    assert cf.main(["ac", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["corner_khz"]) == pytest.approx(64, rel=2e-3)
    assert float(figures["rejection_db"]) == pytest.approx(10 * np.log10(1 + (13.56e6 / corner) ** 2), rel=1e-3)


def drive_record(tmp_path, overlap=False):
    """Ideal phases 0.3 ns behind their inputs with a 70 ns gap, VDDF charging with a 0.2 us time constant."""
    gap = 0.0 if overlap else 70e-9
    windows = {1: [(0.0, cf.HALF), (2 * cf.HALF, 3 * cf.HALF)], 2: [(cf.HALF, 2 * cf.HALF)]}
    if overlap:
        windows[2].insert(0, (cf.HALF - 20e-9 - gap, cf.HALF))
    edges = sorted({time for spans in windows.values() for span in spans for time in (span[0] + gap, span[1])})
    stop = 3 * cf.HALF + 200e-9
    t = np.unique(np.concatenate([np.linspace(0, stop, 3001)]
                                 + [np.linspace(e - 2e-9, e + 2e-9, 401) for e in edges if e > 2e-9]
                                 + [np.linspace(e - 100e-9, e + 100e-9, 201) for e in edges if e > 100e-9]))

    def level(phase, time):
        on = np.zeros(time.size, bool)
        for begin, end in windows[phase]:
            on |= (time >= begin + gap) & (time < end)
        return np.where(on, 1.8, 0.0)

    ph1, ph2 = level(1, t - 0.3e-9), level(2, t - 0.3e-9)
    columns = {"time": t, "v(vdd)": np.full(t.size, 1.8), "v(vddf)": 1.8 * (1 - np.exp(-t / 0.2e-6)),
               "v(pd)": np.zeros(t.size), "v(ph1in)": level(1, t), "v(ph2in)": level(2, t), "v(ph1)": ph1,
               "v(ph1b)": 1.8 - ph1, "v(ph2)": ph2, "v(ph2b)": 1.8 - ph2, "v(a)": np.full(t.size, 0.9),
               "v(b)": np.full(t.size, 0.9), "v(inp)": np.full(t.size, 0.9), "i(vdd)": np.full(t.size, -5e-9)}
    return write_wave(tmp_path / "drive.txt", columns)


def test_drive_record_read_end_to_end(tmp_path, capsys):
    drive_record(tmp_path)
    assert cf.main(["drive", str(tmp_path)]) == 0
    figures = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["phase_gap_ns"] == pytest.approx(70, abs=0.5)
    assert figures["drive_current_na"] == pytest.approx(5, rel=1e-6)
    assert figures["edge_delay_max_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["vddf_99pct_us"] == pytest.approx(0.2 * np.log(100), rel=1e-3)


def test_drive_overlap_fails(tmp_path, capsys):
    drive_record(tmp_path, overlap=True)
    assert cf.main(["drive", str(tmp_path)]) == 1
    assert "on together" in capsys.readouterr().err


def ron_record(tmp_path, leak_points=81):
    v = np.linspace(0.5, 1.3, 81)
    columns = {"v-sweep": v, "v(vdd)": np.full(81, 1.62), "ron_a": 2e3 + 1e4 * (v - 0.5) ** 2,
               "ron_b": 2e3 + 1e4 * (v - 0.5) ** 2, "ron_ref": np.full(81, 1e4), "vth_n": np.full(81, 0.64),
               "vth_p": np.full(81, -0.70), "vth_ref": np.full(81, 0.76)}
    write_wave(tmp_path / "ron.txt", columns)
    for side, current in (("above", 2e-12), ("below", -16e-12)):
        volts = np.linspace(0.5, 1.3, leak_points)
        write_wave(tmp_path / f"leak_{side}.txt", {"v-sweep": volts, f"leak_{side}": np.full(leak_points, current)})


def test_ron_command_end_to_end(tmp_path, capsys):
    ron_record(tmp_path)
    assert cf.main(["ron", str(tmp_path)]) == 0
    figures = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert figures["switch_mid_kohm"] == pytest.approx(2 + 10 * 0.31 ** 2, rel=1e-3)
    assert figures["switch_max_kohm"] == pytest.approx(2 + 10 * 0.7 ** 2, rel=1e-6)
    assert figures["switch_kohm_at_1.30V"] == pytest.approx(2 + 10 * 0.8 ** 2, rel=1e-6)
    assert figures["nmos_overdrive_mid_v"] == pytest.approx(0.81 - 0.64, abs=1e-9)
    assert figures["pmos_overdrive_mid_v"] == pytest.approx(0.81 - 0.70, abs=1e-9)
    assert figures["reference_nmos_overdrive_mid_v"] == pytest.approx(0.05, abs=1e-9)
    assert figures["off_leak_below_max_pa"] == pytest.approx(16, rel=1e-9)


def test_ron_command_rejects_a_short_leakage_sweep(tmp_path, capsys):
    ron_record(tmp_path, leak_points=41)
    assert cf.main(["ron", str(tmp_path)]) == 2
    assert "points" in capsys.readouterr().err
