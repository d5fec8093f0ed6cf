# ----------------------------------------------------------------------------
# output_filter.py  linear model of the output stage's filter network
# ----------------------------------------------------------------------------
# Half circuit of the third-order filter in ip/outbuf.spice, with the opamp
# ideal (XP at virtual ground). The demodulator is a current source into
# node a (C4 to ground), R4 runs from a to m (C1 to ground), R2 from m to the
# output, R3 from m to X, and C2 from X to the output. A floating cap counts
# twice in the half circuit. The band-pass envelope comes ahead as a single
# pole of 2Q/w0.
#
# It prints the poles, the -3 dB frequency, the loss at 5 kHz, the 500 kHz
# attenuation against the former 20 kHz Butterworth pair, and the time after
# which the 4 us running mean of the output stays within 0.1 % of +5 mV's
# output after the return from the overload of the linearity bench, with
# every time constant scaled by 0.85, 1 and 1.19 (each R and C by the square
# root). 1.19 is the former pair's ring period at slow_cold, read from a
# copy of the linearity deck cut to the overload, against its period at
# 20 kHz.

import numpy as np

R2 = 1.58e6               # transimpedance, a side
Q_BP, F0 = 5.0, 250e3     # band-pass
TAU_BP = 2 * Q_BP / (2 * np.pi * F0)
OVERLOAD_OUT = -1.36      # clipped differential output, V
SETTLED_OUT = 0.51        # +5 mV output, V
SHARE = 1e-3
PERIOD = 4e-6             # chop period of the running mean

# present network: R4, C4 (a side, with the grounded 0.5 pF), C1, R3, C2
NETWORK = dict(r4=0.30e6, c4=2 * 4.75e-12 + 0.5e-12, c1=2 * 6e-12, r3=0.15e6, c2=3.6e-12)
# the former multiple-feedback Butterworth pair at 20 kHz
BUTTERWORTH = dict(r3=2 * R2, c1=2 * 2.4e-12 + 0.5e-12, c2=2.4e-12)


def nodal(f, r4, c4, c1, r3, c2, r2=R2):
    """Output per unit input current, nodes a, m, output with X at ground."""
    s = 2j * np.pi * f
    y = np.array([[1 / r4 + s * c4, -1 / r4, 0],
                  [-1 / r4, 1 / r4 + 1 / r2 + 1 / r3 + s * c1, -1 / r2],
                  [0, 1 / r3, s * c2]])
    return np.linalg.solve(y, np.array([1, 0, 0]))[2]


def pair(f, r3, c1, c2, r2=R2):
    """The former second-order network, driven at its node m."""
    s = 2j * np.pi * f
    return -r2 / (1 + s * c2 * (r2 + r3) + s * s * c1 * c2 * r2 * r3)


def state_matrix(r4, c4, c1, r3, c2, r2=R2):
    """d/dt of (a, m, out, i) with i the band-pass envelope current."""
    return np.array([
        [-1 / (r4 * c4), 1 / (r4 * c4), 0, 1 / c4],
        [1 / (r4 * c1), -(1 / r4 + 1 / r2 + 1 / r3) / c1, 1 / (r2 * c1), 0],
        [0, -1 / (r3 * c2), 0, 0],
        [0, 0, 0, -1 / TAU_BP]])


def recovery(network, scale, step=0.05e-6, span=250e-6):
    """Time after which the running mean stays within SHARE of the output."""
    net = {key: value * np.sqrt(scale) for key, value in network.items()}
    a = state_matrix(r2=R2 * np.sqrt(scale), **net)
    # the error from the final state decays as exp(A t)
    w, v = np.linalg.eig(a * step)
    advance = (v @ np.diag(np.exp(w)) @ np.linalg.inv(v)).real
    i_before = -OVERLOAD_OUT / 2 / (R2 * np.sqrt(scale))
    i_after = -SETTLED_OUT / 2 / (R2 * np.sqrt(scale))
    held = np.linalg.solve(a[:3, :3], -a[:3, 3])
    error = np.concatenate([held * (i_before - i_after), [i_before - i_after]])
    times = np.arange(0, span, step)
    out = np.empty(len(times))
    for k in range(len(times)):
        out[k] = 2 * error[2]
        error = advance @ error
    n = int(round(PERIOD / step))
    sums = np.concatenate([[0], np.cumsum(out)])
    means = (sums[n:] - sums[:-n]) / n
    outside = np.nonzero(np.abs(means) > SHARE * SETTLED_OUT)[0]
    return times[n - 1:][outside[-1]] if len(outside) else 0.0


def main():
    a = state_matrix(**NETWORK)[:3, :3]
    for pole in np.linalg.eigvals(a):
        if pole.imag > 0:
            print(f"pair {abs(pole) / 2 / np.pi / 1e3:.1f} kHz, Q {abs(pole) / (-2 * pole.real):.2f}")
        elif pole.imag == 0:
            print(f"real pole {abs(pole) / 2 / np.pi / 1e3:.1f} kHz")
    dc = abs(nodal(1.0, **NETWORK))
    freqs = np.arange(1e3, 100e3, 100)
    gains = np.array([abs(nodal(f, **NETWORK)) / dc for f in freqs])
    print(f"-3 dB at {freqs[np.argmax(gains < 2 ** -0.5)] / 1e3:.1f} kHz")
    print(f"gain at 5 kHz {abs(nodal(5e3, **NETWORK)) / dc:.4f} of DC")
    ratio = abs(pair(500e3, **BUTTERWORTH)) / abs(nodal(500e3, **NETWORK))
    print(f"500 kHz attenuation {ratio:.2f} times the former pair's")
    for scale in (0.85, 1.0, 1.19):
        print(f"RC x{scale}: recovery {1e6 * recovery(NETWORK, scale):.1f} us "
              f"(former pair {1e6 * recovery(dict(r4=1e3, c4=1e-13, **BUTTERWORTH), scale):.1f} us)")


if __name__ == "__main__":
    main()
