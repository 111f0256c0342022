import subprocess
import sys
import time as clock

import numpy as np

from . import blocks, measure, stimulus
from .chain import Frame, noise_terms, predict
from .spice import Environment, SimulationError, compose, read_wrdata, run
from .timing import ROOT, read_sequence

RECORD = ROOT / "build" / "benches" / "model_record.txt"
CONTROLS = ROOT / "build" / "benches" / "model_controls.spice"
WINDOW_S = 2e-6
FULL_SCALE_PC = 1.4

FRONTEND_COLUMNS = ["integrator_out", "vref", "vref_bus", "vbp", "ref", "reset_h", "reset_hb"]
READ_COLUMNS = ["in", "bus", "out", "vref_bus"] + [f"xstorage.held{slot}" for slot in range(1, 9)]
RECORD_COLUMNS = (["out", "sample", "xchannel.integrator_out", "xchannel.bus", "xchannel.vref",
                   "xchannel.vref_bus"] + [f"xchannel.xstorage.held{slot}" for slot in range(1, 9)])


def control_record():
    """The RECORD_model control record, made by make from the RTL if it is not built yet."""
    result = subprocess.run(["make", "-s", "--no-print-directory", str(CONTROLS.relative_to(ROOT))],
                            cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0 or not RECORD.is_file() or not CONTROLS.is_file():
        raise SimulationError("control record not built: " + (result.stderr.strip() or "file missing"))
    return read_sequence(RECORD.read_text().splitlines()), CONTROLS.read_text()


def record_frames(sequence):
    exposure_wake, frames = sequence.exposure_frames(0)
    readout_wake, reads = sequence.readout(0)
    read_at = dict(reads)
    return exposure_wake, frames, readout_wake, read_at


def fit_blocks(environment, sequence, report):
    """Block runs at this corner and the model parameters fitted to them."""
    directory = environment.directory

    deck, files, timing = blocks.frontend_deck(sequence, environment)
    started = clock.time()
    data = blocks.run_block("frontend", deck, files, directory, FRONTEND_COLUMNS)
    report("frontend_run_s", clock.time() - started)
    frontend = blocks.fit_frontend(data, timing, environment.temperature)
    report("shifter_delay_ns", 1e9 * frontend["shifter"]["delay_s"])
    report("shifter_edge_ns", 1e9 * frontend["shifter"]["edge_s"])

    gain = frontend["transfer_v_per_pc"][0]
    slope = gain * 1e12 * blocks.RAMP_CURRENT_A
    levels = blocks.read_levels(frontend["start_v"], gain)
    deck, files, timing = blocks.read_deck(sequence, environment, levels, slope, frontend["shifter"])
    started = clock.time()
    data = blocks.run_block("read", deck, files, directory, READ_COLUMNS)
    report("read_run_s", clock.time() - started)
    read = blocks.fit_read(data, timing, slope)

    capacitance = blocks.capacitances(environment.netlist.read_text(), environment.cap_corner)
    capacitance["cbus"] = capacitance["cs"] * (1 / read["read_transfer"][1] - 1)
    deck, files = blocks.leakage_deck(environment, levels, environment.vdd)
    folder = environment.directory / "leakage"
    folder.mkdir(parents=True, exist_ok=True)
    blocks.write_includes(folder, files)
    _, log = run(deck, "leakage", environment.directory)
    leakage = blocks.fit_leakage(log, levels, environment.temperature, capacitance["cs"])
    parameters = blocks.parameters(environment.corner, environment.temperature, frontend, read, leakage,
                                   capacitance)

    logs = []
    for name in ("noise_integrating", "noise_reading"):
        _, log = run(compose(ROOT / "benches" / f"model_{name}.sp", environment), name, environment.directory)
        logs.append(log)
    buffer_gain = parameters.buffer_transfer[1] + 2 * parameters.buffer_transfer[2] * read["rows"][0]["bus"]
    noise = blocks.fit_noise(logs[0], logs[1], parameters.gain_v_per_pc, parameters.read_share, buffer_gain)
    parameters.noise_terms_e = noise_terms(capacitance, environment.temperature, WINDOW_S,
                                           noise["integrating_e"], noise["reading_e"])
    return parameters, frontend, read


def transistor_record(environment, sequence, controls):
    exposure_wake, frames, readout_wake, read_at = record_frames(sequence)
    pulses = stimulus.frame_pulses(frames, stimulus.RAMP_CHARGES_PC, WINDOW_S)
    stop = sequence.sample_fall[-1] + 20e-9
    folder = environment.directory / "record"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "controls.spice").write_text(controls)
    (folder / "signal.spice").write_text("\n".join(stimulus.current_pwl("isignal", "in", pulses)) + "\n")
    deck = compose(ROOT / "benches" / "model_record.sp", environment,
                   includes=[ROOT / "cells" / "satin_channel.spice"], replace={"{stop_time}": f"{stop:.6e}"})
    run(deck, "record", environment.directory)
    data = read_wrdata(folder / "record.txt", RECORD_COLUMNS)

    # the deck must have played the record: one sample edge at each read, within 20 ns
    time = data["time"]
    edges = measure.falling_edges(time, data["sample"], 0.6)
    expected = np.array([read_at[slot] for slot in range(1, 9)])
    if edges.size != 8 or np.max(np.abs(edges - expected)) > 20e-9:
        raise SimulationError(f"record: {edges.size} sample edges, not the eight of the control record")

    rows = []
    for slot, release, opened in frames:
        read = read_at[slot]
        held = f"xchannel.xstorage.held{slot}"
        rows.append({
            "slot": slot,
            "out_v": measure.sample(time, data["xchannel.integrator_out"], opened),
            "held_v": measure.sample(time, data[held], opened + 100e-9),
            "held_read_v": measure.sample(time, data[held], read - 400e-9 - 2e-9),
            "bus_v": measure.sample(time, data["xchannel.bus"], read - 2e-9),
            "column_v": measure.sample(time, data["out"], read - 2e-9),
        })
    return rows


