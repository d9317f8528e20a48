"""Reference buffer bench: REFB edges into the mux and the detector clock."""

import numpy as np

import measure
import spicerun

FREQUENCIES = (300e6, 400e6)
RAMP = 50e-12
FIRST_EDGE = 300e-12
SETTLE = 200e-12
TAIL = 200e-12

# The reference comes from a 50 ohm source. REFB drives the mux's reference input with the
# reference path selected (its output into the first line stage) and the detector's clock.
CIRCUIT = """
* The band nodes of the line stage float while their switches are off and the operating point
* does not converge, so the transient starts from zero (uic) and settles before the first edge.
.option rshunt=1e12
.ic v(refb)=0 v(lin)=0 v(lout)={{vdd}} v(sel)={{vdd}} v(selb)=0

Vsupply vdd 0 {{vdd}}
Vground vss 0 0

Vref source 0 PWL({ref})
Rsource source refin 50
Crefin refin vss {{0.15f*kc}}
Xbuf refin refb vdd vss refbuf

* mux on the reference path, feedback input held low
Rsel vdd sel 1k
Rselb selb vss 1k
Rfb fb vss 1k
Xmux refb fb sel selb lin vdd vss nandmux

Vcode code_source 0 0
Rcode code_source code 1k
Xstage lin lout code code code code vss vss vss vss vss vss vss vss vss vss vdd vss sci_stage

* detector with its data input held low
Rdata d vss 1k
Xpd refb d early vdd vss bbpd
"""


def square_wave(vdd, frequency):
    """A rise, a fall and a second rise, one period apart."""
    half = 0.5 / frequency
    rise = FIRST_EDGE
    points = [(0.0, 0.0), (rise, 0.0), (rise + RAMP, vdd), (rise + half, vdd), (rise + half + RAMP, 0.0),
              (rise + 2 * half, 0.0), (rise + 2 * half + RAMP, vdd)]
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def edges(corner, frequency):
    """Slowest 10-90% rise and fall at REFB for one reference frequency, in seconds."""
    name = f"ref{frequency / 1e6:.0f}mhz"
    stop = FIRST_EDGE + 1 / frequency + TAIL
    circuit = CIRCUIT.format(ref=square_wave(corner.vdd, frequency))
    vectors = ["v(refin)", "v(refb)", "v(lin)"]

    # Keep the maximum step at 1 ps. At 5 ps trap stops with a step too small on refin, whose
    # 50 ohm time constant is about 20 fs, at the corner of an input ramp.
    control = ("set wr_singlescale\nset wr_vecnames\n"
               f"tran 0.1p {stop:.6e} 0 1p uic\n"
               f"wrdata wave.txt {' '.join(vectors)}\n" + spicerun.END_REPORT)
    text = spicerun.deck(corner, circuit, control, title=f"refbuf {name}")
    folder, _ = spicerun.run(corner, name, text, stop)
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        settled = wave["time"] > SETTLE
        time, refb, lin = wave["time"][settled], wave["v(refb)"][settled], wave["v(lin)"][settled]
        half = corner.vdd / 2
        for node, values in (("refb", refb), ("lin", lin)):
            count = [measure.crossings(time, values, half, kind).size for kind in ("rise", "fall")]
            if count != [2, 1]:
                raise spicerun.BenchError(f"{name}: {node} has {count[0]} rising and {count[1]} falling "
                                          "edges, not 2 and 1")
        rise = measure.edge_10_90(time, refb, 0.0, corner.vdd, "rise")
        fall = measure.edge_10_90(time, refb, 0.0, corner.vdd, "fall")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{name}: {error}") from None
    return float(np.max(rise)), float(np.max(fall))


def body(corner):
    rises, falls = [], []
    for frequency in FREQUENCIES:
        rise, fall = edges(corner, frequency)
        print(f"edge_rise_{frequency / 1e6:.0f}mhz_ps = {rise * 1e12:.3f}")
        print(f"edge_fall_{frequency / 1e6:.0f}mhz_ps = {fall * 1e12:.3f}")
        rises.append(rise)
        falls.append(fall)
    print(f"edge_rise_ps = {max(rises) * 1e12:.3f}")
    print(f"edge_fall_ps = {max(falls) * 1e12:.3f}")
    print(f"edge_ps = {max(rises + falls) * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
