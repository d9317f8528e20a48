"""Mux bench: reference and feedback path delays of nandmux and their skew over mismatch."""


import numpy as np

import measure
import spicerun

# one transient per seed: the reference path first, then the feedback path
RAMP = 10e-12
SETTLE = 70e-12
REF_RISE = 100e-12
REF_FALL = 250e-12
SELB_RISE = 330e-12
SEL_FALL = 350e-12
FB_RISE = 450e-12
FB_FALL = 600e-12
STOP = 720e-12
SELECT_RAMP = 20e-12
WINDOW = 100e-12

# ref and fb come from identical two-inverter drivers fed by 10 ps ramps, so each mux input sees
# a transistor's output impedance and an edge of about 7 ps at tt. The drivers are top-level
# devices and get no mismatch, so the seeds spread only the mux and its loads.
CIRCUIT = """
* The band nodes of the line stages float while their switches are off, and the operating point
* fails on some seeds, so the transient starts from zero (uic) and settles before the first edge.
.option rshunt=1e12
.ic v(out)=0 v(out1)={{vdd}} v(out2)=0 v(sel)={{vdd}} v(selb)=0

Vsupply vdd 0 {{vdd}}
Vground vss 0 0

* ref driver
Vref ref_source 0 PWL({ref})
Nrefp1 ref_mid ref_source vdd vdd pmos_rvt l=20n nfin=1
Nrefn1 ref_mid ref_source vss vss nmos_rvt l=20n nfin=1
Nrefp2 ref ref_mid vdd vdd pmos_rvt l=20n nfin=2
Nrefn2 ref ref_mid vss vss nmos_rvt l=20n nfin=2
Crefmid ref_mid vss {{0.15f*kc}}
Cref ref vss {{0.15f*kc}}

* fb driver
Vfb fb_source 0 PWL({fb})
Nfbp1 fb_mid fb_source vdd vdd pmos_rvt l=20n nfin=1
Nfbn1 fb_mid fb_source vss vss nmos_rvt l=20n nfin=1
Nfbp2 fb fb_mid vdd vdd pmos_rvt l=20n nfin=2
Nfbn2 fb fb_mid vss vss nmos_rvt l=20n nfin=2
Cfbmid fb_mid vss {{0.15f*kc}}
Cfb fb vss {{0.15f*kc}}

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

* first line stage and its own load, at band 0 and fine 0 (fine-load nets high)
Vcode code_source 0 0
Rcode1 code_source code1 1k
Rcode2 code_source code2 1k
Xstage1 out out1 code1 code1 code1 code1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss sci_stage
Xstage2 out1 out2 code2 code2 code2 code2 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vss sci_stage
"""


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def pulse(vdd, rise, fall, ramp):
    return pwl([(0.0, 0.0), (rise, 0.0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0.0)])


def step(vdd, start_level, time, ramp):
    end_level = vdd - start_level
    return pwl([(0.0, start_level), (time, start_level), (time + ramp, end_level)])


def circuit(vdd):
    # sel is high until both inputs have settled low, then selb rises before sel falls
    return CIRCUIT.format(
        ref=pulse(vdd, REF_RISE, REF_FALL, RAMP),
        fb=pulse(vdd, FB_RISE, FB_FALL, RAMP),
        sel=step(vdd, 0.0, SEL_FALL, SELECT_RAMP),
        selb=step(vdd, vdd, SELB_RISE, SELECT_RAMP))


def first_after(times, start, name):
    later = times[(times > start) & (times < start + WINDOW)]
    if later.size == 0:
        raise spicerun.BenchError(f"no {name} edge within {WINDOW * 1e12:.0f} ps of {start * 1e12:.0f} ps")
    return float(later[0])


def delays(corner, seed):
    """Path delays (ref rise, ref fall, fb rise, fb fall) of one transient, in seconds."""
    name = "nominal" if seed == 0 else f"seed{seed}"
    vectors = ["v(ref)", "v(fb)", "v(out)"]
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 0.2p {STOP:.6e} 0 0.5p uic\n"
               f"wrdata wave.txt {' '.join(vectors)}\n" + spicerun.END_REPORT)
    text = spicerun.deck(corner, circuit(corner.vdd), control, seed=seed, title=f"mux {name}")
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
                result.append(out - source)
        if seed == 0:
            for kind in ("rise", "fall"):
                settled = time > SETTLE
                edge = measure.edge_10_90(time[settled], wave["v(out)"][settled], 0.0, corner.vdd, kind)
                print(f"out_{kind}_ps = {np.max(edge) * 1e12:.3f}")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    late = [edges[("out", kind)] for kind in ("rise", "fall")]
    if any(np.count_nonzero(times > SETTLE) != 2 for times in late):
        raise spicerun.BenchError(f"{name}: out has other edges than the four driven ones")
    return np.array(result)


def body(corner):
    nominal = delays(corner, 0)
    for label, value in zip(("ref_rise", "ref_fall", "fb_rise", "fb_fall"), nominal):
        print(f"delay_{label}_ps = {value * 1e12:.3f}")
    skews = [nominal[:2] - nominal[2:]]
    print(f"skew_nominal_ps = {np.max(np.abs(skews[0])) * 1e12:.3f}")

    for seed in spicerun.MISMATCH_SEEDS:
        path = delays(corner, seed)
        skews.append(path[:2] - path[2:])
    skews = np.array(skews)
    worst = np.unravel_index(np.argmax(np.abs(skews)), skews.shape)
    print(f"skew_worst_seed = {worst[0]}")
    print(f"skew_ps = {np.abs(skews[worst]) * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
