import math
import sys

import numpy as np

from coquina.wrdata import DataError, column, read_wrdata, run_post

SOURCE_OHMS = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

CODES = range(8)
BAND = (4.9e9, 5.1e9)
BAND_POINTS = 11
F_BALUN = 5.000e9
F_TANK = 5.010e9
FREQUENCY_TOLERANCE = 1e3

# the source resistor's noise must imply a circuit temperature in this range
TEMPERATURE_RANGE = (180.0, 430.0)

# envelope of the kick response, times after the kick
RING_EARLY = 1e-9
RING_LATE = 4e-9
RING_WINDOW = 0.4e-9
RING_MAX_STEP = 10e-12
RING_MIN_RESPONSE = 1e-6
RING_RESOLUTION = 1e-6


def complex_trace(data, name, path="data"):
    values = np.asarray(column(data, name, path))
    if not np.iscomplexobj(values):
        raise DataError(f"{path}: vector {name} is not complex")
    return values


def real_trace(data, name, path="data"):
    values = np.asarray(column(data, name, path))
    if np.iscomplexobj(values):
        raise DataError(f"{path}: vector {name} is complex")
    if values.ndim != 1 or values.size < 1:
        raise DataError(f"{path}: vector {name} is empty")
    return values.astype(float)


def at_frequency(frequency, values, target, path="data"):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > FREQUENCY_TOLERANCE:
        raise DataError(f"{path}: no point at {target / 1e9:g} GHz")
    return values[index]


def available_dbm(emf_amplitude):
    """Power available from the 50 ohm source of an EMF amplitude, in dBm."""
    if not emf_amplitude > 0:
        raise DataError("no tone in the source")
    return 10 * math.log10(emf_amplitude ** 2 / (8 * SOURCE_OHMS) / 1e-3)


# input match

def s11_db(source, port):
    """Reflection at the port of a 50 ohm source, from the EMF and the port voltage."""
    if np.any(source == 0):
        raise DataError("source EMF is zero")
    reflection = 2 * port / source - 1
    if np.any(reflection == 0):
        raise DataError("reflection is exactly zero, so its dB value is not finite")
    return 20 * np.log10(np.abs(reflection))


