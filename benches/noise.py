"""Random-jitter sources of the ring, the reference buffer and the spine, estimated from ngspice runs."""

import json
import math
import re
import resource
import subprocess
import sys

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
Xstage lin lout code code code code vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss sci_stage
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

# bias levels of a stage's input for .noise, as a share of vdd
LEVELS = [0.0, 0.3, 0.45, 0.6, 1.0]
NOISE_SWEEP = "dec 5 1e3 1e13"
WHITE_FROM_HZ = 1e8
NUDGE = 0.03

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


class Noise:
    """Node noise from .noise at a stage's bias points, as white and 1/f current densities."""

    def __init__(self, node, vdd, levels, white, flicker, load_f):
        self.node = node
        self.levels = np.asarray(levels) * vdd
        self.white = np.asarray(white)
        self.flicker = np.asarray(flicker)
        self.load_f = load_f

    def at(self, input_v):
        """White density (A^2/Hz) and flicker coefficient (A^2) at a driver input voltage."""
        return (np.interp(input_v, self.levels, self.white), np.interp(input_v, self.levels, self.flicker))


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
    rest += [".option rshunt=1e9", "Vheld_low held_low 0 dc 0"]
    return spicerun.merge_parallel("\n".join(lines)) + "\n" + "\n".join(rest) + "\n"


def node_noise(corner, tag, circuit, levels, node, driver_input, successor=None):
    """.noise of one node with its driver's input held at each bias level.

    The operating point at a level next to the trip point can fail in a high-gain chain. Such a
    level is run again 3% of vdd higher, then 3% lower, and the level used is kept.
    """
    body = cut_netlist(corner, circuit, levels, node, driver_input, successor)
    body += "Vhold hold 0 dc 0\nInoise 0 {0} dc 0 ac 1\n".format(node)
    name = f"noise_{tag}_{node.replace('.', '_')}"
    used = list(LEVELS)
    spectra = noise_levels(corner, name, body, node, used)
    for attempt, nudge in enumerate((NUDGE, -NUDGE)):
        missing = [index for index, spectrum in enumerate(spectra) if spectrum is None]
        if not missing:
            break
        tried = [LEVELS[index] + nudge for index in missing]
        again = noise_levels(corner, f"{name}_again{attempt + 1}", body, node, tried)
        for index, level, spectrum in zip(missing, tried, again):
            if spectrum is not None:
                used[index], spectra[index] = level, spectrum
    missing = [LEVELS[index] for index, spectrum in enumerate(spectra) if spectrum is None]
    if missing:
        raise spicerun.BenchError(f"{name}: no operating point at {missing} of vdd, nor {NUDGE} above or below")
    white, flicker, load = [], [], None
    for index, (frequency, current, voltage) in enumerate(spectra):
        if not np.all(current > 0):
            raise spicerun.BenchError(f"{name}: level {index} gave no usable noise spectrum")
        a, b = fit_density(frequency, current ** 2)
        white.append(a)
        flicker.append(b)
        if index == len(LEVELS) // 2:
            load = node_capacitance(name, frequency, voltage / current)
    return Noise(node, corner.vdd, used, white, flicker, load)


