# Model parameters and agreement

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import measure
from .decode import DecodeError
from .measure import CONVERT_INPUTS, DUTY_SPAN, MeasureError, duty, settled
from .spectrum import SpectrumError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)")

# Parameters of the model, each from one figure of a block bench, with its scale
PARAMETERS = {
    "kappa": ("ramp", "kappa_us", 1e-6),
    "tau_int": ("ramp", "lag_ns", 1e-9),
    "t_ready": ("ramp", "t_rdy_us", 1e-6),
    "delta": ("hysteresis", "delta_s_mv", 1e-3),
    "y_offset": ("hysteresis", "centre_s_mv", 1e-3),
    "t_up": ("hysteresis", "td_up_ns", 1e-9),
    "t_down": ("hysteresis", "td_dn_ns", 1e-9),
    "r_on_p": ("hysteresis", "ron_p_kohm", 1e3),
    "r_on_n": ("hysteresis", "ron_n_kohm", 1e3),
    "r_in": ("hysteresis", "r_load_kohm", 1e3),
}


class ModelError(RuntimeError):
    pass


def kit_cells(pdk_root):
    """The kit's subcircuits that the decks use, cut from the cell library's netlist."""
    path = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise ModelError(f"{path}: no such kit netlist")
    found, keep = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and words[1] in KIT_CELLS:
            keep = True
        if keep:
            found.append(line)
        if keep and words[:1] == [".ends"]:
            keep = False
    missing = [name for name in KIT_CELLS if not any(line.split()[1:2] == [name] for line in found if line.startswith(".subckt"))]
    if missing:
        raise ModelError(f"{path}: no subcircuit {', '.join(missing)}")
    return "\n".join(found) + "\n"


def subcircuits(path, found=None):
    """Each subcircuit of a schematic file and the files that it includes, by name."""
    found = {} if found is None else found
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            subcircuits(path.parent / words[1], found)
        elif words[:1] == [".subckt"]:
            name, found[words[1].lower()] = words[1].lower(), [line]
        elif name:
            found[name].append(line)
            if words[:1] == [".ends"]:
                name = None
    return found


def defined(netlist):
    return {line.split()[1].lower() for line in Path(netlist).read_text().splitlines() if line.lower().startswith(".subckt")}


def inline(deck, folder, netlist):
    """The deck with the bench includes written out in place, each cell include replaced by the
    schematic subcircuits that the corner's netlist lacks and $ROOT by the project's folder, as
    signoff does for a plain deck."""
    lines, have = [], defined(netlist)
    for line in (folder / deck).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].startswith("../cells/"):
            for name, body in subcircuits(folder / words[1]).items():
                if name not in have:
                    lines.extend(body)
                    have.add(name)
            continue
        if words[:1] == [".include"]:
            lines.extend(inline(words[1], folder, netlist).splitlines()[1:])
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def write_deck(run, name, body, header, netlist):
    """A runnable deck: the bench's title, the corner's header and netlist, the kit cells, the bench."""
    title, rest = body.split("\n", 1)
    top = [title, f".include {header}", f".include {netlist}", ".include kit_cells.spice"]
    path = run / f"{name}.sp"
    path.write_text("\n".join(top) + "\n" + rest)
    return path


def simulate(run, deck):
    """Run ngspice in batch and return the figures it printed as 'name = value'."""
    print(f"simulating {deck.name}", file=sys.stderr, flush=True)
    log = run / f"{deck.stem}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"{deck.name}: ngspice ended with status {result.returncode}, see {log}")
    for marker in ("failed!", "Error:", "no such vector", "simulation(s) aborted"):
        if marker in text:
            raise ModelError(f"{deck.name}: '{marker}' in {log}")
    return figures_in(text)


