import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, blocks, measure, stimulus  # noqa: E402
from model.chain import Frame, Parameters, predict  # noqa: E402
from model.spice import Environment, SimulationError, check_log, read_figures, read_wrdata  # noqa: E402
from model.timing import edges  # noqa: E402

CASES = ROOT / "tests" / "cases"


# waveform reads

def test_sample_interpolates_a_ramp():
    time = np.array([0.0, 1e-6, 2e-6])
    values = np.array([0.0, 2.0, 4.0])
    assert measure.sample(time, values, 0.5e-6) == pytest.approx(1.0)
    assert measure.sample(time, values, [0.25e-6, 1.5e-6]) == pytest.approx([0.5, 3.0])


def test_sample_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], 1.5)


def test_falling_edges_of_a_pulse_train():
    time = np.linspace(0, 10, 1001)
    values = np.where((time % 2) < 1, 1.2, 0.0)
    found = measure.falling_edges(time, values, 0.6)
    assert found == pytest.approx([1.0, 3.0, 5.0, 7.0, 9.0], abs=0.011)


def test_rising_edges_and_the_edge_after_a_time():
    time = np.linspace(0, 10, 1001)
    values = np.where((time % 2) < 1, 0.0, 3.3)
    rising = measure.rising_edges(time, values, 1.65)
    assert rising == pytest.approx([1.0, 3.0, 5.0, 7.0, 9.0], abs=0.011)
    assert measure.edge_after(rising, 2.5, 1.0) == pytest.approx(3.0, abs=0.011)
    with pytest.raises(measure.MeasureError):
        measure.edge_after(rising, 3.5, 0.2)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([0.1, -0.3, 0.2]) == (1, pytest.approx(0.3))
    assert measure.worst([0.2, 0.3, -0.1]) == (1, pytest.approx(0.3))
    assert measure.worst([-0.05, 0.04]) == (0, pytest.approx(0.05))
    assert measure.worst([0.04, -0.05]) == (1, pytest.approx(0.05))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([0.1, np.nan])


