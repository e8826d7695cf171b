#!/usr/bin/env python3
# Icarus runs of nerasdm_tdc

import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "nerasdm_tdc.sv"
BENCHES = {
    "logic": ("nerasdm_tdc_tb.sv", "failures"),
    "reset": ("nerasdm_tdc_reset_tb.sv", "unknown_outputs"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile and run one testbench of nerasdm_tdc in Icarus.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    source, figure = BENCHES[args.bench]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{args.bench}.vvp"

    # compile
    compile_command = ["iverilog", "-g2012", "-Wall", "-o", str(image), str(RTL), str(ROOT / "benches" / "logic" / source)]
    print("compiling:", " ".join(compile_command), flush=True)
    try:
        result = subprocess.run(compile_command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        print(f"error: iverilog cannot be run ({error})")
        return 1
    sys.stdout.write(result.stdout)
    if result.returncode != 0 or not image.is_file():
        print(f"error: compilation failed with status {result.returncode}")
        return 1

    # simulate, passing the output through as it comes
    run_command = ["vvp", "-n", str(image)]
    if args.bench == "logic":
        run_command.append(f"+words={folder / 'words.txt'}")
    print("running:", " ".join(run_command), flush=True)
    pattern = re.compile(rf"^{figure} = (\d+)$")
    figures = []
    try:
        with subprocess.Popen(run_command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
            for line in process.stdout:
                sys.stdout.write(line)
                sys.stdout.flush()
                match = pattern.match(line.strip())
                if match:
                    figures.append(int(match.group(1)))
    except OSError as error:
        print(f"error: vvp cannot be run ({error})")
        return 1
    if process.returncode != 0:
        print(f"error: the simulation ended with status {process.returncode}")
        return 1
    if len(figures) != 1:
        print(f"error: the simulation printed {len(figures)} '{figure} = N' lines, where exactly one belongs")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
