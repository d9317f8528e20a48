"""Random-jitter sources of the ring, the reference buffer and the spine, estimated from ngspice runs."""

import json
import math
import os
import re
import subprocess
import sys
import threading
import time

import numpy as np

import measure
import refbuf
import spicerun
import spine

sys.path.insert(0, str(spicerun.ROOT))
from model import jitter  # noqa: E402

# codes near 3.2 GHz when the caller gives none (the loop bench's preset bands, mid fine code)
PRESET_BAND = {"tt": 3, "ss": 0, "ff": 7}
MID_FINE = 512
CODE_OHMS = 1000

# ring nodes in the order the edge travels, each driven from the one before it
RING_NODES = ["fb", "xmux.n_fb", "lin", "xline.n1", "xline.n2", "xline.n3", "lout",
              "xline.xtap.m1", "xline.xtap.m2"]

# The loads of LOUT stop at the first spine segment. The rest of the spine is two stages away from
# the ring and costs most of the run time.
RING = """
.option rshunt=1e12
{initial}
Vsupply vdd 0 {{vdd}}
Vground vss 0 0

* mux held on the feedback path
Vsel sel_source 0 0
Rsel sel_source sel {ohms}
Vselb selb_source 0 {{vdd}}
Rselb selb_source selb {ohms}
Vref ref_source 0 0
Rref ref_source ref {ohms}
Ven en_source 0 0
Ren en_source en {ohms}

{codes}

Xmux ref fb sel selb lin vdd vss nandmux
Xline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dline
Xdiv lout ref en div_sel div_selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd vss div8sel
Xtappd lout fbpd vdd vss fbtap
Xpd ref fbpd early vdd vss bbpd
Xdrv lout drv vdd vss outdrv
Xseg drv seg vdd vss spine_seg
{extra}
"""

# The .noise decks of the ring leave out the loads of LOUT and FB. Their operating points took most
# of the bench's time, and the loads' own noise enters at nodes that are not the ring's.
RING_ALONE = ["Xdiv", "Xtappd", "Xpd", "Xdrv", "Xseg"]

# Reference buffer as in its own bench: 50 ohm source, mux on the reference path, one line stage
# and the detector clock.
REFBUF = """
.option rshunt=1e12
{initial}
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vref source 0 {source}
Rsource source refin 50
Crefin refin vss {{0.15f*kc}}
Xbuf refin refb vdd vss refbuf
Rsel vdd sel 1k
Rselb selb vss 1k
Rfb fb vss 1k
Xmux refb fb sel selb lin vdd vss nandmux
Vcode code_source 0 0
Rcode code_source code 1k
Xstage lin lout code code code code vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage
Rdata d vss 1k
Xpd refb d early vdd vss bbpd
{extra}
"""
REFBUF_NODES = [("xbuf.mid1", "refin"), ("xbuf.mid2", "xbuf.mid1"), ("xbuf.mid3", "xbuf.mid2"),
                ("refb", "xbuf.mid3")]

# Spine fed with LOUT-like edges through 1 kohm; the segments after the first are alike, so the
# first one stands for all eight.
SPINE = """
{initial}
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vin lout_source 0 {source}
Rin lout_source lout 1k
Xspine lout ckout vdd vss spine
{extra}
"""
SPINE_NODES = [("xspine.xdrv.mid", "lout", 1), ("xspine.s0", "xspine.xdrv.mid", 1),
               ("xspine.xseg1.a", "xspine.s0", 8), ("ckout", "xspine.s8", 1)]
LOUT_EDGE_S = 45e-12

# .noise at held (input, output) pairs
NOISE_SWEEP = "dec 5 1e3 1e13"
# Newton from the zero start never converges on these decks, so each operating point goes straight
# to gmin stepping. Every held point and stage load came out within 1e-4 of the full path, for
# 23% less CPU (the decks of a model bench run at tt on commit 5cde739, by hand).
OP_OPTIONS = "noopiter"
WHITE_FROM_HZ = 1e8
LOAD_HZ = 1e8

# kicks
SETTLE_CYCLES = 3
UNKICKED_CYCLES = 6
KICK_SPACING_CYCLES = 1.25
KICK_VOLTS = 0.02
KICK_CHARGE_LIMITS_C = (0.005e-15, 1e-15)
KICK_WIDTH_S = 2e-12
# Offsets from the node's own crossing, in transition times (vdd over the slew). Each kick stands for
# an equal share of a window 1.5 transition times wide, outside which the sensitivity is small.
KICK_OFFSETS = (-0.5, 0.0)
KICK_WINDOW = 1.5
RING_MAXSTEP = "2p"
OUTPUT_HZ = 3.2e9
RUN_CYCLES = 64000

