import math
import pathlib
from pathlib import Path

import numpy as np
import pytest

from niptac import jitter

CASES = Path(__file__).parent / "cases"
LOOP = dict(jitter.NOMINAL_LOOP)


# integration

def test_white_phase_noise_integrates_to_its_jitter():
    offsets = np.logspace(4, math.log10(25e6), 400)
    level = 1e-12
    expected = math.sqrt(2 * level * (25e6 - 1e4)) / (2 * math.pi * 650e6)
    found = jitter.integrated_jitter(offsets, np.full(offsets.size, level), 650e6)
    assert found == pytest.approx(expected, rel=1e-6, abs=0)
    assert expected * 1e12 == pytest.approx(1.7307, rel=1e-3, abs=0)


def test_twice_the_phase_noise_is_root_two_the_jitter():
    offsets = np.logspace(4, math.log10(25e6), 400)
    one = jitter.integrated_jitter(offsets, np.full(offsets.size, 1e-12), 650e6)
    two = jitter.integrated_jitter(offsets, np.full(offsets.size, 2e-12), 650e6)
    assert two / one == pytest.approx(math.sqrt(2), rel=1e-9, abs=0)


def test_falling_phase_noise_integrates_to_its_jitter():
    offsets = np.logspace(4, math.log10(25e6), 4000)
    scale = 1e-2
    expected = math.sqrt(2 * scale * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 650e6)
    assert jitter.integrated_jitter(offsets, scale / offsets ** 2, 650e6) == pytest.approx(expected, rel=1e-3, abs=0)


@pytest.mark.parametrize("bad", [np.nan, -1e-12])
def test_integration_refuses_garbled_phase_noise(bad):
    offsets = np.logspace(4, 7, 10)
    noise = np.full(10, 1e-12)
    noise[3] = bad
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(offsets, noise, 650e6)


def test_integration_refuses_unequal_lengths():
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(np.logspace(4, 7, 10), np.full(9, 1e-12), 650e6)


# loop shaping

def test_high_pass_rejects_at_dc_and_passes_far_out():
    assert jitter.high_pass(LOOP, np.array([10.0]))[0] < 1e-8
    assert jitter.high_pass(LOOP, np.array([1e9]))[0] == pytest.approx(1.0, abs=0.01)


def test_low_pass_gives_n_squared_at_dc_and_falls_far_out():
    ratio = LOOP["ratio"]
    assert jitter.low_pass(LOOP, np.array([10.0]))[0] == pytest.approx(ratio ** 2, rel=1e-4, abs=0)
    assert jitter.low_pass(LOOP, np.array([1e9]))[0] < 1e-3


def test_proportional_path_crosses_over_where_the_plan_says():
    # with the integral path and the ripple pole out of the way, |G/N| = 1 at |K_P| Ip R_P / (2 pi N)
    loop = dict(LOOP, ii=1e-12, c_p=1e-18)
    crossover = abs(loop["k_prop"]) * loop["ip"] * loop["r_p"] / (2 * math.pi * loop["ratio"])
    _, open_loop = jitter.loop_gain(loop, np.array([crossover]))
    assert abs(open_loop[0]) == pytest.approx(1.0, rel=1e-6, abs=0)
    assert crossover == pytest.approx(1.44e6, rel=0.01, abs=0)


def test_shapes_are_one_closed_loop():
    # |1/(1+L)|^2 + |L/(1+L)|^2 = 1 - 2 Re(L) / |1+L|^2
    offsets = np.logspace(3, 9, 50)
    _, open_loop = jitter.loop_gain(LOOP, offsets)
    total = jitter.high_pass(LOOP, offsets) + jitter.low_pass(LOOP, offsets) / LOOP["ratio"] ** 2
    assert np.allclose(total + 2 * open_loop.real / np.abs(1 + open_loop) ** 2, 1.0, rtol=1e-9)


