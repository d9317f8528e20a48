"""ngspice runs for the command benches: deck assembly, mismatch, completion checks."""

import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEVELS = ROOT / "cells"

MISMATCH_SIGMA_V = 0.010
_TALLY = threading.Lock()
MISMATCH_SEEDS = list(range(1, 21))


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self):
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise BenchError("not run by signoff: missing " + " ".join(missing))
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.process = os.environ.get("SIGNOFF_PROCESS", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.kc = float(os.environ.get("SIGNOFF_KC", "1"))
        self.kr = float(os.environ.get("SIGNOFF_KR", "1"))
        self.kw = float(os.environ.get("SIGNOFF_KW", "1"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.cpu_s = 0.0
        self.sim_ns = 0.0
        self.points = 0
        self.runs = {}


def level(name):
    path = LEVELS / f"{name}.sp"
    if not path.is_file():
        raise BenchError(f"missing level {path}")
    return path


# netlist flattening, used to give every device its own threshold offset

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subckts(text):
    subckts, current, body = {}, None, []
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = (words[1].lower(), [w.lower() for w in words[2:]])
            body = []
        elif key == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            subckts[current[0]] = (current[1], body)
            current = None
        elif current is not None:
            body.append(line)
    if current is not None:
        raise BenchError(f"subckt {current[0]} has no .ends")
    return subckts


_NODE_COUNT = {"n": 4, "r": 2, "c": 2, "m": 4}


def _flatten(line, subckts, path, nodemap, out):
    words = line.split()
    kind = words[0][0].lower()
    def local(node):
        if node.lower() in nodemap:
            return nodemap[node.lower()]
        return node.lower() if not path or node == "0" else f"{path}.{node}".lower()

    if kind == "x":
        params = [w for w in words[1:] if "=" in w]
        if params:
            raise BenchError(f"subckt parameters are not used in this project: {line}")
        name = words[-1].lower()
        if name not in subckts:
            raise BenchError(f"unknown subckt {name}")
        ports, body = subckts[name]
        nodes = words[1:-1]
        if len(nodes) != len(ports):
            raise BenchError(f"{words[0]}: {len(nodes)} nodes for {len(ports)} ports of {name}")
        inner = {port: local(node) for port, node in zip(ports, nodes)}
        inner["0"] = "0"
        for child in body:
            _flatten(child, subckts, f"{path}.{words[0].lower()}".lstrip("."), inner, out)
        return
    if kind not in _NODE_COUNT:
        raise BenchError(f"device kind {kind} not handled in flattening: {line}")
    count = _NODE_COUNT[kind]
    nodes = [local(node) for node in words[1:1 + count]]
    name = words[0][0] + (path + "." + words[0]).replace(".", "_")
    out.append((kind, " ".join([name] + nodes + words[1 + count:])))


def flatten(text, top_lines, seed):
    """Expand top-level instances into devices; with seed > 0 give each transistor its own delvtrand."""
    subckts = parse_subckts(text)
    devices = []
    for line in top_lines:
        _flatten(line, subckts, "", {"0": "0"}, devices)
    rng = np.random.default_rng(seed) if seed > 0 else None
    lines = []
    for kind, line in devices:
        if kind == "n" and rng is not None:
            line += f" delvtrand={rng.normal(0.0, MISMATCH_SIGMA_V):.6f}"
        lines.append(line)
    return "\n".join(lines)


def merge_parallel(text):
    """Merge transistors that share all four nodes, model and every setting but nfin.

    Cells split some devices into repeated instances so that mismatch averages; in a nominal run
    such repeats are one device with their fins added, and merging them saves simulation time.
    """
    merged, order = {}, []
    others = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "n" or any(w.startswith("delvtrand") for w in words):
            others.append(line)
            continue
        settings = [w for w in words[6:] if not w.lower().startswith("nfin=")]
        fins = [int(w.split("=")[1]) for w in words[6:] if w.lower().startswith("nfin=")]
        if len(fins) != 1:
            raise BenchError(f"transistor without one nfin: {line}")
        key = tuple(words[1:6] + sorted(settings))
        if key not in merged:
            merged[key] = [words[0], 0, settings]
            order.append(key)
        merged[key][1] += fins[0]
    lines = others
    for key in order:
        name, fins, settings = merged[key]
        lines.append(" ".join([name] + list(key[:5]) + settings + [f"nfin={fins}"]))
    return "\n".join(lines)


def instances(text):
    """Top-level instance lines of a bench circuit, kept apart from its sources."""
    return [line for line in _logical_lines(text) if line[0].lower() == "x"]


# deck assembly and runs

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}
"""


def _spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    osdi = pathlib.Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        raise BenchError(f"missing {osdi}")
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=osdi))


def deck(corner, circuit, control, levels=(), seed=0, title="bench", merge=False):
    """A whole deck: header, cells, levels and the bench circuit, flattened when a seed is given.

    With merge, a nominal deck is flattened too and its repeated transistors merged.
    """
    level_text = "".join(level(name).read_text() + "\n" for name in levels)
    if seed <= 0 and merge:
        library = corner.netlist.read_text() + "\n" + level_text
        tops = instances(circuit)
        rest = "\n".join(line for line in circuit.splitlines() if line.strip() and line.strip()[0].lower() != "x")
        body = "* nominal, repeated transistors merged\n" + merge_parallel(flatten(library, tops, 0)) + "\n" + rest + "\n"
    elif seed <= 0:
        body = f".include {corner.netlist}\n" + "".join(f".include {level(n)}\n" for n in levels) + circuit
    else:
        library = corner.netlist.read_text() + "\n" + level_text
        tops = instances(circuit)
        rest = "\n".join(line for line in circuit.splitlines() if line.strip() and line.strip()[0].lower() != "x")
        body = f"* seed {seed}, delvtrand sigma {MISMATCH_SIGMA_V} V per transistor\n"
        body += flatten(library, tops, seed) + "\n" + rest + "\n"
    return f"{title}\n.include {corner.header}\n{body}\n.control\n{control}\n.endc\n.end\n"


def run(corner, name, text, stop_s):
    """Run one deck in its own folder and check that the transient reached stop_s."""
    folder = corner.dir / name
    folder.mkdir(parents=True, exist_ok=True)
    _spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    # The child is reaped here with wait4, so its own CPU time is counted even when other runs of
    # the same bench go side by side.
    log_path = folder / f"{name}.out"
    started = time.monotonic()
    with open(log_path, "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    wall_s = time.monotonic() - started
    log = log_path.read_text(errors="replace")
    cpu_s = usage.ru_utime + usage.ru_stime
    # A run taken again at a shorter step keeps the cost of every attempt under its name.
    with _TALLY:
        corner.cpu_s += cpu_s
        spent = corner.runs.setdefault(name, {"cpu_s": 0.0, "wall_s": 0.0, "sim_ns": 0.0, "points": 0})
        spent["cpu_s"] += cpu_s
        spent["wall_s"] += wall_s
    collapsed = re.search(r"Timestep too small.*", log)
    if collapsed:
        raise BenchError(f"{name}: ngspice said '{collapsed.group(0).strip()}', see {folder / (name + '.out')}")
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {proc.returncode}, see {folder / (name + '.out')}")
    for pattern in (r"^\s*Error", r"doAnalyses: TRAN:  Timestep too small", r"simulation\(s\) aborted",
                    r"Fatal error", r"could not find a valid modelname",
                    r"mismatched XSPICE/co-simulator", r"Unable to open input file"):
        hit = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if hit:
            raise BenchError(f"{name}: ngspice said '{hit.group(0).strip()}', see {folder / (name + '.out')}")
    end = re.search(r"^run_end\s*=\s*(\S+)", log, re.MULTILINE)
    points = re.search(r"^run_points\s*=\s*(\S+)", log, re.MULTILINE)
    if not end or not points:
        raise BenchError(f"{name}: the run did not report its end, see {folder / (name + '.out')}")
    if float(end.group(1)) < stop_s * (1 - 1e-6):
        raise BenchError(f"{name}: stopped at {float(end.group(1)):.4g} s of {stop_s:.4g} s")
    with _TALLY:
        corner.sim_ns += stop_s * 1e9
        corner.points += int(float(points.group(1)))
        spent.update(sim_ns=stop_s * 1e9, points=int(float(points.group(1))))
    return folder, log


def run_steps(corner, name, make_text, stop_s, steps):
    """Run with the first maximum step in steps, and again with the next one if the step collapses."""
    for index, step in enumerate(steps):
        try:
            return run(corner, name, make_text(step), stop_s)
        except BenchError as error:
            if "Timestep too small" not in str(error) or index == len(steps) - 1:
                raise
            print(f"{name}: time step collapsed at {step}, rerun with {steps[index + 1]}", file=sys.stderr)


END_REPORT = """let run_end = time[length(time) - 1]
let run_points = length(time)
print run_end
print run_points
"""


def tran(step, stop, vectors, data="wave.txt", maxstep=None, start=0, uic=False):
    """Control lines for one transient that writes the vectors and reports its end."""
    limit = f" {maxstep}" if maxstep else ""
    first = f" {start}" if (start or maxstep) else ""
    initial = " uic" if uic else ""
    # Only the written vectors are kept. A ring deck that kept every node held 3 to 4 GB by its
    # end, and eight such runs side by side outgrow the machine.
    return ("set wr_singlescale\nset wr_vecnames\n"
            f"save {' '.join(vectors)}\n"
            f"tran {step} {stop}{first}{limit}{initial}\n"
            f"wrdata {data} {' '.join(vectors)}\n" + END_REPORT)


def run_cocotb(sources, toplevel, test_module, folder, environment, results, what, parameters=None):
    """Build sources in Icarus under folder/build and run test_module's one cocotb test there, with
    the project's root and tb/ on its path. Fails unless that test passed and wrote results, a
    JSON file, which is returned read."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    if not shutil.which("iverilog"):
        raise BenchError("iverilog is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = pathlib.Path(results)
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_args=["-g2012"], build_dir=folder / "build",
                 parameters=parameters or {}, timescale=("1ps", "1ps"))
    # the runner hands its own sys.path to the simulator's Python
    for path in (ROOT, ROOT / "tb"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    xml = runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=folder / "build",
                      test_dir=folder, seed=1, extra_env=environment)
    tests, failures = get_results(pathlib.Path(xml))
    if tests != 1 or failures or not results.is_file():
        raise BenchError(f"the {what} in {folder} failed")
    return json.loads(results.read_text())


def report_runtime(corner, prefix=""):
    print(f"{prefix}sim_ns = {corner.sim_ns:.3f}")
    print(f"{prefix}points = {corner.points}")
    print(f"{prefix}cpu_s = {corner.cpu_s:.2f}")


def main(body):
    """Run a bench body with a Corner, and exit non-zero on any failure."""
    try:
        corner = Corner()
        body(corner)
        report_runtime(corner)
    except (BenchError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
