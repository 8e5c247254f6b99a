"""ngspice runs"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# ngspice reports most failures on the log and still exits 0, so the log is
# searched for these as well as the exit status checked
ERROR_LINE = re.compile(
    r"^\s*(error|fatal)\b|\berror\s*[:(]|simulation\(s\) aborted|timestep too small"
    r"|^\s*doAnalyses:|\bfailed!",
    re.IGNORECASE)

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class BlockError(Exception):
    """A failed run or an unreadable output of one block"""

    def __init__(self, block, message):
        super().__init__(f"{block}: {message}")
        self.block = block
        self.detail = message


def spiceinit():
    """The kit's .spiceinit, which loads the PSP model"""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/.spiceinit"


def run(block, folder, deck_text):
    """Run one deck in batch mode in its own folder and return the log's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    log = folder / "deck.log"
    deck.write_text(deck_text)

    # copy the kit's start-up file
    init = spiceinit()
    try:
        shutil.copyfile(init, folder / ".spiceinit")
    except OSError as error:
        raise BlockError(block, f"cannot copy the kit's .spiceinit ({init}): {error.strerror}") from error

    # run ngspice
    env = dict(os.environ, PDK=KIT)
    try:
        with log.open("w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                    stdout=stream, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BlockError(block, f"ngspice cannot be started: {error.strerror}") from error

    # check the exit status and the log
    lines = log.read_text(errors="replace").splitlines()
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0:
        # the closing "fatal error" line says less than the one before it
        telling = [line for line in errors if "fatal error in ngspice" not in line.lower()] or errors
        last = telling[-1] if telling else (lines[-1].strip() if lines else "no output")
        raise BlockError(block, f"ngspice exited {result.returncode}: {last} (log {log})")
    if errors:
        raise BlockError(block, f"ngspice reported an error: {errors[0]} (log {log})")
    return log


def read_table(block, path, columns, min_rows=1):
    """Read a wrdata file as an array of shape (rows, columns)."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(block, f"{path} was not written")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise BlockError(block, f"{path} is empty")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise BlockError(block, f"{path} line {number} has {len(fields)} columns, not {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BlockError(block, f"{path} line {number} is not numeric: {line.strip()[:60]}") from error

    table = np.array(rows)
    if len(table) < min_rows:
        raise BlockError(block, f"{path} has {len(table)} rows, fewer than {min_rows}")
    if not np.all(np.isfinite(table)):
        raise BlockError(block, f"{path} holds a value that is not finite")
    return table


def read_figures(block, log_path, names):
    """Read the figures printed as "name = number" from a log. The last value printed wins."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise BlockError(block, f"{log_path} was not written")

    found = {}
    for line in log_path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    figures = {}
    for name in names:
        if name not in found:
            raise BlockError(block, f"figure {name} is missing from {log_path}")
        try:
            value = float(found[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BlockError(block, f"figure {name} is not a number in {log_path}: {found[name]}")
        figures[name] = value
    return figures