# shunt-capacitor nodes of the line, whose flicker grows with the band's load
SHUNT_NODES = ("xline.n1", "xline.n2", "xline.n3", "lout")
BANDS = 16
LOAD_LEVELS = (0.0, 0.25, 0.5, 0.75, 1.0)
# Supply switching noise is not a random source of this row, so sigma_sw of the relation is zero.
SWITCHING_SIGMA_S = 0.0
NOISE_RUNS = ("stage_loads", "refbuf_edges", "spine_edges")

# The model bench sets this when its fit fails, so that no further noise deck starts.
STOPPED = threading.Event()


def go_on(name):
    if STOPPED.is_set():
        raise spicerun.BenchError(f"{name}: not started, because the bench is stopping")


def run(corner, name, text, stop_s):
    go_on(name)
    return spicerun.run(corner, name, text, stop_s)


class Noise:
    """Noise current of a node held at bias points, each a (driver input, node) voltage pair.

    white is in A^2/Hz and flicker in A^2 (S = white + flicker / f), current_a is the DC current
    into the holding source and load_f the node capacitance, all one entry a point.
    """

    def __init__(self, node, points, white, flicker, current, load):
        self.node = node
        self.points = [tuple(point) for point in points]
        self.white = np.asarray(white, dtype=float)
        self.flicker = np.asarray(flicker, dtype=float)
        self.current_a = np.asarray(current, dtype=float)
        self.load_f = np.asarray(load, dtype=float)


def fit_density(frequency, density):
    """Least-squares fit of S(f) = white + flicker / f, weighted to relative error."""
    inside = (frequency >= 1e3) & (frequency <= 1e9)
    if np.count_nonzero(inside) < 4:
        raise spicerun.BenchError("too few noise points for the fit")
    f, s = frequency[inside], density[inside]
    matrix = np.column_stack([np.ones_like(f), 1 / f]) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)
    high = density[frequency >= WHITE_FROM_HZ]
    if white <= 0 and high.size:
        white = float(np.min(high))
    return max(white, 0.0), max(flicker, 0.0)


def cut_netlist(corner, circuit, levels, node, driver_input, successor=None):
    """Flat nominal netlist in which every gate on the driver's input goes to the held node instead.

    With a successor, the gates on it go to a node held low, so the chain after the node under
    test ends one stage later.
    """
    library = corner.netlist.read_text() + "\n" + "".join(spicerun.level(name).read_text() + "\n" for name in levels)
    flat = spicerun.flatten(library, spicerun.instances(circuit), 0)
    lines, cut = [], 0
    for line in flat.splitlines():
        words = line.split()
        if words and words[0][0].lower() == "n" and words[2] in (driver_input, successor):
            cut += words[2] == driver_input
            words[2] = "hold" if words[2] == driver_input else "held_low"
            line = " ".join(words)
        lines.append(line)
    if not cut:
        raise spicerun.BenchError(f"no gate on {driver_input} to hold for the noise of {node}")
    if not any(node in line.split()[1:5] for line in lines if line.split()[0][0].lower() == "n"):
        raise spicerun.BenchError(f"no device drives {node}")
    # The operating point needs a firmer shunt than the transients, because the gate-capacitor
    # devices of the line leave internal nodes singular at the first iteration.
    rest = [line for line in circuit.splitlines() if line.strip() and line.strip()[0].lower() not in "x."]
    rest += [f".option rshunt=1e9 {OP_OPTIONS}", "Vheld_low held_low 0 dc 0"]
    return spicerun.merge_parallel("\n".join(lines)) + "\n" + "\n".join(rest) + "\n"


def node_noise(corner, tag, circuit, levels, node, driver_input, points, successor=None):
    """.noise of one node at each (driver input, node) pair of the transient.

    The driver's input is held at the pair's input voltage and the node at its own by a source,
    so a driver past its trip point still carries the current it had in the transient, with its
    flicker. The noise is the current in that source, read through a 1 ohm transresistance.
    """
    body = cut_netlist(corner, circuit, levels, node, driver_input, successor)
    body += f"Vhold hold 0 dc 0\nVnode {node} 0 dc 0 ac 1\nHsense sense 0 Vnode 1\n"
    name = f"noise_{tag}_{node.replace('.', '_')}"
    spectra, currents, loads = noise_points(corner, name, body, points)
    white, flicker = [], []
    for index, (frequency, density) in enumerate(spectra):
        if not np.all(density > 0):
            raise spicerun.BenchError(f"{name}: point {index} gave no usable noise spectrum")
        a, b = fit_density(frequency, density)
        white.append(a)
        flicker.append(b)
    return Noise(node, points, white, flicker, currents, loads)


