"""Makes doc/phase_noise.png: `python3 doc/phase_noise.py RUN_FOLDER_OR_JSON [--label TEXT] [--corner tt]`."""

import argparse
import json
import math
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ORDER = ["ring", "reference", "spine", "dither"]
NAMES = {"ring": "ring", "reference": "reference buffer", "spine": "spine", "dither": "bang-bang dither"}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--label", default=None)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    run = pathlib.Path(arguments.run)
    found = [run] if run.is_file() else sorted(run.glob(f"spec/*/{arguments.corner}/noise/phase_noise.json"))
    if len(found) != 1:
        raise SystemExit(f"expected one phase_noise.json for {arguments.corner} under {run}, found {len(found)}")
    record = json.loads(found[0].read_text())
    sources = record["sources"]
    if not sources:
        raise SystemExit(f"{found[0]} holds no spectra")

    figure, axes = plt.subplots(figsize=(6, 4))
    for name in [name for name in ORDER if name in sources] + [name for name in sources if name not in ORDER]:
        entry = sources[name]
        frequency = numpy.array(entry["frequency_hz"])
        power = (2 * math.pi * entry["carrier_hz"]) ** 2 * numpy.array(entry["psd_s2_hz"]) / 2
        level = 10 * numpy.log10(numpy.maximum(power, 1e-30))
        axes.semilogx(frequency, level, label=f"{NAMES.get(name, name)}, {entry['rms_ps']:.3f} ps rms")
    axes.axvspan(1e6, 150e6, color="0.92", zorder=0)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at CKOUT (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    label = arguments.label or str(run)
    axes.set_title(f"Phase noise by source at {arguments.corner}, estimate from .noise and kicks\n"
                   f"each source alone, rms over 1 to 150 MHz (shaded)\n"
                   f"run {label}, made by doc/phase_noise.py", fontsize=8)
    figure.tight_layout()
    figure.savefig(HERE / "phase_noise.png", dpi=90)


if __name__ == "__main__":
    main()
