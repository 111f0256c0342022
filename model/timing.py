import importlib.util
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the record's edges leave 6 ns after the clock and rise in 1 ns, as benches/satin_controls.py plays them
EDGE_DELAY_NS = 6.0
EDGE_NS = 1.0


def load_controls_module():
    spec = importlib.util.spec_from_file_location("satin_controls", ROOT / "benches" / "satin_controls.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass
class Sequence:
    """Edge times of one control record, in seconds, at the middle of each played edge."""

    wake: list
    sleep: list
    kick_end: list
    reset_open: list
    reset_close: list
    store_open: dict
    store_close: dict
    read_close: dict
    read_open: dict
    bus_reset_open: list
    output_enable_rise: list
    sample_fall: list
    stop: float

    def exposure_frames(self, exposure=0):
        """Release and store-open times of the eight frames of one exposure."""
        wake = self.wake[2 * exposure]
        frames = []
        for slot in range(1, 9):
            opened = self.store_open[slot][exposure]
            release = max(t for t in self.reset_open if t < opened)
            frames.append((slot, release, opened))
        return wake, frames

    def readout(self, readout=0):
        """Readout wake and the read-open time of each slot in one readout."""
        wake = self.wake[2 * readout + 1]
        return wake, [(slot, self.read_open[slot][readout]) for slot in range(1, 9)]


def edges(changes, names, name):
    """Rising and falling edge middles of one control, in seconds."""
    index = names.index(name)
    level = changes[0][1][index]
    rising, falling = [], []
    for time_ns, levels in changes[1:]:
        if levels[index] == level:
            continue
        level = levels[index]
        middle = (time_ns + EDGE_DELAY_NS + EDGE_NS / 2) * 1e-9
        (rising if level else falling).append(middle)
    return rising, falling


def read_sequence(lines):
    controls = load_controls_module()
    changes = controls.parse(lines)
    names = controls.NAMES
    sleep_rise, sleep_fall = edges(changes, names, "sleep")
    _, kick_fall = edges(changes, names, "kick")
    reset_rise, reset_fall = edges(changes, names, "reset")
    store_open, store_close, read_open, read_close = {}, {}, {}, {}
    for slot in range(1, 9):
        store_close[slot], store_open[slot] = edges(changes, names, f"store{slot}")
        read_close[slot], read_open[slot] = edges(changes, names, f"read{slot}")
    _, bus_reset_fall = edges(changes, names, "bus_reset")
    enable_rise, _ = edges(changes, names, "output_enable")
    _, sample_fall = edges(changes, names, "sample")
    if not sleep_fall or not sample_fall or any(not store_open[slot] for slot in store_open):
        raise ValueError("control record has no complete exposure and readout")

    # the record wakes twice a cycle, once to expose and once to read
    wake = sleep_fall
    stop = changes[-1][0] * 1e-9
    return Sequence(wake=wake, sleep=sleep_rise, kick_end=kick_fall, reset_open=reset_fall,
                    reset_close=reset_rise, store_open=store_open, store_close=store_close,
                    read_close=read_close, read_open=read_open, bus_reset_open=bus_reset_fall,
                    output_enable_rise=enable_rise, sample_fall=sample_fall, stop=stop)