def noise_points(corner, name, body, points):
    """One deck with .op, a one-point .ac for the node capacitance and .noise at every held pair."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, (input_v, node_v) in enumerate(points):
        control += [f"alter vhold dc = {input_v:.6f}",
                    f"alter vnode dc = {node_v:.6f}",
                    "op",
                    f"echo held_point{index}",
                    "print i(vnode)",
                    "destroy all",
                    f"ac lin 1 {LOAD_HZ:.6g} {LOAD_HZ:.6g}",
                    "print imag(v(sense))",
                    "destroy all",
                    f"noise v(sense) vnode {NOISE_SWEEP}",
                    "setplot previous",
                    f"wrdata point{index}.txt onoise_spectrum",
                    "destroy all"]
    control += [f"echo noise_points_done = {len(points)}"]
    text = f"{name}\n.include {corner.header}\n{body}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder, log, code = run_noise(corner, name, text)
    if "noise_points_done" not in log or code != 0:
        raise spicerun.BenchError(f"{name}: the noise analysis did not finish (exit {code}), "
                                  f"see {folder / (name + '.out')}")
    if re.search(r"operating point failed|no convergence", log, re.IGNORECASE):
        raise spicerun.BenchError(f"{name}: an operating point failed, see {folder / (name + '.out')}")
    spectra, currents, loads = [], [], []
    for index in range(len(points)):
        part = point_log(log, index)
        currents.append(printed(part, r"i\(vnode\)", name, index))
        loads.append(abs(printed(part, r"imag\(v\(sense\)\)", name, index)) / (2 * math.pi * LOAD_HZ))
        spectra.append(read_spectrum(folder / f"point{index}.txt"))
    return spectra, currents, loads


def point_log(log, index):
    """The part of the log that belongs to held point index."""
    marker = re.search(rf"^held_point{index}\s*$", log, re.MULTILINE)
    if not marker:
        return ""
    following = re.search(r"^held_point\d+\s*$", log[marker.end():], re.MULTILINE)
    return log[marker.end():marker.end() + following.start()] if following else log[marker.end():]


def printed(part, pattern, name, index):
    hit = re.search(rf"^{pattern}\s*=\s*(\S+)\s*$", part, re.MULTILINE | re.IGNORECASE)
    try:
        value = float(hit.group(1)) if hit else float("nan")
    except ValueError:
        value = float("nan")
    if not math.isfinite(value):
        raise spicerun.BenchError(f"{name}: no value of {pattern} printed for point {index}")
    return value


def run_noise(corner, name, text):
    """A .noise deck has no transient, so its completion shows in the echo at its end."""
    go_on(name)
    folder = corner.dir / "noise" / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("point*.txt"):
        stale.unlink()
    spicerun._spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    # reaped with wait4, so the model bench's fit running beside it is not counted here
    started = time.monotonic()
    with open(folder / f"{name}.out", "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    cpu_s = usage.ru_utime + usage.ru_stime
    with spicerun._TALLY:
        corner.cpu_s += cpu_s
        spent = corner.runs.setdefault(name, {"cpu_s": 0.0, "wall_s": 0.0, "sim_ns": 0.0, "points": 0})
        spent["cpu_s"] += cpu_s
        spent["wall_s"] += time.monotonic() - started
    log = (folder / f"{name}.out").read_text(errors="replace")
    for pattern in (r"Fatal error", r"could not find a valid modelname", r"Unable to open input file",
                    r"^\s*Error"):
        hit = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if hit:
            raise spicerun.BenchError(f"{name}: ngspice said '{hit.group(0).strip()}', see {folder / (name + '.out')}")
    return folder, log, os.waitstatus_to_exitcode(status)


def read_spectrum(path):
    """Frequency and output noise density (V/rtHz at the sense node, so A/rtHz) from one wrdata file."""
    if not path.is_file():
        raise spicerun.BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "onoise_spectrum"]:
        raise spicerun.BenchError(f"{path}: header is not frequency, onoise_spectrum")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spicerun.BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 8 or not np.all(np.isfinite(data)):
        raise spicerun.BenchError(f"{path}: not two finite columns")
    return data[:, 0], data[:, 1] ** 2


# transients

def crossing_table(wave, node, driver, vdd, after):
    """Crossings of a node at mid-rail after a time, each with its slew and its driver's input level."""
    time, values = wave["time"], wave[f"v({node})"]
    slope = np.gradient(values, time)
    table = {}
    for edge in ("rise", "fall"):
        times = measure.crossings(time, values, vdd / 2, edge)
        times = times[times > after]
        if times.size == 0:
            raise spicerun.BenchError(f"{node} has no {edge} crossing after {after * 1e9:.3f} ns")
        slews = np.abs(np.interp(times, time, slope))
        if np.any(slews <= 0):
            raise spicerun.BenchError(f"{node}: no slew at a {edge} crossing")
        table[edge] = (times, slews, np.interp(times, time, wave[f"v({driver})"]))
    return table


