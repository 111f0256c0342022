import re

import numpy as np

from . import measure, stimulus
from .chain import ELECTRON, Parameters, detector_leakage
from .spice import SimulationError, compose, read_figures, read_wrdata, run
from .timing import ROOT

BENCHES = ROOT / "benches"

# the 1.4 pC frame of the front-end run starts 300 ns after its release, once the release transient has
# settled, so that the start level and the lag are measured apart
RAMP_DELAY_S = 300e-9
RAMP_CURRENT_A = 0.7e-6
RAMP_WINDOW_S = 2e-6

# read-run slots: stored at the record's eight levels, odd slots from a flat input, even slots from
# an input falling at the 1.4 pC frame's rate, which shows the store lag
STORE_TRACK_S = 400e-9
STORE_PERIOD_S = 500e-9
STORE_FIRST_S = 1e-6
READOUT_START_S = 5.2e-6
RAMP_LEAD_S = 300e-9

# cmim density at the typical corner, scaled by the cap corner
CMIM_F_PER_UM2 = 1.5e-15
CMIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def frontend_deck(sequence, environment):
    """Controls and signal of the front-end run, following the record's first exposure."""
    wake, frames = sequence.exposure_frames(0)
    releases = [release for _, release, _ in frames]
    closes = [t for t in sequence.reset_close if t < frames[-1][2] + 100e-9]
    ramp_release = releases[-1] + (releases[-1] - releases[-2])
    ramp_onset = ramp_release + RAMP_DELAY_S
    ramp_close = ramp_onset + RAMP_WINDOW_S + 20e-9
    stop = ramp_close + 30e-9
    controls = []
    controls += stimulus.control_pwl("sleep", 1, [(wake, 0)])
    controls += stimulus.control_pwl("kick", 0, [(wake, 1), (sequence.kick_end[0], 0)])
    reset_edges = [(t, 0) for t in releases + [ramp_release]] + [(t, 1) for t in closes + [ramp_close]]
    controls += stimulus.control_pwl("reset", 1, reset_edges)
    signal = stimulus.current_pwl("isignal", "in", [(ramp_onset, ramp_onset + RAMP_WINDOW_S, RAMP_CURRENT_A)])
    deck = compose(BENCHES / "model_frontend.sp", environment, replace={"{stop_time}": f"{stop:.6e}"})
    timing = {"wake": wake, "releases": releases, "store_opens": [opened for _, _, opened in frames],
              "ramp_release": ramp_release, "ramp_onset": ramp_onset, "stop": stop}
    return deck, {"frontend_controls.spice": controls, "frontend_signal.spice": signal}, timing