def figures_in(text):
    """The figures that a run printed as 'name = value', the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def fit(figures):
    """Model parameters from the block figures, refusing a missing or non-physical one."""
    values = {}
    for name, (bench, figure, scale) in PARAMETERS.items():
        if figure not in figures.get(bench, {}):
            raise ModelError(f"{bench} printed no {figure}")
        values[name] = figures[bench][figure] * scale
        if name != "y_offset" and not values[name] > 0:
            raise ModelError(f"{bench}.{figure} = {figures[bench][figure]} gives {name} <= 0")
    return values


def model_card(values):
    return ".model nerasdm_model nerasdm_va " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def swap_in_model(body, values):
    """The comparison deck with the macro's instance replaced by the model."""
    lines, found = [], False
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["xdut"] and words[-1] == "nerasdm":
            lines.append("ndut " + " ".join(words[1:-1]) + " nerasdm_model")
            lines.append(model_card(values))
            found = True
            continue
        lines.append(line.replace("model_minus", "va_minus").replace("model_zero", "va_zero").replace("model_plus", "va_plus"))
    if not found:
        raise ModelError("the comparison deck has no 'xdut ... nerasdm' line")
    return "\n".join(lines) + "\n"


def loop_figures(run, prefix, vdd, b):
    """Period at zero input and duty at each input, from settled pairs."""
    result = {}
    for name in CONVERT_INPUTS:
        samples = settled(run, f"{prefix}_{name}", vdd, b)
        result[name] = duty(samples)
        if name == "zero":
            result["period"] = sum(sample.high + sample.low for sample in samples) / len(samples)
    return result


def fitted(run, header, netlist):
    """Model parameters from the ramp and hysteresis benches at this corner, each printed."""
    figures = {}
    for bench in ("ramp", "hysteresis"):
        deck = write_deck(run, bench, inline(f"{bench}.sp", BENCHES, netlist), header, netlist)
        figures[bench] = simulate(run, deck)
    values = fit(figures)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return values


def figures_on_model(run, vdd, b, header, netlist):
    """The macro's own convert, wake and linearity benches, run on the fitted model."""
    values = fitted(run, header, netlist)
    for bench in ("convert", "wake", "linearity"):
        body = swap_in_model(inline(f"{bench}.sp", BENCHES, netlist), values)
        simulate(run, write_deck(run, bench, body, header, netlist))
        getattr(measure, bench)(run, vdd, b)


def compare(run, vdd, b, header, netlist):
    """Period at zero input and duty at plus and minus 0.5b, model less transistors."""
    values = fitted(run, header, netlist)
    body = inline("model.sp", BENCHES, netlist)
    simulate(run, write_deck(run, "transistors", body, header, netlist))
    simulate(run, write_deck(run, "model", swap_in_model(body, values), header, netlist))
    transistors = loop_figures(run, "model", vdd, b)
    model = loop_figures(run, "va", vdd, b)

    print(f"period_transistors_us = {1e6 * transistors['period']:.5f}")
    print(f"period_model_us = {1e6 * model['period']:.5f}")
    print(f"t_err_pct = {100 * (model['period'] - transistors['period']) / transistors['period']:.4f}")
    for name in ("plus", "minus"):
        print(f"duty_{name}_transistors = {transistors[name]:.6f}")
        print(f"duty_{name}_model = {model[name]:.6f}")
        print(f"duty_err_pct_fs = {100 * (model[name] - transistors[name]) / DUTY_SPAN:.4f}")


def command(task, osdi=ROOT / "build/model/nerasdm.osdi"):
    """Run a task in signoff's run folder at its corner; an error line and status 1 on any failure.

    signoff's [spice] osdi loads the compiled model, so it is only checked for here.
    """
    try:
        environment = {key: os.environ[f"SIGNOFF_{key}"] for key in ("DIR", "HEADER", "NETLIST", "VDD", "B")}
    except KeyError as error:
        print(f"error: {error.args[0]} is not set; run under signoff")
        return 1
    run, vdd, b = Path(environment["DIR"]), float(environment["VDD"]), float(environment["B"])
    try:
        if not Path(osdi).is_file():
            raise ModelError(f"{osdi}: no compiled model (make osdi)")
        (run / "kit_cells.spice").write_text(kit_cells(os.environ.get("PDK_ROOT", "/opt/pdk")))
        task(run, vdd, b, environment["HEADER"], environment["NETLIST"])
    except (ModelError, MeasureError, DecodeError, SpectrumError, OSError) as error:
        print(f"error: {error}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nerasdm.model", description="Fit the model to block benches, then compare it with the transistors or run the macro's benches on it.")
    parser.add_argument("task", nargs="?", choices=("compare", "figures"), default="compare")
    args = parser.parse_args(argv)
    return command(compare if args.task == "compare" else figures_on_model)


if __name__ == "__main__":
    sys.exit(main())
