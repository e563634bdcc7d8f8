import os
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