def first_passage(white, flicker, current, vdd, slew):
    """Timing variance of one crossing and its flicker coefficient, from the node's noise at the crossing.

    White current noise integrates on C_L over the time the node takes from its rail to mid-rail,
    which gives dv^2, and the first-passage relation turns that into time. I_L is the held
    source's current at the crossing, the driver's own, and C_L follows from it and the slew.
    """
    window = vdd / 2 / slew
    current = abs(current)
    load = current / slew
    dv2 = white / 2 * window / load ** 2
    return jitter.first_passage_variance(dv2, load, current), flicker * (window / current) ** 2


def crossing_points(table, vdd):
    """The (driver input, node) pair at the node's first rising and first falling crossing."""
    return [(float(table[edge][2][0]), vdd / 2) for edge in ("rise", "fall")]


def chain_sigma(noises, crossings, vdd, weights, path):
    """Per-edge white sigma and flicker coefficient of a buffer chain, each node's edges averaged.

    Each node's noise is held at its rising crossing (point 0) and its falling one (point 1).
    """
    variance, flicker, nodes = 0.0, 0.0, {}
    for noise, weight in zip(noises, weights):
        table = crossings[noise.node]
        parts = [first_passage(noise.white[index], noise.flicker[index], noise.current_a[index], vdd, table[edge][1][0])
                 for index, edge in enumerate(("rise", "fall"))]
        variance += weight * np.mean([part[0] for part in parts])
        flicker += weight * np.mean([part[1] for part in parts])
        nodes[noise.node] = {"weight": weight, "points_v": noise.points, "load_f": list(noise.load_f),
                             "current_a": list(noise.current_a), "white_a2_hz": list(noise.white),
                             "flicker_a2": list(noise.flicker),
                             "first_passage_sigma_fs": math.sqrt(np.mean([part[0] for part in parts])) * 1e15,
                             "slew_v_per_ps": [float(table[edge][1][0]) * 1e-12 for edge in ("rise", "fall")]}
    path.write_text(json.dumps(nodes, indent=1) + "\n")
    return math.sqrt(variance), flicker


def ring_circuit(corner, band, fine, extra=""):
    return RING.format(initial=".ic v(lin)=0", ohms=CODE_OHMS, codes=spine.code_sources(band, fine), extra=extra)


def ring_run(corner, name, circuit, stop_s):
    vectors = [f"v({node})" for node in RING_NODES]
    control = spicerun.tran("0.5p", f"{stop_s:.6e}", vectors, maxstep=RING_MAXSTEP, uic=True)
    text = spicerun.deck(corner, circuit, control, levels=("dline",), merge=True, title=f"noise bench {name}")
    folder, _ = run(corner, name, text, stop_s)
    return measure.read_wrdata(folder / "wave.txt")


def fb_edges(wave, vdd):
    rises = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    return np.sort(np.concatenate([rises, falls]))


def kick_schedule(crossings, period, start, vdd):
    """Kick times near each node's rising and falling crossing of the unkicked ring, one kick a slot.

    The unkicked crossings repeat every period, so they are carried forward from the short run.
    Each kick goes to the earliest crossing that is at least KICK_SPACING_CYCLES after the kick
    before, whichever node it is on, which keeps the kicked runs as short as the spacing allows.
    """
    pending = []
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            first = crossings[node][edge][0][-1]
            transition = vdd / crossings[node][edge][1][-1]
            pending += [(node, edge, offset, first + offset * transition, transition) for offset in KICK_OFFSETS]
    kicks, last = [], start - period
    while pending:
        earliest = last + KICK_SPACING_CYCLES * period
        times = [crossing + period * math.ceil((earliest - crossing) / period) for *_, crossing, _ in pending]
        index = int(np.argmin(times))
        node, edge, offset, _, transition = pending.pop(index)
        last = times[index]
        kicks.append({"node": node, "edge": edge, "offset": offset, "time": last, "transition": transition})
    return kicks


def kick_sources(kicks, sign):
    """One PWL current source a kicked node. A sign of 0 gives the unkicked twin with the same time points."""
    lines = []
    for node in dict.fromkeys(kick["node"] for kick in kicks):
        points = ["0 0"]
        for kick in (k for k in kicks if k["node"] == node):
            peak = sign * 2 * kick["charge"] / KICK_WIDTH_S
            begin = kick["time"] - KICK_WIDTH_S / 2
            points += [f"{begin:.6e} 0", f"{begin + KICK_WIDTH_S / 2:.6e} {peak:.6e}",
                       f"{begin + KICK_WIDTH_S:.6e} 0"]
        lines.append(f"Ikick_{node.replace('.', '_')} 0 {node} PWL({' '.join(points)})")
    return "\n".join(lines)


