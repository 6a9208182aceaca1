"""Decks of the command benches: project SPICE written in, the sign-off header, one ngspice run."""

import os
import re
import resource
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
FAILED = re.compile(r"^Error|simulation\(s\) aborted|Simulation interrupted|timestep too small", re.MULTILINE | re.IGNORECASE)


def inline(relative, root=ROOT):
    """A project SPICE file with its $ROOT includes written in and $ROOT made absolute."""
    lines = []
    with open(os.path.join(root, relative)) as handle:
        for line in handle:
            include = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
            lines.append(inline(include.group(1), root) if include else line.replace("$ROOT", root))
    return "".join(lines)


def header():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def prepare(folder):
    """The kit's ngspice settings beside the decks."""
    shutil.copy(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    os.environ["PDK"] = "ihp-sg13g2"


def run(folder, name, text):
    """Run one deck in folder; returns its CPU seconds. A deck that stops or errs raises."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(log) as handle:
        if result.returncode != 0 or FAILED.search(handle.read()):
            raise RuntimeError(f"ngspice failed on {name}, see {log}")
    return cpu