def test_integral_pump_noise_reaches_the_output_times_n_in_band():
    offsets = np.array([1.0])
    duty = jitter.PUMP_ON_S * LOOP["f_ref"]
    charge = 1.602176634e-19
    current = 2 * 2 * charge * LOOP["ii"] * duty
    expected = current * (2 * math.pi * LOOP["ratio"] / LOOP["ii"]) ** 2 / 2
    assert jitter.pump_noise(LOOP, offsets)[0] == pytest.approx(expected, rel=1e-3, abs=0)


def test_crystal_meets_its_two_figures():
    assert 10 * math.log10(jitter.crystal(np.array([1e4]))[0]) == pytest.approx(-140.0, abs=1e-9)
    assert 10 * math.log10(jitter.crystal(np.array([1e8]))[0]) == pytest.approx(-150.0, abs=0.01)


@pytest.mark.parametrize("key", ["ratio", "ii", "k_prop", "f_ref"])
def test_loop_parameters_refuse_a_missing_or_garbled_one(key):
    missing = {name: value for name, value in LOOP.items() if name != key}
    with pytest.raises(jitter.JitterError):
        jitter.loop_parameters(missing)
    with pytest.raises(jitter.JitterError):
        jitter.loop_parameters(dict(LOOP, **{key: float("nan")}))


# impulse sensitivity

def test_sensitivity_summary_of_a_known_function():
    phases = np.random.default_rng(1).uniform(0, 2 * math.pi, 400)
    gamma = 0.2 + 0.9 * np.cos(phases)
    rms, mean = jitter.isf_summary(phases, gamma)
    assert rms == pytest.approx(math.sqrt(0.2 ** 2 + 0.9 ** 2 / 2), rel=2e-3, abs=0)
    assert mean == pytest.approx(0.2, abs=2e-3)

    # order of the samples does not matter
    order = np.argsort(-phases)
    assert jitter.isf_summary(phases[order], gamma[order]) == pytest.approx((rms, mean), rel=1e-12, abs=0)


def test_sensitivity_summary_refuses_a_nan():
    with pytest.raises(jitter.JitterError):
        jitter.isf_summary(np.array([0.1, 1.0, 2.0, 3.0]), np.array([0.1, np.nan, 0.2, 0.3]))


def synthetic_edges(period, kicks, steps, count=60, offsets=(0.0, 0.3)):
    reference, kicked = [], []
    for stage in range(jitter.STAGES):
        for direction, offset in zip(("rise", "fall"), offsets):
            times = (np.arange(count) + offset + stage * 0.1) * period
            shift = np.array([sum(step for kick, step in zip(kicks, steps) if time > kick) for time in times])
            reference.append(((stage, direction), times))
            kicked.append(((stage, direction), times + shift))
    return kicked, reference


def test_phase_steps_recover_known_steps_with_their_sign():
    period = 1.5e-9
    kicks = period * np.array([10.2, 13.9, 17.5, 21.1])
    steps = np.array([2e-12, -3e-12, 0.5e-12, -1e-12])
    kicked, reference = synthetic_edges(period, kicks, steps)
    found, residual = jitter.phase_steps(kicked, reference, kicks, period)
    assert np.allclose(found, steps, atol=1e-16)
    assert residual < 1e-16

    # swapping the runs flips every sign
    found, _ = jitter.phase_steps(reference, kicked, kicks, period)
    assert np.allclose(found, -steps, atol=1e-16)


def test_phase_steps_refuse_a_missing_node():
    period = 1.5e-9
    kicks = period * np.array([10.2, 13.9])
    kicked, reference = synthetic_edges(period, kicks, [1e-12, 1e-12])
    with pytest.raises(jitter.JitterError):
        jitter.phase_steps(kicked, reference[1:], kicks, period)


def test_kick_phase_is_measured_from_the_rising_crossing():
    period = 1.5e-9
    kicks = np.array([10.25, 20.75]) * period + jitter.KICK_NODE * 0.1 * period - jitter.KICK_WIDTH / 2
    _, reference = synthetic_edges(period, kicks, [0.0, 0.0])
    phases = jitter.kick_phases(reference, kicks, period)
    assert phases == pytest.approx([0.5 * math.pi, 1.5 * math.pi], rel=1e-9, abs=0)



