"""ngspice runs for the command benches: one deck, one process, one thread."""

import fcntl
import hashlib
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|unable to open input file|too (few|many) parameters for subcircuit|"
                   r"could not find a valid modelname|unknown subckt|is not a valid .* line", re.I | re.M)
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|\s+(?:at|from|with|targ)\b)", re.M)


# the blocks each block instantiates
PARTS = {"cmp_core": ("sa_latch", "trim_dac"), "puf_array": ("puf_cell",),
         "sawgrass_top": ("cmp_core", "puf_array", "ch_drv", "fl_drv", "sr_latch", "clk_dly")}


class SimulationFailed(RuntimeError):
    pass


def folder():
    path = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def conditions():
    """Process, supply, temperature and seed of this run, as signoff sets them."""
    try:
        seed = os.environ.get("SIGNOFF_SEED", "")
        return {"process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "seed": int(seed) if seed else 0,
                "corner": os.environ.get("SIGNOFF_CORNER", "")}
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set: run this bench through signoff") from None


def head(blocks=(), vdd=None, temp=None):
    """Models, seed and temperature from signoff, the listed cells, then the project's upper-level blocks.

    With vdd or temp given, the header is copied with those conditions in place of the run's own,
    for a bench that trims at 27 C and 1.2 V and reads elsewhere with the same mismatch draw."""
    try:
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationFailed(f"{missing} is not set: run this bench through signoff") from None
    if vdd is not None or temp is not None:
        text = header.read_text()
        if vdd is not None:
            text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd:g}", text)
            if count != 1:
                raise SimulationFailed(f"{header}: no single '.param vdd=' line to replace")
        if temp is not None:
            text, count = re.subn(r"(?m)^\.temp \S+$", f".temp {temp:g}", text)
            if count != 1:
                raise SimulationFailed(f"{header}: no single '.temp' line to replace")
        header = folder() / f"header_{vdd if vdd is not None else 'run'}V_{temp if temp is not None else 'run'}C.spice"
        header.write_text(text)
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    lines += [f'.include "{path}"' for path in sources(blocks, Path(netlist).read_text())]
    return "\n".join(lines) + "\n"


def sources(blocks, netlist):
    """Files of the named blocks and the cells under them that the netlist does not define, leaves first.

    signoff's netlist holds the bench's listed cells (a drawn one extracted); the rest come from the
    project's schematics."""
    defined = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist))
    defined = {name.lower() for name in defined}
    files = []

    def need(block):
        if block in defined:
            return
        defined.add(block)
        for child in PARTS.get(block, ()):
            need(child)
        files.append(ROOT / "build" / "xschem" / "puf_cell.spice" if block == "puf_cell" else ROOT / "analog" / f"{block}.spice")

    for block in blocks:
        need(block)
    return files


def values(text):
    """{name: last value} of every 'name = number' line; a failed measure is absent."""
    found = {}
    for name, value in VALUE.findall(text):
        found[name.lower()] = float(value)
    for name in re.findall(r"(?im)^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", text):
        found.pop((name[0] or name[1]).lower(), None)
    return found


def run(name, body, title=None):
    """Run a deck body (after head()) and return (values, log text). Any ngspice error raises.

    No wall-clock limit: a run ends by its own counts (the transient's length, ngspice's iteration
    limits) or by the sign-off's, so a figure never depends on how loaded the machine is."""
    where = folder()
    deck = where / f"{name}.sp"
    deck.write_text(f"* {title or name}\n{body}\n.end\n")
    log = where / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=where, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        raise SimulationFailed(f"{deck}: ngspice failed ({bad.group(0).strip() if bad else f'exit {done.returncode}'}); see {name}.log")
    return values(text), text


def key(body):
    """Digest of a deck as ngspice reads it: its own lines without the include lines, then the text of each
    included file in turn, comment lines left out (a run's header copy names its condition in its first
    line, and its path names the run folder)."""
    digest = hashlib.sha256()
    for line in body.splitlines():
        found = re.match(r'\.include "([^"]+)"\s*$', line)
        if found:
            text = Path(found.group(1)).read_text()
            line = "\n".join(each for each in text.splitlines() if not each.startswith("*"))
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:24]


def run_once(name, body, title=None):
    """As run(), but a deck that a run of this sign-off has already run is read, not run again.

    The first run to reach a deck runs it under a lock in the folder that holds the benches' folders
    (shared/) and leaves its log there; the others wait on the lock and read that log into their own
    folder. A failed run leaves no log, so the next one runs the deck itself."""
    if "SIGNOFF_DIR" not in os.environ:
        raise SimulationFailed("SIGNOFF_DIR is not set: run this bench through signoff")
    where = folder()
    shared = where.parent.parent / "shared"
    shared.mkdir(exist_ok=True)
    stem = shared / key(body)
    with open(f"{stem}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = Path(f"{stem}.log")
        if done.exists():
            text = done.read_text()
            (where / f"{name}.sp").write_text(f"* {title or name}\n{body}\n.end\n")
            (where / f"{name}.log").write_text(text)
            print(f"{name}: the log of {Path(f'{stem}.from').read_text().strip()}, the same deck")
            return values(text), text
        found, text = run(name, body, title)
        Path(f"{stem}.from").write_text(f"{where.parent.name}/{where.name}\n")
        partial = Path(f"{stem}.log.{os.getpid()}")
        partial.write_text(text)
        partial.rename(done)
        return found, text


def need(found, *names, where=""):
    """The named values, or a failure naming the first one that is missing."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationFailed(f"{where}: no value for {', '.join(missing)}")
    return [found[name] for name in names]
