#!/usr/bin/env python3
# ==============================================================================
# offset_groups.py    Untrimmed offset from each device group's mismatch alone
# ==============================================================================
#
# Reads a run folder of the offset bench that signoff sim wrote for one
# mismatch sample (its run.sp and cells.spice) and reruns its deck many times:
# once for each seed with every device's mismatch on, and once for each seed
# with the mismatch of one group of devices on and every other device's off.
# The kit's models switch an instance's mismatch off with its parameter
# mm_ok = 0. A device whose mismatch is off draws no random number, so the
# groups' runs are fresh samples of their own and not parts of the full
# sample of the same seed; their spreads, not their values, add up.
#
# Each run is the deck's DC sweep without its bias-current transient, and its
# offset is read as the offset bench reads it.

import argparse
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

from measure import MeasureError  # noqa: E402
from measure.benches import offset_sweep  # noqa: E402
from sweeps import SweepError, git, now  # noqa: E402

SCRIPT  = "scripts/offset_groups.py"
COLUMNS = ["group", "devices", "seeds", "failed", "rms_mv", "mean_mv", "largest_mv"]
ALL     = "every device"
ROOT_SUM = "root sum of the groups"

# Kit models that carry a mismatch draw, and the kind that a rule names
KINDS = {"npn13g2": "npn", "sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rppd": "rppd", "rhigh": "rhigh",
         "cap_cmim": "cap"}

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

DC_SWEEP   = re.compile(r"^dc vsp .*$", re.MULTILINE)
TRANSIENT  = re.compile(r"^tran .*\nwrdata offset_tran\.dat all\n", re.MULTILINE)
SEED       = re.compile(r"^(\.option seed=)\d+", re.MULTILINE)


def either(nodes, names):
    return bool(set(nodes) & set(names))


# Groups, first match wins: (group, cell, kind, test of the device's nodes).
# Node names are those of the blocks' schematics, which the extraction keeps.
RULES = [
    ("doublet units",          "input_buffer",  "npn",  lambda n: n[1] in ("inp", "inn")),
    ("input cascodes",         "input_buffer",  "npn",  lambda n: n[1] == "vcasc"),
    ("half-tail sinks",        "input_buffer",  "nmos", lambda n: True),
    ("sink resistors",         "input_buffer",  "rppd", lambda n: either(n[:2], ("ta1", "ta2", "tb1", "tb2"))),
    ("unit ballasts",          "input_buffer",  "rppd", lambda n: any(x[:2] in ("ea", "eb") for x in n[:2])),
    ("degeneration resistors", "input_buffer",  "rppd", lambda n: set(n[:2]) in ({"sa1", "sa2"}, {"sb1", "sb2"})),
    ("loads",                  "input_buffer",  "rppd", lambda n: either(n[:2], ("outp", "outn"))),
    ("bleeds",                 "input_buffer",  "rppd", lambda n: either(n[:2], ("xp", "xn"))),
    ("SEF halves",             "sample_switch", "npn",  lambda n: n[0] == "c" and n[1] in ("inp", "inn")),
    ("C_ff dummies",           "sample_switch", "npn",  lambda n: n[0] == n[1]),
    ("switch tails",           "sample_switch", "nmos", lambda n: either(n[:3], ("tp", "tn"))),
    ("tail resistors",         "sample_switch", "rppd", lambda n: either(n[:2], ("stp", "stn"))),
    ("output followers",       "output_buffer", "npn",  lambda n: n[1] in ("inp", "inn")),
    ("output cascodes",        "output_buffer", "npn",  lambda n: n[1] == "vcasc"),
]

CELL_GROUPS = {"input_buffer": "input buffer, other", "sample_switch": "switch, other",
               "output_buffer": "output sinks and resistors", "bias_cell": "bias cell",
               "clock_buffer": "clock buffer"}


class Device:
    def __init__(self, index, cell, name, kind, nodes):
        self.index, self.cell, self.name, self.kind, self.nodes = index, cell, name, kind, nodes

    @property
    def key(self):
        return (self.cell, self.name)


def devices_of(lines):
    """Every instance of a kit model with a mismatch draw, by line, in the netlist of the blocks."""
    found, cell = [], None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            continue
        if words[0].lower() == ".ends":
            cell = None
            continue
        if words[0][0] not in "Xx":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if not plain or plain[-1].lower() not in KINDS:
            continue
        if cell is None:
            raise SweepError(f"line {index + 1}: {words[0]} lies outside a subcircuit")
        if index + 1 < len(lines) and lines[index + 1].startswith("+"):
            raise SweepError(f"line {index + 1}: {words[0]} goes on to another line")
        found.append(Device(index, cell, words[0], KINDS[plain[-1].lower()], [w.lower() for w in plain[:-1]]))
    return found


def group_of(device):
    for group, cell, kind, test in RULES:
        if device.cell == cell and device.kind == kind and test(device.nodes):
            return group
    return CELL_GROUPS.get(device.cell, f"{device.cell}, other")