# a vco body in schematic names, and the same devices as an extraction names them
SCHEMATIC_BODY = [
    "XMIN[1] n[2] n[1] se[1] vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6 m=1",
    "XMEN[1] se[1] vdd sn[1] vss sky130_fd_pr__nfet_01v8 L=0.15 W=8.4 m=1",
    "XMSP[1] sp[1] vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=10",
    "+ mult=8 m=8",
    "XMPD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=9.88 m=3",
    "XMLC[1] n[1] vprop cs[1] vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=3",
    "XMB7[1] b7[1] band_th[7] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5",
    "XMT1P tap n[0] vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2",
    "XRGM vss gs vss sky130_fd_pr__res_high_po_0p69 L=38 m=3",
    "XRGP vss gs vss sky130_fd_pr__res_high_po_0p69 L=19 m=3",
    "XRS vss nss vss sky130_fd_pr__res_high_po_0p69 L=4.93 m=3",
    "XRB vss nbs vss sky130_fd_pr__res_high_po_0p69 L=4.93 m=1",
    "XRF nbf nb vss sky130_fd_pr__res_xhigh_po_0p35 L=75 m=1",
    "XCF nbf vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=4 m=4",
]
EXTRACTED_BODY = [
    "X7 n[2] n[1] se[1] vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.8 ps=6 w=2.8 l=0.15",
    "X8 sn[1] vdd se[1] vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.5 as=1.3 ps=9 w=4.2 l=0.15",
    "X9 vdd vbp sp[1] vdd sky130_fd_pr__pfet_01v8 ad=3.3 pd=20 as=3.3 ps=20 w=20 l=0.3",
    "X10 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 ad=1.6 pd=10 as=3 ps=20 w=9.88 l=0.3",
    "X11 cs[1] vprop n[1] vss sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=3 as=0.9 ps=6 w=1.5 l=0.35",
    "X12 b7[1] band_th[7] vss vss sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.6 as=0.15 ps=1.6 w=0.5 l=0.15",
    "X13 vdd n[0] tap vdd sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15",
    "X14 gs vss vss sky130_fd_pr__res_high_po_0p69 l=38",
    "X15 nss vss vss sky130_fd_pr__res_high_po_0p69 l=4.93",
    "X16 nb nbf vss sky130_fd_pr__res_xhigh_po_0p35 l=75",
    "X17 nbf vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20",
]


@pytest.fixture
def schematic_classes():
    return jitter.device_classes(SCHEMATIC_BODY)


# device noise and the ring's phase noise

def test_noise_table_reads_squared_densities_by_device(schematic_classes):
    frequency, columns = jitter.read_noise(CASES / "noise_good.txt")
    devices = jitter.device_noise(frequency, columns)
    total, flicker = devices["xosc.xmin[1]"]
    assert flicker[0] == pytest.approx(4e-18, rel=1e-6, abs=0)
    assert total[-1] == pytest.approx(1e-18 + 4e-18 * 1e3 / 1e9, rel=1e-6, abs=0)
    assert devices["xosc.xrgm"][0][0] == pytest.approx(9e-20, rel=1e-6, abs=0)
    assert jitter.group_of("xosc.xmin[1]", schematic_classes) == "ring nmos"
    assert jitter.group_of("xosc.xmpd", schematic_classes) == "starving"
    assert jitter.group_of("xbias.xm4", schematic_classes) == "bias"


@pytest.mark.parametrize("name", ["noise_no_device.txt", "noise_nan.txt", "noise_no_frequency.txt", "noise_absent.txt"])
def test_noise_table_refuses_a_missing_or_garbled_input(name):
    with pytest.raises(jitter.JitterError):
        jitter.read_noise(CASES / name)


def white_tables(devices, white, flicker_at_1hz, points):
    frequency = np.logspace(3, 10, 15)
    table = {device: (np.full(frequency.size, white) + flicker_at_1hz / frequency, flicker_at_1hz / frequency)
             for device in devices}
    return frequency, [table] * points


