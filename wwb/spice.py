"""ngspice runs of the command benches."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

INIT = ["set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10"]
FIGURE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
FAILURE = re.compile(r"^(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)",
                     re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that can't give its figures."""


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path
    root: Path
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        """The corner and files that signoff hands a command bench."""
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_VDD", "SIGNOFF_TEMP"]
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SpiceError(f"{', '.join(missing)} not set")
        setup = cls(header=Path(os.environ["SIGNOFF_HEADER"]),
                    netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                    folder=Path(os.environ["SIGNOFF_DIR"]),
                    root=Path.cwd(),
                    corner=os.environ["SIGNOFF_CORNER"],
                    vdd=float(os.environ["SIGNOFF_VDD"]),
                    temp=float(os.environ["SIGNOFF_TEMP"]))
        for path in (setup.header, setup.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        return setup


def deck(setup, title, body, temp=None):
    """Deck text: the corner's header and cells, an optional temperature, then the body."""
    lines = [title, f".include {setup.header}"]
    if temp is not None:
        # the last .temp of a deck is the one that counts
        lines.append(f".temp {temp:g}")
    lines.append(f".include {setup.netlist}")
    lines.append(body.replace("$ROOT", str(setup.root)).rstrip())
    lines.append(".end")
    return "\n".join(lines) + "\n"


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run(setup, name, text):
    """Run one deck in its own folder and return the figures it echoed."""
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(INIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    print(f"spice: {name} started", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if FAILURE.match(line.strip())]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit {result.returncode}"
        raise SpiceError(f"{name}: {detail} (log in {folder / (name + '.log')})")
    print(f"spice: {name} done", flush=True)
    return folder, figures(log)


def parallel(calls, workers=3):
    """Results of (function, arguments) calls made side by side, in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]


def run_all(setup, jobs, workers=2):
    """Run (name, text) decks side by side, each ngspice on one thread."""
    return parallel([(run, (setup, name, text)) for name, text in jobs], workers)


def require(found, *names):
    """The named figures of a run, or an error naming the missing one."""
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)} in the run")
    return [found[name] for name in names]


def print_figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print(f"note: {text}", flush=True)


def fail(error):
    print(f"{Path(sys.argv[0]).stem}: {error}", file=sys.stderr, flush=True)
    return 1
