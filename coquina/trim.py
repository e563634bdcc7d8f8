import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coquina.ngspice import CONTROL, SimulationError, command_environment, run_deck, static_bench
from coquina.rf import balun_imbalance, complex_trace
from coquina.wrdata import DataError, column, print_figure, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

CODES = tuple(range(8))
F_CENTER = 5.0e9
F_EDGES = (4.9e9, 5.1e9)

# the sweep is wide so that a corner's extreme code still shows its peak
SWEEP_START = 3.0e9
SWEEP_STOP = 7.0e9
SWEEP_POINTS = 401
FULL_SWEEP = f"ac lin {SWEEP_POINTS} {SWEEP_START:g} {SWEEP_STOP:g}"
BAND_POINTS = f"ac lin 3 {F_EDGES[0]:g} {F_EDGES[1]:g}"
BALUN_FREQS = (F_EDGES[0], F_CENTER, F_EDGES[1])

# value of the bench's bond parameter for each supply
SUPPLIES = {"bond": 1, "stiff": 0}

FREQ_TOLERANCE = 1e3
TIE_DB = 1e-6

# a mismatch sample's header takes the kit's mismatch section of the sg13_lv models
MOS_SECTION = re.compile(r"^\s*\.lib\s+\S*cornerMOSlv\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PICK_FILE = "trim_pick.raw"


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


def point_at(freq, target):
    hits = np.flatnonzero(np.abs(freq - target) <= FREQ_TOLERANCE)
    if hits.size != 1:
        raise DataError(f"sweep has no point at {target / 1e9:.3f} GHz")
    return int(hits[0])


def gain_at(freq, gain, target):
    return float(gain[point_at(freq, target)])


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


def gain_table(sweeps):
    if sorted(sweeps) != list(CODES):
        raise DataError(f"sweeps for codes {sorted(sweeps)}, expected 0 to 7")
    return [code_gain(code, *sweeps[code]) for code in CODES]


def search(sweeps):
    table = gain_table(sweeps)
    code = pick_code(table)

    nearby = [other for other in (code - 1, code, code + 1) if other in sweeps]
    resonances = {other: resonance(*sweeps[other]) for other in nearby}
    return TrimResult(code=code,
                      flatness_db=table[code].deviation_db,
                      resonance_hz=resonances[code],
                      step_pct=trim_step(resonances, code),
                      table=table)


def band_search(sweeps):
    """Code and flatness from the three band points of each code alone, as a
    mismatch sample measures them. The resonance needs the full sweep."""
    table = gain_table(sweeps)
    code = pick_code(table)
    return code, table[code].deviation_db, table


# balun balance

@dataclass
class Balance:
    code: int
    supply: str
    freq: float
    gain_db: float
    phase_deg: float


def code_balance(code, supply, freq, tank_p, tank_n):
    """Balance of the two tanks at 4.9, 5.0 and 5.1 GHz from one AC run."""
    freq = np.real(np.asarray(freq, dtype=complex))
    if not freq.shape == np.shape(tank_p) == np.shape(tank_n):
        raise DataError(f"code {code} on the {supply} supply: vectors differ in length")
    balances = []
    for target in BALUN_FREQS:
        index = point_at(freq, target)
        gain_db, phase_deg = balun_imbalance(complex(tank_p[index]), complex(tank_n[index]))
        balances.append(Balance(code, supply, target, gain_db, phase_deg))
    return balances


def worst_balance(balances, code):
    """Worst gain and worst phase imbalance at one code over the three band
    points on both supplies, which must all be there once."""
    points = {}
    for entry in balances:
        if entry.code != code:
            continue
        key = (entry.supply, entry.freq)
        if key in points:
            raise DataError(f"code {code} has two balances on the {entry.supply} supply "
                            f"at {entry.freq / 1e9:.3f} GHz")
        points[key] = entry
    for supply in SUPPLIES:
        for freq in BALUN_FREQS:
            if (supply, freq) not in points:
                raise DataError(f"no balance at code {code} on the {supply} supply at {freq / 1e9:.3f} GHz")
    return (max(entry.gain_db for entry in points.values()),
            max(entry.phase_deg for entry in points.values()))


# mismatch sample or nominal run

def is_sample(seed, header_text):
    """Whether the run is a mismatch sample. signoff leaves SIGNOFF_SEED
    empty in the nominal run and gives a sample its seed, and a sample's
    header takes the mismatch section of the kit's sg13_lv models. The two
    must agree."""
    if seed is None:
        raise DataError("SIGNOFF_SEED not set")
    seed = seed.strip()
    if seed and not seed.isdigit():
        raise DataError(f"SIGNOFF_SEED is not a seed ({seed!r})")
    sections = MOS_SECTION.findall(header_text)
    if len(sections) != 1:
        raise DataError(f"the header takes the sg13_lv models {len(sections)} times, not once")
    mismatch = sections[0].lower().endswith("_mismatch")
    if mismatch != bool(seed):
        raise DataError(f"SIGNOFF_SEED is {seed or 'empty'} but the header takes section {sections[0]}")
    return mismatch


# decks

MEASURE = [
    "let gain = mag((v(xdut.lna_outp) - v(xdut.lna_outn)) / v(rfin))",
    "let tank_p = v(xdut.lna_outp) - v(vss)",
    "let tank_n = v(xdut.lna_outn) - v(vss)",
]
SEARCH_VECTORS = "gain tank_p tank_n"
STIFF_VECTORS = "tank_p tank_n"


def deck_text(header, netlist, sample=False, python=sys.executable):
    """The nominal run sweeps every code on the bond and measures every code
    on the stiff supply. A sample measures three points per code on the bond,
    and python picks its code inside the same run, so that the stiff supply
    is measured at that code with the sample's own mismatch."""
    lines = static_bench("* trim search over the eight codes", header, netlist) + CONTROL
    if sample:
        lines += sweep_lines(sweep_file, BAND_POINTS, SEARCH_VECTORS)
        lines += [
            f"shell {python} -m coquina.trim pick",
            f"load {PICK_FILE}",
            'set picked = "$&picked"',
            "alterparam code=$picked",
            f"alterparam bond={SUPPLIES['stiff']}",
            "reset",
            BAND_POINTS,
            *MEASURE,
            f"wrdata {stiff_file('{$picked}')} {STIFF_VECTORS}",
        ]
    else:
        lines += sweep_lines(sweep_file, FULL_SWEEP, SEARCH_VECTORS)
        lines.append(f"alterparam bond={SUPPLIES['stiff']}")
        lines += sweep_lines(stiff_file, BAND_POINTS, STIFF_VECTORS)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def sweep_lines(file_name, analysis=FULL_SWEEP, vectors="gain"):
    """Control lines that run analysis at every code and write vectors into
    file_name(code)."""
    lines = []
    for code in CODES:
        lines += [f"alterparam code={code}", "reset", analysis, *MEASURE,
                  f"wrdata {file_name(code)} {vectors}"]
    return lines


def sweep_file(code):
    return f"trim_code{code}.dat"


def stiff_file(code):
    return f"trim_stiff_code{code}.dat"


def write_pick(path, code):
    """The picked code as an ngspice raw file, which the deck loads."""
    lines = ["Title: trim search", "Date: -", "Plotname: trim pick", "Flags: real",
             "No. Variables: 1", "No. Points: 1", "Variables:", "\t0\tpicked\tnotype",
             "Values:", f"0\t{code}", ""]
    path.write_text("\n".join(lines))


# simulation

def sweeps_of(runs):
    return {code: (column(data, "frequency", sweep_file(code)), column(data, "gain", sweep_file(code)))
            for code, data in runs.items()}


def read_runs(workdir, file_name, codes=CODES):
    return {code: read_wrdata(workdir / file_name(code)) for code in codes}


def balances_of(runs, supply, file_name):
    balances = []
    for code, data in sorted(runs.items()):
        path = file_name(code)
        balances += code_balance(code, supply, column(data, "frequency", path),
                                 complex_trace(data, "tank_p", path), complex_trace(data, "tank_n", path))
    return balances


def simulate(workdir, header, netlist, sample):
    """Runs the deck and returns the runs on the bond by code."""
    for code in CODES:
        (workdir / sweep_file(code)).unlink(missing_ok=True)
        (workdir / stiff_file(code)).unlink(missing_ok=True)
    (workdir / PICK_FILE).unlink(missing_ok=True)

    # the pick runs under ngspice in the run folder, so it needs the project on its path
    path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    run_deck(workdir, "trim", deck_text(header, netlist, sample),
             environment=dict(os.environ, PYTHONPATH=path))
    return read_runs(workdir, sweep_file)


def pick(workdir):
    """Picks a sample's code inside its ngspice run, from the three-point
    runs on the bond that the run has written so far."""
    try:
        code, _, _ = band_search(sweeps_of(read_runs(workdir, sweep_file)))
        write_pick(workdir / PICK_FILE, code)
    except DataError as error:
        print(f"trim pick: {error}", file=sys.stderr)
        return 1
    print(f"trim pick: code {code}")
    return 0


# report

def print_table(table):
    print("code  4.9 GHz  5.0 GHz  5.1 GHz  deviation (dB)")
    for entry in table:
        gains = [20 * math.log10(value)
                 for value in (entry.gain_low, entry.gain_center, entry.gain_high)]
        print(f"{entry.code:4d}  " + "  ".join(f"{value:7.2f}" for value in gains)
              + f"  {entry.deviation_db:7.3f}")


def print_balance(balances, picked):
    points = {(entry.code, entry.supply, entry.freq): entry for entry in balances}
    print("balun balance        4.9 GHz         5.0 GHz         5.1 GHz")
    print("code  supply      dB     deg      dB     deg      dB     deg")
    for code in CODES:
        for supply in SUPPLIES:
            row = [points.get((code, supply, freq)) for freq in BALUN_FREQS]
            if not any(row):
                continue
            cells = "".join(f"  {entry.gain_db:6.3f}  {entry.phase_deg:6.2f}" if entry else "       -       -"
                            for entry in row)
            print(f"{code:4d}  {supply:6s}{cells}" + "  picked" * (code == picked))


def report(result):
    print(f"resonance at code {result.code}: {result.resonance_hz / 1e9:.4f} GHz")

    print_figure("trim", "flatness_db", result.flatness_db)
    print_figure("trim", "code", result.code)
    print_figure("trim", "offset_pct", result.offset_pct)
    print_figure("trim", "step_pct", result.step_pct)
    print_figure("trim", "offset_steps", result.offset_steps)


def report_balance(worst):
    gain_db, phase_deg = worst
    print_figure("trim", "balun_gain_db", gain_db)
    print_figure("trim", "balun_phase_deg", phase_deg)


def report_nominal(workdir, bond):
    sweeps = sweeps_of(bond)
    print_table(gain_table(sweeps))
    result = search(sweeps)
    stiff = read_runs(workdir, stiff_file)
    balances = balances_of(bond, "bond", sweep_file) + balances_of(stiff, "stiff", stiff_file)
    worst = worst_balance(balances, result.code)

    print_balance(balances, result.code)
    report(result)
    report_balance(worst)


def report_sample(workdir, bond):
    """A sample gives no resonance, offset or step, which need the full sweep."""
    code, flatness_db, table = band_search(sweeps_of(bond))
    stiff_path = workdir / stiff_file(code)
    if not stiff_path.is_file():
        raise DataError(f"no run on the stiff supply at code {code}, the code picked")
    stiff = read_runs(workdir, stiff_file, [code])
    balances = balances_of({code: bond[code]}, "bond", sweep_file) + balances_of(stiff, "stiff", stiff_file)
    worst = worst_balance(balances, code)

    print_table(table)
    print_balance(balances, code)
    print_figure("trim", "flatness_db", flatness_db)
    print_figure("trim", "code", code)
    report_balance(worst)


def main(argv=()):
    if list(argv) == ["pick"]:
        return pick(Path.cwd())
    if argv:
        print("usage: python3 -m coquina.trim [pick]", file=sys.stderr)
        return 2
    try:
        workdir, header, netlist = command_environment()
        mismatch = is_sample(os.environ.get("SIGNOFF_SEED"), Path(header).read_text())
        bond = simulate(workdir, header, netlist, mismatch)
        (report_sample if mismatch else report_nominal)(workdir, bond)
    except (DataError, SimulationError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
