import sys
from pathlib import Path

import numpy as np

from coquina.wrdata import DataError, column, read_printed, read_wrdata, run_post

# the loop phase at the lowest frequency must be within this of 0 (negative feedback)
DC_PHASE_LIMIT = 45.0

# transimpedance read at the IF
F_IF = 10e6

# settling window after each start, and the two starts of the tia_start bench
SETTLE_DELAY = 1e-6
STARTS = (("powerup", 1e-6), ("latched", 0.0))
TIME_TOLERANCE = 1e-12


# tail, input pair, output devices and their current sources
HEADROOM_DEVICES = ("tail", "pair_p", "pair_n", "output_p", "output_n", "source_p", "source_n")


def return_ratio(forward_voltage, probe_current):
    """Loop gain at the probe from two AC runs of a probe made of a voltage
    source in series with the loop and a current source into its driven side.

    forward_voltage is the driven-side voltage with 1 V in the voltage source,
    probe_current the current through the probe towards the loaded side with
    1 A in the current source. The result is Middlebrook's null double
    injection loop gain, positive at DC for negative feedback."""
    total = np.asarray(forward_voltage) + np.asarray(probe_current)
    return -total / (1 + total)


def half_circuit(positive, negative, mode):
    if mode == "dm":
        return (positive - negative) / 2
    if mode == "cm":
        return (positive + negative) / 2
    raise ValueError(f"unknown mode {mode}")


def crossing(x, y, level):
    """x where the straight line through two samples of y reaches level."""
    (x0, x1), (y0, y1) = x, y
    if y1 == y0:
        return x0
    return x0 + (level - y0) * (x1 - x0) / (y1 - y0)


