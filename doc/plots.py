# ----------------------------------------------------------------------------
# plots.py   datasheet curves from signoff's values.csv
# ----------------------------------------------------------------------------
# usage: plots.py VALUES_CSV OUTPUT_FOLDER LABEL

import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker

CORNERS = ["tt_1v80_27", "ss_1v62_m40", "ff_1v98_85"]
COLOURS = {"tt_1v80_27": "tab:blue", "ss_1v62_m40": "tab:green", "ff_1v98_85": "tab:red"}


def read(path):
    rows = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def need(rows, name):
    if name not in rows or not rows[name]:
        sys.exit(f"plots: row {name} has no values in the file")
    return rows[name]


def field(where, key):
    match = re.search(rf"\b{key}=(\S+)", where)
    if not match:
        sys.exit(f"plots: no {key} in '{where}'")
    return match.group(1)


def sample(where):
    match = re.search(r"sample (\d+)", where)
    if not match:
        sys.exit(f"plots: no sample in '{where}'")
    return int(match.group(1))


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, folder, name, label):
    fig.text(0.99, 0.01, label, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(f"{folder}/{name}.png")
    plt.close(fig)


# ----------------------------------------------------------------------------
# Offset over samples
# ----------------------------------------------------------------------------

def offset(rows, folder, label):
    fig, axes = figure()
    for temp, colour in (("-40", "tab:blue"), ("85", "tab:red")):
        points = sorted((sample(w), v) for w, v in need(rows, "offset") if field(w, "temp") in (temp, temp + ".0"))
        if not points:
            sys.exit(f"plots: no offset values at {temp} C")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o", ms=3.5, color=colour, label=f"{temp} C")
    for limit in (-16, 16):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("offset after auto-zero (ns)")
    axes.set_ylim(-20, 20)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, folder, "offset", label)


# ----------------------------------------------------------------------------
# Latency against the closing pulse's phase
# ----------------------------------------------------------------------------

def latency(rows, folder, label):
    fig, axes = figure()
    for corner in CORNERS:
        points = sorted((float(field(w, "phase").rstrip("n")), v) for w, v in need(rows, "latency") if w.startswith(corner))
        if not points:
            sys.exit(f"plots: no latency values at {corner}")
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", ms=3, color=COLOURS[corner], label=corner)
    axes.axhline(50, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("phase of the closing pulse (ns)")
    axes.set_ylabel("data_valid after the pulse (ns)")
    axes.set_ylim(0, 55)
    axes.legend(fontsize=7, loc="lower right")
    save(fig, folder, "latency", label)


# ----------------------------------------------------------------------------
# Ones fraction over corners and samples
# ----------------------------------------------------------------------------

def ones(rows, folder, label):
    fig, axes = figure()
    for index, corner in enumerate(CORNERS):
        values = [v for w, v in need(rows, "model_bias") if w.startswith(corner)]
        if not values:
            sys.exit(f"plots: no model_bias values at {corner}")
        axes.plot([index + 0.04 * (k - len(values) / 2) for k in range(len(values))], values, "o", ms=3,
                  color=COLOURS[corner])
    for limit, style in ((0.48, "--"), (0.52, "--"), (0.495, ":"), (0.505, ":")):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle=style)
    axes.set_xticks(range(len(CORNERS)), CORNERS, fontsize=7)
    axes.set_ylabel("ones fraction of 10^6 model bits")
    axes.set_ylim(0.475, 0.525)
    save(fig, folder, "ones_fraction", label)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plots.py VALUES_CSV OUTPUT_FOLDER LABEL")
    rows = read(sys.argv[1])
    offset(rows, sys.argv[2], sys.argv[3])
    latency(rows, sys.argv[2], sys.argv[3])
    ones(rows, sys.argv[2], sys.argv[3])
