"""Known answers of the adc bench's judge (benches/adc_post.py) on written waveforms: the
staircase read right, a run without the reset case (faster than 100 MS/s) printing no reset
figures, and a run record that does not say whether it holds the reset case refused."""
import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
_spec = importlib.util.spec_from_file_location("adc_post", os.path.join(ROOT, "benches", "adc_post.py"))
post = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(post)

VDD = 1.8
TCLK = 2.5e-9
E_R = 4.5 * TCLK
TRST = E_R + 134.3 * TCLK


def write_run(folder, reset_case, meta_keys=None, dvalid_after_trst=False, tail=None):
    """A waveform as the adc bench writes it: every staircase conversion right, DVALID one
    period wide at the stated latency, constant supply currents (1 mA from VDDA). tail: the
    periods after trst (the deck's 22 with the reset case, 0.5 without)."""
    if tail is None:
        tail = 22 if reset_case else 0.5
    tstop = TRST + tail * TCLK
    t = np.arange(0.0, tstop + 1e-12, 10e-12)
    cols = {n: np.zeros_like(t) for n in post.NAMES}
    first = E_R + (post.COMPARE + post.LATENCY) * TCLK
    lsb = 0.025
    for j in range(post.STEPS * post.PER_STEP):
        step = j // post.PER_STEP
        t_cmp = first + 4 * j * TCLK - post.LATENCY * TCLK
        cols["v(vin_src)"][t >= t_cmp - 2 * TCLK] = 0.7 + (step + 0.5) * lsb
        rise = first + 4 * j * TCLK
        on = (t >= rise) & (t < rise + TCLK)
        cols["v(dvalid)"][on] = VDD
        for b in range(4):
            if (step >> b) & 1:
                cols[f"v(dout{b})"][(t >= rise - 0.5 * TCLK) & (t < rise + 3 * TCLK)] = VDD
    if dvalid_after_trst:
        cols["v(dvalid)"][(t >= TRST + 2 * TCLK) & (t < TRST + 3 * TCLK)] = VDD
    cols["i(vdda)"][:] = -1e-3
    with open(os.path.join(folder, "adc_wave.txt"), "w") as f:
        f.write(" ".join(["time"] + post.NAMES) + "\n")
        data = np.column_stack([t] + [cols[n] for n in post.NAMES])
        for row in data:
            f.write(" ".join(f"{x:.10g}" for x in row) + "\n")
    meta = {"tclk": TCLK, "e_r": E_R, "trst": TRST, "tstop": tstop, "fs_mhz": 100 if reset_case else 150,
            "reset_case": 1 if reset_case else 0}
    keys = meta_keys if meta_keys is not None else list(meta)
    with open(os.path.join(folder, "adc_meta.txt"), "w") as f:
        for k in keys:
            f.write(f"{k} = {meta[k]}\n")


def test_run_without_reset_case_reads_the_staircase_and_prints_no_reset_figures(tmp_path):
    write_run(tmp_path, reset_case=False)
    table, after, figs = post.judge(str(tmp_path), VDD)
    assert figs["code_errors"] == 0 and figs["conversions"] == 32
    assert figs["reset_case"] == 0 and after is None
    assert "reset_errors" not in figs and "reset_dvalids" not in figs
    assert figs["p_supply_mw"] == pytest.approx(1.8, rel=1e-6)


def test_run_without_reset_case_refuses_pulses_after_the_reset_time(tmp_path):
    # a record that says 'no reset case' on a waveform that runs on past trst with a pulse
    write_run(tmp_path, reset_case=False, dvalid_after_trst=True, tail=22)
    with pytest.raises(post.m.WaveformError):
        post.judge(str(tmp_path), VDD)


def test_run_record_without_reset_case_key_is_refused(tmp_path):
    write_run(tmp_path, reset_case=False, meta_keys=["tclk", "e_r", "trst", "tstop", "fs_mhz"])
    with pytest.raises(post.m.WaveformError):
        post.judge(str(tmp_path), VDD)


def test_run_with_reset_case_counts_missing_codes_after_the_reset_as_wrong(tmp_path):
    # the reset case asks for at least two right codes after RST_N falls; none came
    write_run(tmp_path, reset_case=True)
    _, after, figs = post.judge(str(tmp_path), VDD)
    assert figs["code_errors"] == 0 and after == []
    assert figs["reset_errors"] == 2 and figs["reset_dvalids"] == 0
