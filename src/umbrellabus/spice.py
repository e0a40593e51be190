import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "decks"

STEP_LIMIT = 200000
LIMIT_EXIT = 3

# a number cut short, as "5.74976E", matches nothing rather than its first digits
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])")
FAILED = re.compile(r"^\s*(?:Error|.*\bfailed!|.*\bignored!|.*: no such command available)"
                    r"|^\s*(?:Fatal|doAnalyses:|Too many iterations|Timestep too small)", re.IGNORECASE)
MEASURE_FAILED = re.compile(r"^\s*(?:meas\w*\s.*\bfailed!|Error: measure\s)", re.IGNORECASE)


class SpiceError(Exception):
    def __init__(self, deck, reason):
        super().__init__(deck, reason)
        self.deck = deck
        self.reason = reason

    def __str__(self):
        return f"{self.deck}: {self.reason}"


@dataclass
class Deck:
    name: str
    text: str
    expects: list = field(default_factory=list)


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise FileNotFoundError(f"no deck template {path}")
    return Template(path.read_text())


def render(name, **fields):
    return template(name).substitute(**fields)


def number(value):
    return f"{value:.6g}"


def parse_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def clear(folder):
    # only an earlier run folder is removed, so a wrong path can never take a source tree with it
    if not folder.exists():
        return
    if not (folder / "deck.sp").is_file() or any(entry.is_dir() for entry in folder.iterdir()):
        raise SpiceError(folder.name, f"{folder} exists and is not a run folder, so it is left alone")
    shutil.rmtree(folder)


def run(deck, folder, ngspice="ngspice"):
    folder = Path(folder)
    clear(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck.text)
    if shutil.which(ngspice) is None:
        raise SpiceError(deck.name, f"{ngspice} is not on PATH")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # stderr goes to a file of its own, since its unbuffered lines can land inside a buffered line of stdout
    with open(folder / "deck.log", "w") as log, open(folder / "deck.err", "w") as err:
        code = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err,
                              stdin=subprocess.DEVNULL, env=env).returncode
    text = (folder / "deck.log").read_text(errors="replace")
    messages = (folder / "deck.err").read_text(errors="replace")
    if code == LIMIT_EXIT and "step_limit" in text:
        raise SpiceError(deck.name, "hit its limit on simulation steps")
    if code != 0:
        raise SpiceError(deck.name, f"ngspice exited with {code}")
    lines = text.splitlines() + messages.splitlines()
    errors = [line.strip() for line in lines if FAILED.match(line) and not MEASURE_FAILED.match(line)]
    if errors:
        raise SpiceError(deck.name, f"ngspice reported: {errors[0]}")
    values = parse_values(text)
    missing = [name for name in deck.expects if name.lower() not in values]
    if missing:
        raise SpiceError(deck.name, f"measurement {missing[0]} was left unset" +
                         (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    # a failed measurement that no one expects still fails the deck
    unset = [line.strip() for line in lines if MEASURE_FAILED.match(line)]
    if unset:
        raise SpiceError(deck.name, f"ngspice reported: {unset[0]}")
    return values


def _run_one(job):
    deck, folder, ngspice = job
    try:
        return run(deck, folder, ngspice)
    except SpiceError as error:
        return error


def _run_timed(job):
    started = time.monotonic()
    result = _run_one(job)
    return result, time.monotonic() - started


def cores():
    # the cores this process may run on, which a cpuset or taskset can make fewer than the machine's
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def run_all(decks, root, jobs=None, ngspice="ngspice", timed=False):
    root = Path(root)
    jobs = jobs or cores()
    work = [(deck, root / deck.name, ngspice) for deck in decks]
    runner = _run_timed if timed else _run_one
    if jobs == 1 or len(work) == 1:
        return [runner(job) for job in work]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(runner, work))
