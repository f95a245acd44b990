"""ngspice runs for the model scripts"""

import os
import re
import resource
import subprocess
import time

from measure import MeasureError

ROOT = os.path.normpath(os.path.join(os.path.dirname(__file__), ".."))
KIT_OSDI = ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]

# Log lines that void a run although ngspice exits 0
FATAL = (
    "error:",
    "fatal",
    "timestep too small",
    "simulation(s) aborted",
    "could not find",
    "unknown subckt",
    "no such vector",
    "failed to load",
    "was not read successfully",
    "number of columns in file differ",
)


class SimulationError(Exception):
    """An ngspice run failed or printed an error."""


class Corner:
    """The corner of a signoff command run, read from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"{path} is missing")


def write_spiceinit(folder, extra_osdi=()):
    """Write the run folder's .spiceinit with the kit's compiled models."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    for name in KIT_OSDI:
        path = os.path.join(kit, name + ".osdi")
        if not os.path.isfile(path):
            raise SimulationError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    for path in extra_osdi:
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


class Result:
    """Log, wall time and CPU time of one ngspice run."""

    def __init__(self, log, wall, cpu):
        self.log = log
        self.wall = wall
        self.cpu = cpu


def simulate(folder, name, deck):
    """Write a deck into folder, run it in batch mode and return its log, wall and CPU time."""
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    print(f"spice: running {name}", flush=True)
    wall = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.time() - wall
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    with open(log, "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {result.returncode}, see {log}")
    for line in result.stdout.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FATAL) and "warning" not in lowered:
            raise SimulationError(f"{name}: {line.strip()[:120]} (see {log})")
    print(f"spice: {name} took {elapsed:.1f} s, {cpu:.1f} s of CPU", flush=True)
    return Result(result.stdout, elapsed, cpu)


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(folder, name, deck):
    """Write a deck into folder, run it in batch mode and return its log and run time."""
    result = simulate(folder, name, deck)
    return result.log, result.wall


def echoed(log, name):
    """The value of an `echo "name = value"` line in a log."""
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                return float(fields[1])
            except ValueError:
                break
    raise MeasureError(f"no value for {name} in the log")


TOKEN = re.compile(r"@(\w+)@")

# Every template that fill has read in this process, in order, so that the fit store can check the decks
# that a set of fits used
FILLED = []


def fill(template, values):
    """Text of a template deck with every @name@ token replaced, refusing a missing or an unused value."""
    path = template if os.path.isabs(template) else os.path.join(ROOT, "model", "decks", template)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read the template {path}: {error}") from None
    FILLED.append(path)
    names = set(TOKEN.findall(text))
    missing = sorted(names - set(values))
    unused = sorted(set(values) - names)
    if missing:
        raise SimulationError(f"{os.path.basename(path)}: no value for {', '.join(missing)}")
    if unused:
        raise SimulationError(f"{os.path.basename(path)}: no token for {', '.join(unused)}")
    return TOKEN.sub(lambda match: str(values[match[1]]), text)
