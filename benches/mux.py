"""Mux bench: reference and feedback path delays of nandmux and their skew over mismatch."""


import numpy as np

import measure
import spicerun

# One transient per seed: the reference path first, then the feedback path. At tt the select
# switches 31 ps after OUT's last reference edge and the run ends 67 ps after its last feedback
# edge, and every delay of the nominal run and the 20 seeds came out as with 50 ps more before the
# select and 150 ps more at the end. An FB pulse of 150 ps moved the falling FB delay by 0.014 ps,
# so it stays at 200 ps.
RAMP = 10e-12
REF_RAMP = 50e-12
SETTLE = 70e-12
REF_RISE = 100e-12
REF_FALL = 250e-12
SELB_RISE = 350e-12
SEL_FALL = 370e-12
FB_RISE = 450e-12
FB_FALL = 650e-12
STOP = 800e-12
SELECT_RAMP = 20e-12
WINDOW = 200e-12

# The mux sees the loop's own edges. REFB comes from refbuf through a 50 ohm source and also
# drives the detector clock and the divider's reference gates (four fins, as one 2+2 inverter). FB
# comes from fbtap behind two line stages, as LOUT does in the ring. LOUT also carries the
# detector's own tap, the divider's clock inverter and the spine driver with its first segment.
# Every stage sits at the loop's preset band for the corner and fine 0.
CIRCUIT = """
* The band nodes of the line stages float while their switches are off, and the operating point
* fails on some seeds, so the transient starts from zero (uic) and settles before the first edge.
.option rshunt=1e12
.ic v(out)=0 v(out1)={{vdd}} v(out2)=0 v(sel)={{vdd}} v(selb)=0 v(lout)={{vdd}} v(lout_mid)=0 v(fb_in)={{vdd}}

Vsupply vdd 0 {{vdd}}
Vground vss 0 0
{bands}

* reference path
Vref ref_source 0 PWL({ref})
Rref ref_source refin 50
Crefin refin vss {{0.15f*kc}}
Xrefbuf refin ref vdd vss refbuf
Ndivrefp div_ref ref vdd vdd pmos_rvt l=20n nfin=2
Ndivrefn div_ref ref vss vss nmos_rvt l=20n nfin=2
Cdivref div_ref vss {{0.15f*kc}}

* feedback path, the last two line stages and the tap
Vfb fb_source 0 PWL({fb})
Rfb fb_source fb_in 1k
Xlout1 fb_in lout_mid band3 band2 band1 band0 vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage
Xlout2 lout_mid lout band3 band2 band1 band0 vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage
Xtap lout fb vdd vss fbtap
Xtappd lout fbpd vdd vss fbtap
Ndivckp div_ck lout vdd vdd pmos_rvt l=20n nfin=2
Ndivckn div_ck lout vss vss nmos_rvt l=20n nfin=2
Cdivck div_ck vss {{0.15f*kc}}
Xoutdrv lout spine0 vdd vss outdrv
Xseg spine0 spine1 vdd vss spine_seg

Xpd ref fbpd early vdd vss bbpd

* select drivers, inverting
Vsel sel_source 0 PWL({sel})
Nselp sel sel_source vdd vdd pmos_rvt l=20n nfin=2
Nseln sel sel_source vss vss nmos_rvt l=20n nfin=2
Csel sel vss {{0.15f*kc}}
Vselb selb_source 0 PWL({selb})
Nselbp selb selb_source vdd vdd pmos_rvt l=20n nfin=2
Nselbn selb selb_source vss vss nmos_rvt l=20n nfin=2
Cselb selb vss {{0.15f*kc}}

Xmux ref fb sel selb out vdd vss nandmux

* first two line stages, fine-load nets high
Xstage1 out out1 band3 band2 band1 band0 vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage
Xstage2 out1 out2 band3 band2 band1 band0 vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage
"""

