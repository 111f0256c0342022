import json
from dataclasses import asdict, dataclass, field

import numpy as np

from .measure import exponential_value

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def detector_leakage(temperature_c):
    """Leakage of the bench detector, 5 pA at 25 C doubling every 7 K."""
    return 5e-12 * 2 ** ((temperature_c - 25) / 7)


def polynomial(coefficients, x):
    return np.polynomial.polynomial.polyval(x, coefficients)


@dataclass
class Parameters:
    corner: str
    temperature_c: float

    # wake: vref and vref_bus after sleep release, as exponential fits against time after wake
    vref_wake: dict
    vref_bus_wake: dict

    # integrator: start level over vref at release, lag, and transfer in V/pC^n from order 1 up
    pedestal_step_v: float
    integrator_lag_s: float
    transfer_v_per_pc: list

    # store: lag behind the integrator output and the held level's offset, linear in the level
    store_lag_s: float
    store_offset: list

    # hold: rate of change of a held node in V/s, linear in the level, awake and asleep,
    # at this corner's temperature and at 70 C
    droop_v_per_s: list
    droop_asleep_v_per_s: list
    droop_hot_v_per_s: list
    droop_hot_asleep_v_per_s: list

    # read: bus at the end of a read against the held level, with vref_bus as it was in the block run
    read_transfer: list
    read_vref_bus_v: float

    # buffer: column against bus
    buffer_transfer: list

    # capacitances from the netlist and the kit's cmim density, for the noise terms
    capacitances_f: dict = field(default_factory=dict)
    noise_terms_e: dict = field(default_factory=dict)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        return cls(**json.loads(text))

    @property
    def gain_v_per_pc(self):
        return self.transfer_v_per_pc[0]

    @property
    def read_share(self):
        return self.read_transfer[1]

    def pedestal(self, after_wake_s):
        """Integrator output just after reset release, against time after wake."""
        return exponential_value(self.vref_wake, after_wake_s) + self.pedestal_step_v

    def integrated(self, charge_pc):
        return polynomial([0.0] + list(self.transfer_v_per_pc), charge_pc)

    def out(self, start_v, current_a, integrating_s, leakage_a=None):
        """Integrator output integrating_s after the current starts."""
        leakage_a = detector_leakage(self.temperature_c) if leakage_a is None else leakage_a
        charge_pc = 1e12 * (current_a * (integrating_s - self.integrator_lag_s) + leakage_a * integrating_s)
        return start_v + self.integrated(charge_pc)

    def held(self, start_v, current_a, integrating_s, leakage_a=None):
        """Held level at store open, which follows the output by the store lag."""
        out = self.out(start_v, current_a, integrating_s - self.store_lag_s, leakage_a)
        return out + polynomial(self.store_offset, out)

    def droop(self, held_v, hold_s, asleep=False, hot=False):
        rates = {(False, False): self.droop_v_per_s, (True, False): self.droop_asleep_v_per_s,
                 (False, True): self.droop_hot_v_per_s, (True, True): self.droop_hot_asleep_v_per_s}
        return held_v + polynomial(rates[(asleep, hot)], held_v) * hold_s

    def bus(self, held_v, after_readout_wake_s):
        """Bus at the end of a read; vref_bus is taken at its level after wake."""
        share = self.read_share
        vref_bus = exponential_value(self.vref_bus_wake, after_readout_wake_s)
        return polynomial(self.read_transfer, held_v) + (1 - share) * (vref_bus - self.read_vref_bus_v)

    def column(self, bus_v):
        return polynomial(self.buffer_transfer, bus_v)


@dataclass
class Frame:
    slot: int
    charge_pc: float
    release_s: float
    store_open_s: float
    read_s: float
    exposure_wake_s: float
    readout_wake_s: float
    signal_start_s: float = None


def predict(parameters, frames, window_s):
    """Every stage of the chain for each frame; the current flows through the window."""
    rows = []
    for frame in frames:
        current = frame.charge_pc * 1e-12 / window_s
        start = frame.signal_start_s if frame.signal_start_s is not None else frame.release_s
        start_v = parameters.pedestal(frame.release_s - frame.exposure_wake_s)
        out = parameters.out(start_v, current, frame.store_open_s - start)
        held = parameters.held(start_v, current, frame.store_open_s - start)
        held_read = parameters.droop(held, frame.read_s - frame.store_open_s)
        bus = parameters.bus(held_read, frame.read_s - frame.readout_wake_s)
        column = parameters.column(bus)
        rows.append({"slot": frame.slot, "charge_pc": frame.charge_pc, "start_v": float(start_v),
                     "out_v": float(out), "held_v": float(held), "held_read_v": float(held_read), "bus_v": float(bus),
                     "column_v": float(column)})
    return rows


def noise_terms(capacitances, temperature_c, integrating_s, integrating_e, reading_e):
    """Input-referred noise terms in electrons rms: kT/C of the resets, the detector's shot noise,
    and the .noise integrals of the integrating and reading states, which hold the store and read kT/C."""
    kt = BOLTZMANN * (temperature_c + 273.15)
    cf, cd, cs, cbus = (capacitances[name] for name in ("cf", "cd", "cs", "cbus"))
    terms = {
        "reset_inverting_e": np.sqrt(kt * cf) / ELECTRON,
        "reset_reference_e": np.sqrt(kt * cf ** 2 / cd) / ELECTRON,
        "bus_reset_e": cf * np.sqrt(kt * cbus) / cs / ELECTRON,
        "leakage_e": np.sqrt(detector_leakage(temperature_c) * integrating_s / ELECTRON),
        "integrating_e": integrating_e,
        "reading_e": reading_e,
    }
    terms = {name: float(value) for name, value in terms.items()}
    terms["total_e"] = float(np.sqrt(sum(value ** 2 for value in terms.values())))
    return terms
