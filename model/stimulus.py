import importlib.util
from pathlib import Path

# PWL lines are wrapped as the recorded control decks are
_controls_spec = importlib.util.spec_from_file_location(
    "satin_controls", Path(__file__).resolve().parent.parent / "benches" / "satin_controls.py")
_controls = importlib.util.module_from_spec(_controls_spec)
_controls_spec.loader.exec_module(_controls)
wrap = _controls.wrap

RAMP_CHARGES_PC = [0.2 * k for k in range(8)]

# the current rises 3 ns after the reset edge, about when the level-shifted switch has opened,
# and falls 10 ns after the store edge, once the store switch is open and before reset closes again
SIGNAL_START_S = 3e-9
SIGNAL_STOP_S = 10e-9
SIGNAL_EDGE_S = 2e-9


def current_pwl(name, node, pulses):
    """A current into node made of (start, stop, amps) pulses with SIGNAL_EDGE_S edges, edges centred."""
    points = ["0 0"]
    half = SIGNAL_EDGE_S / 2
    last = 0.0
    for start, stop, amps in sorted(pulses):
        if start - half <= last or stop <= start:
            raise ValueError("signal pulses overlap or are empty")
        points += [f"{start - half:.6e} 0", f"{start + half:.6e} {amps:.6e}",
                   f"{stop - half:.6e} {amps:.6e}", f"{stop + half:.6e} 0"]
        last = stop + half
    return wrap(f"{name} 0 {node}", points)


def frame_pulses(frames, charges_pc, window_s):
    """Signal pulses of the frames [(slot, release, store_open)], each charge over the nominal window."""
    pulses = []
    for (slot, release, opened), charge in zip(frames, charges_pc):
        if charge == 0:
            continue
        pulses.append((release + SIGNAL_START_S, opened + SIGNAL_STOP_S, charge * 1e-12 / window_s))
    return pulses


def control_pwl(name, initial, edges, level="{vddl}"):
    """A 1.2 V control from a PWL source through sg13g2_buf_1; edges are (middle time, new level)."""
    current = initial
    points = [f"0 {level if current else 0}"]
    for middle, new in sorted(edges):
        if new == current:
            continue
        points.append(f"{middle - 0.5e-9:.6e} {level if current else 0}")
        current = new
        points.append(f"{middle + 0.5e-9:.6e} {level if current else 0}")
    lines = wrap(f"va_{name} a_{name} 0", points)
    lines.append(f"xb_{name} {name} a_{name} vddl 0 sg13g2_buf_1")
    return lines


def voltage_pwl(name, node, points):
    return wrap(f"{name} {node} 0", [f"{t:.6e} {v:.6f}" for t, v in points])


def switch_pwl(name, initial, edges, delay_s, delay_b_s, edge_s):
    """A 3.3 V control pair name_h and name_hb as a level shifter would drive it from a 1.2 V control
    with these edges, through about 1 kohm of rppd."""
    lines = []
    for suffix, inverted, delay in (("h", False, delay_s), ("hb", True, delay_b_s)):
        current = initial
        high = (lambda level: (not level) if inverted else level)
        points = [f"0 {'{vdd}' if high(current) else 0}"]
        for middle, new in sorted(edges):
            if new == current:
                continue
            centre = middle + delay
            points.append(f"{centre - edge_s / 2:.6e} {'{vdd}' if high(current) else 0}")
            current = new
            points.append(f"{centre + edge_s / 2:.6e} {'{vdd}' if high(current) else 0}")
        lines += wrap(f"vs_{name}_{suffix} {name}_{suffix}_source 0", points)
        lines.append(f"xr_{name}_{suffix} {name}_{suffix}_source {name}_{suffix} 0 rppd w=1u l=3.9u")
    return lines
