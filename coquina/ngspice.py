import os
import re
import subprocess
from pathlib import Path


class SimulationError(RuntimeError):
    pass


ROOT = Path(__file__).resolve().parents[1]

CONTROL = [".control", "set wr_singlescale", "set wr_vecnames"]


def static_bench(title, header, netlist, rx_file=ROOT / "spice" / "rx.spice", drive=True):
    """Deck lines of rx_core with the lop switches held on, its port on the
    50 ohm source, which carries the AC drive unless drive is off."""
    return [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "spice" / "tia.spice"}"',
        f'.include "{rx_file}"',
        f'.include "{ROOT / "benches" / "static_rx.inc"}"',
        "",
        "vrf rf_source 0 dc 0" + " ac 1" * drive,
        "rrf rf_source rfin 50",
        "",
    ]


# ngspice often exits 0 after a failed analysis in batch mode, so its log
# is read as well
LOG_ERRORS = re.compile(r"^\s*error\b|simulation\(s\) aborted|doAnalyses:|singular matrix"
                        r"|timestep too small|no such vector|could not find",
                        re.IGNORECASE | re.MULTILINE)


def run_deck(workdir, name, text, environment=None):
    """Writes NAME.sp into workdir, runs it in batch mode there and returns
    its log. Raises SimulationError when ngspice fails or logs an error."""
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log = workdir / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                                stdout=stream, stderr=subprocess.STDOUT, env=environment).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise SimulationError(f"ngspice exited with {status}, see {log}")
    error = LOG_ERRORS.search(output)
    if error:
        line = output[output.rfind("\n", 0, error.start()) + 1:output.find("\n", error.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}', see {log}")
    return output


def command_environment():
    """Run folder, header and netlist that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

