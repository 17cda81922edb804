"""Measurements on ngspice output: coherent FFT tones, dB helpers, noise totals."""
import math

import numpy as np


class MeasureError(ValueError):
    pass


def db20(x):
    return 20.0 * np.log10(np.abs(x))


def db10(x):
    return 10.0 * np.log10(np.abs(x))


def sinc(x):
    """sin(x)/x (unnormalised), as in the SCM gain formula 2a/pi * sinc(pi f_lo tau_sw)."""
    return 1.0 if x == 0 else math.sin(x) / x


def coherent_spectrum(t, x, t_start, f_res, oversample_ok=True):
    """Single-sided complex amplitude spectrum of x(t) over the record [t_start, t_start + 1/f_res).

    The record length is exactly one period of the resolution frequency, so every tone that is an
    integer multiple of f_res lands on a bin with no window (rectangular, coherent). x is resampled
    onto a uniform grid; the time grid must be at least as fine as the requested sampling.
    Returns (freqs, amplitudes) with amplitudes as peak values.
    """
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    t_len = 1.0 / f_res
    if t_start < t[0] - 1e-15 or t_start + t_len > t[-1] * (1 + 1e-9):
        raise MeasureError(f"record [{t_start:.4g}, {t_start + t_len:.4g}] s is outside the data "
                           f"[{t[0]:.4g}, {t[-1]:.4g}] s")
    dt_data = np.max(np.diff(t[(t >= t_start) & (t <= t_start + t_len)]))
    n = int(2 ** math.ceil(math.log2(t_len / dt_data)))
    tu = t_start + np.arange(n) * (t_len / n)
    xu = np.interp(tu, t, x)
    spec = np.fft.rfft(xu) / n
    spec[1:] *= 2.0
    freqs = np.arange(len(spec)) * f_res
    return freqs, spec


def tone(freqs, spec, f):
    """Complex peak amplitude at f, which must fall on a bin."""
    df = freqs[1] - freqs[0]
    k = f / df
    if abs(k - round(k)) > 1e-6:
        raise MeasureError(f"tone {f:.6g} Hz is not on a bin of resolution {df:.6g} Hz (not coherent)")
    k = int(round(k))
    if k >= len(spec):
        raise MeasureError(f"tone {f:.6g} Hz above Nyquist {freqs[-1]:.6g} Hz")
    return spec[k]


def iip3_from_tones(p_in_dbm, p_fund_dbm, p_im3_dbm):
    """Input-referred third-order intercept from one two-tone point (slope 1 and 3 lines)."""
    return p_in_dbm + (p_fund_dbm - p_im3_dbm) / 2.0


def dbm_available_norton(i_peak, r_source):
    """Available power, in dBm, of a Norton source of peak current i_peak across r_source."""
    return 10.0 * math.log10(i_peak ** 2 * r_source / 8.0 / 1e-3)


def norton_peak_for_dbm(p_dbm, r_source):
    """Peak Norton current that makes p_dbm available from r_source (inverse of the above)."""
    return math.sqrt(8.0 * 1e-3 * 10 ** (p_dbm / 10.0) / r_source)
