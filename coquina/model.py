import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from coquina import chain, rf, trim
from coquina.ngspice import CONTROL, SimulationError, command_environment, run_deck, static_bench
from coquina.wrdata import DataError, column, print_figure, read_printed, read_wrdata

ROOT = Path(__file__).resolve().parents[1]

BOLTZMANN = rf.BOLTZMANN
T0 = rf.T0
SOURCE_OHMS = rf.SOURCE_OHMS

F_LO = chain.F_LO
F_RF = chain.F_RF
F_IF = chain.F_IF
DEFAULT_CODE = 3

# square-wave commutation: a tone converts at the fundamental with 2/pi, and
# broadband noise folds from every odd harmonic, sum of 1/k^2 over odd k
FUNDAMENTAL = 2 / math.pi
ODD_HARMONICS = math.pi ** 2 / 8

# both lo phases off for Cp, vb_lop and vb_lon at vb_lo less this
OFF_GATE = 0.35

# gate sweep about each device's operating point
FIT_SPAN = 0.06
FIT_POINTS = 49
FIT_ORDER = 5

# differential current into the TIA inputs, well inside the 300 uA that clips its outputs
TIA_FIT_SPAN = 100e-6
TIA_FIT_POINTS = 41

# the sum of the parts of a .noise run must give its total within this
NOISE_SUM_TOLERANCE = 0.01


# noise

def switched_capacitor_ohms(cp, f_lo=F_LO):
    """Resistance across the TIA inputs of Cp switched at f_lo, as eq. (6) of
    the paper on the balun LNA front end."""
    if not cp > 0:
        raise DataError(f"Cp of {cp} F is not positive")
    return 1 / (2 * f_lo * cp)


def capacitance(admittance, frequency):
    """Cp as Im(Y)/omega."""
    value = admittance.imag / (2 * math.pi * frequency)
    if not value > 0:
        raise DataError(f"admittance {admittance} S is not capacitive")
    return value


def mixer_noise_density(gm_noise, baseband_noise, transconductance):
    """Noise density at the gm input by the mixer noise equation, eq. (8).

    gm_noise is the gm stage's and the switches' drain noise into the quad
    and baseband_noise the TIA's noise referred to its input, both as
    circulating currents in A/rtHz. transconductance is the circulating
    current into the switches per volt across the gm input. The broadband
    noise folds from every odd harmonic of the LO, the TIA's noise sits at
    the IF, and the signal converts at the fundamental alone."""
    if not transconductance > 0:
        raise DataError(f"transconductance {transconductance} S is not positive")
    for name, value in (("gm", gm_noise), ("baseband", baseband_noise)):
        if not (math.isfinite(value) and value >= 0):
            raise DataError(f"{name} noise {value} A/rtHz is not a density")
    signal = FUNDAMENTAL ** 2 * transconductance ** 2
    folded = 2 * FUNDAMENTAL ** 2 * ODD_HARMONICS * gm_noise ** 2
    return math.sqrt((folded + baseband_noise ** 2) / signal)


def friis(stages):
    """Noise factor of stages in order, each as (noise factor, available gain)."""
    if not stages:
        raise DataError("no stages")
    total = 0.0
    gain = 1.0
    for index, (factor, stage_gain) in enumerate(stages):
        if not factor >= 1:
            raise DataError(f"stage {index}: noise factor {factor} is below 1")
        if not stage_gain > 0:
            raise DataError(f"stage {index}: gain {stage_gain} is not positive")
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


def dsb_noise_factor(lna_factor, emf_gain, mixer_density, temperature=T0):
    """DSB noise factor from the EMF. The LNA's tank-filtered noise, like the
    source's, converts at the fundamental from both sidebands, while the
    mixer's noise at the gm input is counted once, so its density is halved
    against a source in both sidebands."""
    source = 4 * BOLTZMANN * temperature * SOURCE_OHMS
    mixer_factor = 1 + mixer_density ** 2 / (2 * source)
    return friis([(lna_factor, abs(emf_gain) ** 2), (mixer_factor, 1.0)])


# intercepts