def test_window_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.window([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 1.5, 1.6)


# fits

def test_exponential_fit_recovers_one_time_constant():
    time = np.linspace(0, 20e-6, 400)
    values = 1.5 - 2e-3 * np.exp(-time / 2e-6)
    fit = measure.exponential_fit(time, values, 1, (50e-9, 200e-6))
    assert fit["settled"] == pytest.approx(1.5, abs=2e-5)
    assert fit["amplitudes"][0] == pytest.approx(-2e-3, rel=0.05)
    assert fit["taus"][0] == pytest.approx(2e-6, rel=0.1)
    assert measure.exponential_value(fit, 4e-6) == pytest.approx(1.5 - 2e-3 * np.exp(-2), abs=2e-5)


def test_exponential_fit_of_two_time_constants_follows_the_data():
    time = np.linspace(0, 20e-6, 400)
    values = 1.5 + 1e-3 * np.exp(-time / 0.3e-6) - 4e-4 * np.exp(-time / 6e-6)
    fit = measure.exponential_fit(time, values, 2, (50e-9, 200e-6))
    assert fit["rms"] < 5e-6
    assert sorted(fit["taus"])[0] == pytest.approx(0.3e-6, rel=0.15)


def test_delayed_polynomial_fit_recovers_gain_and_lag():
    onset = 1e-6
    time = np.linspace(onset + 40e-9, onset + 2e-6, 300)
    current = 0.7e-6
    lag = 5e-9
    charge_pc = 1e12 * current * (time - onset - lag)
    change = -0.555 * charge_pc + 2e-4 * charge_pc ** 2
    delays = np.arange(-10e-9, 40e-9, 0.02e-9)
    found_lag, transfer, rms = measure.delayed_polynomial_fit(time, change, current, onset, 3, delays)
    assert found_lag == pytest.approx(lag, abs=0.05e-9)
    assert transfer[0] == pytest.approx(-0.555, rel=1e-3)
    assert rms < 1e-6


def test_delayed_polynomial_fit_at_the_edge_of_its_range_fails():
    onset = 0.0
    time = np.linspace(40e-9, 2e-6, 100)
    change = -0.5 * 1e12 * 0.7e-6 * (time - 60e-9)
    with pytest.raises(measure.MeasureError):
        measure.delayed_polynomial_fit(time, change, 0.7e-6, onset, 1, np.arange(-5e-9, 20e-9, 0.1e-9))


# simulator output

def test_read_wrdata_by_name():
    data = read_wrdata(CASES / "model_wrdata.txt", ["out", "in"])
    assert data["time"] == pytest.approx([0.0, 1e-6, 2e-6])
    assert data["out"] == pytest.approx([1.0, 1.2, 1.4])
    assert data["in"] == pytest.approx([0.5, 0.4, 0.3])


@pytest.mark.parametrize("name", ["model_wrdata_garbled.txt", "model_wrdata_short_row.txt", "absent.txt"])
def test_read_wrdata_garbled_or_missing_fails(name):
    with pytest.raises(SimulationError):
        read_wrdata(CASES / name, ["out", "in"])


def test_read_wrdata_missing_vector_fails():
    with pytest.raises(SimulationError, match="no vector"):
        read_wrdata(CASES / "model_wrdata.txt", ["bus"])


def test_read_figures():
    text = "noise\nleak_1 = 1.5e-13\nother = 4\n  leak_2 = -2E-14 \n"
    assert read_figures(text, ["leak_1", "leak_2"]) == {"leak_1": 1.5e-13, "leak_2": -2e-14}


@pytest.mark.parametrize("text", ["leak_1 = 1e-13\n", "leak_1 = 1e-13\nleak_2 = 1e-13x\n",
                                  "leak_1 = 1e-13\nleak_2 = 2\nleak_2 = 3\n", "leak_1 = nan\nleak_2 = 1\n"])
def test_read_figures_missing_garbled_or_twice_fails(text):
    with pytest.raises(SimulationError):
        read_figures(text, ["leak_1", "leak_2"])


def test_check_log_finds_a_failed_run():
    check_log("Note: Starting dynamic gmin stepping\nDone\n", "deck")
    with pytest.raises(SimulationError, match="timestep too small"):
        check_log("doing tran\nError: timestep too small; time = 1e-6\n", "deck")


def test_environment_outside_signoff_fails():
    with pytest.raises(SimulationError, match="not run by signoff"):
        Environment({"SIGNOFF_CORNER": "tt"})


def test_command_without_signoff_prints_no_figure():
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "agreement_pct_fs" not in result.stdout


def test_capacitances_from_cmim_sizes():
    netlist = ("X9 ref vssa cap_cmim l=37.36u w=37.36u\nX109 inn fb cap_cmim l=34.59u w=34.59u\n"
               "X72 held1 vssa cap_cmim l=25.8u w=25.8u\n")
    found = blocks.capacitances(netlist, "typ")
    assert found["cf"] == pytest.approx(34.59 ** 2 * 1.5e-15)
    assert found["cd"] == pytest.approx(37.36 ** 2 * 1.5e-15)
    assert blocks.capacitances(netlist, "bcs")["cs"] == pytest.approx(25.8 ** 2 * 1.5e-15 * 0.9)
    with pytest.raises(SimulationError):
        blocks.capacitances("X9 ref vssa cap_cmim l=37.36u w=37.36u\n", "typ")
    with pytest.raises(SimulationError):
        blocks.capacitances(netlist, "nocap")


def test_fit_leakage_reads_rates_per_level():
    levels = [1.5 - 0.1 * k for k in range(8)]
    lines = []
    for temperature in (27, 70):
        for state in ("awake", "asleep"):
            prefix = f"leakage_{state}_{temperature}c"
            lines.append(f"{prefix}_temperature = {temperature}")
            for slot, level in enumerate(levels, 1):
                lines.append(f"{prefix}_{slot} = {1e-13 * level if temperature == 70 else -1e-15:.6e}")
    leakage = blocks.fit_leakage("\n".join(lines), levels, 27, 1e-12)
    assert leakage["awake_hot"][1] == pytest.approx(0.1, rel=1e-6)
    assert leakage["asleep_corner"][0] == pytest.approx(-1e-3, rel=1e-6)
    with pytest.raises(SimulationError):
        blocks.fit_leakage("\n".join(lines[:-1]), levels, 27, 1e-12)


def test_fit_leakage_at_a_corner_of_70_c_reads_one_set():
    levels = [1.5 - 0.1 * k for k in range(8)]
    lines = []
    for state in ("awake", "asleep"):
        lines.append(f"leakage_{state}_70c_temperature = 70")
        lines += [f"leakage_{state}_70c_{slot} = {2e-13:.6e}" for slot in range(1, 9)]
    leakage = blocks.fit_leakage("\n".join(lines), levels, 70, 1e-12)
    assert leakage["awake_corner"] == pytest.approx(leakage["awake_hot"])
    assert leakage["asleep_hot"][0] == pytest.approx(0.2, rel=1e-6)


def test_leakage_deck_solves_each_temperature_once():
    class Corner:
        header = ROOT / "benches" / "satin_fixture.spice"
        netlist = ROOT / "benches" / "satin_fixture.spice"
        temperature = 70.0
    deck, _ = blocks.leakage_deck(Corner(), [1.5] * 8, 3.6)
    assert "foreach temperature 70\n" in deck
    Corner.temperature = 27.0
    deck, _ = blocks.leakage_deck(Corner(), [1.5] * 8, 3.3)
    assert "foreach temperature 27 70\n" in deck


# timing and stimulus

def test_edges_of_a_control():
    names = ["sleep", "reset"]
    changes = [(5.0, [1, 1]), (1005.0, [0, 1]), (4005.0, [0, 0]), (6025.0, [0, 1])]
    rising, falling = edges(changes, names, "reset")
    assert falling == pytest.approx([4011.5e-9])
    assert rising == pytest.approx([6031.5e-9])


def test_frame_pulses_carry_the_charge():
    frames = [(1, 1e-6, 3e-6), (2, 3.22e-6, 5.22e-6)]
    pulses = stimulus.frame_pulses(frames, [0.0, 1.4], 2e-6)
    assert len(pulses) == 1
    start, stop, amps = pulses[0]
    assert amps == pytest.approx(0.7e-6)
    assert start == pytest.approx(3.22e-6 + stimulus.SIGNAL_START_S)


def test_switch_pwl_pair_is_delayed_and_complementary():
    lines = stimulus.switch_pwl("store1", 0, [(1e-6, 1), (1.4e-6, 0)], 2e-9, 2.2e-9, 1e-9)
    text = "\n".join(lines)
    assert "vs_store1_h store1_h_source 0 pwl(0 0 1.001500e-06 0 1.002500e-06 {vdd}" in text
    assert "vs_store1_hb store1_hb_source 0 pwl(0 {vdd} 1.001700e-06 {vdd} 1.002700e-06 0" in text
    assert "xr_store1_h store1_h_source store1_h 0 rppd" in text


# the chain and the agreement figure

def ideal_parameters():
    flat = {"origin": 0.0, "settled": 1.5, "amplitudes": [0.0], "taus": [1e-6]}
    return Parameters(corner="tt", temperature_c=27.0, vref_wake=flat, vref_bus_wake=dict(flat),
                      pedestal_step_v=0.0, integrator_lag_s=0.0, transfer_v_per_pc=[-0.5],
                      store_lag_s=0.0, store_offset=[0.0, 0.0], droop_v_per_s=[0.0, 0.0],
                      droop_asleep_v_per_s=[0.0, 0.0], droop_hot_v_per_s=[0.0, 0.0],
                      droop_hot_asleep_v_per_s=[0.0, 0.0], read_transfer=[0.15, 0.9, 0.0],
                      read_vref_bus_v=1.5, buffer_transfer=[0.0, 1.0, 0.0])


def test_chain_of_ideal_stages():
    parameters = ideal_parameters()
    frames = [Frame(slot=1, charge_pc=1.0, release_s=4e-6, store_open_s=6e-6, read_s=25e-6,
                    exposure_wake_s=1e-6, readout_wake_s=22e-6)]
    row = predict(parameters, frames, 2e-6)[0]
    leak_pc = 1e12 * 5e-12 * 2 ** (2 / 7) * 2e-6
    assert row["held_v"] == pytest.approx(1.5 - 0.5 * (1.0 + leak_pc), abs=1e-9)
    assert row["column_v"] == pytest.approx(0.15 + 0.9 * row["held_v"], abs=1e-9)


def test_chain_lag_lowers_the_frame_gain():
    parameters = ideal_parameters()
    parameters.integrator_lag_s = 10e-9
    frames = [Frame(slot=1, charge_pc=1.4, release_s=4e-6, store_open_s=6e-6, read_s=25e-6,
                    exposure_wake_s=1e-6, readout_wake_s=22e-6)]
    lagging = predict(parameters, frames, 2e-6)[0]["held_v"]
    parameters.integrator_lag_s = 0.0
    prompt = predict(parameters, frames, 2e-6)[0]["held_v"]
    assert lagging - prompt == pytest.approx(0.5 * 1.4 * 10e-9 / 2e-6, rel=1e-6)


def test_agreement_in_percent_of_full_scale():
    transistor = np.linspace(1.5, 0.8, 8)
    model = transistor.copy()
    model[3] += 1.4e-3
    model[6] -= 0.7e-3
    errors, full_scale, index, worst = bench.agreement(model, transistor, stimulus.RAMP_CHARGES_PC)
    assert full_scale == pytest.approx(0.7)
    assert index == 3
    assert worst == pytest.approx(0.2)
    assert errors[6] == pytest.approx(-0.1)


def test_agreement_worst_in_the_other_order():
    transistor = np.linspace(1.5, 0.8, 8)
    model = transistor.copy()
    model[3] += 0.7e-3
    model[6] -= 1.4e-3
    _, _, index, worst = bench.agreement(model, transistor, stimulus.RAMP_CHARGES_PC)
    assert index == 6
    assert worst == pytest.approx(0.2)


def test_agreement_without_a_swing_fails():
    with pytest.raises(SimulationError):
        bench.agreement(np.full(8, 1.5), np.full(8, 1.5), stimulus.RAMP_CHARGES_PC)


# ngspice runs

def test_run_returns_the_log_of_a_finished_deck(tmp_path):
    from model.spice import run
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"middle = $&v(b)\"\n.endc\n.end\n"
    _, log = run(deck, "divider", tmp_path)
    assert read_figures(log, ["middle"])["middle"] == pytest.approx(0.5)


def test_run_of_a_broken_deck_fails(tmp_path):
    from model.spice import run
    deck = "broken\nx1 a 0 no_such_subcircuit\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(deck, "broken", tmp_path)
