"""S21, S11, K and NF at every corner with and without the coils' mutual inductances.

Runs the S-parameter and noise benches of signoff/lna.toml through `signoff
sim` three times on the extracted core: in the project as it stands
(coupled), in a copy of its files whose coupled-coil subcircuit has its K
cards taken out (apart), and in a copy whose coils keep their K cards but sit
on Magic's whole capacitance to SUB in place of the specification's area
formula (magic_c). Prints one table of the three. Outside CI (make
coupling-record).
"""

import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "coupling"
CONFIG = "signoff/lna.toml"
COUPLED = Path("coils") / "coils_coupled.spice"
CORE_GDS = Path("build") / "gds" / "lna_core.gds"

# Each bare coil's whole capacitance from its winding to SUB as Magic extracts
# it from the drawn coil, in F (make coil-check, run of 2026-12-25)
MAGIC_C_TO_SUB = {"coil_lg": 294.3e-15, "coil_ls": 60.0e-15, "coil_ld": 92.6e-15}

# Figures of the benches' rows, by the case that each row reads
ROWS = (("s21", "S21 dB"), ("s11", "S11 dB"), ("rollett_k", "K"), ("rollett_k_single_vss_wire", "K 1.1 nH"),
        ("nf", "NF dB"),
        ("gain_step", "step dB"), ("s11_low_gain", "S11 low dB"), ("rollett_k_low_gain", "K low"),
        ("rollett_k_low_gain_single_vss_wire", "K low 1.1 nH"))


def copy_project(label):
    """A copy of the project's files (untracked ones too) and of the drawn core."""
    copy = OUT / label
    if copy.exists():
        shutil.rmtree(copy)
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT,
                           capture_output=True, check=True).stdout
    for name in filter(None, files.decode().split("\0")):
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    (copy / CORE_GDS).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / CORE_GDS, copy / CORE_GDS)
    return copy


def apart_copy():
    """The coupled coils with no K card."""
    copy = copy_project("apart_project")
    text = (copy / COUPLED).read_text()
    kept = [line for line in text.splitlines() if not re.match(r"K\S*\s", line)]
    removed = len(text.splitlines()) - len(kept)
    if removed != 3:
        sys.exit(f"coupling_record: {removed} K cards in {COUPLED}, not 3")
    (copy / COUPLED).write_text("\n".join(kept) + "\n")
    return copy


def magic_copy():
    """The coupled coils with each coil's two C_ox raised to half Magic's whole capacitance to SUB."""
    copy = copy_project("magic_c_project")
    lines = (copy / COUPLED).read_text().splitlines()
    changed = 0
    for number, line in enumerate(lines):
        found = re.fullmatch(r"(COX[12]_(coil_\w+)) (\S+) (\S+) (\S+)", line)
        if found:
            lines[number] = f"{found.group(1)} {found.group(3)} {found.group(4)} {MAGIC_C_TO_SUB[found.group(2)] / 2:.6g}"
            changed += 1
    if changed != 6:
        sys.exit(f"coupling_record: {changed} C_ox elements in {COUPLED}, not 6")
    (copy / COUPLED).write_text("\n".join(lines) + "\n")
    return copy


def run(where, label):
    out = OUT / label
    command = ["signoff", "sim", CONFIG, "sparam", "noise", "--samples", "0", "--out", str(out)]
    print(f"coupling_record: {' '.join(command)} in {where}", flush=True)
    result = subprocess.run(command, cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"coupling_record: signoff sim failed in {where}:\n{result.stdout}\n{result.stderr}")
    values = {}
    with open(out / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            values.setdefault((row["row"], corner), []).append(float(row["value"]))
    return values


def main():
    if not (ROOT / CORE_GDS).is_file():
        sys.exit(f"coupling_record: no {CORE_GDS}, run make layout")
    OUT.mkdir(parents=True, exist_ok=True)
    variants = {"apart": run(apart_copy(), "apart"), "coupled": run(ROOT, "coupled"),
                "magic_c": run(magic_copy(), "magic_c")}

    corners = sorted({corner for _, corner in variants["coupled"]}, key=lambda name: (name != "tt", name))
    print("\n| Corner | Coils | " + " | ".join(title for _, title in ROWS) + " |")
    print("|---|---|" + "---|" * len(ROWS))
    for corner in corners:
        for label, values in variants.items():
            cells = []
            for row, _ in ROWS:
                found = values.get((row, corner))
                if not found:
                    sys.exit(f"coupling_record: no {row} at {corner} ({label})")
                cells.append(f"{(min if row.startswith(('s21', 'rollett', 'gain')) else max)(found):.2f}")
            print(f"| {corner} | {label} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