def agreement(model_columns, transistor_columns, charges_pc):
    """Errors in % of full scale, full scale being the transistor record's swing scaled to 1.4 pC."""
    model_columns = np.asarray(model_columns, dtype=float)
    transistor_columns = np.asarray(transistor_columns, dtype=float)
    swing = transistor_columns[-1] - transistor_columns[0]
    span = charges_pc[-1] - charges_pc[0]
    full_scale = abs(swing) * FULL_SCALE_PC / span
    if not np.isfinite(full_scale) or full_scale < 0.1:
        raise SimulationError(f"record full scale {full_scale:.4g} V, below 100 mV")
    errors = 100 * (model_columns - transistor_columns) / full_scale
    index, value = measure.worst(errors)
    return errors, full_scale, index, value


def main():
    lines = []

    def report(name, value):
        lines.append(f"{name} = {value:.6g}")

    started = clock.time()
    environment = Environment()
    if environment.cap_corner not in blocks.CMIM_CORNER:
        raise SimulationError(f"unknown cap corner {environment.cap_corner}")
    sequence, controls = control_record()

    parameters, frontend, read = fit_blocks(environment, sequence, report)
    (environment.directory / "parameters.json").write_text(parameters.to_json())

    exposure_wake, frames, readout_wake, read_at = record_frames(sequence)
    model_frames = [Frame(slot=slot, charge_pc=charge, release_s=release, store_open_s=opened,
                          read_s=read_at[slot] - 400e-9, exposure_wake_s=exposure_wake,
                          readout_wake_s=readout_wake, signal_start_s=release + stimulus.SIGNAL_START_S)
                    for (slot, release, opened), charge in zip(frames, stimulus.RAMP_CHARGES_PC)]
    model_rows = predict(parameters, model_frames, WINDOW_S)

    record_started = clock.time()
    transistor_rows = transistor_record(environment, sequence, controls)
    report("record_run_s", clock.time() - record_started)

    errors, full_scale, index, worst = agreement([row["column_v"] for row in model_rows],
                                                 [row["column_v"] for row in transistor_rows],
                                                 stimulus.RAMP_CHARGES_PC)

    # parameters
    report("integrator_gain_mv_per_pc", 1e3 * parameters.gain_v_per_pc)
    report("integrator_lag_ns", 1e9 * parameters.integrator_lag_s)
    report("store_lag_ns", 1e9 * parameters.store_lag_s)
    report("pedestal_step_mv", 1e3 * parameters.pedestal_step_v)
    report("pedestal_step_spread_uv", 1e6 * (max(frontend["dark_steps_v"]) - min(frontend["dark_steps_v"])))
    report("transfer_fit_rms_uv", 1e6 * frontend["transfer_rms_v"])
    report("read_share", parameters.read_share)
    dark_bus = model_rows[0]["bus_v"]
    report("buffer_gain", parameters.buffer_transfer[1] + 2 * parameters.buffer_transfer[2] * dark_bus)
    report("cbus_pf", 1e12 * parameters.capacitances_f["cbus"])
    report("full_scale_mv", 1e3 * full_scale)
    for name, value in parameters.noise_terms_e.items():
        report(f"noise_{name}", value)

    # each part of the chain, model against transistors
    for model_row, transistor_row, error in zip(model_rows, transistor_rows, errors):
        slot = model_row["slot"]
        for part in ("out_v", "held_v", "held_read_v", "bus_v", "column_v"):
            difference = 1e3 * (model_row[part] - transistor_row[part])
            name = part[:-2]
            report(f"frame{slot}_{name}_model_mv", 1e3 * model_row[part])
            report(f"frame{slot}_{name}_transistor_mv", 1e3 * transistor_row[part])
            report(f"frame{slot}_{name}_error_mv", difference)
        report(f"frame{slot}_error_pct_fs", error)
    report("worst_frame", index + 1)
    report("model_command_s", clock.time() - started)
    report("agreement_pct_fs", worst)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model: {error}; no agreement figure", file=sys.stderr)
        sys.exit(1)
