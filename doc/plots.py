"""Makes the datasheet plots from bench runs: `python3 doc/plots.py RUN_FOLDER [--label TEXT]`.

RUN_FOLDER is a signoff run or sim folder such as build/signoff/mdll or build/signoff/mdll.sim.dl.
The tuning curves come from the dl bench's printed band edges and the lock transient from the loop
bench's lock and step runs, with the model beside them. Each plot names the run it came from, by
its label or else its folder.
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
    folders = sorted(path.parent for path in runs.glob("spec/loop/*/phase_error_lock.txt"))
    if not folders:
        return False
    figure, panels = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axes, name, title in zip(panels, ("lock", "steps"), ("lock run", "step run")):
        for index, folder in enumerate(folders):
            colour = f"C{index}"
            for suffix, style, who in (("", "-", "transistors"), ("_model", "--", "model")):
                path = folder / f"phase_error_{name}{suffix}.txt"
                if path.is_file():
                    data = numpy.loadtxt(path, ndmin=2)
                    axes.plot(numpy.arange(len(data)), data[:, 1] * 1e12, style, color=colour, marker=".",
                              markersize=2, linewidth=0.8, label=f"{folder.name} {who}")
        axes.set_xlabel("reference cycle")
        axes.set_title(title, fontsize=9)
        # the free-running cycles before enable reach hundreds of ps and would hide the lock
        axes.set_ylim(-30, 30)
    panels[0].set_ylabel("phase error at the detector (ps)")
    panels[1].legend(fontsize=6)
    figure.suptitle("Loop bench, schematic, with the model through the same schedule; "
                    "cycles before enable run off the scale", fontsize=9)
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
