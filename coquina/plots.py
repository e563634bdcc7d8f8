import argparse
import io
import sys
from pathlib import Path

import matplotlib.pyplot as plt
from PIL import Image

from coquina import sweeps
from coquina.wrdata import DataError

SIZE_IN = (8, 5)
DPI = 100
BAND_GHZ = (4.9, 5.1)
S11_LIMIT_DB = -8
DEFAULT_CODE = 3

NOISE_LABELS = {"lna": "LNA", "gm_switch": "gm stage and quad", "tia": "TIA"}


def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=SIZE_IN, dpi=DPI, layout="constrained")
    return figure, axes


def save(figure, path):
    """A palette of 256 colours keeps each picture well under 100 kB."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(path, optimize=True)


def code_style(code):
    return {"linewidth": 2.2 if code == DEFAULT_CODE else 1.0, "label": f"code {code}" + " (default)" * (code == DEFAULT_CODE)}


# conversion gain

def conversion_gain(long_dir, path):
    band = sweeps.read_csv(long_dir / "band.csv", ("rf_ghz", "if_mhz", "gain_db"))
    intermediate = sweeps.read_csv(long_dir / "if.csv", ("lo_ghz", "if_mhz", "gain_db"))
    figure, (left, right) = new_figure(2)

    band.sort(key=lambda row: row["rf_ghz"])
    left.plot([row["rf_ghz"] for row in band], [row["gain_db"] for row in band], "o-")
    left.set_xlabel("RF (GHz)")
    left.set_ylabel("conversion gain (dB)")
    left.set_title(f"over the band, IF {band[0]['if_mhz']:g} MHz")

    intermediate.sort(key=lambda row: row["if_mhz"])
    frequencies = [row["if_mhz"] for row in intermediate]
    right.semilogx(frequencies, [row["gain_db"] for row in intermediate], "o-")
    right.set_xticks(frequencies, [f"{frequency:g}" for frequency in frequencies])
    right.minorticks_off()
    right.set_xlabel("IF (MHz)")
    right.set_title(f"over the IF, LO {intermediate[0]['lo_ghz']:g} GHz")

    low = min(row["gain_db"] for row in band + intermediate)
    high = max(row["gain_db"] for row in band + intermediate)
    for axes in (left, right):
        axes.set_ylim(low - 2, high + 1)
        axes.grid(True, which="both", alpha=0.3)
    save(figure, path)


# lna at every code

def code_curves(long_dir):
    rows = sweeps.read_csv(long_dir / "lna_codes.csv", ("code", "frequency_ghz", "s11_db", "gain_db"))
    curves = {}
    for row in rows:
        curves.setdefault(int(row["code"]), []).append(row)
    missing = [code for code in sweeps.CODES if code not in curves]
    if missing:
        raise DataError(f"lna_codes.csv: no rows for code {', '.join(map(str, missing))}")
    return curves


def s11(long_dir, path):
    curves = code_curves(long_dir)
    figure, axes = new_figure()
    axes.axvspan(*BAND_GHZ, color="0.9")
    axes.axhline(S11_LIMIT_DB, color="0.4", linestyle="--", linewidth=1, label="limit over the band")
    for code, rows in sorted(curves.items()):
        axes.plot([row["frequency_ghz"] for row in rows], [row["s11_db"] for row in rows], **code_style(code))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("input reflection at each trim code")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save(figure, path)


def lna_gain(long_dir, path):
    curves = code_curves(long_dir)
    figure, axes = new_figure()
    axes.axvspan(*BAND_GHZ, color="0.9")
    for code, rows in sorted(curves.items()):
        axes.plot([row["frequency_ghz"] for row in rows], [row["gain_db"] for row in rows], **code_style(code))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("V(lna_outp) - V(lna_outn) over V(rfin) (dB)")
    axes.set_title("LNA differential gain at each trim code")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    save(figure, path)


# two tones

def twotone(long_dir, path):
    names = ("level_dbm", "fundamental_low_dbv", "fundamental_high_dbv", "product_low_dbv",
             "product_high_dbv", "iip3_low_dbm", "iip3_high_dbm")
    runs = sweeps.read_csv(long_dir / "twotone.csv", names)
    summary = sweeps.twotone_summary(runs)
    product = summary["product"]
    first = min(runs, key=lambda row: row["level_dbm"])
    intercept = summary["iip3_dbm"]

    figure, axes = new_figure()
    levels = [row["level_dbm"] for row in runs]
    for side, word, marker in (("low", "lower", "o"), ("high", "upper", "s")):
        axes.plot(levels, [row[f"fundamental_{side}_dbv"] for row in runs], marker, color="C0",
                  label=f"fundamental, {word} tone")
        axes.plot(levels, [row[f"product_{side}_dbv"] for row in runs], marker, color="C3",
                  label=f"third-order product, {word}")

    span = [min(levels) - 5, intercept + 5]
    fundamental = first[f"fundamental_{product}_dbv"]
    third = first[f"product_{product}_dbv"]
    axes.plot(span, [fundamental + level - first["level_dbm"] for level in span], color="C0", linewidth=1)
    axes.plot(span, [third + 3 * (level - first["level_dbm"]) for level in span], color="C3", linewidth=1)
    output = fundamental + intercept - first["level_dbm"]
    axes.plot([intercept], [output], "kx", markersize=9)
    if summary["within"]:
        axes.annotate(f"IIP3 {intercept:.1f} dBm", (intercept, output), textcoords="offset points", xytext=(-95, 8))
    else:
        slopes = summary["slopes"]
        axes.text(0.02, 0.96, f"products rise {slopes['product_low']:.1f} and {slopes['product_high']:.1f} dB per dB,\n"
                  f"so the crossing at {intercept:.1f} dBm is no valid IIP3",
                  transform=axes.transAxes, va="top", color="C3")

    axes.set_xlabel("input per tone (dBm available)")
    axes.set_ylabel("differential output amplitude (dBV)")
    axes.set_title("two tones at 5.010 and 5.012 GHz, LO 5.000 GHz")
    axes.set_ylim(third - 10, output + 10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", loc="lower right")
    save(figure, path)
    if not summary["within"]:
        return "drawn, but the products fail the 3 dB per dB check"


# noise

def noise(model_dir, path):
    shares = sweeps.read_noise_shares(model_dir / "model_noise.csv")
    figure, axes = new_figure()
    parts = list(sweeps.NOISE_PARTS)
    bars = axes.bar([NOISE_LABELS[part] for part in parts], [shares[part] for part in parts], color="C0")
    axes.bar_label(bars, fmt="%.1f %%")
    axes.set_ylabel("share of the excess noise (%)")
    axes.set_title("noise contributions to the DSB noise factor")
    axes.set_ylim(0, 100)
    axes.grid(True, axis="y", alpha=0.3)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.plots")
    parser.add_argument("--long", type=Path, default=Path("build/long"), help="results of the long runs")
    parser.add_argument("--model", type=Path, default=Path("build/sim/model/spec/model/tt"),
                        help="the model's run folder at tt")
    parser.add_argument("--out", type=Path, default=Path("doc/plots"))
    args = parser.parse_args(argv)
    plt.switch_backend("Agg")
    args.out.mkdir(parents=True, exist_ok=True)

    plots = [
        ("conversion_gain.png", lambda path: conversion_gain(args.long, path)),
        ("s11.png", lambda path: s11(args.long, path)),
        ("lna_gain.png", lambda path: lna_gain(args.long, path)),
        ("twotone.png", lambda path: twotone(args.long, path)),
        ("noise.png", lambda path: noise(args.model, path)),
    ]
    failed = 0
    for name, draw in plots:
        path = args.out / name
        try:
            note = draw(path)
        except DataError as error:
            plt.close("all")
            path.unlink(missing_ok=True)
            print(f"{name}: not drawn: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"{name}: {path.stat().st_size / 1000:.0f} kB" + f", {note}" * bool(note))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
