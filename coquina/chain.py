import math
import sys

import numpy as np

from coquina.wrdata import DataError, column, read_wrdata, run_post

F_LO = 5.000e9
F_RF = 5.010e9
F_IF = F_RF - F_LO

T_START = 60e-9
T_STOP = 160e-9

# the fit needs a few points in every RF period
MIN_POINTS = 2000
MAX_STEP = 0.25 / F_RF
TIME_TOLERANCE = 1e-13

# gate and terminals of each quad switch, read against vss, which holds the bulks
SWITCHES = (
    ("gate_p", "rfp", "ifp"),
    ("gate_n", "rfp", "ifn"),
    ("gate_p", "rfn", "ifn"),
    ("gate_n", "rfn", "ifp"),
)


def check_time(time):
    if time.ndim != 1 or time.size < 2:
        raise DataError("time has fewer than two points")
    if not np.all(np.isfinite(time)):
        raise DataError("time holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise DataError("time does not rise")


def window(time, *signals, start=T_START, stop=T_STOP):
    """Samples within start to stop, with end points interpolated onto the
    window's edges so that its length is exact."""
    check_time(time)
    if time[0] > start + TIME_TOLERANCE or time[-1] < stop - TIME_TOLERANCE:
        raise DataError(f"data from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns "
                        f"does not cover {start * 1e9:g} to {stop * 1e9:g} ns")

    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise DataError(f"{np.count_nonzero(inside)} points in the window, "
                        f"at least {MIN_POINTS} needed")

    clipped_time = np.concatenate(([start], time[inside], [stop]))
    if np.max(np.diff(clipped_time)) > MAX_STEP:
        raise DataError(f"a time step in the window exceeds {MAX_STEP * 1e12:.1f} ps")
    clipped = [np.concatenate(([np.interp(start, time, signal)], signal[inside],
                               [np.interp(stop, time, signal)]))
               for signal in signals]
    return clipped_time, clipped


def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def time_average(time, signal):
    weights = trapezoid_weights(time)
    return float(np.sum(weights * signal) / np.sum(weights))


def fit_tone(time, signal, frequency):
    """Least-squares fit of DC plus one tone, weighted by time so that the
    uneven steps count as the continuous signal would. Returns the DC, the
    amplitude and the fitted waveform."""
    weights = np.sqrt(trapezoid_weights(time))
    phase = 2 * np.pi * frequency * (time - time[0])
    basis = np.column_stack((np.ones_like(time), np.cos(phase), np.sin(phase)))
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], signal * weights, rcond=None)
    dc, in_phase, quadrature = coefficients
    return float(dc), float(math.hypot(in_phase, quadrature)), basis @ coefficients


def gain_db(time, rf, output):
    _, rf_amplitude, _ = fit_tone(time, rf, F_RF)
    _, if_amplitude, _ = fit_tone(time, output, F_IF)
    if not rf_amplitude > 0:
        raise DataError("no RF tone at the RF port")
    return 20 * math.log10(if_amplitude / rf_amplitude)


def purity_db(time, output):
    dc, _, fitted = fit_tone(time, output, F_IF)
    tone_power = time_average(time, (fitted - dc) ** 2)
    residual_power = time_average(time, (output - fitted) ** 2)
    if not residual_power > 0:
        raise DataError("the output has no residual, so purity is not finite")
    return 10 * math.log10(tone_power / residual_power)


def idd_ma(time, idd):
    average = time_average(time, idd)
    if not average > 0:
        raise DataError(f"average supply current {average * 1e3:.4g} mA is not positive")
    return 1e3 * average


def trace(data, name, path="data"):
    values = column(data, name, path)
    if np.iscomplexobj(values):
        raise DataError(f"{path}: vector {name} is complex")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise DataError(f"{path}: vector {name} has fewer than two points")
    if not np.all(np.isfinite(values)):
        raise DataError(f"{path}: vector {name} holds a value that is not finite")
    return values


def gate_v(data, path="data"):
    worst = 0.0
    for gate_name, first_name, second_name in SWITCHES:
        gate, first, second = (trace(data, name, path)
                               for name in (gate_name, first_name, second_name))
        if not gate.shape == first.shape == second.shape:
            raise DataError(f"{path}: vectors differ in length")
        for stress in (gate - first, gate - second, gate, first - second):
            worst = max(worst, float(np.max(np.abs(stress))))
    return worst


def measure(data, path="data"):
    time = trace(data, "time", path)
    check_time(time)
    if abs(time[0]) > TIME_TOLERANCE:
        raise DataError(f"{path}: record starts at {time[0] * 1e9:.3f} ns, not at 0")
    names = ("rf", "outp", "outn", "idd")
    signals = [trace(data, name, path) for name in names]
    if any(signal.shape != time.shape for signal in signals):
        raise DataError(f"{path}: vectors differ in length")
    clipped_time, (rf, outp, outn, idd) = window(time, *signals)
    output = outp - outn

    return {
        "gain_db": gain_db(clipped_time, rf, output),
        "purity_db": purity_db(clipped_time, output),
        "idd_ma": idd_ma(clipped_time, idd),
        "gate_v": gate_v(data, path),
    }


BENCHES = {"chain": lambda run_dir: measure(read_wrdata(run_dir / "chain.dat"), "chain.dat")}


if __name__ == "__main__":
    sys.exit(run_post(BENCHES, ["chain"] + sys.argv[1:], "python3 -m coquina.chain"))