def taylor_coefficients(voltage, current, order=FIT_ORDER):
    """First- and third-order coefficients of the current about the middle of
    a gate sweep, from a polynomial fit."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < order + 3:
        raise DataError(f"a sweep needs at least {order + 3} points of voltage and current")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise DataError("a sweep holds a value that is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise DataError("sweep voltage does not rise")
    middle = (voltage[0] + voltage[-1]) / 2
    span = (voltage[-1] - voltage[0]) / 2
    coefficients = np.polynomial.polynomial.polyfit((voltage - middle) / span, current, order)
    return coefficients[1] / span, coefficients[3] / span ** 3


def intercept_amplitude(first, third):
    """Input amplitude at which the extrapolated third-order product of
    i = a1 v + a3 v^3 equals the fundamental."""
    if not first > 0:
        raise DataError(f"first-order coefficient {first} is not positive")
    if third == 0:
        return math.inf
    return math.sqrt(4 / 3 * first / abs(third))


def parallel_intercept(devices):
    """Input amplitude of a block at its intercept, from its devices, each
    as (own amplitude, drive from the block's input to its gate, share of the
    block's fundamental). The third-order products add in phase."""
    inverse = 0.0
    for amplitude, drive, share in devices:
        if not (amplitude > 0 and drive > 0 and 0 < share <= 1):
            raise DataError(f"device ({amplitude}, {drive}, {share}) is not an amplitude, drive and share")
        inverse += share * (drive / amplitude) ** 2
    if not inverse > 0:
        raise DataError("no device distorts")
    return 1 / math.sqrt(inverse)


def intercept_rule(stages):
    """Input amplitude at the intercept of stages in order, each as
    (amplitude at its own input, voltage gain)."""
    if not stages:
        raise DataError("no stages")
    inverse = 0.0
    gain = 1.0
    for amplitude, stage_gain in stages:
        if not (amplitude > 0 and stage_gain > 0):
            raise DataError(f"stage ({amplitude}, {stage_gain}) is not an amplitude and gain")
        inverse += (gain / amplitude) ** 2
        gain *= stage_gain
    return 1 / math.sqrt(inverse)


def available_dbm(port_amplitude, port_per_emf):
    """Power available from the 50 ohm source whose EMF gives port_amplitude
    at the port."""
    if not (port_amplitude > 0 and port_per_emf > 0):
        raise DataError("amplitude and port-to-EMF ratio must be positive")
    return rf.available_dbm(port_amplitude / port_per_emf)


# resonance

def resonance_fit(freq, gain):
    """Resonance, peak gain and loaded Q of a tank sweep, Q from the
    half-power points found by interpolation on either side of the peak."""
    freq, gain = trim.checked_sweep(freq, gain)
    f0 = trim.resonance(freq, gain)
    peak = int(np.argmax(gain))
    peak_gain = float(np.interp(f0, freq, gain))
    peak_gain = max(peak_gain, float(gain[peak]))
    half = peak_gain / math.sqrt(2)

    below = np.flatnonzero(gain[:peak] < half)
    above = np.flatnonzero(gain[peak:] < half)
    if below.size == 0 or above.size == 0:
        raise DataError("the sweep does not reach both half-power points")
    low_index = below[-1]
    high_index = peak + above[0]
    low = np.interp(half, gain[low_index:low_index + 2], freq[low_index:low_index + 2])
    high = np.interp(half, gain[high_index - 1:high_index + 1][::-1], freq[high_index - 1:high_index + 1][::-1])
    return f0, peak_gain, f0 / (high - low)


def resonator_gain(frequency, f0, peak_gain, q):
    return peak_gain / abs(1 + 1j * q * (frequency / f0 - f0 / frequency))


# parsing

def scalars(path, names):
    printed = dict(read_printed(path))
    missing = [name for name in names if name not in printed]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return {name: printed[name] for name in names}


def device_noise(printed, path="noise"):
    """Output noise density of each element from a .noise run's print of
    every vector, keyed by the element's flat name. An element's parts
    (name_part) are left out, because its own vector is their sum, and the
    elements together must give the run's total."""
    names = {}
    for name, value in printed:
        if name in names and name.startswith("onoise_n.") and not _is_part(name, names):
            raise DataError(f"{path}: {name} printed twice")
        names.setdefault(name, value)
    if "onoise_spectrum" not in names:
        raise DataError(f"{path}: no onoise_spectrum, so this is not a noise spectrum")

    elements = {}
    for name, value in names.items():
        if name.startswith("onoise_") and name != "onoise_spectrum" and not _is_part(name, names):
            if value < 0:
                raise DataError(f"{path}: {name} is negative")
            elements[name[len("onoise_"):]] = value
    total = names["onoise_spectrum"]
    summed = math.sqrt(sum(value ** 2 for value in elements.values()))
    if not total > 0 or abs(summed / total - 1) > NOISE_SUM_TOLERANCE:
        raise DataError(f"{path}: the elements sum to {summed:.4g}, the total is {total:.4g}")
    return elements


def _is_part(name, names):
    return any(name[:index] in names for index, character in enumerate(name) if character == "_"
               and name[:index] != "onoise")


def block_density(elements, instance):
    """Noise density from every element under one instance path, such as xdut.xgm."""
    marker = f".{instance}."
    parts = [value for name, value in elements.items() if marker in f".{name}"]
    if not parts:
        raise DataError(f"no noise from {instance}")
    total = math.sqrt(sum(value ** 2 for value in parts))
    if not total > 0:
        raise DataError(f"{instance} makes no noise")
    return total


# devices for the gm3 fits

@dataclass(frozen=True)
class Device:
    name: str
    block: str
    subckt: str
    gate: str
    drain: str
    source: str
    output: str

    def probe(self, net):
        """Node of one of the device's nets in the static bench."""
        if net == "vss":
            return None
        if self.subckt == "lna" and net == "rfin":
            return "rfin"
        return f"xdut.x{self.subckt}.{net}"


DEVICES = (
    Device("cg", "lna", "lna", gate="g1", drain="x1", source="rfin", output="xdut.lna_outp"),
    Device("cs", "lna", "lna", gate="g2", drain="x2", source="vss", output="xdut.lna_outn"),
    Device("gm_p", "gm", "gm", gate="gp", drain="dp", source="vss", output="xdut.xgm.dp"),
    Device("gm_n", "gm", "gm", gate="gn", drain="dn", source="vss", output="xdut.xgm.dn"),
)
TERMINALS = ("gate", "drain", "source")


def subcircuit_lines(text, name):
    """Instance lines of one subcircuit, with continuations joined and
    comments removed."""
    joined = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    body, inside = [], False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if inside or body:
                raise DataError(f"subcircuit {name} defined twice")
            inside = True
        elif inside and words[0].lower() == ".ends":
            inside = False
            if not body:
                raise DataError(f"subcircuit {name} is empty")
        elif inside:
            body.append(line)
    if inside:
        raise DataError(f"subcircuit {name} has no .ends")
    if not body:
        raise DataError(f"no subcircuit {name}")
    return body


def device_fingers(lines, device):
    """Instance lines of a device's fingers, drain and source in either order."""
    fingers = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or words[0][0].lower() != "x" or words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        drain, gate, source, bulk = words[1:5]
        if gate == device.gate and {drain, source} == {device.drain, device.source}:
            if bulk != "vss":
                raise DataError(f"{device.name}: finger {words[0]} has its bulk on {bulk}, not vss")
            fingers.append(words)
    if not fingers:
        raise DataError(f"{device.name}: no transistor with gate {device.gate} between "
                        f"{device.drain} and {device.source}")
    return fingers


# decks

def inner(node):
    """A node of the IP read against its own vss rather than the bench ground."""
    return f"v({node}) - v(vss)"


def sensed_rx(text):
    """rx_core with a zero-volt source in each of the quad's RF pins, so that
    the current into the switches can be read."""
    pattern = re.compile(r"^xquad gm_outp gm_outn ", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise DataError("rx_core has no single xquad line on gm_outp and gm_outn")
    return pattern.sub("vsense_p gm_outp quad_rfp 0\nvsense_n gm_outn quad_rfn 0\n"
                       "xquad quad_rfp quad_rfn ", text)


def rf_deck(header, netlist, rx_file):
    op_names = []
    lines = static_bench("* cascade model, rf block benches", header, netlist, rx_file) + CONTROL
    lines.append("op")
    for device in DEVICES:
        for terminal in TERMINALS:
            node = device.probe(getattr(device, terminal))
            if node:
                lines.append(f"let {device.name}_{terminal} = {inner(node)}")
                op_names.append(f"{device.name}_{terminal}")
    lines.append(f"print {' '.join(op_names)} > model_op.txt")

    ac_vectors = {
        "emf": "v(rf_source)",
        "port": "v(rfin)",
        "tank_p": inner("xdut.lna_outp"),
        "tank_n": inner("xdut.lna_outn"),
        "switch_p": "i(v.xdut.vsense_p)",
        "switch_n": "i(v.xdut.vsense_n)",
        "if_p": inner("xdut.if_p"),
        "if_n": inner("xdut.if_n"),
    }
    for device in DEVICES:
        ac_vectors[f"{device.name}_gate"] = inner(device.probe(device.gate))
        if device.probe(device.source):
            ac_vectors[f"{device.name}_source"] = inner(device.probe(device.source))
        ac_vectors[f"{device.name}_output"] = inner(device.output)
    ac_names = list(ac_vectors)
    for frequency, name in ((F_RF, "model_rf.dat"), (F_LO, "model_lo.dat")):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        lines += [f"let {vector} = {expression}" for vector, expression in ac_vectors.items()]
        lines.append(f"wrdata {name} {' '.join(ac_names)}")

    # each noise run leaves its spectrum as the current plot
    lines += [
        f"noise v(xdut.lna_outp,xdut.lna_outn) vrf lin 1 {F_LO:g} {F_LO:g} 1",
        "let input = inoise_spectrum",
        "let output = onoise_spectrum",
        "let source = onoise_rrf",
        "wrdata model_lna_noise.dat input output source",
        f"noise v(xdut.if_p,xdut.if_n) vrf lin 1 {F_LO:g} {F_LO:g} 1",
        "print all > model_if_noise.txt",
    ]

    lines += trim.sweep_lines(trim_file)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trim_file(code):
    return f"model_code{code}.dat"


def cp_deck(header, netlist, rx_file):
    """Both lo phases off. A unit current into one RF node of the quad at a
    time gives that node's admittance."""
    lines = static_bench("* cascade model, quad input capacitance with both lo phases off",
                         header, netlist, rx_file, drive=False)
    lines += [
        "iprobe_p vss xdut.gm_outp dc 0 ac 1",
        "iprobe_n vss xdut.gm_outn dc 0 ac 0",
        "",
    ] + CONTROL + [
        f"alter vgate_p dc={-OFF_GATE:g}",
        f"ac lin 1 {F_LO:g} {F_LO:g}",
        f"let node_p = {inner('xdut.gm_outp')}",
        "wrdata model_cp_p.dat node_p",
        "alter iprobe_p acmag=0",
        "alter iprobe_n acmag=1",
        f"ac lin 1 {F_LO:g} {F_LO:g}",
        f"let node_n = {inner('xdut.gm_outn')}",
        "wrdata model_cp_n.dat node_n",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tia_deck(header, netlist, rx_file, rp):
    """Baseband transimpedance, noise and DC transfer with Rp across the TIA
    inputs. Rp is noiseless, because it stands for switched capacitance."""
    lines = static_bench("* cascade model, tia with the switched-capacitor resistance across its inputs",
                         header, netlist, rx_file, drive=False)
    lines += [
        f"rswitched xdut.if_p xdut.if_n {rp:.6g} noisy=0",
        "iin xdut.if_n xdut.if_p dc 0 ac 1",
        "",
    ] + CONTROL + [
        f"ac lin 1 {F_IF:g} {F_IF:g}",
        "let output = v(outp) - v(outn)",
        "wrdata model_tia.dat output",
        f"noise v(outp,outn) iin lin 1 {F_IF:g} {F_IF:g} 1",
        "print all > model_tia_noise.txt",
        f"dc iin {-TIA_FIT_SPAN:g} {TIA_FIT_SPAN * (1 + 0.5 / TIA_FIT_POINTS):g} {2 * TIA_FIT_SPAN / (TIA_FIT_POINTS - 1):g}",
        "let output = v(outn) - v(outp)",
        "wrdata model_tia_fit.dat output",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def fit_deck(header, netlist_text, voltages):
    """Each device's fingers alone, at its own operating point, with its gate
    swept about its bias."""
    lines = ["* cascade model, gate sweeps for the gm3 fits", f'.include "{header}"', ""]
    control = list(CONTROL)
    for device in DEVICES:
        nets = {device.gate: f"{device.name}_g", device.drain: f"{device.name}_d",
                device.source: f"{device.name}_s"}
        bias = {terminal: voltages.get(f"{device.name}_{terminal}", 0.0) for terminal in TERMINALS}
        lines += [
            f"v{device.name}_g {device.name}_g 0 dc {bias['gate']:.6f}",
            f"v{device.name}_d {device.name}_d 0 dc {bias['drain']:.6f}",
            f"v{device.name}_s {device.name}_s 0 dc {bias['source']:.6f}",
            f"v{device.name}_b {device.name}_b 0 dc 0",
        ]
        for words in device_fingers(subcircuit_lines(netlist_text, device.subckt), device):
            terminals = [nets[net] for net in words[1:4]] + [f"{device.name}_b"]
            lines.append(" ".join([f"{words[0]}_{device.name}"] + terminals + words[5:]))
        lines.append("")
        start = bias["gate"] - FIT_SPAN
        step = 2 * FIT_SPAN / (FIT_POINTS - 1)
        control += [
            f"dc v{device.name}_g {start:.6f} {start + 2 * FIT_SPAN + step / 2:.6f} {step:.6f}",
            f"let gate = v({device.name}_g)",
            f"let current = -i(v{device.name}_d)",
            f"wrdata {fit_file(device)} gate current",
        ]
    lines += control + [".endc", ".end", ""]
    return "\n".join(lines)


def fit_file(device):
    return f"model_fit_{device.name}.dat"


def chain_deck(header, netlist):
    """The chain bench as CI runs it, with its includes made absolute."""
    text = (ROOT / "benches" / "chain.sp").read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"^\.include\s+(\S+)\s*$",
                  lambda match: f'.include "{ROOT / match.group(1)}"', body, flags=re.MULTILINE)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body])


# blocks

def single(data, name, path):
    values = column(data, name, path)
    if values.size != 1:
        raise DataError(f"{path}: vector {name} has {values.size} points, not one")
    return complex(values[0])


def read_point(path, names):
    data = read_wrdata(path)
    return {name: single(data, name, path) for name in names}


@dataclass
class Blocks:
    lna_gain: float
    lna_emf_gain: float
    lna_factor: float
    lna_hand_factor: float
    lna_predicted_gain: float
    resonances: dict
    transconductance: float
    transconductance_lo: float
    gm_noise: float
    cp: float
    rp: float
    transimpedance: float
    baseband_noise: float
    lna_intercept: float
    gm_intercept: float
    tia_intercept: float
    port_per_emf: float


def differential(point, positive, negative):
    return point[positive] - point[negative]


def lna_gains(point):
    """LNA gain from the port voltage, for the gain cascade, and from the
    source EMF, which .noise refers to and the noise cascade uses."""
    tank = differential(point, "tank_p", "tank_n")
    if point["port"] == 0 or point["emf"] == 0:
        raise DataError("no RF drive at the port")
    return abs(tank / point["port"]), abs(tank / point["emf"])


def rf_blocks(workdir):
    names = ["emf", "port", "tank_p", "tank_n", "switch_p", "switch_n", "if_p", "if_n"]
    rf_point = read_point(workdir / "model_rf.dat", names)
    lo_point = read_point(workdir / "model_lo.dat", names)

    def transconductance(point):
        current = (point["switch_p"] - point["switch_n"]) / 2
        return abs(current / differential(point, "tank_p", "tank_n")), current

    gm_rf, _ = transconductance(rf_point)
    gm_lo, current_lo = transconductance(lo_point)
    if_per_current = abs(differential(lo_point, "if_p", "if_n") / current_lo)

    noise = read_wrdata(workdir / "model_lna_noise.dat")
    densities = rf.single_points(noise, ("input", "output", "source"), "model_lna_noise.dat")
    lna_factor = 10 ** (rf.noise_figure_db(densities["input"], densities["output"],
                                          densities["source"]) / 10)

    path = workdir / "model_if_noise.txt"
    elements = device_noise(read_printed(path), path.name)
    gm_density = math.hypot(block_density(elements, "xdut.xgm"), block_density(elements, "xdut.xquad"))

    return {
        "lna_gain": lna_gains(rf_point)[0],
        "lna_emf_gain": lna_gains(lo_point)[1],
        "lna_factor": lna_factor,
        "transconductance": gm_rf,
        "transconductance_lo": gm_lo,
        "gm_noise": gm_density / if_per_current,
        "port_per_emf": abs(rf_point["port"] / rf_point["emf"]),
    }


def trim_blocks(workdir):
    fits = {}
    for code in trim.CODES:
        path = workdir / trim_file(code)
        data = read_wrdata(path)
        fits[code] = resonance_fit(column(data, "frequency", path), column(data, "gain", path))
    f0, peak, q = fits[DEFAULT_CODE]
    return {
        "resonances": {code: fit[0] for code, fit in fits.items()},
        "lna_predicted_gain": resonator_gain(F_RF, f0, peak, q),
    }


def cp_block(workdir):
    values = []
    for name, vector in (("model_cp_p.dat", "node_p"), ("model_cp_n.dat", "node_n")):
        voltage = read_point(workdir / name, [vector])[vector]
        if voltage == 0:
            raise DataError(f"{name}: no voltage at the quad's input")
        values.append(capacitance(1 / voltage, F_LO))
    return float(np.mean(values))


def tia_block(workdir):
    """Transimpedance at the IF, input noise current and the intercept of
    the DC transfer, as a circulating current at the TIA input."""
    transimpedance = abs(read_point(workdir / "model_tia.dat", ["output"])["output"])
    if not transimpedance > 0:
        raise DataError("model_tia.dat: no transimpedance")
    path = workdir / "model_tia_noise.txt"
    elements = device_noise(read_printed(path), path.name)

    path = workdir / "model_tia_fit.dat"
    data = read_wrdata(path)
    first, third = taylor_coefficients(column(data, "i-sweep", path).real, column(data, "output", path).real)
    return transimpedance, block_density(elements, "xdut.xtia") / transimpedance, intercept_amplitude(first, third)


@dataclass
class Fit:
    first: float
    third: float
    drive: float
    output: float

    @property
    def amplitude(self):
        return intercept_amplitude(self.first, self.third)


def device_fits(workdir, voltages):
    """Each device's Taylor coefficients, its drive from its block's input to
    its gate and source at 5.01 GHz, and the amplitude of its output node
    there. The LNA's input is the port, the gm stage's the tank difference."""
    rf_point = read_point(workdir / "model_rf.dat",
                          ["port", "tank_p", "tank_n"]
                          + [f"{device.name}_{terminal}" for device in DEVICES
                             for terminal in ("gate", "output")]
                          + [f"{device.name}_source" for device in DEVICES if device.probe(device.source)])
    block_input = {"lna": rf_point["port"], "gm": differential(rf_point, "tank_p", "tank_n")}

    fits = {}
    for device in DEVICES:
        path = workdir / fit_file(device)
        data = read_wrdata(path)
        gate = column(data, "gate", path).real
        if abs(gate[len(gate) // 2] - voltages[f"{device.name}_gate"]) > 1e-6:
            raise DataError(f"{path}: sweep is not centred on the operating point")
        first, third = taylor_coefficients(gate, column(data, "current", path).real)

        source = rf_point.get(f"{device.name}_source", 0)
        drive = abs((rf_point[f"{device.name}_gate"] - source) / block_input[device.block])
        fits[device.name] = Fit(first, third, drive, abs(rf_point[f"{device.name}_output"]))
    return fits, abs(rf_point["port"])


def block_intercept(fits, block):
    """A block's input amplitude at its intercept, each device weighted by
    its share of the block's output."""
    members = [fits[device.name] for device in DEVICES if device.block == block]
    outputs = sum(fit.output for fit in members)
    return parallel_intercept([(fit.amplitude, fit.drive, fit.output / outputs) for fit in members])


def balun_noise_factor(gm1, gm2, load1, load2, gamma=1.0):
    """Noise factor of the CG-CS balun LNA by eq. (1) of the paper on the
    balun LNA front end, with gm1 the CG device's boosted transconductance."""
    if not (gm1 > 0 and gm2 > 0 and load1 > 0 and load2 > 0):
        raise DataError("transconductances and loads must be positive")
    rs = SOURCE_OHMS
    gain = gm1 * load1 + gm2 * load2
    cg = gamma * gm1 * (load1 - rs * gm2 * load2) ** 2
    cs = gamma * gm2 * load2 ** 2 * (1 + gm1 * rs) ** 2
    loads = (load1 + load2) * (1 + gm1 * rs) ** 2
    return 1 + (cg + cs + loads) / (rs * gain ** 2)


def hand_lna_factor(fits, port):
    """Eq. (1) from the fitted devices, each tank's load taken as its gain
    over the device's transconductance from the port. The losses of the
    inductors and of the gate feeds are left out."""
    cg, cs = fits["cg"], fits["cs"]
    gm1, gm2 = cg.first * cg.drive, cs.first * cs.drive
    return balun_noise_factor(gm1, gm2, cg.output / port / gm1, cs.output / port / gm2)


def simulate_blocks(workdir, header, netlist):
    rx_file = workdir / "rx_sensed.spice"
    rx_file.write_text(sensed_rx((ROOT / "spice" / "rx.spice").read_text()))

    run_deck(workdir, "model_rf", rf_deck(header, netlist, rx_file))
    rf_values = rf_blocks(workdir)
    trim_values = trim_blocks(workdir)

    run_deck(workdir, "model_cp", cp_deck(header, netlist, rx_file))
    cp = cp_block(workdir)
    rp = switched_capacitor_ohms(cp)

    run_deck(workdir, "model_tia", tia_deck(header, netlist, rx_file, rp))
    transimpedance, baseband_noise, tia_intercept = tia_block(workdir)

    op_names = [f"{device.name}_{terminal}" for device in DEVICES for terminal in TERMINALS
                if device.probe(getattr(device, terminal))]
    voltages = scalars(workdir / "model_op.txt", op_names)
    run_deck(workdir, "model_fit", fit_deck(header, Path(netlist).read_text(), voltages))
    fits, port = device_fits(workdir, voltages)

    return Blocks(cp=cp, rp=rp, transimpedance=transimpedance, baseband_noise=baseband_noise,
                  lna_intercept=block_intercept(fits, "lna"), gm_intercept=block_intercept(fits, "gm"),
                  tia_intercept=tia_intercept, lna_hand_factor=hand_lna_factor(fits, port),
                  **rf_values, **trim_values)


# cascade

def db(ratio):
    return 20 * math.log10(ratio)


def mixer_gain(blocks):
    """Gain from the tanks to the output, (2/pi) Gm Zt."""
    return FUNDAMENTAL * blocks.transconductance * blocks.transimpedance


def cascade(blocks):
    mixer_density = mixer_noise_density(blocks.gm_noise, blocks.baseband_noise, blocks.transconductance_lo)
    factor = dsb_noise_factor(blocks.lna_factor, blocks.lna_emf_gain, mixer_density)
    intercept = intercept_rule([(blocks.lna_intercept, blocks.lna_gain),
                                (blocks.gm_intercept, FUNDAMENTAL * blocks.transconductance),
                                (blocks.tia_intercept, 1.0)])

    # shares of the excess noise, for the datasheet
    source = 4 * BOLTZMANN * T0 * SOURCE_OHMS * blocks.lna_emf_gain ** 2
    signal = 2 * FUNDAMENTAL ** 2 * blocks.transconductance_lo ** 2 * source
    parts = {
        "lna": blocks.lna_factor - 1,
        "gm_switch": 2 * FUNDAMENTAL ** 2 * ODD_HARMONICS * blocks.gm_noise ** 2 / signal,
        "tia": blocks.baseband_noise ** 2 / signal,
    }
    return {
        "mixer_density": mixer_density,
        "factor": factor,
        "intercept": intercept,
        "gain": blocks.lna_gain * mixer_gain(blocks),
        "shares": {name: 100 * value / sum(parts.values()) for name, value in parts.items()},
    }


def chain_figures(workdir):
    path = workdir / "chain.dat"
    data = read_wrdata(path)
    figures = chain.measure(data, path.name)

    time = chain.trace(data, "time", path.name)
    names = ("rf", "outp", "outn", "tank_p", "tank_n")
    clipped_time, (port, outp, outn, tank_p, tank_n) = chain.window(
        time, *(chain.trace(data, name, path.name) for name in names))
    _, output, _ = chain.fit_tone(clipped_time, outp - outn, F_IF)
    _, tank, _ = chain.fit_tone(clipped_time, tank_p - tank_n, F_RF)
    _, rf_amplitude, _ = chain.fit_tone(clipped_time, port, F_RF)
    if not (tank > 0 and rf_amplitude > 0):
        raise DataError(f"{path.name}: no RF tone at the port or on the tanks")
    figures["lna_gain_db"] = db(tank / rf_amplitude)
    figures["mixer_gain_db"] = db(output / tank)
    return figures


def report(blocks, result, chain_result, workdir):
    model_gain_db = db(result["gain"])
    figures = {
        "lna_gain_db": db(blocks.lna_gain),
        "lna_emf_gain_db": db(blocks.lna_emf_gain),
        "lna_predicted_gain_db": db(blocks.lna_predicted_gain),
        "lna_nf_db": 10 * math.log10(blocks.lna_factor),
        "lna_nf_hand_db": 10 * math.log10(blocks.lna_hand_factor),
        "lna_iip3_dbm": available_dbm(blocks.lna_intercept, blocks.port_per_emf),
        "resonance_ghz": blocks.resonances[DEFAULT_CODE] / 1e9,
    }
    for code in trim.CODES:
        shift = blocks.resonances[code] / blocks.resonances[DEFAULT_CODE] - 1
        figures[f"shift_code{code}_pct"] = 100 * shift
    figures.update({
        "gm_transconductance_ms": 1e3 * blocks.transconductance,
        "gm_noise_pa": 1e12 * blocks.gm_noise,
        "gm_iip3_v": blocks.gm_intercept,
        "gm_iip3_dbm": available_dbm(blocks.gm_intercept / blocks.lna_gain, blocks.port_per_emf),
        "tia_iip3_ua": 1e6 * blocks.tia_intercept,
        "tia_iip3_dbm": available_dbm(blocks.tia_intercept / (FUNDAMENTAL * blocks.transconductance * blocks.lna_gain),
                                      blocks.port_per_emf),
        "cp_ff": 1e15 * blocks.cp,
        "rp_ohm": blocks.rp,
        "tia_transimpedance_ohm": blocks.transimpedance,
        "tia_noise_pa": 1e12 * blocks.baseband_noise,
        "mixer_noise_nv": 1e9 * result["mixer_density"],
        "chain_lna_gain_db": chain_result["lna_gain_db"],
        "lna_error_db": abs(db(blocks.lna_gain) - chain_result["lna_gain_db"]),
        "mixer_gain_db": db(mixer_gain(blocks)),
        "chain_mixer_gain_db": chain_result["mixer_gain_db"],
        "mixer_error_db": abs(db(mixer_gain(blocks)) - chain_result["mixer_gain_db"]),
        "chain_gain_db": chain_result["gain_db"],
        "nf_db": 10 * math.log10(result["factor"]),
        "iip3_dbm": available_dbm(result["intercept"], blocks.port_per_emf),
        "gain_db": model_gain_db,
        "gain_error_db": abs(model_gain_db - chain_result["gain_db"]),
    })
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"model.{name} is not finite")

    lines = ["part,share_pct"] + [f"{name},{share:.4f}" for name, share in result["shares"].items()]
    (workdir / "model_noise.csv").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print_figure("model", name, value)


def main():
    try:
        workdir, header, netlist = command_environment()
        blocks = simulate_blocks(workdir, header, netlist)
        result = cascade(blocks)
        (workdir / "chain.dat").unlink(missing_ok=True)
        run_deck(workdir, "chain", chain_deck(header, netlist))
        report(blocks, result, chain_figures(workdir), workdir)
    except (DataError, SimulationError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