def fit_frontend(data, timing, temperature_c):
    time = data["time"]
    wake = timing["wake"]

    # vref and vref_bus after the kick, two exponentials each
    kick_settled = wake + 2.1e-6
    vref_time, vref = measure.window(time, data["vref"], kick_settled, timing["stop"])
    vref_wake = measure.exponential_fit(vref_time - wake, vref, 2, (50e-9, 200e-6))
    bus_time, vref_bus = measure.window(time, data["vref_bus"], kick_settled, timing["stop"])
    vref_bus_wake = measure.exponential_fit(bus_time - wake, vref_bus, 2, (50e-9, 200e-6))

    # the 1.4 pC frame: start level, lag and transfer
    onset = timing["ramp_onset"]
    start_v = measure.sample(time, data["integrator_out"], onset - 5e-9)
    ramp_time, ramp_out = measure.window(time, data["integrator_out"], onset + 40e-9, onset + RAMP_WINDOW_S)
    leakage = detector_leakage(temperature_c)
    delays = np.arange(-10e-9, 40e-9, 0.02e-9)
    lag, transfer, transfer_rms = measure.delayed_polynomial_fit(
        ramp_time, ramp_out - start_v, RAMP_CURRENT_A, onset, 3, delays, leakage=leakage)
    step_ramp = start_v - measure.exponential_value(vref_wake, timing["ramp_release"] - wake)

    # dark frames: start level over vref at each release
    steps = []
    for release, opened in zip(timing["releases"], timing["store_opens"]):
        level = measure.sample(time, data["integrator_out"], opened)
        leak_pc = 1e12 * leakage * (opened - release)
        vref_at = measure.exponential_value(vref_wake, release - wake)
        steps.append(level - np.polynomial.polynomial.polyval(leak_pc, [0.0] + transfer) - vref_at)
    # level shifter: delay and fall time of reset_h after each release edge, and delay of reset_hb
    supply = float(np.max(data["reset_h"]))
    falls = measure.falling_edges(time, data["reset_h"], supply / 2)
    rises_b = measure.rising_edges(time, data["reset_hb"], supply / 2)
    early = measure.falling_edges(time, data["reset_h"], 0.9 * supply)
    late = measure.falling_edges(time, data["reset_h"], 0.1 * supply)
    delays, delays_b, fall_times = [], [], []
    for release in timing["releases"] + [timing["ramp_release"]]:
        middle = measure.edge_after(falls, release, 20e-9)
        delays.append(middle - release)
        delays_b.append(measure.edge_after(rises_b, release, 20e-9) - release)
        fall_times.append(measure.edge_after(late, release, 20e-9) - measure.edge_after(early, release, 20e-9))
    shifter = {"delay_s": float(np.mean(delays)), "delay_b_s": float(np.mean(delays_b)),
               "edge_s": float(np.mean(fall_times)) / 0.8}

    return {"vref_wake": vref_wake, "vref_bus_wake": vref_bus_wake, "start_v": start_v, "shifter": shifter,
            "integrator_lag_s": lag, "transfer_v_per_pc": transfer, "transfer_rms_v": transfer_rms,
            "pedestal_step_v": float(np.mean(steps)), "dark_steps_v": [float(s) for s in steps],
            "ramp_step_v": float(step_ramp)}


def read_levels(start_v, gain_v_per_pc):
    return [start_v + gain_v_per_pc * 0.2 * k for k in range(8)]


def read_deck(sequence, environment, levels, slope_v_per_s, shifter):
    """Stores of eight slots at the given levels, then the record's readout timing."""
    controls = []

    def switch(name, initial, edges):
        return stimulus.switch_pwl(name, initial, edges, shifter["delay_s"], shifter["delay_b_s"],
                                   shifter["edge_s"])

    store_close, store_open = {}, {}
    points = []
    for index, level in enumerate(levels):
        slot = index + 1
        closes = STORE_FIRST_S + STORE_PERIOD_S * index
        opens = closes + STORE_TRACK_S
        store_close[slot], store_open[slot] = closes, opens
        controls += switch(f"store{slot}", 0, [(closes, 1), (opens, 0)])
        if slot % 2:
            points += [(closes - 40e-9, level), (opens + 40e-9, level)]
        else:
            lead = RAMP_LEAD_S
            points += [(closes - 40e-9, level - slope_v_per_s * lead), (opens - lead, level - slope_v_per_s * lead),
                       (opens + 40e-9, level + slope_v_per_s * 40e-9)]
    points = [(0.0, points[0][1])] + points

    # readout, shifted from the record's so that output_enable rises at READOUT_START_S
    shift = READOUT_START_S - sequence.output_enable_rise[0]
    readout_wake, reads = sequence.readout(0)
    bus_reset_edges = [(t + shift, 0) for t in sequence.bus_reset_open if t > readout_wake]
    bus_reset_rises = [t + 20e-9 for _, t in reads[:-1]]
    bus_reset_edges += [(t + shift, 1) for t in bus_reset_rises]
    controls += switch("bus_reset", 1, bus_reset_edges)
    controls += switch("output_enable", 0, [(READOUT_START_S, 1)])
    read_times = {}
    for slot in range(1, 9):
        closes = [t for t in sequence.read_close[slot] if t > readout_wake][0] + shift
        opens = [t for t in sequence.read_open[slot] if t > readout_wake][0] + shift
        read_times[slot] = (closes, opens)
        controls += switch(f"read{slot}", 0, [(closes, 1), (opens, 0)])
    stop = read_times[8][1] + 20e-9
    points.append((stop, points[-1][1]))
    source = stimulus.voltage_pwl("vsource", "source", points)
    deck = compose(BENCHES / "model_read.sp", environment, replace={"{stop_time}": f"{stop:.6e}"})
    timing = {"store_close": store_close, "store_open": store_open, "reads": read_times,
              "bus_reset_open": [t for t, level in bus_reset_edges if level == 0], "stop": stop,
              "shift": shift}
    return deck, {"read_controls.spice": controls, "read_input.spice": source}, timing