def groups_of(devices):
    groups = {}
    for device in devices:
        groups.setdefault(group_of(device), []).append(device)
    return groups


def dc_deck(deck):
    """The offset deck without its transient, on one thread."""
    if len(DC_SWEEP.findall(deck)) != 1:
        raise SweepError("the deck has no single 'dc vsp' sweep")
    if len(TRANSIENT.findall(deck)) != 1:
        raise SweepError("the deck has no single bias-current transient")
    if len(SEED.findall(deck)) != 1:
        raise SweepError("the deck has no single '.option seed=' line")
    deck = TRANSIENT.sub("", deck)
    return deck.replace(".control\n", ".control\nset num_threads=1\n", 1)


def with_mismatch(lines, devices, on):
    """The netlist with mm_ok = 0 on every device whose key is not in on."""
    lines = list(lines)
    for device in devices:
        if device.key not in on:
            lines[device.index] += " mm_ok=0"
    return "\n".join(lines) + "\n"


def run(folder, deck, netlist, seed, spiceinit):
    """Offset of one run in mV, or None when ngspice or the reading failed."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(SEED.sub(lambda m: f"{m.group(1)}{seed}", deck))
    (folder / "cells.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(spiceinit)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "HOME": str(folder)}).returncode
    if status != 0:
        return None
    try:
        return offset_sweep(folder)["offset_mv"]
    except (MeasureError, OSError, ValueError):
        return None


def summary(group, devices, values):
    good = [v for v in values if v is not None]
    row = {"group": group, "devices": str(devices), "seeds": str(len(values)), "failed": str(len(values) - len(good)),
           "rms_mv": "", "mean_mv": "", "largest_mv": ""}
    if good:
        row.update(rms_mv=f"{math.sqrt(statistics.fmean(v * v for v in good)):.3f}",
                   mean_mv=f"{statistics.fmean(good):.3f}", largest_mv=f"{max(map(abs, good)):.3f}")
    return row


def root_sum(rows):
    """Root sum of squares of the groups' rms, or '' when a group has none."""
    values = [row["rms_mv"] for row in rows if row["group"] not in (ALL, ROOT_SUM)]
    if not values or "" in values:
        return ""
    return f"{math.sqrt(sum(float(v) ** 2 for v in values)):.3f}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path, help="run folder of the offset bench at one mismatch sample")
    parser.add_argument("record", type=Path, help="CSV record to write")
    parser.add_argument("--work", type=Path, required=True, help="folder for the runs")
    parser.add_argument("--seeds", type=int, default=30, help="seeds for each group")
    parser.add_argument("--all-seeds", type=int, default=100, help="seeds with every device's mismatch on")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--command", default="", help="the signoff command that wrote the source folder")
    args = parser.parse_args()

    lines = (args.source / "cells.spice").read_text().splitlines()
    deck = dc_deck((args.source / "run.sp").read_text())
    devices = devices_of(lines)
    groups = groups_of(devices)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    spiceinit = "".join(f"osdi {kit / name}.osdi\n" for name in OSDI)

    jobs = [(ALL, seed, {d.key for d in devices}) for seed in range(1, args.all_seeds + 1)]
    for group, members in sorted(groups.items()):
        jobs += [(group, seed, {d.key for d in members}) for seed in range(1, args.seeds + 1)]
    started = now()
    commit = git("rev-parse", "HEAD")
    changed = " with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else ""

    def one(job):
        group, seed, on = job
        tag = re.sub(r"[^a-z0-9]+", "_", group.lower()).strip("_")
        return run(args.work / f"{tag}_{seed}", deck, with_mismatch(lines, devices, on), seed, spiceinit)

    with ThreadPoolExecutor(args.jobs) as pool:
        values = list(pool.map(one, jobs))

    results = {}
    for (group, _, _), value in zip(jobs, values):
        results.setdefault(group, []).append(value)
    rows = [summary(ALL, len(devices), results[ALL])]
    rows += sorted((summary(group, len(groups[group]), results[group]) for group in groups),
                   key=lambda row: -float(row["rms_mv"] or "inf"))
    rows.append({"group": ROOT_SUM, "devices": "", "seeds": "", "failed": "", "rms_mv": root_sum(rows),
                 "mean_mv": "", "largest_mv": ""})

    header = [f"# Generated by {SCRIPT} from the offset bench's run folder {args.source}; do not edit by hand.",
              f"# Command: {args.command or 'not given'}",
              f"# Commit: {commit}{changed} when the runs started",
              f"# Date: {started} to {now()}",
              f"# Seeds 1 to {args.all_seeds} with every device's mismatch on, 1 to {args.seeds} for each group"]
    text = "\n".join(header) + "\n" + ",".join(COLUMNS) + "\n"
    text += "".join(",".join(row[c] for c in COLUMNS) + "\n" for row in rows)
    args.record.write_text(text)
    print(text, end="")

    failed = sum(int(row["failed"]) for row in rows if row["failed"])
    if failed:
        print(f"{failed} runs failed; their folders are under {args.work}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
