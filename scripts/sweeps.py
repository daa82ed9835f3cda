#!/usr/bin/env python3
# ==============================================================================
# sweeps.py    Runs a long sweep and writes its results into doc/sweeps/
# ==============================================================================

import argparse
import csv
import datetime
import io
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.benches import NYQUIST_TONE  # noqa: E402
from measure.sampling import coherent_bin, folded_bin, harmonic_fold  # noqa: E402

SCRIPT   = "scripts/sweeps.py"
SAMPLES  = 64
PERIOD   = 1e-9
ORDERS   = (2, 3, 5)
DRAWN    = ("input_buffer", "sample_switch")
NETLISTS = "extracted input buffer and switch, other blocks as transistors"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (.*)$")
CELL   = re.compile(r"^\* (\w+)(, extracted by .*)?$")
SEED   = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)

TONE_COLUMNS     = ["corner", "tone_mhz", "bin", "sfdr_db", "hd2_dbc", "hd3_dbc", "hd5_dbc", "largest_spur_bin",
                    "status"]
WINDOW_COLUMNS   = ["corner", "cm_below_vcc_v", "sfdr_db", "hd3_dbc", "hd2_dbc", "cost_db", "status"]
MISMATCH_COLUMNS = ["bench", "figure", "corner", "sample", "seed", "value", "status"]

# Common mode of the pin table, below VCC
CENTRE_DROP = 1.10

# Figure that each bench's mismatch rows record
MISMATCH_FIGURES = {"sfdr": "sfdr_db", "offset": "offset_mv"}


class SweepError(Exception):
    """Run record or run output that can't be read."""


