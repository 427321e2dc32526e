"""ngspice runs of the model testbench."""
import os
import re
import subprocess
import sys
import time

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def subckt_names(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def without_subckts(text, names):
    """The netlist text less the subcircuits named, so that signoff's own cells stand."""
    kept = []
    skipping = False
    for line in text.splitlines():
        match = SUBCKT.match(line)
        if match and match.group(1).lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        elif ENDS.match(line):
            skipping = False
    if skipping:
        raise ValueError("a subcircuit has no .ends")
    return "\n".join(kept) + "\n"


def hierarchy(folder, netlist, source):
    """Write the schematic levels of source that the netlist does not define, and return the path."""
    with open(netlist) as cells:
        defined = subckt_names(cells.read())
    if not defined:
        raise ValueError(f"{netlist} defines no subcircuit")
    with open(source) as schematic:
        text = schematic.read()
    path = os.path.join(folder, "levels.spice")
    with open(path, "w") as output:
        output.write(f"* levels above the cells, from {source}\n")
        output.write(without_subckts(text, defined))
    return path


def run(folder, name, deck, done_marker):
    """Run one deck on one thread, return its log text and CPU seconds.

    The run fails when ngspice fails or stops before the last line of its
    control block.
    """
    deck_path = os.path.join(folder, f"{name}.sp")
    log_path = os.path.join(folder, f"{name}.log")
    with open(deck_path, "w") as output:
        output.write(deck)
    print(f"{name}: running ngspice", file=sys.stderr, flush=True)
    before = os.times()
    began = time.monotonic()
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_path], stdout=log, stderr=subprocess.STDOUT, cwd=folder)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    with open(log_path) as log:
        text = log.read()
    if status.returncode != 0 or done_marker not in text:
        raise RuntimeError(f"{name}: ngspice failed (exit {status.returncode}), see {log_path}")
    print(f"{name}: {seconds:.0f} s of CPU, {time.monotonic() - began:.0f} s of wall time",
          file=sys.stderr, flush=True)
    return text, seconds


def pwl(points):
    pairs = [f"{at:.6e} {level}" for at, level in points]
    return "\n+ ".join(" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6))
