# SNDR of the model at 0.4b

import argparse
import math
import sys
from pathlib import Path

import numpy

from .measure import MeasureError, crossings
from .model import BENCHES, ModelError, command, fitted, inline, simulate, swap_in_model, write_deck
from .spectrum import decoded_sndr

FREQUENCY = 250.0
RATE = 2000.0
BAND = 1000.0
START, STOP = 3e-3, 35e-3
NOISE_STEP = 2e-6
MAX_STEP = "50n"
HALF_STEP = "25n"
STEP_TOLERANCE_DB = 1.0

# One clock phase alone leaves a spread of about 2 dB in a 64-sample record, so the powers are
# averaged over the counting clock's phase, which is asynchronous to OUT.
PHASES = 20


def read_raw(path, name="v(out)"):
    """Time and one vector of an ngspice binary raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file (did the simulation run?)")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if "real" not in fields.get("Flags", ""):
        raise MeasureError(f"{path}: the data are not real")
    try:
        variables, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    names = [line.split()[1].lower() for line in header[header.index("Variables:") + 1:] if line.strip()]
    if len(names) != variables or name not in names:
        raise MeasureError(f"{path}: no {name} among {', '.join(names)}")
    values = numpy.frombuffer(data[marker + 8:], dtype="<f8")
    if values.size != variables * points:
        raise MeasureError(f"{path}: {values.size} values where {variables * points} belong")
    table = values.reshape(points, variables)
    return table[:, 0], table[:, names.index(name)]


def spectrum(run, vdd, b, header, netlist):
    """SNDR of the model fitted at this corner, at the maximum step and at half of it."""
    values = fitted(run, header, netlist)
    noise_figures = simulate(run, write_deck(run, "noise", inline("noise.sp", BENCHES, netlist), header, netlist))

    # size the injected noise from .noise on the transistors
    # The in-band power of the integrator's input noise is spread flat over the band, and
    # Gaussian steps every 2 us carry a density of 2 sigma^2 times the step.
    if not noise_figures.get("noise_uv_rms", 0) > 0:
        raise ModelError("the noise bench printed no positive noise_uv_rms")
    noise = noise_figures["noise_uv_rms"] * 1e-6
    sigma = math.sqrt(noise ** 2 / BAND / (2 * NOISE_STEP))
    print(f"noise_uv_rms = {1e6 * noise:.4f}")
    print(f"noise_sigma_uv = {1e6 * sigma:.4f}")
    print("the integrator's thermal and flicker noise is an estimate from .noise on the transistors, "
          "injected at VIN as seeded Gaussian steps", file=sys.stderr)

    # simulate the model at the maximum step and at half of it
    body = swap_in_model(inline("sndr.sp", BENCHES, netlist), values).replace(".param sigma=0", f".param sigma={sigma:.6g}")
    if f"tran {MAX_STEP} 37.5m 0 {MAX_STEP}" not in body:
        raise ModelError(f"the sndr deck has no 'tran {MAX_STEP} 37.5m 0 {MAX_STEP}' line")
    results = {}
    for name, step in (("full", MAX_STEP), ("half", HALF_STEP)):
        text = body.replace(f"tran {MAX_STEP} 37.5m 0 {MAX_STEP}", f"tran {step} 37.5m 0 {step}").replace("sndr_out.raw", f"sndr_{name}.raw")
        simulate(run, write_deck(run, f"sndr_{name}", text, header, netlist))
        times, out = read_raw(run / f"sndr_{name}.raw")
        edges = crossings(list(times), list(out), vdd / 2)
        results[name], each, record = decoded_sndr(edges, b, START, STOP, RATE, FREQUENCY, BAND, phases=PHASES)
        print(f"sndr_{name}_phase_low_db = {min(each):.3f}")
        print(f"sndr_{name}_phase_high_db = {max(each):.3f}")
        numpy.savetxt(run / f"sndr_{name}_record.txt", record, header=f"decoded input at {RATE:g} S/s from {START:g} s, V")

    change = results["half"] - results["full"]
    print(f"sndr_half_step_db = {results['half']:.3f}")
    print(f"step_change_db = {change:.3f}")
    if abs(change) > STEP_TOLERANCE_DB:
        raise ModelError(f"halving the step moves the SNDR by {change:.2f} dB, more than {STEP_TOLERANCE_DB:g} dB")
    print(f"sndr_db = {results['full']:.3f}")


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m nerasdm.sndr", description="SNDR of the fitted model at 250 Hz and 0.4b.").parse_args(argv)
    return command(spectrum)


if __name__ == "__main__":
    sys.exit(main())