# A seeded run drives LOUT with the nominal run's own LOUT and leaves out the two line stages
# before it and the loads beside it, because the mux's paths see them only through the taps. At
# tt no delay of the 20 seeds moved by more than 0.0021 ps against the whole deck. The lines are
# taken out of the whole flattened deck, so every other transistor keeps the offset that its seed
# gives it. LOUT goes in a B source because every corner of a PWL source is a breakpoint that cuts
# the step, and it keeps a point wherever a straight line would be off by more than LOUT_TOLERANCE.
STANDING_IN = ("xlout1", "xlout2", "xoutdrv", "xseg")
STANDING_IN_TOP = ("vfb", "rfb", "ndivckp", "ndivckn", "cdivck")
STANDING_IN_IC = " v(lout)={vdd} v(lout_mid)=0 v(fb_in)={vdd}"
LOUT_TOLERANCE = 0.2e-3

# preset band of the loop bench at each corner
PRESET_BAND = {"tt": 3, "ss": 0, "ff": 7}


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def pulse(vdd, rise, fall, ramp, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    return pwl([(0.0, low), (rise, low), (rise + ramp, high), (fall, high), (fall + ramp, low)])


def step(vdd, start_level, time, ramp):
    end_level = vdd - start_level
    return pwl([(0.0, start_level), (time, start_level), (time + ramp, end_level)])


def circuit(corner):
    vdd = corner.vdd
    band = PRESET_BAND.get(corner.name)
    if band is None:
        raise spicerun.BenchError(f"no preset band for corner {corner.name}")
    bands = "\n".join(f"Vband{bit} band{bit}_source 0 {((band >> bit) & 1) * vdd:.4g}\n"
                      f"Rband{bit} band{bit}_source band{bit} 1k" for bit in range(4))

    # sel is high until both inputs have settled low, then selb rises before sel falls. Two line
    # stages and the tap invert, so the feedback source pulses low.
    return CIRCUIT.format(
        bands=bands,
        ref=pulse(vdd, REF_RISE, REF_FALL, REF_RAMP),
        fb=pulse(vdd, FB_RISE, FB_FALL, RAMP, inverted=True),
        sel=step(vdd, 0.0, SEL_FALL, SELECT_RAMP),
        selb=step(vdd, vdd, SELB_RISE, SELECT_RAMP))


def thinned(time, value, tolerance=LOUT_TOLERANCE):
    """Points of a waveform that a straight line between kept points follows within tolerance."""
    kept, first = [0], 0
    while first < len(time) - 1:
        last = first + 1
        while last + 1 < len(time):
            span = slice(first, last + 2)
            line = np.interp(time[span], (time[first], time[last + 1]), (value[first], value[last + 1]))
            if np.max(np.abs(line - value[span])) > tolerance:
                break
            last += 1
        kept.append(last)
        first = last
    return time[kept], value[kept]


def lout_standing_in(text, lout):
    """A flattened deck with LOUT driven from a waveform in place of the blocks that make it."""
    kept, dropped = [], 0
    for line in text.splitlines():
        name = line.split()[0].lower() if line.split() else ""
        if name[1:].split("_")[0] in STANDING_IN or name in STANDING_IN_TOP:
            dropped += 1
            continue
        if name == ".ic":
            if STANDING_IN_IC not in line:
                raise spicerun.BenchError(f"the initial condition of LOUT is not in '{line}'")
            line = line.replace(STANDING_IN_IC, "")
        kept.append(line)
    for node in ("fb_in", "lout_mid", "spine0", "div_ck", "xlout", "xoutdrv", "xseg"):
        if any(node in line for line in kept if not line.startswith("*")):
            raise spicerun.BenchError(f"{node} is left in the deck after LOUT's blocks were taken out")
    if dropped == 0:
        raise spicerun.BenchError("none of LOUT's blocks were in the deck")
    points = ",\n+ ".join(f"{time:.6e}, {value:.6g}" for time, value in zip(*thinned(*lout)))
    at = kept.index(".control")
    return "\n".join(kept[:at] + ["* LOUT from the nominal run", f"Blout lout vss V=pwl(time, {points})"]
                     + kept[at:]) + "\n"


def first_after(times, start, name):
    later = times[(times > start) & (times < start + WINDOW)]
    if later.size == 0:
        raise spicerun.BenchError(f"no {name} edge within {WINDOW * 1e12:.0f} ps of {start * 1e12:.0f} ps")
    return float(later[0])


def delays(corner, seed, lout=None):
    """Path delays (ref rise, ref fall, fb rise, fb fall) of one transient in seconds, and LOUT's
    waveform from a run of the whole deck."""
    name = "nominal" if seed == 0 else f"seed{seed}"
    vectors = ["v(ref)", "v(fb)", "v(fbpd)", "v(out)"] + (["v(lout)"] if lout is None else [])
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 0.2p {STOP:.6e} 0 0.5p uic\n"
               f"wrdata wave.txt {' '.join(vectors)}\n" + spicerun.END_REPORT)
    text = spicerun.deck(corner, circuit(corner), control, seed=seed, title=f"mux {name}")
    if lout is not None:
        text = lout_standing_in(text, lout)
    folder, _ = spicerun.run(corner, name, text, STOP)
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        time = wave["time"]
        half = corner.vdd / 2
        edges = {(node, kind): measure.crossings(time, wave[f"v({node})"], half, kind)
                 for node in ("ref", "fb", "out") for kind in ("rise", "fall")}
        result = []
        for node, rise, fall in (("ref", REF_RISE, REF_FALL), ("fb", FB_RISE, FB_FALL)):
            for kind, start in (("rise", rise), ("fall", fall)):
                source = first_after(edges[(node, kind)], start, f"{name} {node} {kind}")
                out = first_after(edges[("out", kind)], source, f"{name} out {kind}")
                if node == "ref" and out >= SELB_RISE:
                    raise spicerun.BenchError(f"{name}: out's reference {kind} edge comes after the select switches")
                result.append(out - source)
        if seed == 0:
            # FB at the detector against FB at the mux
            for kind, start in (("rise", FB_RISE), ("fall", FB_FALL)):
                at_mux = first_after(edges[("fb", kind)], start, f"{name} fb {kind}")
                at_detector = first_after(measure.crossings(time, wave["v(fbpd)"], half, kind), start,
                                          f"{name} fbpd {kind}")
                print(f"tap_skew_{kind}_ps = {(at_detector - at_mux) * 1e12:.3f}")
            for kind in ("rise", "fall"):
                settled = time > SETTLE
                edge = measure.edge_10_90(time[settled], wave["v(out)"][settled], 0.0, corner.vdd, kind)
                print(f"out_{kind}_ps = {np.max(edge) * 1e12:.3f}")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    late = [edges[("out", kind)] for kind in ("rise", "fall")]
    if any(np.count_nonzero(times > SETTLE) != 2 for times in late):
        raise spicerun.BenchError(f"{name}: out has other edges than the four driven ones")
    return np.array(result), (time, wave["v(lout)"]) if lout is None else None


def body(corner):
    nominal, lout = delays(corner, 0)
    for label, value in zip(("ref_rise", "ref_fall", "fb_rise", "fb_fall"), nominal):
        print(f"delay_{label}_ps = {value * 1e12:.3f}")
    skews = [nominal[:2] - nominal[2:]]
    print(f"skew_nominal_ps = {np.max(np.abs(skews[0])) * 1e12:.3f}")

    for seed in spicerun.MISMATCH_SEEDS:
        path, _ = delays(corner, seed, lout)
        skews.append(path[:2] - path[2:])
    skews = np.array(skews)
    worst = np.unravel_index(np.argmax(np.abs(skews)), skews.shape)
    print(f"skew_worst_seed = {worst[0]}")
    print(f"skew_ps = {np.abs(skews[worst]) * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
