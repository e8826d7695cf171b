# Datasheet plots
#
# Run after a whole signoff run and the currents run that the datasheet names:
#   python3 doc/plots.py --run build/signoff/nerasdm/spec --currents build/currents/spec --out doc

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from nerasdm.measure import linearity_points, read_trace  # noqa: E402
from nerasdm.model import figures_in  # noqa: E402

CORNERS = {"tt": (1.8, "tab:blue"), "slow_cold": (1.62, "tab:green"), "fast_hot": (1.98, "tab:red")}
B = 0.6


def figure_from_log(path, name):
    """One figure printed in a run log as 'name = value'."""
    figures = figures_in(Path(path).read_text(errors="replace"))
    if name not in figures:
        raise SystemExit(f"error: {path} prints no {name}")
    return figures[name]


def save(figure, out, name):
    path = out / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    print(f"wrote {path}")


def duty_linearity(run, out):
    figure, (upper, lower) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True, height_ratios=[2, 1])
    for corner, (vdd, colour) in CORNERS.items():
        points, slope, intercept = linearity_points(run / "linearity" / corner, vdd, B)
        inputs = numpy.array([x for x, _ in points]) * 1e3
        duties = numpy.array([duty for _, duty in points])
        line = slope * numpy.array([x for x, _ in points]) + intercept
        upper.plot(inputs, 100 * duties, "o", color=colour, label=corner)
        upper.plot(inputs, 100 * line, "-", color=colour, linewidth=0.8)
        lower.plot(inputs, 100 * (duties - line) / (slope * B), "o-", color=colour)
    upper.set_ylabel("duty cycle (%)")
    upper.legend()
    upper.grid(True, alpha=0.3)
    lower.set_xlabel("VIN - VCM (mV)")
    lower.set_ylabel("from the line (% FS)")
    lower.grid(True, alpha=0.3)
    save(figure, out, "duty_linearity.png")


def wake_up(run, out):
    figure, axis = pyplot.subplots(figsize=(7, 3.5))
    vdd = CORNERS["tt"][0]
    for offset, (name, label) in enumerate((("plus", "+0.5b"), ("zero", "0"), ("minus", "-0.5b"))):
        trace = read_trace(run / "wake" / "tt" / f"wake_{name}.txt")
        times, pd, output = (numpy.array(trace[key]) for key in ("time", "v(pd)", "v(out)"))
        release = times[numpy.argmax((pd[:-1] > vdd / 2) & (pd[1:] <= vdd / 2)) + 1]
        shown = (times >= release - 5e-6) & (times <= release + 80e-6)
        axis.plot(1e6 * (times[shown] - release), output[shown] / vdd + 1.5 * offset, label=f"OUT, x = {label}")
        if offset == 0:
            axis.plot(1e6 * (times[shown] - release), pd[shown] / vdd + 4.5, color="black", label="PD")
    axis.set_xlabel("time from PD release (us)")
    axis.set_yticks([])
    axis.legend(loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=8)
    axis.grid(True, axis="x", alpha=0.3)
    save(figure, out, "wake_up.png")


def loop_gain(run, out):
    figure, (gain, phase) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner, (_, colour) in CORNERS.items():
        data = numpy.loadtxt(run / "loop" / corner / "loop_gain.txt", skiprows=1)
        gain.semilogx(data[:, 0], data[:, 1], color=colour, label=corner)
        phase.semilogx(data[:, 0], data[:, 2], color=colour)
    gain.axhline(0, color="grey", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-60, 80)
    gain.legend()
    gain.grid(True, alpha=0.3)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(True, alpha=0.3)
    save(figure, out, "loop_gain.png")


def sndr_spectrum(run, out):
    figure, axis = pyplot.subplots(figsize=(6, 3.5))
    for corner, (_, colour) in CORNERS.items():
        record = numpy.loadtxt(run / "sndr" / corner / "sndr_full_record.txt")
        power = numpy.abs(numpy.fft.rfft(record)) ** 2
        power[1:(len(record) + 1) // 2] *= 2
        full_scale = (0.5 * B) ** 2 / 2 * len(record) ** 2
        frequencies = numpy.arange(len(power)) * 2000.0 / len(record)
        axis.plot(frequencies[1:], 10 * numpy.log10(power[1:] / full_scale), "o-", markersize=3, color=colour, label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB full scale)")
    axis.legend()
    axis.grid(True, alpha=0.3)
    save(figure, out, "sndr_spectrum.png")


def supply_current(run, currents, out):
    figure, (active, down) = pyplot.subplots(1, 2, figsize=(6, 3))
    names = list(CORNERS)
    running = [figure_from_log((run if corner == "tt" else currents) / "active" / corner / "run.log", "i_vdd_ua") for corner in names]
    idle = [figure_from_log(run / "powerdown" / corner / "run.log", "i_total_na") for corner in names]
    colours = [colour for _, colour in CORNERS.values()]
    active.bar(names, running, color=colours)
    active.set_ylabel("active VDD current (uA)")
    down.bar(names, idle, color=colours)
    down.set_ylabel("power-down current (nA)")
    for axis in (active, down):
        axis.tick_params(axis="x", labelsize=8)
        axis.grid(True, axis="y", alpha=0.3)
    save(figure, out, "supply_current.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from signoff's run folders.")
    parser.add_argument("--run", type=Path, required=True, help="spec folder of the whole signoff run")
    parser.add_argument("--currents", type=Path, required=True, help="spec folder of the active bench at slow_cold and fast_hot")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    duty_linearity(args.run, args.out)
    wake_up(args.run, args.out)
    loop_gain(args.run, args.out)
    sndr_spectrum(args.run, args.out)
    supply_current(args.run, args.currents, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
