"""Makes the datasheet plots from bench runs: `python3 doc/plots.py RUN_FOLDER [--label TEXT]`.

RUN_FOLDER is a signoff run or sim folder such as build/signoff/mdll or build/signoff/mdll.sim.dl.
The tuning curves come from the dl bench's printed band edges and the lock transient from the loop
bench's phase_error.txt. Each plot names the run it came from, by its label or else its folder.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent


def printed(log):
    values = {}
    for line in log.read_text().splitlines():
        hit = re.match(r"^(\w+) = (\S+)$", line.strip())
        if hit:
            values[hit.group(1)] = float(hit.group(2))
    return values


def tuning(runs, label):
    logs = sorted(runs.glob("spec/dl/*/command.log"))
    if not logs:
        return False
    figure, axes = plt.subplots(figsize=(6, 4))
    plotted = 0
    for log in logs:
        values = printed(log)
        bands = sorted(int(key[4:-9]) for key in values if key.startswith("band") and key.endswith("_fast_ghz"))
        if not bands:
            continue
        plotted += 1
        fast = [values[f"band{band}_fast_ghz"] for band in bands]
        slow = [values[f"band{band}_slow_ghz"] for band in bands]
        line, = axes.plot(bands, fast, marker="o", markersize=3, label=log.parent.name)
        axes.plot(bands, slow, marker="v", markersize=3, color=line.get_color(), linestyle="--")
    if not plotted:
        plt.close(figure)
        return False
    axes.axhspan(2.4, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("band code (solid: fine 0, dashed: fine 1023)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title("Delay-line tuning, schematic (dl bench)", fontsize=10)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"run: {label or runs}", fontsize=6)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png", dpi=110)
    return True


def lock_transient(runs, label):
    files = sorted(runs.glob("spec/loop/*/phase_error.txt"))
    if not files:
        return False
    figure, axes = plt.subplots(figsize=(6, 4))
    for path in files:
        data = numpy.loadtxt(path)
        axes.plot(data[:, 0] * 1e9, data[:, 1] * 1e12, marker=".", markersize=3, label=path.parent.name)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error at the detector (ps)")
    # the free-running cycles before enable reach hundreds of ps and would hide the lock
    axes.set_ylim(-30, 30)
    axes.set_title("Lock, phase step and frequency step, schematic (loop bench)\n"
                   "cycles before enable run off the scale", fontsize=9)
    axes.legend(fontsize=7)
    figure.text(0.01, 0.01, f"run: {label or runs}", fontsize=6)
    figure.tight_layout()
    figure.savefig(HERE / "lock.png", dpi=110)
    return True


if __name__ == "__main__":
    arguments = sys.argv[1:]
    label = None
    if "--label" in arguments:
        at = arguments.index("--label")
        label = " ".join(arguments[at + 1:at + 2])
        del arguments[at:at + 2]
    if not arguments:
        sys.exit("usage: python3 doc/plots.py RUN_FOLDER [RUN_FOLDER ...] [--label TEXT]")
    made = []
    for folder in arguments:
        runs = pathlib.Path(folder)
        if tuning(runs, label):
            made.append("tuning.png")
        if lock_transient(runs, label):
            made.append("lock.png")
    if not made:
        sys.exit("no dl or loop runs found")
    print("wrote " + " ".join(made))