def kick_shifts(base, kicked, kicks, period):
    """Shift of the later FB edges that each kick causes, against the unkicked twin's edges.

    Each kick's shift is the step in the mean shift between the settled edges before it and
    after it, so what is left of a drift between the runs cancels.
    """
    base, kicked = np.asarray(base), np.asarray(kicked)
    count = min(base.size, kicked.size)
    if abs(base.size - kicked.size) > 1 or count < 2 * len(kicks):
        raise spicerun.BenchError(f"FB edge counts {base.size} and {kicked.size} do not pair")
    base, kicked = base[:count], kicked[:count]
    shift = kicked - base
    if np.max(np.abs(shift)) > period / 4:
        raise spicerun.BenchError("the kicks moved FB by more than a quarter period")
    times = [kick["time"] for kick in kicks] + [base[-1] + period]
    levels = []
    for index in range(len(times)):
        start = times[index - 1] + 0.75 * period if index else times[0] - 1.5 * period
        inside = (base > start) & (base < times[index])
        if not np.any(inside):
            raise spicerun.BenchError(f"no settled FB edge before kick {index}")
        levels.append(np.mean(shift[inside]))
    return np.diff(levels)


def sensitivities(plus, minus, charges):
    """Impulse sensitivity (s/C) of each kick from the shifts of kicks of both signs against the twin.

    Half the difference keeps the linear part, so a shift common to both runs and the even-order
    part of the response cancel.
    """
    plus, minus, charges = (np.asarray(values, dtype=float) for values in (plus, minus, charges))
    if not (plus.shape == minus.shape == charges.shape) or np.any(charges <= 0):
        raise spicerun.BenchError("kick shifts and charges do not pair")
    return (plus - minus) / (2 * charges)


def edge_noise(kicks, window):
    """Per-edge white variance and flicker coefficients from each kick's sensitivity and held noise.

    A kick stands for a slot `window` transition times wide. White current of one-sided density S
    in a slot of width w with sensitivity g adds S / 2 g^2 w to the variance of its cycle, and the
    cycle has two ring edges. Flicker is slow against a transition, so within one node's edge the
    slots add in amplitude, and the node edges add in power. A cycle holds two ring edges, so the
    per-edge coefficient is a quarter of the cycle's. Returns the white variance per edge and the
    flicker coefficients of the shunt-capacitor nodes and of the rest.
    """
    white_cycle, parts = 0.0, {}
    for kick in kicks:
        width = window * kick["transition"]
        sensitivity = kick["sensitivity_s_per_c"]
        white_cycle += kick["white_a2_hz"] / 2 * sensitivity ** 2 * width
        key = (kick["node"], kick["edge"])
        parts[key] = parts.get(key, 0.0) + sensitivity * math.sqrt(kick["flicker_a2"]) * width
    shunt = sum(part ** 2 for (node, _), part in parts.items() if node in SHUNT_NODES) / 4
    other = sum(part ** 2 for (node, _), part in parts.items() if node not in SHUNT_NODES) / 4
    return white_cycle / 2, shunt, other