def margins(frequency, loop):
    """Phase margin, unity-gain frequency and gain margin of a loop gain
    sampled from near DC upwards.

    The phase is unwrapped and taken as lag behind its value at the lowest
    frequency. Every unity crossing is judged and the worst margin kept. The
    unity-gain frequency is the first crossing downwards, and the gain margin
    is read where the lag first reaches 180 degrees."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop.shape or frequency.size < 3:
        raise DataError("loop gain needs at least three points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop))):
        raise DataError("loop gain holds a value that is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise DataError("frequency must be positive and rise")
    if np.any(loop == 0):
        raise DataError("loop gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(loop)))
    dc_phase = (phase[0] + 180.0) % 360.0 - 180.0
    if abs(dc_phase) > DC_PHASE_LIMIT:
        raise DataError(f"loop phase at {frequency[0]:.4g} Hz is {dc_phase:.1f} degrees, "
                        "not negative feedback")
    lag = phase[0] - phase
    gain_db = 20 * np.log10(np.abs(loop))
    log_frequency = np.log10(frequency)

    if gain_db[0] <= 0:
        raise DataError(f"loop gain at {frequency[0]:.4g} Hz is {gain_db[0]:.2f} dB, "
                        "below unity")

    margins_deg = []
    unity_hz = None
    for index in range(frequency.size - 1):
        pair = slice(index, index + 2)
        above = gain_db[pair] > 0
        if above[0] == above[1]:
            continue
        at = crossing(log_frequency[pair], gain_db[pair], 0.0)
        lag_at = float(np.interp(at, log_frequency[pair], lag[pair]))
        margins_deg.append(180.0 - lag_at)
        if unity_hz is None and above[0]:
            unity_hz = 10 ** at
    if unity_hz is None:
        raise DataError(f"loop gain does not fall through unity up to {frequency[-1]:.4g} Hz")

    gain_margin_db = None
    for index in range(frequency.size - 1):
        pair = slice(index, index + 2)
        if lag[index] < 180.0 <= lag[index + 1]:
            at = crossing(log_frequency[pair], lag[pair], 180.0)
            gain_margin_db = -float(np.interp(at, log_frequency[pair], gain_db[pair]))
            break
    if gain_margin_db is None:
        raise DataError(f"loop lag does not reach 180 degrees up to {frequency[-1]:.4g} Hz, "
                        "so the gain margin is not measured")

    return {
        "pm_deg": min(margins_deg),
        "ugf_mhz": unity_hz / 1e6,
        "gm_db": gain_margin_db,
    }


def probe_data(run_dir, mode):
    """Loop gain of one mode from the voltage and current runs of the deck."""
    runs = {}
    for injection in ("voltage", "current"):
        path = Path(run_dir) / f"loop_{mode}_{injection}.dat"
        data = read_wrdata(path)
        frequency = np.real(column(data, "frequency", path))
        values = {}
        for name in ("amp_outp", "amp_outn", "probe_p", "probe_n"):
            values[name] = column(data, name, path)
            if values[name].shape != frequency.shape:
                raise DataError(f"{path}: {name} differs in length from frequency")
        runs[injection] = (frequency, values)

    frequency, voltage_run = runs["voltage"]
    other_frequency, current_run = runs["current"]
    if frequency.shape != other_frequency.shape or not np.allclose(frequency, other_frequency,
                                                                   rtol=1e-9, atol=0):
        raise DataError(f"the {mode} runs differ in frequency")

    # ngspice counts a source's current from its positive node, the loaded side
    forward_voltage = half_circuit(voltage_run["amp_outp"], voltage_run["amp_outn"], mode)
    probe_current = -half_circuit(current_run["probe_p"], current_run["probe_n"], mode)
    return frequency, return_ratio(forward_voltage, probe_current)


def read_op(path):
    """name = value lines that the deck printed from its operating point."""
    return dict(read_printed(path))


def headroom_mv(values, devices, path="op"):
    """Smallest |Vds| less |Vdsat| over some devices, in mV."""
    worst = None
    for device in devices:
        for suffix in ("vds", "vdsat"):
            if f"{device}_{suffix}" not in values:
                raise DataError(f"{path}: no {device}_{suffix}")
        margin = 1e3 * (abs(values[f"{device}_vds"]) - abs(values[f"{device}_vdsat"]))
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise DataError("no devices named")
    return worst


def op_value(values, name, path="op"):
    if name not in values:
        raise DataError(f"{path}: no {name}")
    return values[name]


def transimpedance_ohm(frequency, difference, at=F_IF):
    """Magnitude of the output difference at one frequency, interpolated on
    log frequency; the deck drives 0.5 A into each input in antiphase."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(difference))
    if frequency.ndim != 1 or frequency.shape != magnitude.shape or frequency.size < 2:
        raise DataError("transimpedance needs at least two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise DataError("transimpedance holds a value that is not finite")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise DataError("frequency must be positive and rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise DataError(f"sweep from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {at:.4g} Hz")
    return float(np.interp(np.log10(at), np.log10(frequency), magnitude))


def measure_loop(run_dir):
    figures = {}
    for mode, prefix in (("dm", ""), ("cm", "cm_")):
        frequency, loop = probe_data(run_dir, mode)
        for name, value in margins(frequency, loop).items():
            figures[prefix + name] = value

    path = Path(run_dir) / "loop_op.txt"
    values = read_op(path)
    figures["tail_headroom_mv"] = headroom_mv(values, ["tail"], path)
    figures["pair_headroom_mv"] = headroom_mv(values, ["pair_p", "pair_n"], path)
    figures["output_headroom_mv"] = headroom_mv(values, ["output_p", "output_n", "source_p", "source_n"],
                                                path)
    figures["cmfb_tail_headroom_mv"] = headroom_mv(values, ["cmfb_tail"], path)
    figures["headroom_mv"] = headroom_mv(values, HEADROOM_DEVICES, path)
    figures["vcm_v"] = op_value(values, "vcm_level", path)

    path = Path(run_dir) / "loop_zt.dat"
    data = read_wrdata(path)
    frequency = np.real(column(data, "frequency", path))
    difference = column(data, "outp", path) - column(data, "outn", path)
    figures["zt_ohm"] = transimpedance_ohm(frequency, difference)
    return figures


def settle_mv(time, outputs, reference, start):
    """Worst distance of any output from the reference, from SETTLE_DELAY
    after start to the end of the record, in mV."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise DataError("time must rise over at least two points")
    begin = start + SETTLE_DELAY
    if time[-1] < begin - TIME_TOLERANCE:
        raise DataError(f"record ends at {time[-1] * 1e6:.3f} us, before {begin * 1e6:.3f} us")
    inside = time > begin
    worst = 0.0
    for output in outputs:
        distance = np.abs(np.asarray(output, dtype=float) - np.asarray(reference, dtype=float))
        if distance.shape != time.shape:
            raise DataError("a trace differs in length from time")
        if not np.all(np.isfinite(distance)):
            raise DataError("a trace holds a value that is not finite")
        at_begin = float(np.interp(begin, time, distance))
        worst = max(worst, at_begin, float(np.max(distance[inside], initial=0.0)))
    return 1e3 * worst


def measure_start(run_dir):
    path = Path(run_dir) / "start.dat"
    data = read_wrdata(path)
    time = np.real(column(data, "time", path))
    worst = None
    for name, start in STARTS:
        outputs = [column(data, f"{name}_{side}", path) for side in ("outp", "outn")]
        reference = column(data, f"{name}_vcm", path)
        if any(np.iscomplexobj(trace) for trace in outputs + [reference]):
            raise DataError(f"{path}: {name} traces are complex")
        value = settle_mv(time, outputs, reference, start)
        worst = value if worst is None else max(worst, value)
    return {"settle_mv": worst}


BENCHES = {
    "tia_loop": measure_loop,
    "tia_start": measure_start,
}


if __name__ == "__main__":
    sys.exit(run_post(BENCHES, sys.argv[1:], "python3 -m coquina.loop"))
