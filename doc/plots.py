"""Datasheet plots from signoff's run folders: plots.py BUILD_SIGNOFF DOC"""
import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BOLTZMANN_EV = 8.617333262e-5
CORNERS = ("tt", "ss", "ff")


def read_log(path, pattern):
    """Every match of a pattern with two numbers in a command log."""
    if not path.is_file():
        sys.exit(f"plots: no log {path}; run its testbench first")
    points = [(float(a), float(b)) for a, b in re.findall(pattern, path.read_text())]
    if not points:
        sys.exit(f"plots: {path} has no line of the form {pattern}")
    return points


def one_log(folder, bench):
    logs = sorted(folder.glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        sys.exit(f"plots: {len(logs)} command logs of {bench} under {folder}, one needed")
    return logs[0]


def row_values(whole):
    path = whole / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"plots: no {path}; run signoff run first")
    with path.open() as handle:
        return {(row["row"], row["where"]): float(row["value"]) for row in csv.DictReader(handle)}


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def arrhenius(signoff, doc):
    whole = signoff / "liarra"
    values = row_values(whole)
    figure, axes = plt.subplots(figsize=(5.5, 4))
    for corner in CORNERS:
        log = whole / "spec" / "arrhenius" / corner / "command.log"
        points = read_log(log, r"rate at (-?[\d.]+) C: ([\d.]+) kHz")
        inverse = [1 / (BOLTZMANN_EV * (temp + 273.15)) for temp, _ in points]
        rates = [rate for _, rate in points]
        energy = values[("ea", corner)]
        middle = sum(inverse) / len(inverse)
        level = sum(math.log(rate) + energy * (x - middle) for x, rate in zip(inverse, rates)) / len(rates)
        line = [math.exp(level - energy * (x - middle)) for x in inverse]
        dots = axes.semilogy(inverse, rates, "o", label=f"{corner}, {energy:.4f} eV")
        axes.semilogy(inverse, line, "-", color=dots[0].get_color())
    axes.set_xlabel("1/kT (1/eV)")
    axes.set_ylabel("CCO rate (kHz)")
    axes.set_title("Trimmed rate and its Arrhenius fit")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    save(figure, doc / "rate_arrhenius.png")


def supply(signoff, doc):
    figure, axes = plt.subplots(figsize=(5.5, 4))
    for corner in CORNERS:
        log = one_log(signoff / f"liarra.sim.supply_{corner}", "supply")
        points = read_log(log, r"rate at ([\d.]+) V: ([\d.]+) kHz")
        nominal = dict(points)[1.2]
        axes.plot([vdd for vdd, _ in points], [rate / nominal for _, rate in points], "o-", label=corner)
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("rate / rate at 1.2 V")
    axes.set_title("Trimmed rate against supply, 27 °C")
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, doc / "rate_supply.png")


def rising_edges(path, low, high):
    edges = []
    armed = False
    previous = None
    with path.open() as handle:
        next(handle)
        for line in handle:
            time, value = map(float, line.split())
            if value < low:
                armed = True
            elif armed and value > high:
                edges.append(time if previous is None else previous[0])
                armed = False
            previous = (time, value)
    return edges


def settling(signoff, doc):
    figure, axes = plt.subplots(figsize=(5.5, 4))
    for bench, label in (("settling_power", "power-up"), ("settling_coarse", "COARSE 2 to 3 at 1 ms")):
        log = one_log(signoff / f"liarra.sim.{bench}", bench)
        wave = log.parent / "settling.txt"
        if not wave.is_file():
            sys.exit(f"plots: no {wave}")
        edges = rising_edges(wave, 0.3 * 1.08, 0.7 * 1.08)
        times = [1e3 * later for later in edges[1:]]
        rates = [1e-3 / (later - earlier) for earlier, later in zip(edges, edges[1:])]
        axes.plot(times, rates, ".", markersize=2, label=label)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("CCO rate (kHz)")
    axes.set_ylim(0, 12)
    axes.set_title("Rate settling at ss, -40 °C, 1.08 V")
    axes.legend()
    axes.grid(True, alpha=0.3)
    save(figure, doc / "rate_settling.png")


def dose(signoff, doc):
    logs = sorted((signoff / "liarra" / "spec" / "model").glob("tt*/command.log"))
    if len(logs) != 1:
        sys.exit(f"plots: {len(logs)} model logs at tt, one needed")
    text = logs[0].read_text()
    steps = re.findall(r"dose at (-?[\d.]+) C over (\d+) intervals: (\d+)", text)
    fitted = re.search(r"^dose_ea_ev = ([\d.]+)", text, re.MULTILINE)
    if not steps or not fitted:
        sys.exit(f"plots: {logs[0]} has no dose steps or no dose_ea_ev")
    energy = float(fitted.group(1))
    inverse = [1 / (BOLTZMANN_EV * (float(temp) + 273.15)) for temp, _, _ in steps]
    per_interval = [float(total) / int(count) for _, count, total in steps]
    middle = sum(inverse) / len(inverse)
    level = sum(math.log(d) + energy * (x - middle) for x, d in zip(inverse, per_interval)) / len(steps)
    span = [min(inverse), max(inverse)]
    figure, axes = plt.subplots(figsize=(5.5, 4))
    axes.semilogy(inverse, per_interval, "o", label="model, n = 4, tt")
    axes.semilogy(span, [math.exp(level - energy * (x - middle)) for x in span], "-",
                  label=f"fit, {energy:.3f} eV")
    for (temp, _, _), x, d in zip(steps, inverse, per_interval):
        axes.annotate(f"{float(temp):g} °C", (x, d), textcoords="offset points", xytext=(5, 5), fontsize=8)
    axes.set_xlabel("1/kT (1/eV)")
    axes.set_ylabel("dose step per 40 ms interval")
    axes.set_title("Dose of a stepped temperature history")
    axes.legend()
    axes.grid(True, which="both", alpha=0.3)
    save(figure, doc / "dose_history.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py BUILD_SIGNOFF DOC")
    signoff, doc = Path(sys.argv[1]), Path(sys.argv[2])
    arrhenius(signoff, doc)
    supply(signoff, doc)
    settling(signoff, doc)
    dose(signoff, doc)


if __name__ == "__main__":
    main()