def ring_sources(corner, band, fine, figures):
    vdd = corner.vdd

    # short unkicked run for the period, the crossings, their slews and the bias pairs
    stop = (SETTLE_CYCLES + UNKICKED_CYCLES + 1) / 2.4e9
    base = ring_run(corner, "ring_unkicked", ring_circuit(corner, band, fine), stop)
    rises = measure.crossings(base["time"], base["v(fb)"], vdd / 2, "rise")
    if rises.size < SETTLE_CYCLES + 4:
        raise spicerun.BenchError(f"the ring does not run ({rises.size} FB rises)")
    period = float(np.mean(np.diff(rises[SETTLE_CYCLES:])))
    settle = rises[SETTLE_CYCLES - 1]
    drivers = {node: RING_NODES[index - 1] for index, node in enumerate(RING_NODES)}
    crossings = {node: crossing_table(base, node, drivers[node], vdd, settle) for node in RING_NODES}
    kicks = kick_schedule(crossings, period, settle + 1.5 * period, vdd)
    last = base["time"][-1]
    for kick in kicks:
        moved = kick["time"] - period * math.ceil((kick["time"] - last) / period)
        kick["input_v"] = float(np.interp(moved, base["time"], base[f"v({drivers[kick['node']]})"]))
        kick["node_v"] = float(np.interp(moved, base["time"], base[f"v({kick['node']})"]))

    # .noise at each kick's own pair, the driver's input and the node both held
    circuit_noise = RING.format(initial="", ohms=CODE_OHMS, codes=spine.code_sources(band, fine), extra="")
    circuit_noise = "\n".join(line for line in circuit_noise.splitlines()
                              if not any(line.startswith(name + " ") for name in RING_ALONE))
    noises = {}
    for node in RING_NODES:
        own = [kick for kick in kicks if kick["node"] == node]
        successor = RING_NODES[(RING_NODES.index(node) + 1) % len(RING_NODES)]
        noise = node_noise(corner, "ring", circuit_noise, ("dline",), node, drivers[node],
                           [(kick["input_v"], kick["node_v"]) for kick in own], successor)
        noises[node] = noise
        for kick, white, flicker, current, load in zip(own, noise.white, noise.flicker, noise.current_a, noise.load_f):
            kick.update(white_a2_hz=float(white), flicker_a2=float(flicker), current_a=float(current),
                        load_f=float(load))
        crossing_load = np.mean([kick["load_f"] for kick in own if kick["offset"] == 0.0])
        for kick in own:
            kick["charge"] = float(np.clip(KICK_VOLTS * crossing_load, *KICK_CHARGE_LIMITS_C))

    # the unkicked twin and the kicks of both signs, equal in length and in PWL time points
    stop = kicks[-1]["time"] + 2 * period
    edges = {}
    for name, sign in (("ring_twin", 0), ("ring_kicked_plus", 1), ("ring_kicked_minus", -1)):
        wave = ring_run(corner, name, ring_circuit(corner, band, fine, kick_sources(kicks, sign)), stop)
        found = fb_edges(wave, vdd)
        edges[sign] = found[found > settle]
    plus = kick_shifts(edges[0], edges[1], kicks, period)
    minus = kick_shifts(edges[0], edges[-1], kicks, period)
    gains = sensitivities(plus, minus, [kick["charge"] for kick in kicks])
    for kick, shift_plus, shift_minus, gain in zip(kicks, plus, minus, gains):
        kick.update(shift_plus_fs=shift_plus * 1e15, shift_minus_fs=shift_minus * 1e15, sensitivity_s_per_c=gain)
    white_variance, flicker_shunt, flicker_other = edge_noise(kicks, KICK_WINDOW / len(KICK_OFFSETS))

    # the first-passage relation at the crossings, as a check on the kicks
    passage = {}
    for node in RING_NODES:
        parts = [first_passage(kick["white_a2_hz"], kick["flicker_a2"], kick["current_a"], vdd,
                               crossings[node][kick["edge"]][1][0])[0]
                 for kick in kicks if kick["node"] == node and kick["offset"] == 0.0]
        passage[node] = float(np.mean(parts))
    record = {"period_s": period, "band": band, "fine": fine, "kicks": kicks,
              "first_passage_sigma_fs": {node: math.sqrt(value) * 1e15 for node, value in passage.items()}}
    (corner.dir / "noise" / "ring.json").write_text(json.dumps(record, indent=1) + "\n")

    crossing_currents = [abs(kick["current_a"]) for kick in kicks if kick["offset"] == 0.0]
    asymmetry = np.sqrt(np.mean((plus + minus) ** 2) / np.mean((plus - minus) ** 2))
    figures.update({
        "ring_band": band, "ring_fine": fine, "ring_ghz": 1e-9 / period, "kicks": len(kicks),
        "kick_charge_min_fc": min(kick["charge"] for kick in kicks) * 1e15,
        "kick_charge_max_fc": max(kick["charge"] for kick in kicks) * 1e15,
        "kick_shift_max_fs": float(np.max(np.abs(np.concatenate([plus, minus])))) * 1e15,
        "kick_asymmetry_pct": float(asymmetry) * 100,
        "ring_edge_sigma_fs": math.sqrt(white_variance) * 1e15,
        "ring_edge_sigma_fp_fs": math.sqrt(sum(passage.values())) * 1e15,
        "ring_flicker_fs2": (flicker_shunt + flicker_other) * 1e30,
        "ring_flicker_line_fs2": flicker_shunt * 1e30,
        "ring_crossing_current_min_ua": min(crossing_currents) * 1e6,
        "ring_node_cap_min_ff": min(kick["load_f"] for kick in kicks) * 1e15,
        "ring_node_cap_max_ff": max(kick["load_f"] for kick in kicks) * 1e15,
    })
    return math.sqrt(white_variance), flicker_shunt, flicker_other, 2 / period


# band loads of one line stage, for the shunt-capacitor relation

STAGE_LOADS = """
Vsupply vdd 0 {{vdd}}
Vground vss 0 0
Vin in 0 dc 0
{fine}
{stages}
"""


