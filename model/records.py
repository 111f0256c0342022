import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .chain import Frame, Parameters, detector_leakage, polynomial
from .timing import ROOT, read_sequence

DOC = ROOT / "doc" / "model.rst"
RECORD = ROOT / "build" / "benches" / "model_record.txt"
FULL_SCALE_PC = 1.4


def record_timing():
    sequence = read_sequence(RECORD.read_text().splitlines())
    exposure_wake, frames = sequence.exposure_frames(0)
    readout_wake, reads = sequence.readout(0)
    read_close = {slot: opened - 400e-9 for slot, opened in reads}
    return exposure_wake, frames, readout_wake, read_close


def frames_for(charges_pc, window_s, timing):
    """Frames of the record's timing, scaled to window_s frames, one charge per slot."""
    exposure_wake, frames, readout_wake, read_close = timing
    made = []
    for (slot, release, opened), charge in zip(frames, charges_pc):
        # a shorter frame keeps its release and moves its store edge, and the frames after it
        shift = (slot - 1) * (2e-6 - window_s)
        made.append(Frame(slot=slot, charge_pc=charge, release_s=release - shift,
                          store_open_s=release - shift + window_s, read_s=read_close[slot],
                          exposure_wake_s=exposure_wake, readout_wake_s=readout_wake))
    return made


def column(parameters, frame, window_s, signal_stop_s=None):
    """Column level of one frame; the signal may stop before the store opens."""
    current = frame.charge_pc * 1e-12 / (window_s if signal_stop_s is None else signal_stop_s)
    start_v = parameters.pedestal(frame.release_s - frame.exposure_wake_s)
    lag = parameters.integrator_lag_s + parameters.store_lag_s
    integrating = frame.store_open_s - frame.release_s
    signal = integrating - lag if signal_stop_s is None else min(signal_stop_s, integrating - lag)
    charge_pc = 1e12 * (current * signal + detector_leakage(parameters.temperature_c) * (integrating - parameters.store_lag_s))
    out = start_v + parameters.integrated(charge_pc)
    held = out + polynomial(parameters.store_offset, out)
    held = parameters.droop(held, frame.read_s - frame.store_open_s)
    return parameters.column(parameters.bus(held, frame.read_s - frame.readout_wake_s))


def linearity(parameters, window_s, levels=64):
    """Endpoint-line INL over 0 to 1.4 pC, each level in each slot against the dark frame of that slot."""
    timing = record_timing()
    charges = np.linspace(0, FULL_SCALE_PC, levels)
    deltas = np.zeros(levels)
    for index, charge in enumerate(charges):
        slot = index % 8
        dark = column(parameters, frames_for([0.0] * 8, window_s, timing)[slot], window_s)
        lit = column(parameters, frames_for([charge] * 8, window_s, timing)[slot], window_s)
        deltas[index] = lit - dark
    slope = (deltas[-1] - deltas[0]) / (charges[-1] - charges[0])
    full_scale = abs(slope) * FULL_SCALE_PC
    errors = 100 * (deltas - (deltas[0] + slope * (charges - charges[0]))) / full_scale
    return {"charges_pc": charges, "errors_pct": errors, "inl_pct": float(np.max(np.abs(errors))),
            "gain_mv_per_pc": 1e3 * slope, "worst_pc": float(charges[np.argmax(np.abs(errors))])}


def early_charge(parameters, window_s, stops_before_ns=(0, 2, 5, 10, 20, 50, 100, 300, 500)):
    """1.4 pC frames whose charge ends early, against the ramp's line, in % of full scale."""
    timing = record_timing()
    frames = frames_for([FULL_SCALE_PC] * 8, window_s, timing)
    dark_frames = frames_for([0.0] * 8, window_s, timing)
    slot = 1
    dark = column(parameters, dark_frames[slot], window_s)
    ramp_line = column(parameters, frames[slot], window_s) - dark
    result = []
    for before in stops_before_ns:
        stop = window_s - before * 1e-9
        delta = column(parameters, frames[slot], window_s, signal_stop_s=stop) - dark
        result.append((before, float(100 * (delta - ramp_line) / ramp_line)))
    return result


def hold(parameters, hold_s=2e-3, levels=8):
    """Change of each held level over a hold asleep, at 70 C."""
    start = parameters.pedestal(3e-6)
    held = [start + parameters.integrated(charge) for charge in np.linspace(0, FULL_SCALE_PC, levels)]
    rows = []
    for level in held:
        rows.append((float(level), float(1e6 * (parameters.droop(level, hold_s, asleep=True, hot=True) - level))))
    return {"rows": rows, "worst_uv": max(abs(change) for _, change in rows)}


