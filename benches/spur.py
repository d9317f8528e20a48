"""Spur bench: ring period with REFB held high against held low, free-running, injection off."""

import os

import numpy as np

import measure
import spicerun

PRESET_BAND = {"tt": 3, "ss": 0, "ff": 7}
FINE = 512
FINE_BITS = 10
LEVEL_TIME = 3e-9
LEVELS = 4
SKIP = 2
MAXSTEPS = ["2p", "1.5p", "1p"]

# The core is built from its cells here, so that each variant can move one load. REFB is a slow
# square wave (3 ns a level), and the ring runs free with the window closed, so every difference
# between the two levels comes from loads that follow REFB.
CIRCUIT = """
Vdd vdd 0 {{vdd}}
Vref refsrc 0 PWL({ref})
Rref refsrc refin 50
{bands}
{fines}
Xref refin refb vdd 0 refbuf
Xmux {mux_ref} fb sel selb lin vdd 0 nandmux
Xline lin lout fb band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd 0 dline
Xdiv lout refb 0 sel selb div8 injecting cnt3 cnt2 cnt1 cnt0 vdd 0 div8sel
Xpd refb {pd_d} early vdd 0 bbpd
Xspine lout ckout vdd 0 spine
{extra}
.option rshunt=1e12
.ic v(lin)=0
"""

# core is wired as mdll, pd_on_fb puts the detector back on FB as in the first cut, and
# mux_ref_low holds the mux reference input low to show the mux share.
# variant: (mux reference input, detector data input, extra lines)
VARIANTS = {
    "core": ("refb", "fb_pd", "Xtappd lout fb_pd vdd 0 fbtap"),
    "pd_on_fb": ("refb", "fb", ""),
    "mux_ref_low": ("ref_mux", "fb_pd", "Xtappd lout fb_pd vdd 0 fbtap\nRmuxref ref_mux 0 1k"),
}


def reference(vdd):
    points = ["0 0"]
    for index in range(1, LEVELS):
        level = index % 2
        time = index * LEVEL_TIME
        points.append(f"{time:.6g} {(1 - level) * vdd:.4g} {time + 50e-12:.6g} {level * vdd:.4g}")
    return " ".join(points)


def circuit(corner, variant):
    band = PRESET_BAND.get(corner.name)
    if band is None:
        raise spicerun.BenchError(f"no preset band for corner {corner.name}")
    mux_ref, pd_d, extra = VARIANTS[variant]
    bands = "\n".join(f"Vband{bit} band{bit}_src 0 {((band >> bit) & 1) * corner.vdd:.4g}\n"
                      f"Rband{bit} band{bit}_src band{bit} 1k" for bit in range(4))
    fines = "\n".join(f"Vfine{bit} fine{bit}_src 0 {((FINE >> bit) & 1) * corner.vdd:.4g}\n"
                      f"Rfine{bit} fine{bit}_src fine{bit} 1k" for bit in range(FINE_BITS))
    return CIRCUIT.format(ref=reference(corner.vdd), bands=bands, fines=fines, mux_ref=mux_ref,
                          pd_d=pd_d, extra=extra)


def level_periods(corner, variant):
    """Mean FB period while REFB is low and while it is high, in seconds."""
    stop = LEVELS * LEVEL_TIME
    text = circuit(corner, variant)

    def deck(step):
        control = spicerun.tran("1p", f"{stop * 1e9:.4f}n", ["v(refb)", "v(fb)"], maxstep=step, uic=True)
        return spicerun.deck(corner, text, control, levels=("dline", "spine"), title=f"spur {variant}",
                             merge=True)

    folder, _ = spicerun.run_steps(corner, variant, deck, stop, MAXSTEPS)
    try:
        wave = measure.read_wrdata(folder / "wave.txt")
        half = corner.vdd / 2
        ref_edges = measure.crossings(wave["time"], wave["v(refb)"], half, "both")
        rises = measure.crossings(wave["time"], wave["v(fb)"], half, "rise")
    except measure.MeasureError as error:
        raise spicerun.BenchError(f"{variant}: {error}") from None
    if ref_edges.size != LEVELS - 1:
        raise spicerun.BenchError(f"{variant}: REFB has {ref_edges.size} edges, not {LEVELS - 1}")

    # Drop the first level (start-up) and a few cycles after each REFB edge.
    bounds = np.concatenate([ref_edges, [stop]])
    means = {0: [], 1: []}
    for index in range(LEVELS - 1):
        inside = rises[(rises > bounds[index]) & (rises < bounds[index + 1])][SKIP:]
        if inside.size < 4:
            raise spicerun.BenchError(f"{variant}: {inside.size} FB rises in REFB level {index + 1}")
        means[(index + 1) % 2].append(np.mean(np.diff(inside)))
    return float(np.mean(means[0])), float(np.mean(means[1]))


def body(corner):
    # CI runs the core as built; SPUR_VARIANTS=all adds the two that split the load by block
    variants = list(VARIANTS) if os.environ.get("SPUR_VARIANTS") == "all" else ["core"]
    for variant in variants:
        low, high = level_periods(corner, variant)
        print(f"{variant}_period_low_ps = {low * 1e12:.3f}")
        print(f"{variant}_period_high_ps = {high * 1e12:.3f}")
        print(f"{variant}_level_ps = {(high - low) * 1e12:.3f}")


if __name__ == "__main__":
    spicerun.main(body)