def test_white_noise_of_a_stage_follows_hajimiri(schematic_classes):
    points = 2 * math.pi * np.arange(32) / 32
    phases = 2 * math.pi * np.arange(64) / 64
    gamma = 0.8 * np.cos(phases)
    frequency, tables = white_tables(["xosc.xmin[1]"], 1e-23, 0.0, points.size)
    offsets = np.array([1e6])
    qmax = 1e-13
    found = jitter.ring_phase_noise(offsets, phases, gamma, qmax, points, np.ones(points.size), frequency, tables,
                                    650e6, schematic_classes)
    expected = jitter.STAGES * (0.8 ** 2 / 2) * 1e-23 / (8 * math.pi ** 2 * 1e12 * qmax ** 2)
    assert found["xosc.xmin[1]"][0] == pytest.approx(expected, rel=1e-3, abs=0)


def test_stage_flicker_goes_through_the_mean_sensitivity(schematic_classes):
    points = 2 * math.pi * np.arange(32) / 32
    phases = 2 * math.pi * np.arange(64) / 64
    gamma = 0.2 + np.cos(phases)
    frequency, tables = white_tables(["xosc.xmsp[1]"], 0.0, 1e-16, points.size)
    offsets = np.array([1e5])
    qmax = 1e-13
    found = jitter.ring_phase_noise(offsets, phases, gamma, qmax, points, np.ones(points.size), frequency, tables,
                                    650e6, schematic_classes)
    expected = jitter.STAGES * 0.2 ** 2 * (1e-16 / 1e5) / (8 * math.pi ** 2 * 1e10 * qmax ** 2)
    assert found["xosc.xmsp[1]"][0] == pytest.approx(expected, rel=1e-6, abs=0)


def test_shared_flicker_adds_over_the_stages_in_amplitude(schematic_classes):
    points = 2 * math.pi * np.arange(32) / 32
    phases = 2 * math.pi * np.arange(64) / 64
    gamma = np.cos(phases)
    current = np.cos(points)
    frequency, tables = white_tables(["xosc.xmpd"], 0.0, 1e-16, points.size)
    offsets = np.array([1e5])
    qmax = 1e-13
    found = jitter.ring_phase_noise(offsets, phases, gamma, qmax, points, current, frequency, tables, 650e6, schematic_classes)

    # the sign of the node current makes the weight |cos| (near 2/pi), and the shared device counts five
    # times in amplitude
    density = 1e-16 / 1e5
    weight = np.mean(np.abs(np.cos(points)))
    assert weight == pytest.approx(2 / math.pi, rel=0.01, abs=0)
    expected = (jitter.STAGES * weight) ** 2 * density / (8 * math.pi ** 2 * 1e10 * qmax ** 2)
    assert found["xosc.xmpd"][0] == pytest.approx(expected, rel=1e-6, abs=0)


def test_probe_netlist_refuses_a_netlist_without_the_ring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco vdd vss out\nxm1 out n[0] vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends\n")
    with pytest.raises(jitter.JitterError):
        jitter.probe_netlist(netlist, tmp_path / "probed.spice")
    netlist.write_text(".subckt div vdd vss clk\n.ends\n")
    with pytest.raises(jitter.JitterError):
        jitter.probe_netlist(netlist, tmp_path / "probed.spice")


def test_probe_netlist_returns_the_groups_of_the_cell(tmp_path):
    netlist = tmp_path / "cells.spice"
    # two more stage devices bring n[3], n[4] and vbn into the cell
    body = SCHEMATIC_BODY + ["XMIN[3] n[4] n[3] se[3] vss sky130_fd_pr__nfet_01v8 L=0.15 W=5.6",
                             "XMSN[3] sn[3] vbn vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=10"]
    netlist.write_text(".subckt vco vdd vss vint\n" + "\n".join(body) + "\n.ends\n")
    target, classes = jitter.probe_netlist(netlist, tmp_path / "probed.spice")
    assert classes == jitter.device_classes(body)
    assert classes["xmsn[3]"] == ("starving", True)
    assert classes["xmin[1]"] == ("ring nmos", True)
    assert ".subckt vco_probed" in pathlib.Path(target).read_text()


