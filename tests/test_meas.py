"""The specification's checks of the measurement code (Part 2)."""
import os

import numpy as np
import pytest

from meas import adcmeas as m


def test_dnl_inl_from_synthetic_thresholds():
    ideal = m.ideal_thresholds()
    assert np.allclose(ideal, 0.7 + 0.025 * np.arange(1, 16))
    t = ideal.copy()
    t[6] += 0.010          # T7 10 mV high: INL_7 = +0.4 LSB
    t[9] -= 0.005          # T10 5 mV low: INL_10 = -0.2 LSB
    inl, dnl = m.inl_dnl(t)
    assert inl.shape == (15,) and dnl.shape == (14,)
    assert inl[6] == pytest.approx(0.4)
    assert inl[9] == pytest.approx(-0.2)
    assert np.abs(np.delete(inl, [6, 9])).max() == pytest.approx(0.0, abs=1e-12)
    # DNL_k = (T_(k+1) - T_k)/LSB - 1: step 6->7 widens, 7->8 narrows, 9->10 narrows, 10->11 widens
    assert dnl[5] == pytest.approx(0.4)
    assert dnl[6] == pytest.approx(-0.4)
    assert dnl[8] == pytest.approx(-0.2)
    assert dnl[9] == pytest.approx(0.2)
    with pytest.raises(ValueError):
        m.inl_dnl(t[:14])


def test_sndr_of_ideal_quantized_sine():
    v = m.coherent_sine(n=1000, cycles=99, dbfs=-0.5, centre=0.9)
    codes = m.quantize(v, m.ideal_thresholds())
    assert codes.min() == 0 and codes.max() == 15
    sndr = m.sndr_db(codes, signal_bin=99)
    # ideal 4-bit quantiser: 6.02 N + 1.76 = 25.8 dB at full scale, less 0.5 dB of amplitude
    assert 24.5 < sndr < 26.5
    # a sine of one code's amplitude is mostly distortion: far lower SNDR
    small = m.quantize(m.coherent_sine(dbfs=-24.0), m.ideal_thresholds())
    assert m.sndr_db(small, signal_bin=99) < sndr - 10


def test_worst_case_picking_in_both_orders():
    figures = [1.2, -3.5, 0.4, 2.9, -0.1]
    for sense, want in (("max", 2.9), ("min", -3.5), ("abs", -3.5)):
        assert m.worst(figures, sense) == want
        assert m.worst(list(reversed(figures)), sense) == want
    with pytest.raises(ValueError):
        m.worst([1.0, float("nan")], "max")
    with pytest.raises(ValueError):
        m.worst([], "max")


def _write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


def test_truncated_waveform_file_is_rejected(tmp_path):
    good = "time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n2e-9 1 0\n"
    p = tmp_path / "wave.txt"
    _write(p, good)
    w = m.read_wrdata(p, ["v(a)", "v(b)"], tstop=2e-9)
    assert w["v(a)"][-1] == 1.0
    # cut in the middle of a row
    _write(p, good[:-4])
    with pytest.raises(m.WaveformError):
        m.read_wrdata(p, ["v(a)", "v(b)"], tstop=2e-9)
    # whole rows, but it stops before the stop time
    _write(p, "time v(a) v(b)\n0 0 1\n1e-9 0.5 1\n")
    with pytest.raises(m.WaveformError, match="truncated"):
        m.read_wrdata(p, ["v(a)", "v(b)"], tstop=2e-9)
    # a missing file and an empty one
    with pytest.raises(m.WaveformError):
        m.read_wrdata(tmp_path / "none.txt", ["v(a)"], tstop=1e-9)
    _write(p, "")
    with pytest.raises(m.WaveformError):
        m.read_wrdata(p, ["v(a)", "v(b)"], tstop=2e-9)
