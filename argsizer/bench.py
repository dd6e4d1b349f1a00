"""Bench runs over corners and mismatch samples"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import pandas
from spicelib.sim.simulator import run_function

from . import spec
from .characterise import KitNgspice

KIT = "ihp-sg13g2"
MODELS = "cornerMOShv.lib"
MISMATCH = "_mismatch"
KEYS = ("bench", "corner", "process", "vdd", "temp", "sample", "seed", "form", "netlist")

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# A figure line, with the from=, targ= and trig= words that meas adds
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+?)(,\s*-?0\.0*e\+00)?((?:\s+[a-z]+=\s*\S+)*)\s*$")
FAILED_MEASURE = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)")
TROUBLE = re.compile(r"(?i)^\s*(?:error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|^\s*undefined parameter|unable to open input file|"
                     r"too (?:few|many) parameters for subcircuit|is not a valid .* line, ignored")
LONG = re.compile(r"(?i)^\*\s*long:(.*)$")
PARAMETER = re.compile(r"([A-Za-z_]\w*)=(\S+)")
KIT_FILE = re.compile(r"/libs\.tech/|corner(?:MOS[lh]v|RES|CAP|HBT|DIO)\.lib$|^(?:diodes|sg13g2_\w+)\.lib$")
TAIL = 1500


class BenchError(RuntimeError):
    """A bench run that could not be made"""


@dataclass(frozen=True)
class Corner(spec.Corner):
    """A corner of the limits file, with the parameters it sets"""

    params: tuple = ()


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path
    post: str = None
    may_fail: tuple = ()


@dataclass(frozen=True)
class Design:
    name: str
    root: Path
    netlist: Path
    extracted: bool
    corners: dict
    benches: dict
    options: str = ""


@dataclass(frozen=True)
class Deck:
    title: str
    long: tuple
    cards: tuple


@dataclass(frozen=True)
class Run:
    bench: Bench
    corner: Corner
    sample: int
    seed: int
    long: tuple = ()

    @property
    def label(self):
        return f"{self.bench.name} {self.corner.name} sample {self.sample}"

    @property
    def folder_name(self):
        return f"{self.bench.name}_{self.corner.name}_{self.sample}"


# Design and configuration

def find_root(folder, name):
    """The project folder holding signoff/NAME.toml, above the design folder or else above the current one."""
    for start in (Path(folder).resolve(), Path.cwd().resolve()):
        for place in (start, *start.parents):
            if (place / "signoff" / f"{name}.toml").is_file():
                return place
    raise BenchError(f"no signoff/{name}.toml above {folder} or the current folder, so {name} has no configuration")


def expand(text, variables):
    """A configuration path with its [vars] entries and environment variables put in."""
    def value(match):
        key = match.group(1) or match.group(2)
        if key in variables:
            return str(variables[key])
        if key in os.environ:
            return os.environ[key]
        raise BenchError(f"${key} in {text!r} is neither a [vars] entry nor set in the environment")
    return re.sub(r"\$\{(\w+)\}|\$(\w+)", value, text)


def read_configuration(root, path, seen=()):
    """The configuration's tables with its included files added, in order."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        document = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not TOML ({error})") from None
    parts = [document]
    includes = document.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        included = root / expand(include, document.get("vars", {}))
        if not included.is_file():
            raise BenchError(f"{path}: the included file {include} does not exist")
        parts += read_configuration(root, included, (*seen, path))
    return parts


def read_corners(parts, path):
    corners = {}
    for part in parts:
        for entry in part.get("corner", []):
            try:
                corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                                tuple(dict(entry.get("params", {})).items()))
            except (KeyError, TypeError, ValueError) as error:
                raise BenchError(f"{path}: corner {entry.get('name', '?')} is garbled ({error})") from None
            if corner.name in corners:
                raise BenchError(f"{path}: corner {corner.name} is named twice")
            corners[corner.name] = corner
    if not corners:
        raise BenchError(f"{path} and its included files hold no [[corner]]")
    return corners


def read_benches(parts, path, root):
    benches = {}
    for part in parts:
        variables = part.get("vars", {})
        for entry in part.get("bench", []):
            name = entry.get("name")
            if not name:
                raise BenchError(f"{path}: a [[bench]] has no name")
            if "deck" not in entry:
                raise BenchError(f"{path}: bench {name} runs a command, and argsizer bench runs decks only")
            benches[name] = Bench(name, root / expand(entry["deck"], variables), entry.get("post"),
                                  tuple(str(measure).lower() for measure in entry.get("may_fail", [])))
    if not benches:
        raise BenchError(f"{path} names no [[bench]]")
    return benches