def fit_read(data, timing, slope_v_per_s):
    time = data["time"]
    rows = []
    for slot in range(1, 9):
        opened = timing["store_open"][slot]
        closes, opens = timing["reads"][slot]
        held_name = f"xstorage.held{slot}"
        source = measure.sample(time, data["in"], opened)
        held = measure.sample(time, data[held_name], opened + 100e-9)
        held_read = measure.sample(time, data[held_name], closes - 2e-9)
        bus = measure.sample(time, data["bus"], opens - 2e-9)
        column = measure.sample(time, data["out"], opens - 2e-9)
        vref_bus = measure.sample(time, data["vref_bus"], opens - 2e-9)
        rows.append({"slot": slot, "in": source, "held": held, "held_read": held_read,
                     "bus": bus, "column": column, "vref_bus": vref_bus})

    # store offset from the flat slots, lag from the falling ones
    flat = [row for row in rows if row["slot"] % 2]
    falling = [row for row in rows if not row["slot"] % 2]
    offset = measure.polynomial_fit([r["in"] for r in flat], [r["held"] - r["in"] for r in flat], 1)
    lags = [(r["held"] - r["in"] - np.polynomial.polynomial.polyval(r["in"], offset)) / -slope_v_per_s
            for r in falling]
    held_read = [r["held_read"] for r in rows]
    return {
        "rows": rows,
        "store_offset": [float(c) for c in offset],
        "store_lag_s": float(np.mean(lags)),
        "store_lags_s": [float(x) for x in lags],
        "read_transfer": [float(c) for c in measure.polynomial_fit(held_read, [r["bus"] for r in rows], 2)],
        "read_vref_bus_v": float(np.mean([r["vref_bus"] for r in rows])),
        "buffer_transfer": [float(c) for c in measure.polynomial_fit([r["bus"] for r in rows],
                                                                     [r["column"] for r in rows], 2)],
    }


LEAKAGE_TEMPERATURE_C = 70


def leakage_deck(environment, levels, vdd):
    temperatures = f"{environment.temperature:g}"
    if environment.temperature != LEAKAGE_TEMPERATURE_C:
        temperatures += f" {LEAKAGE_TEMPERATURE_C:g}"
    deck = compose(BENCHES / "model_leakage.sp", environment,
                   replace={"{temperatures}": temperatures, "{vdd_value}": f"{vdd:g}"})
    sources = [f"vheld{slot} xstorage.held{slot} 0 {level:.6f}" for slot, level in enumerate(levels, 1)]
    return deck, {"leakage_levels.spice": sources}


def fit_leakage(log, levels, temperature_c, cs):
    """Rate of change of a held node, V/s linear in its level, awake and asleep, at this corner and 70 C."""
    result = {}
    for label, temperature in (("corner", temperature_c), ("hot", LEAKAGE_TEMPERATURE_C)):
        for state in ("awake", "asleep"):
            prefix = f"leakage_{state}_{temperature:g}c"
            names = [f"{prefix}_temperature"] + [f"{prefix}_{slot}" for slot in range(1, 9)]
            figures = read_figures(log, names)
            if abs(figures[names[0]] - temperature) > 0.01:
                raise SimulationError(f"{prefix}: solved at {figures[names[0]]} C")
            rates = [figures[name] / cs for name in names[1:]]
            result[f"{state}_{label}"] = [float(c) for c in measure.polynomial_fit(levels, rates, 1)]
    return result


