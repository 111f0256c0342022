import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .chain import Parameters  # noqa: E402
from .records import FULL_SCALE_PC, commit, linearity  # noqa: E402
from .timing import ROOT  # noqa: E402

DOC = ROOT / "doc"


def figure(title, note):
    fig, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, note, fontsize=6, color="0.35")
    axes.grid(True, color="0.85", linewidth=0.6)
    return fig, axes


def save(fig, name):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    path = DOC / name
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if path.stat().st_size > 100_000:
        raise SystemExit(f"{path} is over 100 kB")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--parameters", required=True)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    path = Path(arguments.parameters)
    if not path.is_file():
        print(f"plots: {path} is missing", file=sys.stderr)
        return 1
    parameters = Parameters.from_json(path.read_text())
    note = (f"model, parameters from block runs at {arguments.corner}; "
            f"made by model/plots.py (make model_plots) at commit {commit()}")
    gain = abs(parameters.gain_v_per_pc)

    # pedestal after wake
    after = np.linspace(2.2e-6, 24e-6, 300)
    pedestal = parameters.pedestal(after)
    settled = parameters.pedestal(24e-6)
    fig, axes = figure("Pedestal against time after wake", note)
    axes.plot(1e6 * after, 1e3 * (pedestal - settled) / gain, color="tab:blue")
    axes.axhline(0.36, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(-0.36, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(3.0, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time after wake (us)")
    axes.set_ylabel("pedestal from its 24 us value (fC)")
    save(fig, "model_pedestal_wake.png")

    # inl
    fig, axes = figure("Integral nonlinearity, endpoint line", note)
    for window, colour in ((2e-6, "tab:blue"), (1e-6, "tab:orange")):
        result = linearity(parameters, window)
        axes.plot(result["charges_pc"], result["errors_pct"], color=colour,
                  label=f"{window * 1e6:.0f} us frames, {result['inl_pct']:.3f} % FS")
    axes.set_xlim(0, FULL_SCALE_PC)
    axes.set_xlabel("charge (pC)")
    axes.set_ylabel("error (% of full scale)")
    axes.legend(fontsize=8)
    save(fig, "model_inl.png")

    # noise terms
    terms = parameters.noise_terms_e
    fig, axes = figure("Formula noise terms, input-referred", note)
    names = list(terms)
    axes.barh(range(len(names)), [terms[name] for name in names], color="tab:blue")
    axes.set_yticks(range(len(names)))
    axes.set_yticklabels([name.removesuffix("_e").replace("_", " ") for name in names], fontsize=8)
    axes.set_xlabel("electrons rms")
    save(fig, "model_noise_terms.png")

    # droop over a hold
    fig, axes = figure("Held-node change over a hold asleep at 70 C", note)
    hold = np.linspace(0, 2e-3, 200)
    for charge in (0.0, 0.7, 1.4):
        level = parameters.pedestal(3e-6) + parameters.integrated(charge)
        change = [parameters.droop(level, t, asleep=True, hot=True) - level for t in hold]
        axes.plot(1e3 * hold, 1e6 * np.array(change), label=f"{charge:.1f} pC ({1e3 * level:.0f} mV)")
    axes.set_xlabel("hold (ms)")
    axes.set_ylabel("change (uV)")
    axes.legend(fontsize=8)
    save(fig, "model_droop.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