def open_design(folder, extracted=False):
    """The design of a build folder: its netlist, corners and benches."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such design folder")
    name = folder.resolve().name
    root = find_root(folder, name)
    configuration = root / "signoff" / f"{name}.toml"
    parts = read_configuration(root, configuration)

    # Check the kit and pick the netlist
    kits = {part["kit"] for part in parts if "kit" in part}
    if kits != {KIT}:
        raise BenchError(f"{configuration}: kit {', '.join(sorted(kits)) or '(none)'}; argsizer bench runs {KIT}")
    if extracted:
        netlist = root / "build" / "signoff" / name / "netlists" / f"{name}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no extracted netlist; signoff run {configuration.relative_to(root)} writes it")
    else:
        netlist = folder.resolve() / f"{name}.spice"
        if not netlist.is_file():
            raise BenchError(f"{netlist}: no schematic netlist; argsizer compile writes it")
    if name.lower() not in cell_names(netlist.read_text(errors="replace")):
        raise BenchError(f"{netlist} has no subcircuit {name}")

    options = " ".join(str(part.get("spice", {}).get("options", "")) for part in parts).strip()
    return Design(name, root, netlist, extracted, read_corners(parts, configuration),
                  read_benches(parts, configuration, root), options)


def pick(text, table, what):
    """The entries of a comma list, each of which must be in the table."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in table]
    if not names or unknown:
        raise BenchError(f"unknown {what} {', '.join(unknown) or '(none)'}: use {', '.join(table)}")
    return [table[name] for name in dict.fromkeys(names)]


# Decks

def cell_names(netlist):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}


def long_form(text, path):
    """The parameters of a deck's long form, from its '* long: NAME=VALUE ...' line."""
    found = []
    for line in text.splitlines():
        match = LONG.match(line.strip())
        if match:
            words = match.group(1).split()
            pairs = [PARAMETER.fullmatch(word) for word in words]
            if not words or not all(pairs):
                raise BenchError(f"{path}: '{line.strip()}' is not '* long: NAME=VALUE ...'")
            found += [(pair.group(1), pair.group(2)) for pair in pairs]
    return tuple(found)


def read_deck(bench, design):
    """The deck's title, its long form and its body, less comments, .end, models and the netlist's cells."""
    try:
        text = bench.deck.read_text(errors="replace")
    except OSError as error:
        raise BenchError(f"bench {bench.name}: {bench.deck}: {error.strerror}") from None
    if not text.strip():
        raise BenchError(f"bench {bench.name}: {bench.deck} is empty")
    title, _, body = text.partition("\n")
    if title.startswith("."):
        raise BenchError(f"bench {bench.name}: {bench.deck} has no title line")
    long = long_form(body, bench.deck)
    body = body.replace("$ROOT", str(design.root)).replace("${ROOT}", str(design.root))

    # Join continuation lines once the comments are out
    cards = []
    for line in body.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)

    # Drop the kit's models and the deck's own copies of the netlist's cells
    cells = cell_names(design.netlist.read_text(errors="replace"))
    kept, inside = [], None
    for card in cards:
        words = card.split()
        keyword = words[0].lower()
        if inside:
            inside = None if keyword == ".ends" else inside
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            inside = words[1]
            continue
        if keyword == ".end":
            continue
        if keyword in (".lib", ".include", ".inc") and len(words) > 1:
            path = os.path.expandvars(words[1].strip("'\""))
            if KIT_FILE.search(path):
                continue
            if keyword == ".lib":
                raise BenchError(f"bench {bench.name}: '{card}': a deck has no .lib of its own")
            place = bench.deck.parent / path
            card = f".include {place if place.exists() else design.root / path}"
        kept.append(card)
    if inside:
        raise BenchError(f"bench {bench.name}: the subcircuit {inside} of {bench.deck} has no .ends")
    if not any(re.match(rf"(?i)x\S*\s.*\s{re.escape(design.name)}(?:\s|$)", card) for card in kept):
        raise BenchError(f"bench {bench.name}: {bench.deck} does not instantiate {design.name}")
    if design.extracted:
        kept = flat_nodes(kept, design.name)
    return Deck(title, long, tuple(kept))


def flat_nodes(cards, cell):
    """The cards with xdut.x1.n written xdut.x1_n for each instance of the cell, as its extracted netlist names it."""
    text = "\n".join(cards)
    for instance in re.findall(rf"(?im)^(x\S*)[ \t].*[ \t]{re.escape(cell)}(?!\S)", text):
        text = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)",
                      lambda match: match[1] + match[2].replace(".", "_"), text)
    return text.split("\n")