NOISE_OFFSET_LIMIT_V = 10e-3


def fit_noise(integrating_log, reading_log, gain_v_per_pc, read_share, buffer_gain):
    """Input-referred electrons of the integrating and reading .noise runs."""
    integrating = read_figures(integrating_log, ["integrating_out_minus_vref_mv", "integrating_gain_v_per_c",
                                                 "integrating_noise_v"])
    reading = read_figures(reading_log, ["reading_out_minus_vref_bus_mv", "reading_noise_v"])
    for name, value in (("integrating", integrating["integrating_out_minus_vref_mv"]),
                        ("reading", reading["reading_out_minus_vref_bus_mv"])):
        if abs(value) * 1e-3 > NOISE_OFFSET_LIMIT_V:
            raise SimulationError(f"{name} noise run: output {value:.2f} mV from its reference at the operating point")
    read_gain = abs(gain_v_per_pc) * 1e12 * read_share * buffer_gain
    return {"integrating_e": integrating["integrating_noise_v"] / integrating["integrating_gain_v_per_c"] / ELECTRON,
            "reading_e": reading["reading_noise_v"] / read_gain / ELECTRON}


def capacitances(netlist_text, cap_corner):
    """Cf, Cd and Cs from the cmim sizes of the integrator and the storage bank, and the bus."""
    if cap_corner not in CMIM_CORNER:
        raise SimulationError(f"unknown cap corner '{cap_corner}'")
    scale = CMIM_F_PER_UM2 * CMIM_CORNER[cap_corner]

    def area(nodes):
        match = re.search(r"^\S+\s+" + nodes + r"\s+cap_cmim\s+(.*)$", netlist_text, re.MULTILINE)
        if not match:
            raise SimulationError(f"no cmim on {nodes} in the netlist")
        sizes = dict(re.findall(r"\b([lw])=([\d.]+)u\b", match.group(1)))
        if set(sizes) != {"l", "w"}:
            raise SimulationError(f"cmim on {nodes} has no l and w")
        return float(sizes["l"]) * float(sizes["w"])

    cf = area(r"inn\s+fb") * scale
    cd = area(r"ref\s+vssa") * scale
    cs = area(r"held1\s+vssa") * scale
    return {"cf": cf, "cd": cd, "cs": cs}


def parameters(corner, temperature_c, frontend, read, leakage, capacitance):
    return Parameters(
        corner=corner, temperature_c=temperature_c,
        vref_wake=frontend["vref_wake"], vref_bus_wake=frontend["vref_bus_wake"],
        pedestal_step_v=frontend["pedestal_step_v"], integrator_lag_s=frontend["integrator_lag_s"],
        transfer_v_per_pc=frontend["transfer_v_per_pc"],
        store_lag_s=read["store_lag_s"], store_offset=read["store_offset"],
        droop_v_per_s=leakage["awake_corner"], droop_asleep_v_per_s=leakage["asleep_corner"],
        droop_hot_v_per_s=leakage["awake_hot"], droop_hot_asleep_v_per_s=leakage["asleep_hot"],
        read_transfer=read["read_transfer"],
        read_vref_bus_v=read["read_vref_bus_v"], buffer_transfer=read["buffer_transfer"],
        capacitances_f=capacitance)


def write_includes(folder, files):
    for name, lines in files.items():
        (folder / name).write_text("\n".join(lines) + "\n")


def run_block(name, deck, files, directory, columns):
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    write_includes(folder, files)
    folder, _ = run(deck, name, directory)
    return read_wrdata(folder / f"{name}.txt", columns)
