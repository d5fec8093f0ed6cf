# ----------------------------------------------------------------------------
# naichop_model.py  gain, detuning, spike residual and chopped noise
# ----------------------------------------------------------------------------
# Symbols follow the datasheet: f the chop frequency, k an odd harmonic,
# H(f) the frozen path from the bridge to node 1, gd the demodulator's gain
# from node 1 to the output with its switches held. The chopping equations
# are those of "Chopper Stabilization Techniques. Part I: Chopper Amplifier
# Topologies Overview" (Danchiv, Bodea, Dan), section "Residual Offset and
# Noise Performances", equations 14 to 16.

import numpy as np

F_CHOP = 250e3
HARMONICS = (1, 3, 5, 7, 9)
CODES = 32


# ----------------------------------------------------------------------------
# Square-wave chopping
# ----------------------------------------------------------------------------

def square_wave_power(k):
    """|c_k|^2 of a +-1 square wave at odd harmonic k, 4/(pi k)^2."""
    if k % 2 == 0:
        return 0.0
    return 4.0 / (np.pi * k) ** 2


def chopped_gain(path, gd, fm=0.0, f=F_CHOP, harmonics=HARMONICS):
    """Gain from bridge to output of a modulator and demodulator in phase.

    A baseband tone at fm is moved to k*f +- fm by the modulator, shaped by
    the path and moved back by the demodulator, so

        G(fm) = gd(fm) * sum_k |c_k|^2 [H(k f + fm) + conj H(k f - fm)].

    At fm = 0 this is gd * sum_k 8/(pi k)^2 Re H(k f), which for the
    fundamental alone is (4/pi) |H| cos(phi) (2/pi) gd.
    """
    total = 0.0 + 0.0j
    for k in harmonics:
        total += square_wave_power(k) * (path(k * f + fm) + np.conj(path(k * f - fm)))
    return gd(fm) * total


# ----------------------------------------------------------------------------
# Gain stage
# ----------------------------------------------------------------------------

def loop_split(vs, vx, vo):
    """Ideal gain R2/R1' and loop gain T of the resistor-set gain stage.

    The summing node divides the bridge voltage against the output,
    vx = (1 - beta) vs - beta vo, and the amplifier gives vo = a vx. So
    beta = (vs - vx)/(vs + vo), T = beta a and the ideal gain is
    (1 - beta)/beta, where R1' holds R1, the switch and the source.
    """
    beta = (vs - vx) / (vs + vo)
    loop = beta * vo / vx
    return (1 - beta) / beta, loop


def closed_loop(ideal, loop):
    """Closed-loop gain G = Rg T/(1 + T)."""
    return ideal * loop / (1 + loop)


# ----------------------------------------------------------------------------
# Band-pass and detuning
# ----------------------------------------------------------------------------

def bandpass(f, peak, f0, q):
    """Second-order band-pass, H = A0/(1 + jQ(f/f0 - f0/f))."""
    return peak / (1 + 1j * q * (f / f0 - f0 / f))


def fit_bandpass(f, h):
    """A0, f0 and Q from a band-pass response near its centre.

    1/H = 1/A0 + j(alpha f - gamma/f) with alpha = Q/(A0 f0) and
    gamma = Q f0/A0, so a linear fit of 1/H gives f0 = sqrt(gamma/alpha) and
    Q = A0 sqrt(alpha gamma).
    """
    f = np.asarray(f, dtype=float)
    inverse = 1 / np.asarray(h, dtype=complex)
    inverse_peak = np.mean(inverse.real)
    basis = np.column_stack([f, -1 / f])
    (alpha, gamma), *_ = np.linalg.lstsq(basis, inverse.imag, rcond=None)
    if inverse_peak <= 0 or alpha <= 0 or gamma <= 0:
        raise ValueError("response is not a band-pass")
    peak = 1 / inverse_peak
    return peak, np.sqrt(gamma / alpha), peak * np.sqrt(alpha * gamma)


def detuning_phase(f, f0, q):
    """Band-pass phase at f, -atan(Q(f/f0 - f0/f)), in radians."""
    return -np.arctan(q * (f / f0 - f0 / f))


def fit_bank(codes, f0):
    """Bank law 1/f0 = p0 + p1 code, from f0 = gm/(2 pi C) with C linear in code."""
    p1, p0 = np.polyfit(np.asarray(codes, dtype=float), 1 / np.asarray(f0, dtype=float), 1)
    return p0, p1


def bank_f0(code, p0, p1):
    return 1 / (p0 + p1 * code)


def zero_phase_code(p0, p1, f=F_CHOP):
    """Code, as a real number, where f0 equals the chop frequency."""
    return (1 / f - p0) / p1


def nearest_code(p0, p1, f=F_CHOP):
    return int(np.clip(np.rint(zero_phase_code(p0, p1, f)), 0, CODES - 1))


def detuned_gain(phi):
    """Share of the tuned gain that a detuning phi leaves, cos^2(phi).

    The band-pass magnitude is A0 cos(phi) and the in-phase demodulator
    takes a further cos(phi).
    """
    return np.cos(phi) ** 2


# ----------------------------------------------------------------------------
# Spike residual
# ----------------------------------------------------------------------------

def residual_wideband(tau, period, spike):
    """Offset of a wide-band chopper from spikes of height Vs, (2 tau/T) Vs (equation 14)."""
    return 2 * tau / period * spike


def residual_bandpass(tau, period, spike):
    """Offset with a band-pass base amplifier tuned to 1/T, (2 tau/T)^2 Vs (equation 15)."""
    return (2 * tau / period) ** 2 * spike


# ----------------------------------------------------------------------------
# Chopped noise
# ----------------------------------------------------------------------------

def chopped_noise(density, path, fm, f=F_CHOP, harmonics=HARMONICS):
    """Input-referred noise density at baseband fm after chopping.

    density(x) is the path's input-referred noise density (V/rtHz, white and
    flicker). The demodulator folds the noise at k f +- fm back to fm with
    |c_k|^2 (equation 16), and the band-pass weights each band by |H|^2, so

        S_out = sum_k |c_k|^2 (|H(k f + fm)|^2 S(k f + fm) + |H(k f - fm)|^2 S(k f - fm))

    referred to the input by the chopped signal gain of the same path.
    """
    power = 0.0
    for k in harmonics:
        for x in (k * f + fm, abs(k * f - fm)):
            power += square_wave_power(k) * abs(path(x)) ** 2 * density(x) ** 2
    signal = abs(chopped_gain(path, lambda _: 1.0, fm, f, harmonics))
    return np.sqrt(power) / signal


def flicker_density(x, white, corner):
    """White noise with a 1/f corner, S = white^2 (1 + corner/x)."""
    return white * np.sqrt(1 + corner / x)
