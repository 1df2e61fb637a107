"""Decks driven from Python"""

import os
import subprocess
from pathlib import Path

from . import rawfile
from .bench import fail


def write_spiceinit(folder, models=()):
    """A .spiceinit for one-thread runs that loads the kit's OSDI devices and any of our own."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (kit / name).is_file():
            fail(f"{kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    lines += [f"osdi {Path(model).resolve()}" for model in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_body(path, root):
    """Netlist lines of a plain deck, without its title and .end, with its includes made absolute.

    The bench is copied into the driver because ngspice reads the first line of an included file
    as an element, not as a title.
    """
    if not path.is_file():
        fail(f"bench {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip()[0] in ".*+":
        fail(f"bench {path} does not begin with a title line")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".end":
            break
        if words and words[0].lower() == ".include" and len(words) == 2:
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = root / target
            if not target.is_file():
                fail(f"bench {path} includes {target}, which is missing")
            line = f".include {target}"
        body.append(line)
    return body


def simulate(folder, name, deck):
    (folder / name).write_text(deck)
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True)
    (folder / (name + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"ngspice exited {result.returncode} on {name}; see {name}.log")
    for line in (result.stdout + result.stderr).splitlines():
        if "error" in line.lower() and "warning" not in line.lower():
            fail(f"ngspice reported '{line.strip()}' on {name}")


def fresh(path, started):
    if not path.is_file():
        fail(f"run {path.name} is missing")
    if path.stat().st_mtime < started:
        fail(f"run {path.name} is stale, older than this run")
    return rawfile.read_one(path)
