import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coquina.ngspice import CONTROL, SimulationError, command_environment, run_deck, static_bench
from coquina.wrdata import DataError, column, print_figure, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

CODES = tuple(range(8))
F_CENTER = 5.0e9
F_EDGES = (4.9e9, 5.1e9)

# the sweep is wide so that a corner's extreme code still shows its peak
SWEEP_START = 3.0e9
SWEEP_STOP = 7.0e9
SWEEP_POINTS = 401

FREQ_TOLERANCE = 1e3
TIE_DB = 1e-6


@dataclass
class CodeGain:
    code: int
    gain_low: float
    gain_center: float
    gain_high: float

    @property
    def deviation_db(self):
        return max(abs(20 * math.log10(edge / self.gain_center))
                   for edge in (self.gain_low, self.gain_high))

    @property
    def center_db(self):
        return 20 * math.log10(self.gain_center)


@dataclass
class TrimResult:
    code: int
    flatness_db: float
    resonance_hz: float
    step_pct: float
    table: list

    @property
    def offset_pct(self):
        return 100 * abs(self.resonance_hz - F_CENTER) / F_CENTER

    @property
    def offset_steps(self):
        return self.offset_pct / self.step_pct


def checked_sweep(freq, gain):
    freq = np.real(np.asarray(freq, dtype=complex))
    gain = np.asarray(gain, dtype=float)
    if freq.ndim != 1 or freq.shape != gain.shape or freq.size < 3:
        raise DataError("a sweep needs matching frequency and gain vectors of three points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(gain))):
        raise DataError("a sweep holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise DataError("sweep frequencies do not rise")
    if np.any(gain <= 0):
        raise DataError("a sweep holds a gain of zero or less")
    return freq, gain


def gain_at(freq, gain, target):
    hits = np.flatnonzero(np.abs(freq - target) <= FREQ_TOLERANCE)
    if hits.size != 1:
        raise DataError(f"sweep has no point at {target / 1e9:.3f} GHz")
    return float(gain[hits[0]])


def code_gain(code, freq, gain):
    freq, gain = checked_sweep(freq, gain)
    return CodeGain(code,
                    gain_at(freq, gain, F_EDGES[0]),
                    gain_at(freq, gain, F_CENTER),
                    gain_at(freq, gain, F_EDGES[1]))


def resonance(freq, gain):
    freq, gain = checked_sweep(freq, gain)
    peak = int(np.argmax(gain))
    if peak == 0 or peak == freq.size - 1:
        raise DataError(f"gain peak at the sweep's edge ({freq[peak] / 1e9:.3f} GHz)")

    # vertex of the parabola through the peak and its neighbours, in dB
    x = freq[peak - 1:peak + 2]
    y = 20 * np.log10(gain[peak - 1:peak + 2])
    a, b, _ = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        raise DataError(f"gain peak near {x[1] / 1e9:.3f} GHz is not a maximum")
    return float(x[1] - b / (2 * a))


def pick_code(table):
    least = min(entry.deviation_db for entry in table)
    flattest = [entry for entry in table if entry.deviation_db <= least + TIE_DB]
    top = max(entry.center_db for entry in flattest)
    return min(entry.code for entry in flattest if entry.center_db >= top - TIE_DB)


def trim_step(resonances, code):
    """Resonance step at the chosen code, in percent of 5.0 GHz.

    The step is the mean magnitude of the resonance moves to the adjacent
    codes (one neighbour at either end of the range). It is taken locally
    because the step shrinks as capacitance is added, and as a magnitude so
    that an array whose capacitance falls with the code reads the same.
    """
    neighbours = [other for other in (code - 1, code + 1) if other in resonances]
    moves = [abs(resonances[other] - resonances[code]) for other in neighbours]
    step = 100 * float(np.mean(moves)) / F_CENTER
    if not step > 0:
        raise DataError(f"code {code} does not move the resonance")
    return step


def search(sweeps):
    if sorted(sweeps) != list(CODES):
        raise DataError(f"sweeps for codes {sorted(sweeps)}, expected 0 to 7")
    table = [code_gain(code, *sweeps[code]) for code in CODES]
    code = pick_code(table)

    nearby = [other for other in (code - 1, code, code + 1) if other in sweeps]
    resonances = {other: resonance(*sweeps[other]) for other in nearby}
    return TrimResult(code=code,
                      flatness_db=table[code].deviation_db,
                      resonance_hz=resonances[code],
                      step_pct=trim_step(resonances, code),
                      table=table)


def deck_text(header, netlist):
    lines = static_bench("* trim search over the eight codes", header, netlist) + CONTROL
    lines += sweep_lines(sweep_file)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_lines(file_name):
    """Control lines that sweep the LNA's differential gain at every code
    into file_name(code)."""
    lines = []
    for code in CODES:
        lines += [
            f"alterparam code={code}",
            "reset",
            f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}",
            "let gain = mag((v(xdut.lna_outp) - v(xdut.lna_outn)) / v(rfin))",
            f"wrdata {file_name(code)} gain",
        ]
    return lines


def sweep_file(code):
    return f"trim_code{code}.dat"


def simulate(workdir, header, netlist):
    for code in CODES:
        (workdir / sweep_file(code)).unlink(missing_ok=True)
    run_deck(workdir, "trim", deck_text(header, netlist))

    sweeps = {}
    for code in CODES:
        path = workdir / sweep_file(code)
        data = read_wrdata(path)
        sweeps[code] = (column(data, "frequency", path), column(data, "gain", path))
    return sweeps


def print_table(table):
    print("code  4.9 GHz  5.0 GHz  5.1 GHz  deviation (dB)")
    for entry in table:
        gains = [20 * math.log10(value)
                 for value in (entry.gain_low, entry.gain_center, entry.gain_high)]
        print(f"{entry.code:4d}  " + "  ".join(f"{value:7.2f}" for value in gains)
              + f"  {entry.deviation_db:7.3f}")


def report(result):
    print(f"resonance at code {result.code}: {result.resonance_hz / 1e9:.4f} GHz")

    print_figure("trim", "flatness_db", result.flatness_db)
    print_figure("trim", "code", result.code)
    print_figure("trim", "offset_pct", result.offset_pct)
    print_figure("trim", "step_pct", result.step_pct)
    print_figure("trim", "offset_steps", result.offset_steps)


def main():
    try:
        sweeps = simulate(*command_environment())
        print_table([code_gain(code, *sweeps[code]) for code in sorted(sweeps)])
        report(search(sweeps))
    except (DataError, SimulationError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
