"""Transistor loop bench: the whole core with the accumulator RTL through d_cosim."""

import importlib.util
import os
import pathlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

import measure
import spicerun

# LOOP_REF_MHZ=300 runs the loop at the bottom of the reference range, with its own preset bands
REF_MHZ = os.environ.get("LOOP_REF_MHZ", "400")
REF_HZ = float(REF_MHZ) * 1e6
REF_PERIOD = 1 / REF_HZ
REF_EDGE = 50e-12
REF_OHMS = 50
FINE_BITS = 10
FINE_TOP = 2 ** FINE_BITS - 1
BANDS = 16
K = 4

# preset band for each reference and corner; the fine preset is found by the bench's own
# free-running pre-run
PRESET_BANDS = {"400": {"tt": 3, "ss": 0, "ff": 7}, "300": {"ss": 3}}
START_ERROR_PS = 12.5
PRE_CODES = [0, FINE_TOP // 2, FINE_TOP]
PRE_SETTLE = 1
PRE_MEASURE = 8
# A preset band spans at most 1.24 times the lock period at code 1023 (ss band 0 at 400 MHz in
# run G's model fit, tt band 3 1.22 and ff band 7 1.20), so a slot sized for 1.35 times holds the
# edges it needs at every code.
BAND_SPAN = 1.35

# schedule in reference cycles
# With 12.5 ps asked for and the codes driven through 1k, the start error landed at 14.51 ps at tt
# and 12.84 ps at ss and 12.04 ps at ff, and the error first changed sign at cycle 48, 40 and 47
# (pre-runs and main run at fbf9916, schematic). The locked window starts at cycle 53, five cycles
# after the latest.
ENABLE_AT = 3
LOCK_CYCLES = 50
LOCKED_WINDOW = 32
PHASE_STEP_PS = 25
AFTER_PHASE_STEP = 8
FREQUENCY_STEP_PS = 11
ACQUIRE_CYCLES = 24
AFTER_FREQUENCY_STEP = 4

# the step falls back to the next one where the time step collapses
MAXSTEPS = ["2p", "1.5p", "1p"]
# At ff the pre-runs collapsed at 2 ps in run G and in every hand run since, so they start at 1.5.
PRE_MAXSTEPS = {"ff": ["1.5p", "1p"]}
# At ff the charge tolerance is 1 fC (ngspice's default is 10 fC). With the default, run G's ff
# loop deck with the codes through 1k collapsed at 2 ps on the first REFB edge, and with 1 fC this
# bench's ff main run went through at 2 ps (fbf9916, 305 ns). The cost is points, 651 a nanosecond
# at tt against 507 with the default, so tt and ss keep it. At 2.5 to 4 ps run G's tt loop deck
# collapsed on the first REFB edges.
OPTIONS = {"ff": ".option rshunt=1e12 chgtol=1e-15"}
OPTIONS_OTHER = ".option rshunt=1e12"

FINE_NETS = " ".join(f"fine{bit}" for bit in reversed(range(FINE_BITS)))
BAND_NETS = "band3 band2 band1 band0"


# free-running pre-run

def pre_run(corner, band, codes, name):
    slot = (PRE_SETTLE + PRE_MEASURE + 2) * BAND_SPAN * REF_PERIOD / 8
    # The reference runs, so the detector and the divider load FB and LOUT as they will in the
    # loop; their load depends on REFB and moved the free-running period by about 0.2%. Injection
    # is off and tied, as a gate on a resistor whose stack floats makes the time step collapse.
    stop_estimate = 0.5e-9 + len(codes) * slot + REF_PERIOD
    edges = 1e-9 + REF_PERIOD * numpy.arange(int(stop_estimate / REF_PERIOD) + 2)
    lines = ["Vdd vdd 0 {vdd}", reference_source(corner, edges)]
    for bit in range(4):
        level = (band >> bit) & 1
        lines.append(f"Vband{bit} band{bit}_src 0 {{{level}*vdd}}")
        lines.append(f"Rband{bit} band{bit}_src band{bit} 1k")
    starts = [0.5e-9 + index * slot for index in range(len(codes))]
    for bit in range(FINE_BITS):
        points = []
        for index, (code, start) in enumerate(zip(codes, starts)):
            level = (code >> bit) & 1
            if index == 0:
                points.append(f"0 {level * corner.vdd:.4g}")
            else:
                before = (codes[index - 1] >> bit) & 1
                if before != level:
                    points.append(f"{start:.6g} {before * corner.vdd:.4g} {start + 10e-12:.6g} {level * corner.vdd:.4g}")
        lines.append(f"Vfine{bit} fine{bit}_src 0 PWL({' '.join(points)})")
        lines.append(f"Rfine{bit} fine{bit}_src fine{bit} 1k")
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 0 {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    lines += [OPTIONS.get(corner.process, OPTIONS_OTHER), ".ic v(xdut.lin)=0"]
    stop = round((starts[-1] + slot) * 1e9, 4) * 1e-9
    circuit = "\n".join(lines) + "\n"

    def text(step):
        control = spicerun.tran("1p", f"{stop * 1e9:.4f}n", ["v(xdut.lout)"], maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title="loop pre-run", merge=True)

    folder, _ = spicerun.run_steps(corner, name, text, stop, PRE_MAXSTEPS.get(corner.process, MAXSTEPS))
    wave = measure.read_wrdata(folder / "wave.txt")
    rises = measure.crossings(wave["time"], wave["v(xdut.lout)"], corner.vdd / 2, "rise")
    periods = []
    for code, start in zip(codes, starts):
        window = rises[(rises > start) & (rises < start + slot)]
        if len(window) < PRE_SETTLE + PRE_MEASURE + 1:
            raise spicerun.BenchError(f"pre-run: fine {code} gave {len(window)} edges in its slot")
        used = window[PRE_SETTLE:PRE_SETTLE + PRE_MEASURE + 1]
        periods.append(numpy.polyfit(numpy.arange(len(used)), used, 1)[0])
    return periods


def lock_code(periods):
    """Fine code at which eight ring periods equal one reference period, from a quadratic fit."""
    fit = numpy.polyfit(PRE_CODES, periods, 2)
    target = REF_PERIOD / 8
    roots = numpy.roots(fit - numpy.array([0, 0, target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 <= root.real <= FINE_TOP]
    if len(inside) != 1:
        raise spicerun.BenchError(f"{8 * REF_HZ * 1e-9:.1f} GHz is not inside the preset band: periods {periods}")
    slope = numpy.polyval(numpy.polyder(fit), inside[0])
    return inside[0], slope


# main run

def reference_edges(corner):
    """Rising edge times of the reference, with the phase step and the frequency step."""
    phase_step_at = ENABLE_AT + LOCK_CYCLES + LOCKED_WINDOW
    frequency_step_at = phase_step_at + AFTER_PHASE_STEP
    total = frequency_step_at + ACQUIRE_CYCLES + AFTER_FREQUENCY_STEP
    edges, time = [], 1e-9
    for cycle in range(total + 1):
        edges.append(time + (PHASE_STEP_PS * 1e-12 if cycle >= phase_step_at else 0.0))
        time += REF_PERIOD + (FREQUENCY_STEP_PS * 1e-12 if cycle >= frequency_step_at else 0.0)
    return numpy.array(edges), phase_step_at, frequency_step_at


def reference_source(corner, edges):
    points = ["0 0"]
    for rise, fall in zip(edges[:-1], edges[1:]):
        high = rise + (fall - rise) / 2
        points.append(f"{rise:.6g} 0 {rise + REF_EDGE:.6g} {corner.vdd:.4g}")
        points.append(f"{high:.6g} {corner.vdd:.4g} {high + REF_EDGE:.6g} 0")
    return f"Vrefsrc refsrc 0 PWL({' '.join(points)})\nRref refsrc refin {REF_OHMS}\n"


def step_source(name, times_levels, vdd):
    points = []
    for time, level in times_levels:
        points.append(f"{time:.6g} {level * vdd:.4g}")
    return f"V{name} {name} 0 PWL({' '.join(points)})\n"


RTL = ("ref_watchdog", "bb_acc", "band_search", "lock_det", "seq", "regs", "mdll_ctrl")


def compile_control(folder, band, preset):
    vvp = folder / "loop_top.vvp"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [spicerun.ROOT / "benches" / "loop_top.sv"] + [spicerun.ROOT / "rtl" / f"{name}.sv" for name in RTL]
    command = ["iverilog", "-g2012", "-s", "loop_top", "-o", str(vvp),
               f"-Ploop_top.BAND={band}", f"-Ploop_top.PRESET={preset}", f"-Ploop_top.K={K}"]
    result = subprocess.run(command + [str(path) for path in sources], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise spicerun.BenchError(f"iverilog failed: {result.stderr.strip()}")
    return vvp


COSIM = """* mdll_ctrl through d_cosim, with its registers written by loop_top
* in_low equals in_high, because an undefined band between them makes REFB count two rising edges
aadc [{ins}] [{ins_d}] to_logic
.model to_logic adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
actrl [{ins_d}] [{outs_d}] loop_top
.model loop_top d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
adac [{outs_d}] [{outs}] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} input_load=1f t_rise=15p t_fall=15p
"""
COSIM_INS = ["refb", "early", "rst_n", "div8", "injecting", "cnt3", "cnt2", "cnt1", "cnt0", "enable", "acquire"]
# Outputs of mdll_ctrl that drive the core go through 1k, the same drive as the pre-run's code
# sources, so the ring that the pre-run measured is the ring that runs in the loop.
DRIVE_OHMS = 1000


def main_run(corner, band, preset):
    edges, phase_step_at, frequency_step_at = reference_edges(corner)
    stop = round((edges[-1] + REF_PERIOD / 2) * 1e9, 4) * 1e-9
    folder = corner.dir / "loop"
    vvp = compile_control(folder, band, preset)
    driven = [f"fine{bit}" for bit in reversed(range(FINE_BITS))] + ["band3", "band2", "band1", "band0", "en"]
    outs = [name + "_drive" for name in driven] + ["locked", "band_fail", "ref_lost"]
    enable_time = edges[ENABLE_AT] + 200e-12
    acquire_on = edges[frequency_step_at] - REF_PERIOD / 2
    acquire_off = edges[frequency_step_at + ACQUIRE_CYCLES] - REF_PERIOD / 2
    lines = ["Vdd vdd 0 {vdd}", reference_source(corner, edges)]
    lines.append(step_source("rst_n", [(0, 0), (0.5e-9, 0), (0.52e-9, 1)], corner.vdd))
    lines.append(step_source("enable", [(0, 0), (enable_time, 0), (enable_time + 20e-12, 1)], corner.vdd))
    lines.append(step_source("acquire", [(0, 0), (acquire_on, 0), (acquire_on + 20e-12, 1),
                                         (acquire_off, 1), (acquire_off + 20e-12, 0)], corner.vdd))
    lines.append(f"Xdut refin refb ckout early div8 injecting cnt3 cnt2 cnt1 cnt0 en {BAND_NETS} {FINE_NETS} vdd 0 mdll")
    # ngspice lower-cases the model line, so an absolute path with capitals is not found; the run
    # folder is ngspice's working directory, and the file name is lower case
    lines.append(COSIM.format(ins=" ".join(COSIM_INS), ins_d=" ".join(name + "_d" for name in COSIM_INS),
                              outs_d=" ".join(name + "_d" for name in driven + outs[len(driven):]),
                              outs=" ".join(outs), vvp=vvp.name))
    lines += [f"Rdrive_{name} {name}_drive {name} {DRIVE_OHMS}" for name in driven]
    lines += [OPTIONS.get(corner.process, OPTIONS_OTHER), ".ic v(xdut.lin)=0"]
    vectors = ["v(refb)", "v(xdut.fbpd)", "v(ckout)", "v(xdut.sel)", "v(early)", "v(en)", "v(locked)", "i(vdd)"]
    circuit = "\n".join(lines) + "\n"

    def text(step):
        control = spicerun.tran("1p", f"{stop * 1e9:.4f}n", vectors, maxstep=step, uic=True)
        return spicerun.deck(corner, circuit, control, levels=("dline", "spine", "mdll"),
                             title="loop bench", merge=True)

    folder, _ = spicerun.run_steps(corner, "loop", text, stop, MAXSTEPS)
    return measure.read_wrdata(folder / "wave.txt"), edges, phase_step_at, frequency_step_at, enable_time


# figures

def phase_errors(time, refb, fb, half):
    """Reference rise less the nearest FB rise, for every reference rise."""
    ref_rises = measure.crossings(time, refb, half, "rise")
    fb_rises = measure.crossings(time, fb, half, "rise")
    if len(ref_rises) < 2 or len(fb_rises) < 2:
        raise spicerun.BenchError("no clock edges at the detector")
    nearest = numpy.searchsorted(fb_rises, ref_rises)
    errors = []
    for ref, index in zip(ref_rises, nearest):
        candidates = [fb_rises[i] for i in (index - 1, index) if 0 <= i < len(fb_rises)]
        errors.append(ref - min(candidates, key=lambda edge: abs(edge - ref)))
    return ref_rises, numpy.array(errors)


def model_bench():
    """The model bench's block measurements and fit, loaded under its own name."""
    path = spicerun.ROOT / "benches" / "model.py"
    spec = importlib.util.spec_from_file_location("model_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def body(corner):
    # The model is fitted on the block measurements alone, in a thread of its own beside the
    # transistor runs, and nothing of the loop's runs reaches it. The loop's own lines are printed
    # after the fit has printed its own, so that no two lines mix.
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(model_bench().fit, corner)
        band, preset, lock, slope = presets(corner)
        wave, edges, phase_step_at, frequency_step_at, enable_time = main_run(corner, band, preset)
        tables = fitting.result()

    print(f"preset_band = {band}")
    print(f"preset_fine = {preset}")
    print(f"lock_code_estimate = {lock:.1f}")
    print(f"lsb_period_fs = {slope * 1e15:.2f}")
    ref_rises, errors = analyse(corner, wave, edges, phase_step_at, frequency_step_at, enable_time)
    compare(corner, tables, band, preset, edges, ref_rises, errors, phase_step_at, frequency_step_at,
            enable_time)


def presets(corner):
    """The preset band and the fine code that starts START_ERROR_PS away from lock."""
    band = PRESET_BANDS.get(REF_MHZ, {}).get(corner.name)
    if band is None:
        raise spicerun.BenchError(f"no preset band for corner {corner.name} at {REF_MHZ} MHz")
    # coarse estimate over the whole fine code, then a line through two codes near it
    periods = pre_run(corner, band, PRE_CODES, "prerun")
    # Off the locked corners (ff at 105 C and 0.665 V in make crossings, commit da2dbc0) 3.2 GHz can
    # lie outside the preset band; the next band towards it is tried, as band search would.
    for _ in range(1, BANDS):
        step = 1 if periods[-1] < REF_PERIOD / 8 else -1 if periods[0] > REF_PERIOD / 8 else 0
        if step == 0 or not 0 <= band + step < BANDS:
            break
        band += step
        periods = pre_run(corner, band, PRE_CODES, f"prerun_band{band}")
    lock, slope = lock_code(periods)
    near = [max(0, int(lock) - 40), min(FINE_TOP, int(lock) + 8)]
    periods = pre_run(corner, band, near, "prerun_near")
    slope = (periods[1] - periods[0]) / (near[1] - near[0])
    if slope <= 0:
        raise spicerun.BenchError("the fine code does not slow the ring")
    lock = near[0] + (REF_PERIOD / 8 - periods[0]) / slope
    offset = START_ERROR_PS * 1e-12 / (8 * slope)
    preset = int(round(lock - offset))
    if not 0 <= preset <= FINE_TOP:
        raise spicerun.BenchError(f"preset {preset} outside the fine code")
    return band, preset, lock, slope


def analyse(corner, wave, edges, phase_step_at, frequency_step_at, enable_time):
    time = wave["time"]
    half = corner.vdd / 2
    ref_rises, errors = phase_errors(time, wave["v(refb)"], wave["v(xdut.fbpd)"], half)
    if len(ref_rises) != len(edges) - 1:
        raise spicerun.BenchError(f"{len(ref_rises)} REFB rises for {len(edges) - 1} reference edges")
    numpy.savetxt(corner.dir / "phase_error.txt", numpy.column_stack([ref_rises, errors]),
                  header="refb_rise_s phase_error_s")

    # restart edge: the first reference rise inside a select window after enable
    sel = wave["v(xdut.sel)"]
    at_rise = numpy.interp(ref_rises, time, sel)
    inside = [n for n, rise in enumerate(ref_rises) if rise > enable_time and at_rise[n] > half]
    if not inside:
        raise spicerun.BenchError("no select window opened after enable")
    restart = inside[0]
    start_error = abs(errors[restart + 1])

    # locked window and lock
    window_start = ENABLE_AT + LOCK_CYCLES
    final = errors[phase_step_at - 16:phase_step_at]
    final_rms = numpy.sqrt(numpy.mean(final ** 2))

    out = wave["v(ckout)"]
    out_rises = measure.crossings(time, out, half, "rise")
    t0, t1 = ref_rises[window_start], ref_rises[phase_step_at - 1]
    locked = out_rises[(out_rises >= t0) & (out_rises < t1)]
    fout = measure.mean_frequency(locked)
    lines = measure.spur_lines(locked, REF_HZ, f_out=fout)

    crossings = measure.crossings(time, out, half, "both")
    crossings = crossings[crossings > enable_time]
    min_half = measure.least(numpy.diff(crossings)) / (REF_PERIOD / 8 / 2) * 100

    in_window = (time >= t0) & (time <= t1)
    current = -wave["i(vdd)"][in_window]
    power = numpy.trapezoid(current, time[in_window]) / (t1 - t0) * corner.vdd

    # steps
    step = errors[phase_step_at] - errors[phase_step_at - 1]
    frequency_error = errors[frequency_step_at + 1]

    print(f"restart_edge = {restart}")
    print(f"start_err_ps = {start_error * 1e12:.3f}")
    print(f"final_err_ps = {final_rms * 1e12:.3f}")
    print(f"final_err_mean_ps = {numpy.mean(final) * 1e12:.3f}")
    print(f"fout_ghz = {fout * 1e-9:.5f}")
    for k, line in enumerate(lines, start=1):
        print(f"spur_k{k}_dbc = {line:.2f}")
    print(f"spur_dbc = {numpy.max(lines):.2f}")
    print(f"min_half_pct = {min_half:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"step_ps = {abs(step) * 1e12:.3f}")
    print(f"fstep_err_ps = {abs(frequency_error) * 1e12:.3f}")

    # mdll_ctrl's lock flag needs 64 cycles in a 4-LSB window, so it may rise after the locked window
    flag = numpy.interp(ref_rises, time, wave["v(locked)"]) > half
    print(f"lock_flag_cycle = {int(numpy.argmax(flag)) if flag.any() else -1}")
    return ref_rises, errors


# the model against the transistors

def step_error(transistor, model, start, stop):
    """Largest gap between the two phase-error records over cycles start to stop, as a share of the
    transistors' first error after the step."""
    if stop - start < 8:
        raise spicerun.BenchError(f"only {stop - start} cycles after a step")
    first = transistor[start]
    if abs(first) < 1e-12:
        raise spicerun.BenchError("a step that put no phase error at the detector")
    gap = numpy.abs(transistor[start:stop] - model[start:stop])
    if not numpy.all(numpy.isfinite(gap)):
        raise spicerun.BenchError("the model gave no phase error at some reference rise")
    return float(numpy.max(gap) / abs(first) * 100)


def compare(corner, tables, band, preset, edges, ref_rises, errors, phase_step_at, frequency_step_at,
            enable_time):
    sys.path.insert(0, str(spicerun.ROOT))
    from model.compare import run_schedule

    acquire = [(edges[frequency_step_at] - REF_PERIOD / 2, edges[frequency_step_at + ACQUIRE_CYCLES] - REF_PERIOD / 2)]
    # The plant stops before the last edge it is given, so it gets every edge of the schedule.
    model_rises, model_errors, _ = run_schedule(tables, edges, band, preset, enable_time, acquire, K)
    if len(model_rises) != len(ref_rises):
        raise spicerun.BenchError(f"the model gave {len(model_rises)} reference rises for {len(ref_rises)}")
    numpy.savetxt(corner.dir / "phase_error_model.txt", numpy.column_stack([model_rises, model_errors]),
                  header="refb_rise_s phase_error_s")
    phase = step_error(errors, model_errors, phase_step_at, frequency_step_at)
    frequency = step_error(errors, model_errors, frequency_step_at + 1, len(errors))
    print(f"model_final_err_ps = {numpy.sqrt(numpy.mean(model_errors[phase_step_at - 16:phase_step_at] ** 2)) * 1e12:.3f}")
    print(f"step_err_phase_pct = {phase:.2f}")
    print(f"step_err_frequency_pct = {frequency:.2f}")
    print(f"step_err_pct = {max(phase, frequency):.2f}")


if __name__ == "__main__":
    spicerun.main(body)