def band_s11_db(data, path="data"):
    frequency = real_trace(data, "frequency", path)
    if frequency.size < BAND_POINTS:
        raise DataError(f"{path}: {frequency.size} points, at least {BAND_POINTS} needed")
    if np.any(np.diff(frequency) <= 0):
        raise DataError(f"{path}: frequency does not rise")
    low, high = BAND
    if frequency[0] > low + FREQUENCY_TOLERANCE or frequency[-1] < high - FREQUENCY_TOLERANCE:
        raise DataError(f"{path}: sweep does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    inside = (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)
    source = complex_trace(data, "source", path)[inside]
    port = complex_trace(data, "port", path)[inside]
    return s11_db(source, port)


def worst_s11_db(sweeps):
    """Worst reflection over the band at every code; sweeps maps code to data."""
    missing = [code for code in CODES if code not in sweeps]
    if missing:
        raise DataError(f"no sweep for code {', '.join(map(str, missing))}")
    return max(float(np.max(band_s11_db(data, f"code {code}"))) for code, data in sweeps.items())


# balun

def balun_imbalance(tank_p, tank_n):
    """Gain imbalance in dB and deviation from antiphase in degrees, both as magnitudes."""
    if tank_p == 0 or tank_n == 0:
        raise DataError("a tank voltage is zero")
    ratio = tank_p / tank_n
    imbalance_db = abs(20 * math.log10(abs(ratio)))
    angle = math.degrees(math.atan2(ratio.imag, ratio.real))
    if angle <= -180:
        angle += 360
    return imbalance_db, 180 - abs(angle)


def tank_db(port, tank_p, tank_n):
    if port == 0:
        raise DataError("port voltage is zero")
    return 20 * math.log10(abs((tank_p - tank_n) / port))


def measure_ac(data, path="data"):
    frequency = real_trace(data, "frequency", path)
    port = complex_trace(data, "port", path)
    tank_p = complex_trace(data, "tank_p", path)
    tank_n = complex_trace(data, "tank_n", path)
    imbalance_db, imbalance_deg = balun_imbalance(at_frequency(frequency, tank_p, F_BALUN, path),
                                                  at_frequency(frequency, tank_n, F_BALUN, path))
    return {
        "imbalance_db": imbalance_db,
        "imbalance_deg": imbalance_deg,
        "tank_db": tank_db(at_frequency(frequency, port, F_TANK, path),
                           at_frequency(frequency, tank_p, F_TANK, path),
                           at_frequency(frequency, tank_n, F_TANK, path)),
    }


# noise

def noise_figure_db(input_density, output_density, source_density):
    """IEEE noise figure with the source at T0. Densities are in V/rtHz: the
    circuit's noise referred to the EMF, its total at the output, and the
    source resistor's part of that total. The source's own noise at the
    circuit temperature is taken out through its share of the output."""
    for name, value in (("input", input_density), ("output", output_density), ("source", source_density)):
        if not (math.isfinite(value) and value > 0):
            raise DataError(f"{name} noise density {value} is not positive")
    if source_density >= output_density:
        raise DataError("the source makes all of the output noise")
    gain = output_density / input_density
    source_at_input = (source_density / gain) ** 2
    temperature = source_at_input / (4 * BOLTZMANN * SOURCE_OHMS)
    low, high = TEMPERATURE_RANGE
    if not low <= temperature <= high:
        raise DataError(f"source noise implies {temperature:.1f} K, so it is not the 50 ohm source")
    factor = 1 + (input_density ** 2 - source_at_input) / (4 * BOLTZMANN * T0 * SOURCE_OHMS)
    return 10 * math.log10(factor)


def share_pct(part_density, total_density):
    """Share of the output noise power from one device, in percent."""
    if not (math.isfinite(total_density) and total_density > 0):
        raise DataError("total noise is not positive")
    if not (math.isfinite(part_density) and part_density > 0):
        raise DataError("the device makes no noise")
    if part_density > total_density:
        raise DataError("one device makes more noise than the total")
    return 100 * (part_density / total_density) ** 2


def single_points(data, names, path="data"):
    values = {}
    for name in names:
        trace = real_trace(data, name, path)
        if trace.size != 1:
            raise DataError(f"{path}: vector {name} has {trace.size} points, not one")
        values[name] = float(trace[0])
    return values


def measure_noise(data, path="data"):
    """Noise figure from the bench's port quantities alone. The rppd vector
    is one resistor's part of the output noise, named so that it survives
    extraction of the LNA."""
    values = single_points(data, ("input", "output", "source", "rppd"), path)
    if not values["rppd"] > 0:
        raise DataError(f"{path}: the rppd resistor makes no noise")
    return {"nf_db": noise_figure_db(values["input"], values["output"], values["source"])}


def measure_noise_parts(data, path="data"):
    """Shares of the LNA's CG and CS devices in the output noise, which need
    the schematic's device names."""
    values = single_points(data, ("output", "m1", "m2"), path)
    figures = {}
    for device in ("m1", "m2"):
        try:
            figures[f"{device}_share_pct"] = share_pct(values[device], values["output"])
        except DataError as error:
            raise DataError(f"{path}: {device}: {error}") from None
    return figures


# ringing after a kick

def kick_time(time, kick):
    """Time at which the kick first reaches half its peak."""
    step = np.abs(kick - kick[0])
    peak = float(np.max(step))
    if not peak > 0:
        raise DataError("no kick in the source")
    return float(time[np.argmax(step >= peak / 2)])


def envelope(time, deviation, start, stop):
    if time[0] > start or time[-1] < stop:
        raise DataError(f"data do not cover {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="left"))
    if np.max(np.diff(time[first:last + 1])) > RING_MAX_STEP:
        raise DataError(f"a time step from {start * 1e9:.3f} to {stop * 1e9:.3f} ns "
                        f"exceeds {RING_MAX_STEP * 1e12:g} ps")
    inside = (time >= start) & (time <= stop)
    return float(np.max(np.abs(deviation[inside])))


def ring_decay_db(time, kick, tank):
    """Fall of the ringing envelope from RING_EARLY to RING_LATE after the
    kick. The envelope is the largest deviation from the level before the
    kick over a window of RING_WINDOW around each time."""
    if not time.shape == kick.shape == tank.shape:
        raise DataError("vectors differ in length")
    if np.any(np.diff(time) <= 0):
        raise DataError("time does not rise")
    start = kick_time(time, kick)
    before = time < start
    if np.count_nonzero(before) < 2:
        raise DataError("no level before the kick")
    deviation = tank - np.mean(tank[before])

    after = time >= start
    response = float(np.max(np.abs(deviation[after])))
    if response < RING_MIN_RESPONSE:
        raise DataError(f"response of {response:.3g} V to the kick is below {RING_MIN_RESPONSE:g} V")

    half = RING_WINDOW / 2
    early = envelope(time, deviation, start + RING_EARLY - half, start + RING_EARLY + half)
    late = envelope(time, deviation, start + RING_LATE - half, start + RING_LATE + half)
    for after, value in ((RING_EARLY, early), (RING_LATE, late)):
        if value < RING_RESOLUTION * response:
            raise DataError(f"ringing at {after * 1e9:g} ns is below the resolution of the run")
    return 20 * math.log10(early / late)


def measure_kick(data, path="data"):
    time = real_trace(data, "time", path)
    kick = real_trace(data, "kick", path)
    tank = real_trace(data, "tank", path)
    return {"decay_db": ring_decay_db(time, kick, tank)}


# benches

def read_sweeps(run_dir, bench):
    return {code: read_wrdata(run_dir / f"{bench}_code{code}.dat") for code in CODES}


BENCHES = {
    "lna_sp": lambda run_dir: {"s11_db": worst_s11_db(read_sweeps(run_dir, "lna_sp"))},
    "lna_match": lambda run_dir: {"s11_db": worst_s11_db(read_sweeps(run_dir, "lna_match"))},
    "lna_ac": lambda run_dir: measure_ac(read_wrdata(run_dir / "lna_ac.dat"), "lna_ac.dat"),
    "lna_noise": lambda run_dir: measure_noise(read_wrdata(run_dir / "lna_noise.dat"), "lna_noise.dat"),
    "lna_noise_parts": lambda run_dir: measure_noise_parts(read_wrdata(run_dir / "lna_noise_parts.dat"),
                                                           "lna_noise_parts.dat"),
    "lna_kick": lambda run_dir: measure_kick(read_wrdata(run_dir / "lna_kick.dat"), "lna_kick.dat"),
}


if __name__ == "__main__":
    sys.exit(run_post(BENCHES, sys.argv[1:], "python3 -m coquina.rf"))
