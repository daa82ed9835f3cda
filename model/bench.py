# ==============================================================================
# bench.py    Model bench: block runs, sfdr transient, then the model
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.benches import noise, sampling_devices, sfdr
from measure.report import print_figures, run_folder
from model import ModelError
from model.blocks import parameters
from model.terms import evaluate
from model.track_hold import FULL_SCALE, figures

ROOT = Path(__file__).resolve().parent.parent
TONE = 484.375e6

# The runs go side by side, each in its own folder
RUNS = {
    "track": "benches/model_track.sp",
    "hold":  "benches/model_hold.sp",
    "noise": "benches/noise.sp",
    "sfdr":  "benches/sfdr.sp",
}

FAILURE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                     r"interrupted due to error|Unable to open", re.MULTILINE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def deck(bench, netlist):
    """A bench deck after the corner's header and the blocks' netlist."""
    lines = (ROOT / bench).read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    header = environment("SIGNOFF_HEADER")
    return f'{lines[0]}\n.include "{header}"\n.include "{netlist}"\n{body}\n'


def sef_deck(netlist):
    """Operating point of the track bench's circuit, echoing each SEF unit's emitter current."""
    text = deck(RUNS["track"], "cells.spice")
    lines = [text[:text.index(".control")] + ".control", "op"]
    sefs, _, path = sampling_devices(netlist)
    for name in sefs:
        lines += [f"let current = @q.{path}.{name}.qnpn13g2[ie]", 'echo "sef $&current"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def simulate(folder):
    netlist = Path(environment("SIGNOFF_NETLIST"))
    decks = {name: deck(bench, "cells.spice") for name, bench in RUNS.items()}
    decks["sef"] = sef_deck(netlist)
    processes = {}
    for name, text in decks.items():
        run = folder / name
        run.mkdir(exist_ok=True)
        shutil.copyfile(netlist, run / "cells.spice")
        (run / "run.sp").write_text(text)
        with open(run / "run.log", "w") as log, open(run / "error.log", "w") as error:
            processes[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=error)

    failures = []
    for name, process in processes.items():
        code = process.wait()
        text = (folder / name / "run.log").read_text() + (folder / name / "error.log").read_text()
        found = FAILURE.search(text)
        if code or found:
            failures.append(f"{name} (exit {code}{', ' + found.group(0).strip() if found else ''})")
    if failures:
        raise ModelError(f"simulations failed: {'; '.join(failures)}")


def sfdr_error_db(model, transistors):
    return abs(model - transistors)


def model_bench(folder):
    simulate(folder)
    transistors = sfdr(folder / "sfdr")
    held_noise = noise(folder / "noise")["hold_noise_uv"] * 1e-6
    model, fit_error = parameters(environment("SIGNOFF_CORNER"), float(environment("SIGNOFF_TEMP")),
                                  folder / "track" / "model_dc.dat", (folder / "track" / "run.log").read_text(),
                                  (folder / "sef" / "run.log").read_text(), folder / "hold" / "model_hold.dat",
                                  held_noise)
    (folder / "model_parameters.json").write_text(model.to_json())
    predicted = figures(model, TONE)
    half = model.half
    ends = evaluate(half.buffer, [-FULL_SCALE, 0.0, FULL_SCALE]) - half.level_zero
    delays = evaluate(half.buffer_delay, ends) * 1e12
    return {
        "sfdr_db":            predicted["sfdr_db"],
        "sndr_db":            predicted["sndr_db"],
        "hd3_dbc":            predicted["hd3_dbc"],
        "noise_uv":           held_noise * 1e6,
        "switch_fit_pct":     fit_error * 100,
        "delay_low_ps":       delays[0],
        "delay_zero_ps":      delays[1],
        "delay_high_ps":      delays[2],
        "transistor_sfdr_db": transistors["sfdr_db"],
        "sfdr_error_db":      sfdr_error_db(predicted["sfdr_db"], transistors["sfdr_db"]),
        "bias_ua":            transistors["bias_ua"],
    }


def main():
    try:
        print_figures(model_bench(run_folder()))
    except (ModelError, MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