def test_only_devices_on_a_stage_net_count_as_one_stage(schematic_classes):
    assert jitter.is_stage_device("xosc.xmin[1]", schematic_classes)
    assert not jitter.is_stage_device("xosc.xmpd", schematic_classes)
    assert not jitter.is_stage_device("xbias.xr3[20]", schematic_classes)
    assert jitter.is_stage_device("xosc.xmb7[1]", schematic_classes)
    assert not jitter.is_stage_device("xosc.xunknown[1]", schematic_classes)


def test_extracted_devices_sort_by_their_nets_as_the_schematic_ones():
    schematic = jitter.device_classes(SCHEMATIC_BODY)
    extracted = jitter.device_classes(EXTRACTED_BODY)
    pairs = [("xmin[1]", "x7"), ("xmen[1]", "x8"), ("xmsp[1]", "x9"), ("xmpd", "x10"), ("xmlc[1]", "x11"),
             ("xmb7[1]", "x12"), ("xrgm", "x14"), ("xrs", "x15"), ("xrf", "x16")]
    for name, number in pairs:
        assert extracted[number] == schematic[name]
    assert schematic["xmin[1]"] == ("ring nmos", True)
    assert schematic["xmpd"] == ("starving", False)
    assert schematic["xrf"] == ("bias", False)
    assert "xmt1p" not in schematic and "x13" not in extracted
    assert "xcf" not in schematic and "x17" not in extracted


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert jitter.main() == 1


def test_bench_fails_on_a_corner_without_a_lock_band(monkeypatch, tmp_path):
    environment = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "sf"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert jitter.main() == 1


def test_a_channel_term_without_a_value_is_left_out_when_its_device_total_is_finite():
    frequency, columns = jitter.read_noise(CASES / "noise_switch_channel_nan.txt")
    good_frequency, good = jitter.read_noise(CASES / "noise_good.txt")
    assert "onoise.m.xosc.xmin[1].msky130_fd_pr__nfet_01v8.id" not in columns
    name = "onoise.m.xosc.xmin[1].msky130_fd_pr__nfet_01v8"
    assert np.array_equal(columns[name], good[name])
    assert "onoise.m.xosc.xmin[1].msky130_fd_pr__nfet_01v8.id" in jitter.DROPPED


def test_largest_gap_wraps_round_the_cycle():
    even = np.arange(20) * 2 * math.pi / 20
    assert jitter.largest_gap(even) == pytest.approx(2 * math.pi / 20)
    # dropping the phases up to 1 rad joins their gaps to the wrap
    kept = even[even > 1.0]
    assert jitter.largest_gap(kept) == pytest.approx(kept[0] + 2 * math.pi - kept[-1])
    # a cycle sampled only from 1 to 5 rad leaves the wrap from 5 to 1 + 2 pi
    assert jitter.largest_gap([1.0, 3.0, 5.0]) == pytest.approx(2 * math.pi - 4.0)


# two ratios

def test_ratios_on_one_band_and_vint_share_their_runs():
    groups = jitter.shared_runs([{"ratio": 10, "band": 5, "vint": 0.9001},
                                 {"ratio": 13, "band": 5, "vint": 0.9003}])
    assert groups == [(5, 0.9, [10, 13])]


def test_ratios_on_two_bands_get_a_run_each():
    groups = jitter.shared_runs([{"ratio": 10, "band": 12, "vint": 0.95}, {"ratio": 13, "band": 8, "vint": 0.92}])
    assert groups == [(12, 0.95, [10]), (8, 0.92, [13])]

    # one band at two vint levels is two bias points
    groups = jitter.shared_runs([{"ratio": 10, "band": 8, "vint": 0.70}, {"ratio": 13, "band": 8, "vint": 1.10}])
    assert [ratios for _, _, ratios in groups] == [[10], [13]]