# ------------------------------------------------------------------------------
# The run: command, commit, date
# ------------------------------------------------------------------------------

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout.strip()


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def run_sim(step, command):
    """Runs command with its output in STEP/sim.log, and names the run in STEP/run.json."""
    if not command:
        raise SweepError("no command to run")
    step.mkdir(parents=True, exist_ok=True)
    changed = git("status", "--porcelain", "--untracked-files=no")
    record = {"command": shlex.join(command), "commit": git("rev-parse", "HEAD"), "changed": bool(changed),
              "started": now()}
    (step / "run.json").unlink(missing_ok=True)
    with open(step / "sim.log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    record.update(finished=now(), status=status)
    (step / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{record['command']}: exit status {status}, log in {step / 'sim.log'}")


def read_run(step):
    path = step / "run.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SweepError(f"no run record: {error}") from None
    for key, kind in (("command", str), ("commit", str), ("changed", bool), ("started", str), ("finished", str),
                      ("status", int)):
        if not isinstance(record.get(key), kind):
            raise SweepError(f"{path} has no {key}")
    if not re.fullmatch(r"[0-9a-f]{40}", record["commit"]):
        raise SweepError(f"{path} names no commit: {record['commit']!r}")
    log = (step / "sim.log")
    if not log.is_file():
        raise SweepError(f"{log} is missing")
    record["log"] = log.read_text()
    return record


def option(words, name):
    """Value of a --name option of a recorded signoff command; None if absent."""
    values = [words[i + 1] for i, word in enumerate(words[:-1]) if word == name]
    values += [word.split("=", 1)[1] for word in words if word.startswith(name + "=")]
    if len(values) > 1:
        raise SweepError(f"{name} given {len(values)} times")
    return values[0] if values else None


def parse_command(command):
    words = shlex.split(command)
    if words[:2] != ["signoff", "sim"] or len(words) < 4:
        raise SweepError(f"not a signoff sim command: {command}")
    benches = []
    for word in words[3:]:
        if word.startswith("-"):
            break
        benches.append(word)
    corners = option(words, "--corner")
    out = option(words, "--out")
    if not benches or not corners or not out:
        raise SweepError(f"the command names no bench, --corner or --out: {command}")
    at = option(words, "--at")
    parameter, values = (None, [])
    if at:
        parameter, _, text = at.partition("=")
        values = [float(value) for value in text.split(",")]
    samples = option(words, "--samples")
    return {"benches": benches, "corners": corners.split(","), "out": ROOT / out, "parameter": parameter,
            "values": values, "samples": int(samples) if samples is not None else None}


def header_lines(target, runs, netlists):
    """Comment lines that name the runs; the first says the file is generated."""
    lines = [f"Generated by {SCRIPT} from the runs of make {target}; do not edit by hand."]
    for run in runs:
        commit = run["commit"] + (" with uncommitted changes" if run["changed"] else "")
        lines.append(f"Command: {run['command']} (exit status {run['status']})")
        lines.append(f"Commit: {commit}")
        lines.append(f"Date: {run['started']} to {run['finished']}")
    lines.append(f"Netlists: {netlists}")
    return lines


# ------------------------------------------------------------------------------
# One run's folder
# ------------------------------------------------------------------------------

def read_figures(text, source):
    """Every 'name = number' line; a garbled or repeated figure raises."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SweepError(f"{source}: garbled figure line {line.strip()!r}") from None
        if not math.isfinite(number):
            raise SweepError(f"{source}: figure {name} is {value}")
        if name in figures and figures[name] != number:
            raise SweepError(f"{source}: figure {name} printed twice, {figures[name]} and {number}")
        figures[name] = number
    return figures


def netlist_kinds(folder):
    """Each cell of the run and whether it was extracted, from the run's cells.spice."""
    kinds = {}
    lines = (folder / "cells.spice").read_text().splitlines()
    for previous, line in zip(lines, lines[1:]):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            match = CELL.match(previous.strip())
            if not match or match.group(1) != words[1]:
                raise SweepError(f"{folder / 'cells.spice'}: no source line above cell {words[1]}")
            kinds[words[1]] = bool(match.group(2))
    if not kinds:
        raise SweepError(f"{folder / 'cells.spice'} holds no cell")
    return kinds


def failure_reason(folder, figure):
    """Why a run printed no figure, from the post's log or else the simulator's."""
    post = folder / "post.log"
    if post.is_file():
        lines = [line.strip() for line in post.read_text().splitlines()
                 if line.strip() and not FIGURE.match(line.strip())]
        if lines:
            return f"post: {lines[-1]}"
    log = folder / "run.log"
    if log.is_file():
        errors = [line.strip() for line in log.read_text().splitlines() if "error" in line.lower()]
        if errors:
            return f"ngspice: {errors[0]}"
        return f"no {figure} printed"
    return "no run.log"


def read_folder(folder, figure, status):
    """Figures of one run, or its failure; the run's seed; its cells."""
    if not folder.is_dir():
        return {"failure": f"no run folder (signoff sim exit status {status})", "figures": {}, "seed": None,
                "cells": None}
    figures = {}
    for name in ("run.log", "post.log"):
        if (folder / name).is_file():
            figures.update(read_figures((folder / name).read_text(), folder / name))
    seeds = SEED.findall((folder / "run.sp").read_text()) if (folder / "run.sp").is_file() else []
    if len(seeds) != 1:
        raise SweepError(f"{folder / 'run.sp'}: {len(seeds)} seed lines")
    cells = netlist_kinds(folder) if (folder / "cells.spice").is_file() else None
    failure = None if figure in figures else failure_reason(folder, figure)
    return {"failure": failure, "figures": figures, "seed": int(seeds[0]), "cells": cells}


def describe_netlists(runs):
    """The project's words for the netlists, checked against every run's cells."""
    seen = [run["cells"] for run in runs if run["cells"] is not None]
    if not seen:
        raise SweepError("no run left a cells.spice to say which netlists it simulated")
    for cells in seen:
        for cell in DRAWN:
            if not cells.get(cell):
                raise SweepError(f"cell {cell} was not simulated extracted")
        for cell, extracted in cells.items():
            if cell not in DRAWN and extracted:
                raise SweepError(f"cell {cell} was simulated extracted, which this record does not say")
    return NETLISTS


# ------------------------------------------------------------------------------
# Tones
# ------------------------------------------------------------------------------

def tone_bin(frequency):
    try:
        return coherent_bin(frequency, PERIOD, SAMPLES)
    except MeasureError as error:
        raise SweepError(str(error)) from None


def number(value):
    return f"{value:.6g}"


def tone_row(corner, frequency, run):
    signal_bin = tone_bin(frequency)
    row = {"corner": corner, "tone_mhz": number(frequency / 1e6), "bin": str(signal_bin)}
    if run["failure"]:
        row.update({column: "" for column in TONE_COLUMNS[3:-1]}, status=f"failed: {run['failure']}")
        return row
    figures = run["figures"]
    if figures.get("signal_bin") != signal_bin:
        raise SweepError(f"{corner} at {frequency:.6g} Hz: the post gives bin {figures.get('signal_bin')}, "
                         f"not {signal_bin}")
    row["sfdr_db"] = number(figures["sfdr_db"])
    for order in ORDERS:
        hidden = harmonic_fold(order, signal_bin, SAMPLES)
        name = f"hd{order}_dbc"
        if hidden:
            row[name] = f"folds onto {hidden}"
        elif name in figures:
            row[name] = number(figures[name])
        else:
            raise SweepError(f"{corner} at {frequency:.6g} Hz: no {name} printed")
    if "spur_bin" not in figures or figures["spur_bin"] != int(figures["spur_bin"]):
        raise SweepError(f"{corner} at {frequency:.6g} Hz: no whole spur_bin printed")
    row["largest_spur_bin"] = str(int(figures["spur_bin"]))
    row["status"] = "ok"
    return row


def sfdr_sweep(run, parameter, kind):
    """The command of an sfdr run that sweeps one parameter and runs no mismatch samples."""
    command = parse_command(run["command"])
    if command["benches"] != ["sfdr"] or command["parameter"] != parameter or not command["values"]:
        raise SweepError(f"not a {kind} sweep of the sfdr bench: {run['command']}")
    if command["samples"] != 0:
        raise SweepError(f"a {kind} sweep runs no mismatch samples (--samples 0): {run['command']}")
    return command


def tones(step):
    run = read_run(step)
    command = sfdr_sweep(run, "tone", "tone")
    rows, folders = [], []
    for corner in command["corners"]:
        for frequency in command["values"]:
            folder = command["out"] / "spec" / "sfdr" / f"{corner}_tone_{frequency}"
            result = read_folder(folder, "sfdr_db", run["status"])
            folders.append(result)
            rows.append(tone_row(corner, frequency, result))
    return header_lines("tones", [run], describe_netlists(folders)), TONE_COLUMNS, rows


# ------------------------------------------------------------------------------
# Input common-mode window
# ------------------------------------------------------------------------------

def window_row(corner, drop, run):
    row = {"corner": corner, "cm_below_vcc_v": number(drop), "cost_db": ""}
    if run["failure"]:
        row.update({column: "" for column in WINDOW_COLUMNS[2:5]}, status=f"failed: {run['failure']}")
        return row
    figures = run["figures"]
    signal_bin = tone_bin(NYQUIST_TONE)
    if figures.get("signal_bin") != signal_bin:
        raise SweepError(f"{corner} at {drop:.6g} V below VCC: the post gives bin {figures.get('signal_bin')}, "
                         f"not the deck's {signal_bin}")
    for name in WINDOW_COLUMNS[2:5]:
        if name not in figures:
            raise SweepError(f"{corner} at {drop:.6g} V below VCC: no {name} printed")
        row[name] = number(figures[name])
    row["status"] = "ok"
    return row


def window(step):
    run = read_run(step)
    command = sfdr_sweep(run, "cm_drop", "common-mode")
    if CENTRE_DROP not in command["values"]:
        raise SweepError(f"the sweep leaves out the centre, {CENTRE_DROP} V below VCC: {run['command']}")
    rows, folders = [], []
    for corner in command["corners"]:
        centre = None
        mine = []
        # signoff names a run's folder after the value read as a float, so the
        # centre's folder ends in 1.1, not 1.10
        for drop in command["values"]:
            folder = command["out"] / "spec" / "sfdr" / f"{corner}_cm_drop_{drop}"
            result = read_folder(folder, "sfdr_db", run["status"])
            folders.append(result)
            mine.append((window_row(corner, drop, result), result))
            if drop == CENTRE_DROP and not result["failure"]:
                centre = result["figures"]["sfdr_db"]
        for row, result in mine:
            if centre is not None and not result["failure"]:
                row["cost_db"] = number(centre - result["figures"]["sfdr_db"])
            rows.append(row)
    return header_lines("window", [run], describe_netlists(folders)), WINDOW_COLUMNS, rows


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch_rows(step):
    run = read_run(step)
    command = parse_command(run["command"])
    if len(command["benches"]) != 1 or command["benches"][0] not in MISMATCH_FIGURES:
        raise SweepError(f"not a mismatch run of one of {', '.join(MISMATCH_FIGURES)}: {run['command']}")
    if not command["samples"] or command["parameter"] or len(command["corners"]) != 1:
        raise SweepError(f"a mismatch run takes --samples, one corner and no --at: {run['command']}")
    bench, corner = command["benches"][0], command["corners"][0]
    figure = MISMATCH_FIGURES[bench]
    rows, folders = [], []
    # signoff runs the bench without mismatch too only where a row reads it so,
    # and then reports that run on a line of its own
    nominal = [line for line in run["log"].splitlines() if line.startswith(f"{bench} {corner}:")]
    nominal_run = bool(nominal) or (command["out"] / "spec" / bench / corner).is_dir()
    for sample in ["nominal"] * nominal_run + [*range(1, command["samples"] + 1)]:
        name = corner if sample == "nominal" else f"{corner}_sample_{sample}"
        result = read_folder(command["out"] / "spec" / bench / name, figure, run["status"])
        folders.append(result)
        failed = result["failure"]
        rows.append({"bench": bench, "figure": figure, "corner": corner, "sample": str(sample),
                     "seed": "" if result["seed"] is None else str(result["seed"]),
                     "value": "" if failed else number(result["figures"][figure]),
                     "status": f"failed: {failed}" if failed else "ok"})
    return run, rows, folders


def mismatch(steps):
    runs, rows, folders = [], [], []
    for step in steps:
        run, step_rows, step_folders = mismatch_rows(step)
        runs.append(run)
        rows += step_rows
        folders += step_folders
    return header_lines("mismatch30", runs, describe_netlists(folders)), MISMATCH_COLUMNS, rows


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_csv(path, header, columns, rows):
    text = io.StringIO()
    for line in header:
        text.write(f"# {line}\n")
    writer = csv.DictWriter(text, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text.getvalue())


def read_csv(path, columns):
    """Comment lines and rows of a file that write_csv wrote; anything else raises."""
    lines = path.read_text().splitlines()
    header = [line[2:] for line in lines if line.startswith("# ")]
    if not header or not header[0].startswith(f"Generated by {SCRIPT}"):
        raise SweepError(f"{path} was not written by {SCRIPT}")
    body = [line for line in lines if not line.startswith("#")]
    reader = csv.DictReader(body)
    if reader.fieldnames != columns:
        raise SweepError(f"{path} has columns {reader.fieldnames}, expected {columns}")
    rows = list(reader)
    if not rows:
        raise SweepError(f"{path} holds no row")
    for row in rows:
        if None in row or None in row.values():
            raise SweepError(f"{path}: garbled row {row}")
    return header, rows


def value_of(row, column, path):
    try:
        value = float(row[column])
    except ValueError:
        raise SweepError(f"{path}: {column} of an ok row is {row[column]!r}") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}: {column} is {row[column]}")
    return value


def spread(values):
    """Least, greatest, mean and sigma of (label, value) pairs, with the labels of the extremes."""
    if len(values) < 2:
        raise SweepError(f"{len(values)} values give no spread")
    numbers = [value for _, value in values]
    least = min(values, key=lambda pair: pair[1])
    greatest = max(values, key=lambda pair: pair[1])
    return {"least": least, "greatest": greatest, "mean": statistics.fmean(numbers),
            "sigma": statistics.stdev(numbers), "count": len(numbers)}


def spur_order(signal_bin, spur_bin, highest=SAMPLES // 2):
    """Lowest harmonic order that folds onto the spur's bin; None if none up to highest does."""
    for order in range(2, highest + 1):
        if folded_bin(order, signal_bin, SAMPLES) == spur_bin:
            return order
    return None


def worst_tone(rows, path):
    """Row of least SFDR among the ok rows of one corner."""
    ok = [row for row in rows if row["status"] == "ok"]
    if not ok:
        return None
    return min(ok, key=lambda row: value_of(row, "sfdr_db", path))


def largest_cost(rows, path):
    """Row of largest cost against the centre among the rows that have one; None if none has."""
    costed = [row for row in rows if row["cost_db"]]
    if not costed:
        return None
    return max(costed, key=lambda row: value_of(row, "cost_db", path))


def rst_table(head, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def run_lines(header):
    return [f"- {line}" for line in header[1:]]


def tones_section(path):
    if not path.is_file():
        return ["No run of make tones is recorded yet."]
    header, rows = read_csv(path, TONE_COLUMNS)
    lines = [f"From ``{path.name}``, written from this run:", "", *run_lines(header), ""]
    table = []
    for row in rows:
        cells = [row["corner"], row["tone_mhz"], row["bin"]]
        if row["status"] == "ok":
            cells += [row[column] for column in TONE_COLUMNS[3:-1]] + ["ok"]
        else:
            cells += ["", "", "", "", ""] + [row["status"]]
        table.append(cells)
    lines += rst_table(["Corner", "Tone (MHz)", "Bin", "SFDR (dB)", "HD2 (dBc)", "HD3 (dBc)", "HD5 (dBc)",
                        "Largest spur bin", "Status"], table)
    lines.append("")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        worst = worst_tone([row for row in rows if row["corner"] == corner], path)
        if worst is None:
            lines.append(f"- {corner}: no tone gave a figure.")
        else:
            lines.append(f"- {corner}: least SFDR {worst['sfdr_db']} dB, at {worst['tone_mhz']} MHz.")
    orders = {}
    for row in rows:
        if row["status"] == "ok":
            order = spur_order(int(value_of(row, "bin", path)), int(value_of(row, "largest_spur_bin", path)))
            orders.setdefault(order, []).append(f"{row['corner']} {row['tone_mhz']} MHz")
    count = sum(len(runs) for runs in orders.values())
    for order, runs in orders.items():
        what = f"harmonic {order}" if order else "no harmonic up to the 32nd"
        if len(orders) == 1:
            lines.append(f"- The largest spur is {what} in each of the {count} runs that gave figures.")
        else:
            lines.append(f"- The largest spur is {what} in {len(runs)} of the {count} runs that gave figures: "
                         f"{', '.join(runs)}.")
    failed = [row for row in rows if row["status"] != "ok"]
    lines.append(f"- Failed runs: {len(failed)} of {len(rows)}." if failed else
                 f"- Every one of the {len(rows)} runs gave its figures.")
    return lines


def window_section(path):
    if not path.is_file():
        return ["No run of make window is recorded yet."]
    header, rows = read_csv(path, WINDOW_COLUMNS)
    lines = [f"From ``{path.name}``, written from this run:", "", *run_lines(header), ""]
    table = [[row[column] for column in WINDOW_COLUMNS] for row in rows]
    lines += rst_table(["Corner", "Below VCC (V)", "SFDR (dB)", "HD3 (dBc)", "HD2 (dBc)", "Cost (dB)", "Status"],
                       table)
    lines.append("")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == corner]
        worst = worst_tone(mine, path)
        if worst is None:
            lines.append(f"- {corner}: no common mode gave a figure.")
            continue
        line = f"- {corner}: least SFDR {worst['sfdr_db']} dB, at {worst['cm_below_vcc_v']} V below VCC"
        costly = largest_cost(mine, path)
        if costly is None:
            lines.append(f"{line}, and no cost, as the centre gave no figure.")
        else:
            lines.append(f"{line}, and largest cost {costly['cost_db']} dB, at {costly['cm_below_vcc_v']} V.")
    failed = [row for row in rows if row["status"] != "ok"]
    lines.append(f"- Failed runs: {len(failed)} of {len(rows)}." if failed else
                 f"- Every one of the {len(rows)} runs gave its figures.")
    return lines


def mismatch_section(path):
    if not path.is_file():
        return ["No run of make mismatch30 is recorded yet."]
    header, rows = read_csv(path, MISMATCH_COLUMNS)
    lines = [f"From ``{path.name}``, written from these runs:", "", *run_lines(header), ""]
    table, notes = [], []
    for figure in dict.fromkeys(row["figure"] for row in rows):
        mine = [row for row in rows if row["figure"] == figure]
        samples = [row for row in mine if row["sample"] != "nominal"]
        ok = [(row["sample"], value_of(row, "value", path)) for row in samples if row["status"] == "ok"]
        failed = [row for row in samples if row["status"] != "ok"]
        nominal = [row for row in mine if row["sample"] == "nominal"]
        nominal_text = ("not run" if not nominal else
                        nominal[0]["value"] if nominal[0]["status"] == "ok" else "failed")
        if len(ok) < 2:
            table.append([figure, str(len(samples)), str(len(failed)), "", "", "", "", nominal_text])
        else:
            figures = spread(ok)
            table.append([figure, str(len(samples)), str(len(failed)),
                          f"{number(figures['least'][1])} (sample {figures['least'][0]})",
                          f"{number(figures['greatest'][1])} (sample {figures['greatest'][0]})",
                          number(figures["mean"]), number(figures["sigma"]), nominal_text])
        notes += [f"- {figure} sample {row['sample']}: {row['status']}." for row in failed]
    lines += rst_table(["Figure", "Samples", "Failed", "Least", "Greatest", "Mean", "Sigma", "No mismatch"],
                       table)
    lines.append("")
    lines += notes or ["- Every sample gave its figure."]
    return lines


def summary(folder):
    tones_csv, window_csv, mismatch_csv = folder / "tones.csv", folder / "window.csv", folder / "mismatch.csv"
    title = "Long sweeps"
    lines = [f".. Generated by {SCRIPT} from {tones_csv.name}, {window_csv.name} and {mismatch_csv.name}; "
             "do not edit by hand.",
             "", "=" * len(title), title, "=" * len(title), "",
             "Records too long for CI, made by ``make tones``, ``make window`` and ``make mismatch30``.",
             "Each CSV file names its run in its first lines. Every whole-macro bench simulates the",
             "extracted input buffer and switch, with the other blocks as transistors. Sigma is the",
             "sample standard deviation.", "",
             "Tones", "=====", "",
             "SFDR and the 2nd, 3rd and 5th harmonics of the sfdr bench (1 GS/s, full scale, 64 held",
             "samples) at coherent tones k x 15.625 MHz. A harmonic h of bin k is read at bin h k folded",
             "into 0 to 32; one that folds onto DC or the fundamental is named so, not given a number.", "",
             *tones_section(tones_csv), "",
             "Input common-mode window", "========================", "",
             "SFDR and the 3rd and 2nd harmonics of the sfdr bench at its 484.375 MHz tone, with the",
             "input common mode at the centre and at the edges of the window in the pin table. The cost",
             "of a row is the SFDR of its corner at the centre less its own, so a negative cost is a",
             "common mode better than the centre. It is empty where the centre gave no figure.", "",
             *window_section(window_csv), "",
             "Mismatch", "========", "",
             "Seeded mismatch samples at tt of the sfdr bench (sfdr_db) and of the offset bench",
             "(offset_mv); the statistics are over the samples that gave a figure. No mismatch is the",
             "run without mismatch that signoff makes beside the samples where a row reads the bench",
             "so, and not run where none does.", "",
             *mismatch_section(mismatch_csv), ""]
    (folder / "README.rst").write_text("\n".join(lines))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def failures(rows):
    return sum(row["status"] != "ok" for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long sweeps and their records in doc/")
    verbs = parser.add_subparsers(dest="verb", required=True)
    sim = verbs.add_parser("sim", help="run a signoff command and name the run")
    sim.add_argument("step", type=Path)
    sim.add_argument("command", nargs=argparse.REMAINDER)
    tone = verbs.add_parser("tones", help="write the tone sweep's CSV file")
    tone.add_argument("step", type=Path)
    tone.add_argument("csv", type=Path)
    common = verbs.add_parser("window", help="write the common-mode sweep's CSV file")
    common.add_argument("step", type=Path)
    common.add_argument("csv", type=Path)
    sampled = verbs.add_parser("mismatch", help="write the mismatch samples' CSV file")
    sampled.add_argument("paths", type=Path, nargs="+", help="run folders, then the CSV file")
    written = verbs.add_parser("summary", help="write README.rst from the CSV files")
    written.add_argument("folder", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.verb == "sim":
            command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
            run_sim(arguments.step, command)
            return 0
        if arguments.verb == "summary":
            summary(arguments.folder)
            return 0
        if arguments.verb == "tones":
            header, columns, rows = tones(arguments.step)
            path = arguments.csv
        elif arguments.verb == "window":
            header, columns, rows = window(arguments.step)
            path = arguments.csv
        else:
            if len(arguments.paths) < 2:
                raise SweepError("mismatch needs run folders and a CSV file")
            header, columns, rows = mismatch(arguments.paths[:-1])
            path = arguments.paths[-1]
        write_csv(path, header, columns, rows)
        summary(path.parent)
    except (SweepError, OSError, ValueError) as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1
    failed = failures(rows)
    print(f"wrote {path} and {path.parent / 'README.rst'}: {len(rows)} rows, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