def assemble(design, run, deck, kit_root):
    """The run deck in signoff's order: models, seed, temperature, supply, netlist, body, parameters."""
    corner = run.corner
    section = f"mos_{corner.process}" + (MISMATCH if run.sample else "")
    models = Path(kit_root) / KIT / "libs.tech" / "ngspice" / "models" / MODELS
    head = [deck.title, f".lib {models} {section}", f".option seed={run.seed} {design.options}".rstrip(),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    head += [f".param {name}={value}" for name, value in corner.params]
    head.append(f".include {design.netlist}")

    # Append the corner's and the long form's parameters, since the last .param wins
    tail = [f".param vdd={corner.vdd:g}"]
    tail += [f".param {name}={value}" for name, value in (*corner.params, *run.long)]

    # Add a spare parameter per assignment.  Where a parameter is defined
    # twice, ngspice 45 forgets one of the last ones that stands outside
    # braces, and signoff guards its decks the same way.
    assignments = sum(len(PARAMETER.findall(card)) for card in (*head, *deck.cards, *tail)
                      if card.lower().startswith(".param"))
    tail.append(".param " + " ".join(f"argsizer_spare{number}=0" for number in range(assignments)))
    return "\n".join([*head, *deck.cards, *tail, ".end"]) + "\n"


# Runs

def plan(benches, decks, corners, samples, seed, short):
    """Every run: each bench at each corner, the nominal run and then each mismatch sample."""
    runs = []
    for bench in benches:
        long = () if short else decks[bench.name].long
        for corner in corners:
            for sample in range(samples + 1):
                runs.append(Run(bench, corner, sample, seed + sample, long))
    return runs


def check_sections(corners, samples, kit_root):
    """Raise BenchError unless the model file has the section of each corner, with mismatch where samples run."""
    models = Path(kit_root) / KIT / "libs.tech" / "ngspice" / "models" / MODELS
    if not models.is_file():
        raise BenchError(f"{models}: not found")
    sections = set(re.findall(r"(?im)^\s*\.lib\s+(\S+)\s*$", models.read_text(errors="replace")))
    for corner in corners:
        for end in ("", MISMATCH) if samples else ("",):
            if f"mos_{corner.process}{end}" not in sections:
                raise BenchError(f"{models}: no section mos_{corner.process}{end} for corner {corner.name}")


class DeckNgspice(KitNgspice):
    """ngspice for a bench deck, batch mode with a log and no raw file"""

    @classmethod
    def run(cls, netlist_file, cwd=None):
        # Leave out spicelib's -r RAWFILE.  With a raw file, ngspice in batch
        # mode runs the netlist's analyses again after the .control section,
        # so every bench deck would simulate twice.
        netlist_file = Path(netlist_file)
        command = cls.spice_exe + ["-b", "-o", netlist_file.with_suffix(".log").name, netlist_file.name]
        with open(netlist_file.with_suffix(".exe.log"), "w") as output:
            return run_function(command, stdout=output, stderr=subprocess.STDOUT, cwd=cwd)


def read_figures(text, where, may_fail=()):
    """Every 'name = number' line of a log by name, the last value where one prints twice, and the repeat counts."""
    figures, counts, failed, trouble = {}, {}, [], []
    for line in text.splitlines():
        measure = FAILED_MEASURE.match(line)
        if measure:
            failed.append((measure.group(1) or measure.group(2)).lower())
            continue
        if TROUBLE.search(line):
            trouble.append(" ".join(line.split()))
            continue
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        if value.lower() == "failed":
            failed.append(name.lower())
            continue
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise BenchError(f"{where}: {name} = {value} is not a number")
        figures[name] = float(value)
        counts[name] = counts.get(name, 0) + 1

    # Name a failed measure before the errors that follow from it
    unexpected = [name for name in dict.fromkeys(failed) if name not in may_fail]
    if unexpected:
        raise BenchError(f"{where}: the measure {', '.join(unexpected)} failed")
    if trouble:
        raise BenchError(f"{where}: ngspice reported '{trouble[0]}'")
    for name in failed:
        figures.setdefault(name, math.nan)
    return figures, {name: count for name, count in counts.items() if count > 1}


def run_one(design, run, deck, work, kit_root):
    """Run one deck and its post script in a fresh folder; return its figures and repeat counts."""
    folder = Path(work) / run.folder_name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit = Path(kit_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text().rstrip("\n") + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(assemble(design, run, deck, kit_root))

    # Run ngspice and read its log
    code = DeckNgspice.run(folder / "run.sp", cwd=folder)
    log = "".join((folder / name).read_text(errors="replace") for name in ("run.log", "run.exe.log")
                  if (folder / name).is_file())
    where = f"{run.label} ({folder / 'run.log'})"
    if code:
        trouble = [" ".join(line.split()) for line in log.splitlines() if TROUBLE.search(line)]
        shown = f"'{trouble[0]}'" if trouble else "no error line, and its log ends\n" + log[-TAIL:]
        raise BenchError(f"{where}: ngspice exited with {code}: {shown}")
    figures, repeats = read_figures(log, where, run.bench.may_fail)

    # Run the post script as signoff does, from the project's root
    if run.bench.post:
        told = {"dir": folder, "corner": run.corner.name, "process": run.corner.process, "vdd": run.corner.vdd,
                "temp": run.corner.temp, "seed": run.seed if run.sample else "", "netlist": design.netlist,
                **dict(run.corner.params), **dict(run.long)}
        environment = os.environ | {f"SIGNOFF_{name.upper()}": str(value) for name, value in told.items()}
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", run.bench.post], cwd=design.root,
                              env=environment | {"OPENBLAS_NUM_THREADS": "1"}, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        where = f"{run.label} ({folder / 'post.log'})"
        if done.returncode:
            raise BenchError(f"{where}: the post script exited with {done.returncode}\n"
                             f"{(done.stdout + done.stderr)[-TAIL:]}")
        posted, posted_repeats = read_figures(done.stdout, where, run.bench.may_fail)
        figures.update(posted)
        repeats.update(posted_repeats)
    if not figures:
        raise BenchError(f"{where}: the run printed no figure")
    return figures, repeats


def run_all(design, runs, decks, work, jobs, report=print):
    """Run every plan entry, a worker per job; return one row per run, in plan order, and the notes."""
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the kit's models cannot be found")
    kit_root = os.environ["PDK_ROOT"]
    if not KitNgspice.is_available():
        raise BenchError("ngspice was not found, so nothing can be run")
    check_sections({run.corner for run in runs}, any(run.sample for run in runs), kit_root)

    # Set the kit for every ngspice run, which inherits this environment.
    # signoff points SPICE_USERINIT_DIR at its own .spiceinit, so drop it
    # and let ngspice take the one in the run folder.
    os.environ["PDK"] = KIT
    os.environ.pop("SPICE_USERINIT_DIR", None)

    def one(run):
        started = time.monotonic()
        figures, repeats = run_one(design, run, decks[run.bench.name], work, kit_root)
        return figures, repeats, time.monotonic() - started

    rows, repeats, done = [None] * len(runs), [None] * len(runs), 0
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(one, run): index for index, run in enumerate(runs)}
        for future in as_completed(futures):
            index = futures[future]
            run = runs[index]
            figures, repeats[index], seconds = future.result()
            done += 1
            report(f"bench: run {done}/{len(runs)} {run.label} ... {seconds:.0f} s")
            rows[index] = row(design, run) | {f"{run.bench.name}.{name}": value for name, value in figures.items()}
    except BaseException:
        report("bench: stopping once the runs under way have ended")
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return rows, notes(runs, repeats)


def notes(runs, repeats):
    """A note for each figure printed more than once in a run, from the first run in plan order that does."""
    found = {}
    for run, counts in zip(runs, repeats):
        for name, count in counts.items():
            found.setdefault(f"{run.bench.name}.{name}", f"{count} times in {run.label}")
    return [f"{figure} is printed more than once a run ({where}); the table keeps the last value"
            for figure, where in found.items()]


def row(design, run):
    return {"bench": run.bench.name, "corner": run.corner.name, "process": run.corner.process,
            "vdd": run.corner.vdd, "temp": run.corner.temp, "sample": run.sample, "seed": run.seed,
            "form": "long" if run.long else "short", "netlist": "extracted" if design.extracted else "schematic"}


# Results

def frame(rows):
    """The runs as one table: the run's keys, then every figure in the order first printed."""
    table = pandas.DataFrame(rows)
    figures = [column for column in table.columns if column not in KEYS]
    return table[list(KEYS) + figures]


def tables(rows):
    """One text table per bench, with that bench's figures only."""
    table = frame(rows)
    texts = []
    for bench, runs in table.groupby("bench", sort=False):
        figures = [column for column in runs.columns
                   if column.startswith(f"{bench}.") and runs[column].notna().any()]
        shown = runs[["corner", "sample", "seed", "form"] + figures].rename(
            columns={column: column.split(".", 1)[1] for column in figures})
        texts.append(f"{bench}\n" + shown.to_string(index=False, float_format=lambda value: f"{value:.6g}"))
    return "\n\n".join(texts)


def write_csv(rows, path):
    """Write the table whole, or not at all."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(path.suffix + ".partial")
    frame(rows).to_csv(partial, index=False)
    partial.replace(path)