def noise_levels(corner, name, body, node, levels):
    """One deck that runs .noise at each level, and the spectra of those that found an operating point."""
    control = ["set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(levels):
        control += [f"alter vhold dc = {level * corner.vdd:.6f}",
                    "op",
                    f"echo operating_point_level{index}",
                    f"print v({node})",
                    "destroy all",
                    f"noise v({node}) inoise {NOISE_SWEEP}",
                    "setplot previous",
                    f"wrdata level{index}.txt inoise_spectrum onoise_spectrum",
                    "destroy all"]
    control += [f"echo noise_levels_done = {len(levels)}"]
    text = f"{name}\n.include {corner.header}\n{body}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n"
    folder, log, code = run_noise(corner, name, text)
    failed = len(re.findall(r"NOISE operating point failed", log))
    # ngspice ends a deck whose every analysis failed with exit 1 and skips the closing echo
    if ("noise_levels_done" not in log or code != 0) and not failed:
        raise spicerun.BenchError(f"{name}: the noise analysis did not finish (exit {code}), "
                                  f"see {folder / (name + '.out')}")
    spectra = [read_spectrum(folder / f"level{index}.txt") if (folder / f"level{index}.txt").is_file() else None
               for index in range(len(levels))]
    if failed != sum(spectrum is None for spectrum in spectra):
        raise spicerun.BenchError(f"{name}: {failed} failed operating points but "
                                  f"{sum(s is None for s in spectra)} missing spectra")
    # An operating point can also converge outside the rails: with the pmos-type fine loads of
    # commit 9c51163 (since taken back) gated by the held node, the node after LOUT read 1.75e16 V
    # at 45% of vdd at tt, and its spectrum was flat. Such a level counts as failed, so the caller
    # tries it nudged.
    for index, spectrum in enumerate(spectra):
        if spectrum is None:
            continue
        value = operating_point(log, index, node)
        if value is None:
            raise spicerun.BenchError(f"{name}: no operating point printed for level {index}")
        if not -0.1 * corner.vdd <= value <= 1.1 * corner.vdd:
            print(f"{name}: operating point of {value:.4g} V at level {index}, taken as failed", file=sys.stderr)
            spectra[index] = None
    return spectra


def operating_point(log, index, node):
    """The node's operating-point voltage that the deck printed before level index's .noise."""
    marker = re.search(rf"^operating_point_level{index}\s*$", log, re.MULTILINE)
    if not marker:
        return None
    following = re.search(r"^operating_point_level\d+\s*$", log[marker.end():], re.MULTILINE)
    part = log[marker.end():marker.end() + following.start()] if following else log[marker.end():]
    hit = re.search(rf"^v\({re.escape(node)}\)\s*=\s*(\S+)\s*$", part, re.MULTILINE | re.IGNORECASE)
    if not hit:
        return None
    try:
        return float(hit.group(1))
    except ValueError:
        return None


def node_capacitance(name, frequency, impedance):
    """Node capacitance where the impedance falls closest to 1/f, at the middle bias level."""
    slope = np.diff(np.log(impedance)) / np.diff(np.log(frequency))
    upper = frequency[1:] >= 1e8
    if not np.any(upper):
        raise spicerun.BenchError(f"{name}: no impedance points above 100 MHz")
    index = np.flatnonzero(upper)[np.argmin(np.abs(slope[upper] + 1))]
    if not -1.15 < slope[index] < -0.85:
        raise spicerun.BenchError(f"{name}: node impedance never falls as 1/f (best slope {slope[index]:.2f})")
    return 1 / (2 * math.pi * frequency[index + 1] * impedance[index + 1])


def run_noise(corner, name, text):
    """A .noise deck has no transient, so its completion shows in the echo at its end."""
    folder = corner.dir / "noise" / name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("level*.txt"):
        stale.unlink()
    spicerun._spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner.cpu_s += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = proc.stdout + proc.stderr
    (folder / f"{name}.out").write_text(log)
    for pattern in (r"Fatal error", r"could not find a valid modelname", r"Unable to open input file"):
        hit = re.search(pattern, log, re.MULTILINE | re.IGNORECASE)
        if hit:
            raise spicerun.BenchError(f"{name}: ngspice said '{hit.group(0).strip()}', see {folder / (name + '.out')}")
    return folder, log, proc.returncode


def read_spectrum(path):
    """Frequency, input-referred current and output voltage densities from one noise wrdata file."""
    if not path.is_file():
        raise spicerun.BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["frequency", "inoise_spectrum", "onoise_spectrum"]:
        raise spicerun.BenchError(f"{path}: header is not frequency, inoise_spectrum, onoise_spectrum")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise spicerun.BenchError(f"{path}: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 8 or not np.all(np.isfinite(data)):
        raise spicerun.BenchError(f"{path}: not three finite columns")
    return data[:, 0], data[:, 1], data[:, 2]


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


def first_passage(noise, vdd, slew, input_v):
    """Timing variance of one crossing and its flicker coefficient, from the node's .noise.

    White current noise integrates on C_L over the time the node takes from its rail to mid-rail,
    which gives dv^2, and the first-passage relation turns that into time.
    """
    white, flicker = noise.at(input_v)
    window = vdd / 2 / slew
    current = noise.load_f * slew
    dv2 = white / 2 * window / noise.load_f ** 2
    return jitter.first_passage_variance(dv2, noise.load_f, current), flicker * (window / current) ** 2


def chain_sigma(noises, crossings, vdd, weights, path):
    """Per-edge white sigma and flicker coefficient of a buffer chain, each node's edges averaged."""
    variance, flicker, nodes = 0.0, 0.0, {}
    for noise, weight in zip(noises, weights):
        table = crossings[noise.node]
        parts = [first_passage(noise, vdd, table[edge][1][0], table[edge][2][0]) for edge in ("rise", "fall")]
        variance += weight * np.mean([part[0] for part in parts])
        flicker += weight * np.mean([part[1] for part in parts])
        nodes[noise.node] = {"load_f": noise.load_f, "weight": weight,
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
    folder, _ = spicerun.run(corner, name, text, stop_s)
    return measure.read_wrdata(folder / "wave.txt")


def fb_edges(wave, vdd):
    rises = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    falls = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "fall")
    return np.sort(np.concatenate([rises, falls]))


def kick_schedule(noises, crossings, period, start, vdd):
    """Kick times and charges, each near one node's rising or falling crossing of the unkicked ring.

    The unkicked crossings repeat every period, so they are carried forward from the short run.
    """
    kicks, last = [], start - period
    for noise in noises:
        charge = float(np.clip(KICK_VOLTS * noise.load_f, *KICK_CHARGE_LIMITS_C))
        for edge in ("rise", "fall"):
            first = crossings[noise.node][edge][0][-1]
            transition = vdd / crossings[noise.node][edge][1][-1]
            for offset in KICK_OFFSETS:
                cycles = math.ceil((last + KICK_SPACING_CYCLES * period - first - offset * transition) / period)
                time = first + cycles * period + offset * transition
                kicks.append({"node": noise.node, "edge": edge, "offset": offset, "charge": charge,
                              "time": time, "transition": transition})
                last = time
    return kicks


def kick_sources(kicks):
    lines = []
    for node in dict.fromkeys(kick["node"] for kick in kicks):
        points = ["0 0"]
        for kick in (k for k in kicks if k["node"] == node):
            peak = 2 * kick["charge"] / KICK_WIDTH_S
            begin = kick["time"] - KICK_WIDTH_S / 2
            points += [f"{begin:.6e} 0", f"{begin + KICK_WIDTH_S / 2:.6e} {peak:.6e}",
                       f"{begin + KICK_WIDTH_S:.6e} 0"]
        lines.append(f"Ikick_{node.replace('.', '_')} 0 {node} PWL({' '.join(points)})")
    return "\n".join(lines)


def carried_edges(rises, falls, period, stop):
    """FB edges of the unkicked ring carried forward by whole periods to a stop time."""
    edges = []
    for times in (rises, falls):
        count = int((stop - times[-1]) / period) + 1
        edges.append(np.concatenate([times, times[-1] + period * np.arange(1, count + 1)]))
    edges = np.sort(np.concatenate(edges))
    return edges[edges < stop]


def kick_shifts(base, kicked, kicks, period):
    """Shift of the later FB edges that each kick causes, against the unkicked edges.

    Each kick's shift is the step in the mean shift between the settled edges before it and
    after it, so a slow drift between the runs cancels.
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


def ring_sources(corner, band, fine, figures):
    circuit_noise = RING.format(initial="", ohms=CODE_OHMS, codes=spine.code_sources(band, fine), extra="")
    circuit_noise = "\n".join(line for line in circuit_noise.splitlines()
                              if not any(line.startswith(name + " ") for name in RING_ALONE))
    noises = [node_noise(corner, "ring", circuit_noise, ("dline",), node, RING_NODES[index - 1],
                         RING_NODES[(index + 1) % len(RING_NODES)]) for index, node in enumerate(RING_NODES)]

    # short unkicked run for the period, the crossings and their slews
    stop = (SETTLE_CYCLES + UNKICKED_CYCLES + 1) / 2.4e9
    base = ring_run(corner, "ring_unkicked", ring_circuit(corner, band, fine), stop)
    rises = measure.crossings(base["time"], base["v(fb)"], corner.vdd / 2, "rise")
    falls = measure.crossings(base["time"], base["v(fb)"], corner.vdd / 2, "fall")
    if rises.size < SETTLE_CYCLES + 4:
        raise spicerun.BenchError(f"the ring does not run ({rises.size} FB rises)")
    period = float(np.mean(np.diff(rises[SETTLE_CYCLES:])))
    settle = rises[SETTLE_CYCLES - 1]
    crossings = {noise.node: crossing_table(base, noise.node, RING_NODES[index - 1], corner.vdd, settle)
                 for index, noise in enumerate(noises)}
    kicks = kick_schedule(noises, crossings, period, settle + 1.5 * period, corner.vdd)

    # the kicked run, identical up to the first kick
    stop = kicks[-1]["time"] + 2 * period
    kicked = ring_run(corner, "ring_kicked", ring_circuit(corner, band, fine, kick_sources(kicks)), stop)
    unkicked = carried_edges(rises[rises > settle], falls[falls > settle], period, stop)
    edges = fb_edges(kicked, corner.vdd)
    shifts = kick_shifts(unkicked, edges[edges > settle], kicks, period)

    # white and flicker per ring edge from the sensitivity and the noise at each kick
    by_node = {noise.node: noise for noise in noises}
    drivers = {node: RING_NODES[index - 1] for index, node in enumerate(RING_NODES)}
    white_cycle, flicker_parts, white_nodes = 0.0, {}, {}
    window = KICK_WINDOW / len(KICK_OFFSETS)
    for kick, shift in zip(kicks, shifts):
        sensitivity = shift / kick["charge"]
        level = np.interp(kick["time"] - period * math.ceil((kick["time"] - base["time"][-1]) / period),
                          base["time"], base[f"v({drivers[kick['node']]})"])
        white, flicker = by_node[kick["node"]].at(level)
        width = window * kick["transition"]
        white_cycle += white / 2 * sensitivity ** 2 * width
        white_nodes[kick["node"]] = white_nodes.get(kick["node"], 0.0) + white / 4 * sensitivity ** 2 * width
        kick.update(shift_fs=shift * 1e15, sensitivity_s_per_c=sensitivity, input_v=float(level))
        key = (kick["node"], kick["edge"])
        flicker_parts[key] = flicker_parts.get(key, 0.0) + sensitivity * math.sqrt(flicker) * width
    edge_sigma = math.sqrt(white_cycle / 2)
    flicker_s2 = sum(part ** 2 for part in flicker_parts.values()) / 4

    # the first-passage relation on the same nodes, as a check on the kicks
    passage_nodes = {noise.node: float(np.mean([first_passage(noise, corner.vdd, crossings[noise.node][edge][1][0],
                                                              crossings[noise.node][edge][2][0])[0]
                                                for edge in ("rise", "fall")])) for noise in noises}
    passage = sum(passage_nodes.values())
    record = {"period_s": period, "kicks": kicks,
              "nodes": {noise.node: {"load_f": noise.load_f, "levels_v": list(noise.levels),
                                     "white_a2_hz": list(noise.white), "flicker_a2": list(noise.flicker),
                                     "kick_sigma_fs": math.sqrt(white_nodes.get(noise.node, 0.0)) * 1e15,
                                     "first_passage_sigma_fs": math.sqrt(passage_nodes[noise.node]) * 1e15}
                        for noise in noises}}
    (corner.dir / "noise" / "ring.json").write_text(json.dumps(record, indent=1) + "\n")

    figures.update({
        "ring_band": band, "ring_fine": fine, "ring_ghz": 1e-9 / period, "kicks": len(kicks),
        "kick_charge_min_fc": min(kick["charge"] for kick in kicks) * 1e15,
        "kick_charge_max_fc": max(kick["charge"] for kick in kicks) * 1e15,
        "kick_shift_max_fs": float(np.max(np.abs(shifts))) * 1e15,
        "ring_edge_sigma_fs": edge_sigma * 1e15,
        "ring_edge_sigma_fp_fs": math.sqrt(passage) * 1e15,
        "ring_flicker_fs2": flicker_s2 * 1e30,
        "ring_node_cap_min_ff": min(noise.load_f for noise in noises) * 1e15,
        "ring_node_cap_max_ff": max(noise.load_f for noise in noises) * 1e15,
    })
    return edge_sigma, flicker_s2, 2 / period


def refbuf_sources(corner, figures):
    circuit_noise = REFBUF.format(initial="", source="dc 0", extra="")
    noises = [node_noise(corner, "refbuf", circuit_noise, (), node, driver) for node, driver in REFBUF_NODES]
    frequency = max(refbuf.FREQUENCIES)
    stop = refbuf.FIRST_EDGE + 1 / frequency + refbuf.TAIL
    circuit = REFBUF.format(initial=".ic v(refb)=0 v(lin)=0 v(lout)={vdd} v(sel)={vdd} v(selb)=0",
                            source=f"PWL({refbuf.square_wave(corner.vdd, frequency)})", extra="")
    vectors = sorted({f"v({name})" for pair in REFBUF_NODES for name in pair})
    control = spicerun.tran("0.1p", f"{stop:.6e}", vectors, maxstep="1p", uic=True)
    folder, _ = spicerun.run(corner, "refbuf_edges", spicerun.deck(corner, circuit, control, title="noise refbuf"),
                             stop)
    wave = measure.read_wrdata(folder / "wave.txt")
    crossings = {node: crossing_table(wave, node, driver, corner.vdd, refbuf.SETTLE) for node, driver in REFBUF_NODES}
    sigma, flicker = chain_sigma(noises, crossings, corner.vdd, [1] * len(noises), corner.dir / "noise" / "refbuf.json")
    figures.update({"ref_sigma_fs": sigma * 1e15, "ref_flicker_fs2": flicker * 1e30})
    return sigma, flicker


def spine_sources(corner, figures):
    circuit_noise = SPINE.format(initial="", source="dc 0", extra="")
    noises = [node_noise(corner, "spine", circuit_noise, ("spine",), node, driver)
              for node, driver, _ in SPINE_NODES]
    half = 0.5 / OUTPUT_HZ
    first = 300e-12
    points = [(0.0, 0.0), (first, 0.0), (first + LOUT_EDGE_S, corner.vdd), (first + half, corner.vdd),
              (first + half + LOUT_EDGE_S, 0.0)]
    source = "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"
    stop = first + half + 400e-12
    circuit = SPINE.format(initial="", source=source, extra="")
    vectors = sorted({f"v({name})" for node, driver, _ in SPINE_NODES for name in (node, driver)})
    control = spicerun.tran("0.5p", f"{stop:.6e}", vectors, maxstep="1p")
    text = spicerun.deck(corner, circuit, control, levels=("spine",), merge=True, title="noise spine")
    folder, _ = spicerun.run(corner, "spine_edges", text, stop)
    wave = measure.read_wrdata(folder / "wave.txt")
    crossings = {node: crossing_table(wave, node, driver, corner.vdd, first / 2) for node, driver, _ in SPINE_NODES}
    sigma, flicker = chain_sigma(noises, crossings, corner.vdd, [weight for _, _, weight in SPINE_NODES],
                                 corner.dir / "noise" / "spine.json")
    figures.update({"spine_sigma_fs": sigma * 1e15, "spine_flicker_fs2": flicker * 1e30})
    return sigma, flicker


# results

def sources(corner, band=None, fine=None, seed=1):
    """NoiseSources for the plant at this corner, and the figures that made them.

    ngspice has no periodic noise analysis and its devices are silent in transient, so the figures
    are an estimate: device noise from .noise at bias points along the cycle, the ring's impulse
    sensitivity from small charge kicks in a transient, and the first-passage relation for the
    reference buffer and the spine. The by-source jitter
    (rj_ring_ps, rj_ref_ps, rj_spine_ps) is each source alone at CKOUT from 1 to 150 MHz, with the
    ring's error restarted at every injection and no loop.
    """
    band = PRESET_BAND.get(corner.process) if band is None else band
    if band is None:
        raise spicerun.BenchError(f"no preset band for process {corner.process}")
    fine = MID_FINE if fine is None else fine
    figures = {}
    try:
        edge_sigma, flicker_s2, edge_rate = ring_sources(corner, band, fine, figures)
        reference_sigma, _ = refbuf_sources(corner, figures)
        spine_sigma, _ = spine_sources(corner, figures)
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"noise: {error}") from None
    noise = jitter.NoiseSources(edge_sigma, flicker_s2, edge_rate, reference_sigma, spine_sigma)
    spectra = jitter.by_source(noise, np.random.default_rng(seed), 1 / OUTPUT_HZ, RUN_CYCLES)
    for name, key in (("ring", "rj_ring_ps"), ("reference", "rj_ref_ps"), ("spine", "rj_spine_ps")):
        figures[key] = spectra[name].rms_s * 1e12
    figures["rj_sources_ps"] = jitter.combined_s(*(result.rms_s for result in spectra.values())) * 1e12
    for name, result in spectra.items():
        save_spectrum(corner, name, result)
    jitter_sources = noise.as_dict()
    jitter_sources.update(corner=corner.name, estimate="from .noise and simulated sensitivities")
    (corner.dir / "noise" / "sources.json").write_text(json.dumps(jitter_sources, indent=1) + "\n")
    return jitter.NoiseSources(edge_sigma, flicker_s2, edge_rate, reference_sigma, spine_sigma), figures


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