def wake_cycles(parameters, cycles=100, frame_after_wake_s=3.0116e-6, settled_after_s=18.5e-6):
    """Pedestal of the first frame after each of many wakes, against the last frame's time after wake."""
    shifts = []
    for _ in range(cycles):
        first = parameters.pedestal(frame_after_wake_s)
        late = parameters.pedestal(settled_after_s)
        shifts.append(1e3 * (first - late) / abs(parameters.gain_v_per_pc))
    return {"shifts_fc": shifts, "worst_fc": max(abs(s) for s in shifts),
            "spread_fc": max(shifts) - min(shifts)}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "model", "benches"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted model changes" if dirty else "")


def write_section(name, text):
    """Replace the text between the record's markers in doc/model.rst."""
    doc = DOC.read_text()
    begin, end = f".. begin record {name}", f".. end record {name}"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.DOTALL)
    if not pattern.search(doc):
        raise SystemExit(f"doc/model.rst has no markers for the record {name}")
    DOC.write_text(pattern.sub(lambda _: begin + "\n\n" + text.strip() + "\n\n" + end, doc))


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["linearity", "wake_cycles", "hold", "early_charge"])
    parser.add_argument("--parameters", required=True, help="parameters.json of a model bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--target", required=True)
    arguments = parser.parse_args(argv)

    source = f"model, parameters from block runs at {arguments.corner}, make {arguments.target} at commit {commit()}"
    path = Path(arguments.parameters)
    if not path.is_file():
        write_section(arguments.record, f"Not run: the block runs at {arguments.corner} gave no parameters "
                                        f"({path} is missing; {source}).")
        print(f"records: {path} is missing", file=sys.stderr)
        return 1
    parameters = Parameters.from_json(path.read_text())

    if arguments.record == "linearity":
        two = linearity(parameters, 2e-6)
        one = linearity(parameters, 1e-6)
        rows = [("2 us", f"{two['gain_mv_per_pc']:.2f}", f"{two['inl_pct']:.4f}", f"{two['worst_pc']:.3f}"),
                ("1 us", f"{one['gain_mv_per_pc']:.2f}", f"{one['inl_pct']:.4f}", f"{one['worst_pc']:.3f}")]
        text = (f"Sixty-four levels from 0 to 1.4 pC, each in its own frame and slot, against the dark frame "
                f"of that slot ({source}).\n\n"
                + table(("Frame", "Gain (mV/pC)", "INL (% FS)", "Worst at (pC)"), rows))
        print(f"inl_2us_pct = {two['inl_pct']:.4g}\ninl_1us_pct = {one['inl_pct']:.4g}")
    elif arguments.record == "wake_cycles":
        result = wake_cycles(parameters)
        text = (f"One hundred wake and sleep cycles in the record's timing ({source}). The first frame's "
                f"pedestal, 3.0 us after wake, lies {result['worst_fc']:.4f} fC from the pedestal of the last "
                f"frame, 18.5 us after wake, in every cycle, and the spread over the cycles is "
                f"{result['spread_fc']:.4f} fC. The block run wakes once from a long sleep, so the model "
                f"repeats that wake in every cycle and carries no state of the vref mirror's gate filter from "
                f"one cycle to the next. A spread between cycles can only be shown on transistors.")
        print(f"wake_worst_fc = {result['worst_fc']:.4g}")
    elif arguments.record == "hold":
        result = hold(parameters)
        rows = [(f"{1e3 * level:.1f}", f"{change:.1f}") for level, change in result["rows"]]
        text = (f"Eight held levels from dark to 1.4 pC, held asleep for 2 ms at 70 C ({source}). The worst "
                f"change is {result['worst_uv']:.1f} uV.\n\n" + table(("Held level (mV)", "Change (uV)"), rows))
        print(f"hold_worst_uv = {result['worst_uv']:.4g}")
    else:
        two = early_charge(parameters, 2e-6)
        one = early_charge(parameters, 1e-6)
        rows = [(f"{before}", f"{error_two:.4f}", f"{error_one:.4f}")
                for (before, error_two), (_, error_one) in zip(two, one)]
        text = (f"Frames of 1.4 pC in slot 2 whose current stops before the store opens, against the ramp's "
                f"line, in % of full scale ({source}). A frame whose charge ends earlier than the total lag "
                f"before the store opens reads high by the lag over the frame.\n\n"
                + table(("Charge ends before store (ns)", "2 us frames (% FS)", "1 us frames (% FS)"), rows))
        print(f"early_300ns_2us_pct = {dict(two)[300]:.4g}\nearly_300ns_1us_pct = {dict(one)[300]:.4g}")
    write_section(arguments.record, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