def stage_loads(corner, fine):
    """Capacitance of a line stage's output in every band, averaged over the output swing.

    Each band has its own stage, driving the next stage as in the line, with the output held by
    a source that reads the current of a one-point .ac. The input sits at vdd less the output, as
    it roughly does through an edge.
    """
    fine_lines = [f"Vfine{bit} fine{bit} 0 {'{vdd}' if (fine >> bit) & 1 else '0'}" for bit in range(spine.FINE_BITS)]
    fine_nets = " ".join(f"fine{bit}" for bit in reversed(range(spine.FINE_BITS)))
    stages = []
    for band in range(BANDS):
        bits = " ".join("vdd" if (band >> bit) & 1 else "vss" for bit in reversed(range(4)))
        stages += [f"Xload{band} in out{band} {bits} {fine_nets} vdd vss sci_stage",
                   f"Xnext{band} out{band} next{band} {bits} {fine_nets} vdd vss sci_stage",
                   f"Vout{band} out{band} 0 dc 0 ac 1"]
    body = STAGE_LOADS.format(fine="\n".join(fine_lines), stages="\n".join(stages))
    control = []
    for index, level in enumerate(LOAD_LEVELS):
        control += [f"alter vin dc = {(1 - level) * corner.vdd:.6f}"]
        control += [f"alter vout{band} dc = {level * corner.vdd:.6f}" for band in range(BANDS)]
        control += [f"ac lin 1 {LOAD_HZ:.6g} {LOAD_HZ:.6g}", f"echo held_point{index}"]
        control += [f"print imag(i(vout{band}))" for band in range(BANDS)]
        control += ["destroy all"]
    control += [f"echo noise_points_done = {len(LOAD_LEVELS)}"]
    name = "stage_loads"
    text = (f"{name}\n.include {corner.header}\n.include {corner.netlist}\n.option rshunt=1e9 {OP_OPTIONS}\n{body}\n"
            ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    folder, log, code = run_noise(corner, name, text)
    if "noise_points_done" not in log or code != 0:
        raise spicerun.BenchError(f"{name}: the .ac runs did not finish (exit {code}), see {folder / (name + '.out')}")
    loads = np.array([[abs(printed(point_log(log, index), rf"imag\(i\(vout{band}\)\)", name, index))
                       for band in range(BANDS)] for index in range(len(LOAD_LEVELS))]) / (2 * math.pi * LOAD_HZ)
    return np.trapezoid(loads, LOAD_LEVELS, axis=0) / (LOAD_LEVELS[-1] - LOAD_LEVELS[0])


def refbuf_sources(corner, figures):
    frequency = max(refbuf.FREQUENCIES)
    stop = refbuf.FIRST_EDGE + 1 / frequency + refbuf.TAIL
    circuit = REFBUF.format(initial=".ic v(refb)=0 v(lin)=0 v(lout)={vdd} v(sel)={vdd} v(selb)=0",
                            source=f"PWL({refbuf.square_wave(corner.vdd, frequency)})", extra="")
    vectors = sorted({f"v({name})" for pair in REFBUF_NODES for name in pair})
    control = spicerun.tran("0.1p", f"{stop:.6e}", vectors, maxstep="1p", uic=True)
    folder, _ = run(corner, "refbuf_edges", spicerun.deck(corner, circuit, control, title="noise refbuf"),
                             stop)
    wave = measure.read_wrdata(folder / "wave.txt")
    crossings = {node: crossing_table(wave, node, driver, corner.vdd, refbuf.SETTLE) for node, driver in REFBUF_NODES}
    # The gates on each held node go to a node held low, because the detector clocked from REFB has
    # no operating point with REFB held at mid-rail. The first-passage relation needs the driver's
    # current only, so the capacitance they leave out is not used.
    circuit_noise = REFBUF.format(initial="", source="dc 0", extra="")
    noises = [node_noise(corner, "refbuf", circuit_noise, (), node, driver, crossing_points(crossings[node], corner.vdd),
                         node) for node, driver in REFBUF_NODES]
    sigma, flicker = chain_sigma(noises, crossings, corner.vdd, [1] * len(noises), corner.dir / "noise" / "refbuf.json")
    figures.update({"ref_sigma_fs": sigma * 1e15, "ref_flicker_fs2": flicker * 1e30})
    return sigma, flicker


def spine_sources(corner, figures):
    half = 0.5 / OUTPUT_HZ
    first = 300e-12
    points = [(0.0, 0.0), (first, 0.0), (first + LOUT_EDGE_S, corner.vdd), (first + half, corner.vdd),
              (first + half + LOUT_EDGE_S, 0.0)]
    source = "PWL(" + " ".join(f"{time_s:.6e} {value:.6g}" for time_s, value in points) + ")"
    stop = first + half + 400e-12
    circuit = SPINE.format(initial="", source=source, extra="")
    vectors = sorted({f"v({name})" for node, driver, _ in SPINE_NODES for name in (node, driver)})
    control = spicerun.tran("0.5p", f"{stop:.6e}", vectors, maxstep="1p")
    text = spicerun.deck(corner, circuit, control, levels=("spine",), merge=True, title="noise spine")
    folder, _ = run(corner, "spine_edges", text, stop)
    wave = measure.read_wrdata(folder / "wave.txt")
    crossings = {node: crossing_table(wave, node, driver, corner.vdd, first / 2) for node, driver, _ in SPINE_NODES}
    # gates on the held node cut as in the reference buffer
    circuit_noise = SPINE.format(initial="", source="dc 0", extra="")
    noises = [node_noise(corner, "spine", circuit_noise, ("spine",), node, driver,
                         crossing_points(crossings[node], corner.vdd), node)
              for node, driver, _ in SPINE_NODES]
    sigma, flicker = chain_sigma(noises, crossings, corner.vdd, [weight for _, _, weight in SPINE_NODES],
                                 corner.dir / "noise" / "spine.json")
    figures.update({"spine_sigma_fs": sigma * 1e15, "spine_flicker_fs2": flicker * 1e30})
    return sigma, flicker


# results

def sources(corner, band=None, fine=None, seed=1):
    """NoiseSources for the plant at this corner, and the figures that made them.

    ngspice has no periodic noise analysis and its devices are silent in transient, so the figures
    are an estimate: device noise from .noise at the transient's own bias pairs, the ring's
    impulse sensitivity from small charge kicks in a transient, each band's figures from the
    shunt-capacitor relation with its stage load, and the first-passage relation for the
    reference buffer and the spine. The by-source jitter (rj_ring_ps, rj_ref_ps, rj_spine_ps) is
    each source alone at CKOUT from 1 to 150 MHz at the measured band, with the ring's error
    restarted at every injection and no loop.
    """
    band = PRESET_BAND.get(corner.process) if band is None else band
    if band is None:
        raise spicerun.BenchError(f"no preset band for process {corner.process}")
    fine = MID_FINE if fine is None else fine
    figures = {}
    (corner.dir / "noise").mkdir(parents=True, exist_ok=True)
    try:
        white_sigma, flicker_shunt, flicker_other, edge_rate = ring_sources(corner, band, fine, figures)
        loads = stage_loads(corner, fine)
        reference_sigma, _ = refbuf_sources(corner, figures)
        spine_sigma, _ = spine_sources(corner, figures)
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"noise: {error}") from None
    ratios = loads / loads[band]
    band_white, band_flicker = jitter.band_noise(white_sigma, flicker_other, flicker_shunt, SWITCHING_SIGMA_S, ratios)
    noise = jitter.NoiseSources(white_sigma, flicker_shunt + flicker_other, edge_rate, reference_sigma, spine_sigma,
                                band_white_s=band_white, band_flicker_s2=band_flicker)
    figures.update({"stage_load_min_ff": float(loads.min()) * 1e15, "stage_load_max_ff": float(loads.max()) * 1e15,
                    "band_m_min": float(ratios.min()), "band_m_max": float(ratios.max()),
                    "band_flicker_min_fs2": min(band_flicker) * 1e30, "band_flicker_max_fs2": max(band_flicker) * 1e30})
    spectra = jitter.by_source(noise, np.random.default_rng(seed), 1 / OUTPUT_HZ, RUN_CYCLES, band=band)
    for name, key in (("ring", "rj_ring_ps"), ("reference", "rj_ref_ps"), ("spine", "rj_spine_ps")):
        figures[key] = spectra[name].rms_s * 1e12
    figures["rj_sources_ps"] = jitter.combined_s(*(result.rms_s for result in spectra.values())) * 1e12
    # the ring's flicker alone, free of the loop's path, which the closed-loop shares are not
    alone = jitter.by_source(noise.flicker_only(), np.random.default_rng(seed), 1 / OUTPUT_HZ, RUN_CYCLES, band=band)
    figures["rj_ring_flicker_ps"] = alone["ring"].rms_s * 1e12
    for name, result in spectra.items():
        save_spectrum(corner, name, result)
    jitter_sources = noise.as_dict()
    jitter_sources.update(corner=corner.name, band=band, fine=fine, stage_load_f=[float(value) for value in loads],
                          estimate="from .noise and simulated sensitivities")
    (corner.dir / "noise" / "sources.json").write_text(json.dumps(jitter_sources, indent=1) + "\n")
    figures["noise_cpu_s"] = sum(spent["cpu_s"] for name, spent in corner.runs.items() if name in NOISE_RUNS
                                 or name.startswith(("noise_", "ring_")))
    return noise, figures


SPECTRUM_POINTS = 160


def save_spectrum(corner, name, result):
    """Add one source's time-error spectrum, on a log grid, to the run's phase_noise.json."""
    path = corner.dir / "noise" / "phase_noise.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    record = json.loads(path.read_text()) if path.is_file() else {"corner": corner.name, "sources": {}}
    frequency, psd = result.frequency_hz, result.psd_s2_hz
    edges = np.geomspace(1e5, frequency[-1], SPECTRUM_POINTS + 1)
    centres, values = [], []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (frequency >= low) & (frequency < high)
        if np.any(inside):
            centres.append(float(np.sqrt(low * high)))
            values.append(float(np.mean(psd[inside])))
    record["sources"][name] = {"rms_ps": result.rms_s * 1e12, "carrier_hz": result.carrier_hz,
                               "frequency_hz": centres, "psd_s2_hz": values}
    path.write_text(json.dumps(record) + "\n")
