"""Writes the results tables of the README from a signoff run: `python3 doc/results.py build/signoff/mdll`."""

import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]

# CPU budgets a run from the architecture (Benches and sign-off); the loop's is its lock run, step
# run and block fit together
BUDGETS = {"loop": 1050, "model": 300, "dl": 150, "sel": 150, "spine": 300, "div": 60, "mux": 100, "bbpd": 80,
           "refbuf": 10, "logic": 60}


def limits():
    rows = {}
    data = tomllib.loads((ROOT / "signoff" / "mdll.limits.toml").read_text())
    for spec in data["spec"]:
        bound = []
        if "min" in spec:
            bound.append(f">= {spec['min']}")
        if "max" in spec:
            bound.append(f"<= {spec['max']}")
        rows[spec["name"]] = (spec["figure"], " and ".join(bound), spec.get("unit", ""), spec.get("stretch", False),
                              spec.get("corners", CORNERS))
    return rows


def values(run):
    table = {}
    with open(run / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            extra = " ".join(record["where"].split()[1:]).replace("temp=", "").replace(".0", "")
            key = corner + (f" {extra} C" if extra else "")
            table.setdefault(record["row"], {})[key] = (record["value"], record["netlist"])
    return table


def printed(run, figure):
    """A row's figure as each run of its bench printed it, for rows that signoff left unmeasured."""
    bench, name = figure.split(".", 1)
    table = {}
    for log in sorted(run.glob(f"spec/{bench}/*/command.log")):
        hit = re.search(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.MULTILINE)
        if hit:
            where = log.parent.name.replace("_temp_", " ").replace(".0", "")
            key = where + (" C" if " " in where else "")
            table[key] = (hit.group(1), "printed")
    return table


def runtimes(run, pattern="spec/*/*/command.log"):
    times = {}
    for log in sorted(run.glob(pattern)):
        # a fault's runs lie in faults/NAME/run/spec/BENCH/CORNER
        parts = log.parent.parent.relative_to(run).parts
        bench = parts[-1] if parts[0] == "spec" else f"{parts[1]} ({parts[-1]})"
        where = log.parent.name
        text = log.read_text()
        cpu = re.search(r"^cpu_s = (\S+)", text, re.MULTILINE)
        sim = re.search(r"^sim_ns = (\S+)", text, re.MULTILINE)
        # wall time from the run folder's file times: signoff writes the command first and the log last
        start = log.with_name("command.log.cmd")
        wall = f"{(log.stat().st_mtime - start.stat().st_mtime) / 60:.1f}" if start.is_file() else ""
        times.setdefault(bench, {})[where.replace("_temp_", " ").replace(".0", " C")] = (
            cpu.group(1) if cpu else ("failed" if "bench failed" in text else "no ngspice"), sim.group(1) if sim else "", wall)
    return times


def main(run):
    bounds, figures = limits(), values(run)
    print(f"Rows from `signoff run` in {run}; schematic unless the row says model. A row that signoff")
    print("left unmeasured, because some of its runs gave no value, shows what the other runs printed.\n")
    print("| row | figure | limit | tt | ss | ff |")
    print("|---|---|---|---|---|---|")
    for name, (figure, bound, unit, stretch, judged) in bounds.items():
        got = figures.get(name) or printed(run, figure)
        cells = []
        for corner in CORNERS:
            entries = [f"{value} ({where.split(' ', 1)[1]})" if " " in where else value
                       for where, (value, _) in sorted(got.items()) if where.split()[0] == corner]
            if corner not in judged:
                cells.append("not judged")
            else:
                cells.append(", ".join(entries) if entries else "not measured")
        label = f"{name} (stretch)" if stretch else name
        print(f"| {label} | {figure} | {bound} {unit} | " + " | ".join(cells) + " |")
    print("\nCPU seconds of ngspice, simulated ns and wall minutes of each bench run, from the same run, with")
    print("the architecture's CPU budget a run.\n")
    print("| bench | where | CPU s | budget CPU s | simulated ns | wall min |")
    print("|---|---|---|---|---|---|")
    for bench, places in runtimes(run).items():
        for where, (cpu, sim, wall) in places.items():
            print(f"| {bench} | {where} | {cpu} | {BUDGETS.get(bench, '')} | {sim} | {wall} |")
    faults = runtimes(run, "faults/**/command.log")
    if faults:
        print("\nThe planted faults' bench runs, as each bench printed its CPU seconds of ngspice.\n")
        print("| fault | where | CPU s | simulated ns | wall min |")
        print("|---|---|---|---|---|")
        for fault, places in faults.items():
            for where, (cpu, sim, wall) in places.items():
                print(f"| {fault} | {where} | {cpu} | {sim} | {wall} |")
    runs = loop_runs(run)
    if runs:
        print("\nThe loop bench's transistor runs, as it printed them (CPU s of that run's ngspice alone; the "
              "sweep is the enable sweep's decks, counted in enables).\n")
        print("| corner | run | reference cycles or enables | simulated ns | CPU s | wall min |")
        print("|---|---|---|---|---|---|")
        for row in runs:
            print("| " + " | ".join(row) + " |")


def loop_runs(run):
    """Each transistor run of the loop bench, as the bench printed it."""
    found = []
    for log in sorted(run.glob("spec/loop/*/command.log")):
        text = log.read_text()
        for name in ("lock", "steps", "supply", "loop", "sweep"):
            count = "enables" if name == "sweep" else "cycles"
            values = [re.search(rf"^{name}_run_{item} = (\S+)", text, re.MULTILINE)
                      for item in (count, "sim_ns", "cpu_s", "wall_s")]
            if all(values):
                cycles, sim, cpu, wall = (value.group(1) for value in values)
                found.append((log.parent.name, name, cycles, sim, cpu, f"{float(wall) / 60:.1f}"))
    return found


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 doc/results.py RUN_FOLDER")
    main(pathlib.Path(sys.argv[1]))
