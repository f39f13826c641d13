"""Judges the adc bench's waveform (the specification, Part 3: staircase, supply power).

Reads adc_meta.txt and adc_wave.txt that benches/adc.sp wrote in $SIGNOFF_DIR and prints
code_errors, conversions, reset_errors, reset_dvalids, p_supply_mw, p_ref_mw, p_bias_mw;
a run without the reset case (reset_case = 0, faster than 100 MS/s, where no row judges
it) prints reset_case = 0 and no reset figures.
Anything it can't read or place is an error (non-zero exit), never a zero.
With --codes RUN_DIR (the main job, `make adc`) it also prints each conversion's code.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from meas import adcmeas as m  # noqa: E402

LATENCY = 4.5        # clk periods from the compare edge to DVALID (stated by adc_ctrl)
COMPARE = 3.5        # clk periods from conversion j's slot 1 to its compare edge
RESET_CODE = 4       # VIN's code while and after the reset is held
STEPS = 16
PER_STEP = 2         # conversions a step
NAMES = ["v(dout0)", "v(dout1)", "v(dout2)", "v(dout3)", "v(dvalid)", "v(vin_src)", "v(ibias)",
         "i(vdda)", "i(vddd)", "i(vrefh)", "i(vrefl)", "i(vvcm)"]


def read_meta(path):
    meta = {}
    try:
        with open(path) as fh:
            for line in fh:
                if line.strip():
                    key, _, value = line.partition("=")
                    meta[key.strip()] = float(value)
    except (OSError, ValueError) as exc:
        raise m.WaveformError(f"{path}: {exc}") from exc
    for key in ("tclk", "e_r", "trst", "tstop", "reset_case"):
        if key not in meta:
            raise m.WaveformError(f"{path}: no {key}")
    return meta


def judge(run_dir, vdd):
    meta = read_meta(os.path.join(run_dir, "adc_meta.txt"))
    w = m.read_wrdata(os.path.join(run_dir, "adc_wave.txt"), NAMES, meta["tstop"])
    t = w["time"]
    tclk, e_r, trst = meta["tclk"], meta["e_r"], meta["trst"]
    half = 0.5 * vdd

    rises = m.crossings(t, w["v(dvalid)"], half, rising=True)
    # each code is read in the middle of its DVALID pulse; a pulse that rises less than half
    # a period before the waveform ends has no middle in it and is left out (with the 4.5
    # periods of latency the reset case's third pulse after release rises just before tstop)
    rises = rises[rises + 0.5 * tclk <= t[-1]]
    mid = rises + 0.5 * tclk
    bits = [m.sample_at(t, w[f"v(dout{b})"], mid) > half for b in range(4)]
    codes = sum(bits[b].astype(int) << b for b in range(4))

    # staircase: DVALID of conversion j rises at e_r + (4 j + COMPARE + LATENCY) tclk
    first = e_r + (COMPARE + LATENCY) * tclk
    n_conv = STEPS * PER_STEP
    seen = {}
    for tr, code in zip(rises, codes):
        if tr >= trst:
            continue
        x = (tr - first) / (4 * tclk)
        j = int(round(x))
        if abs(x - j) > 0.25:
            raise m.WaveformError(f"DVALID at {tr:.4g} s is off the conversion grid (x = {x:.3f})")
        if 0 <= j < n_conv:
            if j in seen:
                raise m.WaveformError(f"two DVALID pulses for conversion {j}")
            seen[j] = int(code)
    errors = 0
    for j in range(n_conv):
        step = j // PER_STEP
        t_cmp = first + 4 * j * tclk - LATENCY * tclk
        vin = float(m.sample_at(t, w["v(vin_src)"], t_cmp))
        ideal = int(m.quantize(vin, m.ideal_thresholds()))
        if ideal != step:
            raise m.WaveformError(f"stimulus misaligned: conversion {j} sees VIN = {vin:.4f} V, "
                                  f"code {ideal}, not step {step}")
        if seen.get(j) != step:
            errors += 1

    # reset case: every DVALID after RST_N falls carries the code of VIN's new value (a
    # stale code from before the reset is an error), and at least two come (the release
    # enters slot 1 at trst + 5.7 tclk, so the first valid DVALID rises at trst + 13.7 tclk and
    # the second at trst + 17.7 tclk, before tstop = trst + 22 tclk)
    reset_case = meta["reset_case"] > 0.5
    after = [int(c) for tr, c in zip(rises, codes) if tr > trst]
    if not reset_case and after:
        raise m.WaveformError(f"a run without the reset case has {len(after)} DVALID pulses after trst")
    reset_errors = sum(1 for c in after if c != RESET_CODE) + max(0, 2 - len(after))

    # power over the staircase's whole conversions, slot 1 of conversion 0 to 32 conversions on
    t0, t1 = e_r, e_r + 4 * n_conv * tclk
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 100:
        raise m.WaveformError("too few samples in the power window")

    def mean_power(p):
        return float(np.trapezoid(p[sel], t[sel]) / (t[sel][-1] - t[sel][0]))

    p_supply = mean_power(-vdd * (w["i(vdda)"] + w["i(vddd)"]))
    p_ref = mean_power(-(1.1 * w["i(vrefh)"] + 0.7 * w["i(vrefl)"] + 1.1 * w["i(vvcm)"]))
    p_bias = mean_power(20e-6 * w["v(ibias)"])
    table = [(j, j // PER_STEP, seen.get(j)) for j in range(n_conv)]
    figures = {"code_errors": errors, "conversions": len(seen)}
    if reset_case:
        figures.update({"reset_errors": reset_errors, "reset_dvalids": len(after)})
    else:
        figures["reset_case"] = 0
        after = None
    figures.update({"p_supply_mw": 1e3 * p_supply, "p_ref_mw": 1e3 * p_ref, "p_bias_mw": 1e3 * p_bias})
    return table, after, figures


def vdd_of_run(run_dir):
    """The supply of a run, read from its deck (`.param vdd=...`), for --codes."""
    with open(os.path.join(run_dir, "run.sp")) as fh:
        for line in fh:
            if line.lower().startswith(".param vdd="):
                return float(line.split("=", 1)[1])
    raise m.WaveformError(f"{run_dir}/run.sp: no .param vdd")


def main():
    show = len(sys.argv) == 3 and sys.argv[1] == "--codes"
    try:
        if show:
            run_dir = sys.argv[2]
            vdd = vdd_of_run(run_dir)
        else:
            run_dir = os.environ.get("SIGNOFF_DIR", ".")
            vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
            if not vdd > 0:
                print("adc_post: SIGNOFF_VDD is not set", file=sys.stderr)
                return 2
        table, after, figures = judge(run_dir, vdd)
    except (m.WaveformError, OSError) as exc:
        print(f"adc_post: {exc}", file=sys.stderr)
        return 1
    if show:
        print("conversion  step  code")
        for j, step, code in table:
            mark = "" if code == step else "   <- wrong"
            print(f"{j:10d}  {step:4d}  {'-' if code is None else code:>4}{mark}")
        if after is None:
            print("no reset case in this run (faster than 100 MS/s)")
        else:
            print(f"after the mid-conversion reset: codes {after} (VIN at code {RESET_CODE})")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
