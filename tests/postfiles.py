import os
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write_wrdata(path, columns):
    """Columns as ngspice's wrdata writes them, a complex vector as its name twice."""
    names, table = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    np.savetxt(path, np.column_stack(table), fmt="%.12e", header=" ".join(names), comments="")


def run_post(module, run_dir, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run([sys.executable, "-m", module, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def fake_ngspice(tmp_path, monkeypatch, script, netlist="", header="trim_header_tt.spice", seed=""):
    """An ngspice on PATH that runs script, and the environment of a command
    bench with its run folder, header (a file of tests/cases) and netlist
    under tmp_path. An empty seed is signoff's nominal run."""
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    (tmp_path / "header.spice").write_text((ROOT / "tests" / "cases" / header).read_text())
    (tmp_path / "cells.spice").write_text(netlist)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    return run_dir