@pytest.mark.parametrize("points", [
    [],
    [{"ratio": 10, "band": 8}],
    [{"ratio": 10, "band": 8, "vint": "high"}],
    [{"ratio": 10, "band": 16, "vint": 0.9}],
    [{"ratio": 10, "band": 8, "vint": float("nan")}],
    [{"ratio": 13, "band": 8, "vint": 0.9}, {"ratio": 13, "band": 9, "vint": 0.8}],
])
def test_shared_runs_refuse_missing_or_garbled_lock_points(points):
    with pytest.raises(jitter.JitterError):
        jitter.shared_runs(points)


@pytest.mark.parametrize("values, expected", [({10: 7.25, 13: 9.5}, (13, 9.5)), ({10: 9.5, 13: 7.25}, (10, 9.5)),
                                              ({13: 9.5, 10: 7.25}, (13, 9.5)), ({13: 7.25, 10: 9.5}, (10, 9.5))])
def test_worst_ratio_is_the_larger_figure_in_either_order(values, expected):
    assert jitter.worst(values) == expected


@pytest.mark.parametrize("values", [{}, {10: float("nan"), 13: 8.0}, {10: 8.0, 13: -1.0}, {10: 0.0},
                                    {10: "8.0", 13: 7.0}, {10: None}])
def test_worst_refuses_missing_or_garbled_figures(values):
    with pytest.raises(jitter.JitterError):
        jitter.worst(values)


def test_the_same_phase_noise_is_more_jitter_at_the_lower_carrier():
    offsets = np.logspace(4, math.log10(25e6), 400)
    noise = np.full(offsets.size, 1e-12)
    at_n10 = jitter.integrated_jitter(offsets, noise, 10 * 50e6)
    at_n13 = jitter.integrated_jitter(offsets, noise, 13 * 50e6)
    assert at_n10 / at_n13 == pytest.approx(1.3, rel=1e-9, abs=0)


def test_estimate_refuses_a_loop_of_another_ratio_before_any_run(tmp_path):
    points = [{"ratio": 10, "band": 12, "vint": 0.95, "loop": dict(LOOP)}]
    with pytest.raises(jitter.JitterError):
        jitter.estimate_ratios(tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, 27.0, tmp_path, points)
    assert not (tmp_path / "cells_probed.spice").exists()


@pytest.mark.parametrize("device, group", [("xosc.xrgp", "starving"), ("xosc.xrs", "starving"),
                                           ("xosc.xrgm", "starving"), ("xosc.xrf", "bias"), ("xosc.xrb", "bias"),
                                           ("xosc.xmpd", "starving"), ("xosc.xcf", None)])
def test_every_resistor_of_the_starving_chain_has_a_group(device, group, schematic_classes):
    assert jitter.group_of(device, schematic_classes) == group


def test_cases_on_one_band_and_vint_share_a_group():
    other = dict(LOOP, ratio=10)
    cases = [{"band": 5, "vint": 0.63, "loop": LOOP}, {"band": 5, "vint": 0.63001, "loop": other},
             {"band": 6, "vint": 0.63, "loop": LOOP}, {"band": 5, "vint": 0.9, "loop": LOOP}]
    groups = jitter.case_groups(cases)
    assert sorted(groups) == [(5, 0.63), (5, 0.9), (6, 0.63)]
    assert [loop["ratio"] for _, loop in groups[(5, 0.63)]] == [13, 10]


@pytest.mark.parametrize("case", [{"vint": 0.63, "loop": LOOP}, {"band": 5, "vint": 0.63},
                                  {"band": 16, "vint": 0.63, "loop": LOOP}, {"band": 5, "vint": "low", "loop": LOOP},
                                  {"band": 5, "vint": float("nan"), "loop": LOOP},
                                  {"band": 5, "vint": 0.63, "loop": dict(LOOP, ip=3)}],
                         ids=["no band", "no loop", "band 16", "text vint", "nan vint", "code for a current"])
def test_case_groups_refuse_a_garbled_case(case):
    with pytest.raises(jitter.JitterError):
        jitter.case_groups([case])


def test_case_groups_refuse_no_case():
    with pytest.raises(jitter.JitterError):
        jitter.case_groups([])
