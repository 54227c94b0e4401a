#!/usr/bin/env python3
"""Transient step record (doc/convergence.rst): every chain bench against itself at half its step."""

import argparse
import dataclasses
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import parts  # noqa: E402

CONFIGS = ("signoff/biops.toml", "signoff/biops_core.toml")
MODEL_SCRIPT = "benches/model/model.py"
# the model bench's chain reference (its --chain-deck default)
CHAIN_DECK = "benches/codes.sp"
# model.py starts this many ngspice processes at once, whatever it is told
MODEL_PROCESSES = 4
DEFAULT_MINUTES = 30

# benches of the record, in the document's order: corners and the extra arguments of signoff sim
PLAN = {
    "range": (("tt", "ss_cold", "ff_hot"), ("--at", "flo_ghz=29.5")),
    "codes": (("tt",), ()),
    "irr": (("tt", "ss_cold"), ("--samples", "0", "--at", "flo_ghz=29.5")),
    "irr_drive": (("tt",), ("--at", "flo_ghz=29.5")),
    "rotate": (("tt",), ()),
    "settle": (("tt",), ()),
    "stress": (("tt",), ()),
    "power": (("tt",), ()),
    "quiet": (("tt",), ()),
    "model": (("tt",), ()),
    "core_range": (("tt",), ("--at", "flo_ghz=29.5")),
}
IMAGE_BENCHES = ("irr", "irr_drive")
QUIET_BENCHES = ("quiet",)

TRAN = re.compile(r"^(\s*)(\.?tran)(\s.*)$", re.I)
INCLUDE = re.compile(r"""^(\s*\.(?:inc\w*|lib)\s+)(['"]?)([^'"\s]+)(['"]?)(.*)$""", re.I)
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", re.I)


class ConvergenceError(Exception):
    """A bench that cannot be halved, a configuration that cannot be read, or a figure with no rule."""


def note(message):
    print(f"convergence: {message}", file=sys.stderr, flush=True)


# Deck copies

def halve(word):
    """A SPICE time halved, in the unit that it was written in (0.75p to 0.375p)."""
    match = NUMBER.fullmatch(word)
    if not match:
        raise ConvergenceError(f"'{word}' is not a number that can be halved")
    return f"{float(match[1]) / 2:.6g}{match[2]}"


def tran_words(line):
    """The numbers of a tran line (STEP STOP [TSTART [TMAX]]), or None for any other line."""
    match = TRAN.match(line)
    if not match:
        return None
    words = match[3].split()
    numbers = []
    for word in words:
        if word.lower() == "uic" or word[0] in "$;":
            break
        numbers.append(word)
    if len(numbers) < 2 or len(numbers) > 4:
        raise ConvergenceError(f"'{line.strip()}' is not 'tran STEP STOP [TSTART [TMAX]]'")
    return numbers


def halve_tran(line):
    """A tran line with STEP and TMAX halved, and the whitespace and the rest left as they were."""
    numbers = tran_words(line)
    if numbers is None:
        return line
    match = TRAN.match(line)
    pieces = re.split(r"(\s+)", match[3])
    seen = 0
    for index, piece in enumerate(pieces):
        if not piece or piece.isspace():
            continue
        if seen in (0, 3) and seen < len(numbers):
            pieces[index] = halve(piece)
        seen += 1
        if seen == len(numbers):
            break
    return match[1] + match[2] + "".join(pieces)


def largest_step(numbers):
    return numbers[3] if len(numbers) > 3 else numbers[0]


def absolute_include(line, folder):
    """An .include or .lib line with its file named from the root, as the copy lives elsewhere."""
    match = INCLUDE.match(line)
    if not match:
        return line
    name = re.sub(r"\$\{ROOT\}|\$ROOT\b", str(ROOT), match[3])
    target = Path(os.path.expandvars(name))
    if not target.is_absolute():
        target = Path(os.path.normpath(folder / target))
    return f"{match[1]}{match[2]}{target}{match[4]}{match[5]}"


def half_deck(text, folder):
    """The deck text with every tran line at half its step and every include absolute."""
    lines = text.split("\n")
    out = lines[:1]
    for line in lines[1:]:
        out.append(absolute_include(halve_tran(line), Path(folder)))
    return "\n".join(out)


def deck_steps(text):
    """Largest steps of the deck's tran lines, each once, in the order they first appear."""
    steps = []
    for line in text.split("\n")[1:]:
        numbers = tran_words(line)
        if numbers and largest_step(numbers) not in steps:
            steps.append(largest_step(numbers))
    return steps


def included_tran(path, seen=()):
    """Files that the deck includes and that hold a tran line of their own, which the copy would not halve."""
    found = []
    for line in Path(path).read_text(errors="replace").split("\n")[1 if not seen else 0:]:
        match = INCLUDE.match(line)
        if not match:
            continue
        target = Path(absolute_include(line, Path(path).parent)[len(match[1]) + len(match[2]):].split()[0].strip("'\""))
        if target in seen or not target.is_file() or "ihp-sg13g2" in str(target):
            continue
        text = target.read_text(errors="replace")
        if any(tran_words(other) for other in text.split("\n")):
            found.append(target)
        found += included_tran(target, (*seen, Path(path), target))
    return found


def deck_cost(path):
    """Timepoints of a deck, to start the dearest runs first."""
    try:
        _, control = parts.split_deck(list(parts.deck_lines(str(path))), set())
        return parts.cost(parts.unroll(control))
    except (parts.PartsError, OSError, IndexError):
        return 0.0


# Benches and their half-step copies

@dataclasses.dataclass
class Bench:
    name: str
    config: str
    entry: dict
    steps: list = dataclasses.field(default_factory=list)
    half: dict = None
    processes: int = 1
    fixed: bool = False
    cost: float = 0.0
    missed: str = ""


def config_benches(config, seen=()):
    """[[bench]] entries of a configuration and of the files that it includes."""
    path = ROOT / config
    data = tomllib.loads(path.read_text())
    included = data.get("include", [])
    benches = []
    for other in [included] if isinstance(included, str) else included:
        if other not in seen:
            benches += config_benches(other, (*seen, config))
    return benches + data.get("bench", [])


def spice_method(config):
    data = tomllib.loads((ROOT / config).read_text())
    match = re.search(r"\bmethod\s*=\s*(\w+)", data.get("spice", {}).get("options", ""))
    return match[1] if match else "trap (ngspice's default)"


def copy_deck(deck, work):
    source = ROOT / deck
    text = source.read_text()
    steps = deck_steps(text)
    if not steps:
        raise ConvergenceError(f"{deck} has no tran line")
    if inner := included_tran(source):
        raise ConvergenceError(f"{deck} includes {inner[0].relative_to(ROOT) if inner[0].is_relative_to(ROOT) else inner[0]}, "
                               "which holds a tran line that a copy of the deck would not halve")
    target = work / "decks" / source.name
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(half_deck(text, source.parent))
    return target, steps


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def model_step(command):
    """The model bench's step in ps: its --step-ps, or model.py's own default."""
    match = re.search(r"--step-ps[ =](\S+)", command)
    if match:
        return float(match[1])
    source = (ROOT / MODEL_SCRIPT).read_text()
    default = re.search(r"""["']--step-ps["'][^)]*default\s*=\s*([\d.]+)""", source)
    if default:
        return float(default[1])
    return 1.0


def prepare(bench, work, jobs):
    """The half-step entry of one bench, its steps and its ngspice processes."""
    entry = bench.entry
    half = {"name": f"{bench.name}_half"} | {key: value for key, value in entry.items() if key != "name"}
    half["minutes"] = 2 * entry.get("minutes", DEFAULT_MINUTES)
    if "deck" in entry:
        target, bench.steps = copy_deck(entry["deck"], work)
        half["deck"] = shown(target)
        bench.cost = deck_cost(ROOT / entry["deck"])
    elif MODEL_SCRIPT in entry.get("command", ""):
        step = model_step(entry["command"])
        bench.steps = [f"{step:g}p"]
        command = re.sub(r"\s*--step-ps[ =]\S+", "", entry["command"])
        # the chain reference is the codes deck, halved as the codes bench's copy is
        target, chain_steps = copy_deck(CHAIN_DECK, work)
        bench.steps += [chain for chain in chain_steps if chain not in bench.steps]
        half["command"] = command.replace(MODEL_SCRIPT, f"{MODEL_SCRIPT} --step-ps {step / 2:g} --chain-deck {shown(target)}", 1)
        bench.processes, bench.fixed = MODEL_PROCESSES, True
        bench.cost = float("inf")
    elif "command" in entry:
        calls = re.findall(r"benches/parts\.py\s+(\S+)((?:\s+--\w+[ =]\S+)*)", entry["command"])
        if not calls:
            raise ConvergenceError(f"bench {bench.name}: the command '{entry['command']}' runs no deck through "
                                   "benches/parts.py, so there is no tran line to halve")
        command = entry["command"]
        bench.processes = 0
        for deck, options in calls:
            target, steps = copy_deck(deck, work)
            bench.steps += [step for step in steps if step not in bench.steps]
            command = re.sub(rf"(benches/parts\.py\s+){re.escape(deck)}(?=\s|$)", lambda match: match[1] + shown(target), command)
            count = re.search(r"--parts[ =](\d+)", options)
            bench.processes = max(bench.processes, int(count[1]) if count else 4)
            bench.cost += deck_cost(ROOT / deck)
        half["command"] = command
    else:
        raise ConvergenceError(f"bench {bench.name} has neither deck nor command")
    bench.half = half


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise ConvergenceError(f"cannot write {value!r} to TOML")


def scratch_name(config):
    stem = Path(config).stem
    return "convergence.toml" if config == CONFIGS[0] else f"convergence_{stem.removeprefix('biops_')}.toml"


def write_configs(benches, work):
    """One scratch configuration for each configuration of the record, holding the half-step benches."""
    written = {}
    for config in dict.fromkeys(bench.config for bench in benches if bench.half):
        lines = [f"# Half-step copies of the benches of {config}, written by tools/convergence.py",
                 f'include = "{config}"']
        for bench in benches:
            if bench.config == config and bench.half:
                lines += ["", "[[bench]]"]
                lines += [f"{key} = {toml_value(value)}" for key, value in bench.half.items()]
        path = work / scratch_name(config)
        path.write_text("\n".join(lines) + "\n")
        written[config] = path
    return written


def validate(path):
    done = subprocess.run(["signoff", "validate", shown(path)], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise ConvergenceError(f"signoff validate {shown(path)}: {(done.stdout + done.stderr).strip()}")


def load_benches(chosen):
    """The benches of the record, with the configuration that holds each."""
    found = {}
    for config in CONFIGS:
        for entry in config_benches(config):
            found.setdefault(entry["name"], (config, entry))
    benches, skipped = [], []
    names = list(PLAN) + [name for name in found if name not in PLAN]
    for name in names:
        if chosen and name not in chosen:
            continue
        if name not in found:
            benches.append(Bench(name, "", {}, missed=f"no configuration of {', '.join(CONFIGS)} has a bench {name}"))
            continue
        config, entry = found[name]
        if entry.get("no_corners"):
            skipped.append(name)
            continue
        benches.append(Bench(name, config, entry))
    if chosen and (unknown := sorted(set(chosen) - set(names))):
        raise ConvergenceError(f"there is no bench {', '.join(unknown)}; the record has {', '.join(PLAN)}")
    return benches, skipped


# Runs

@dataclasses.dataclass
class Run:
    bench: Bench
    corner: str
    half: bool
    config: Path

    @property
    def name(self):
        return self.bench.name + "_half" * self.half

    @property
    def key(self):
        return f"{self.name}_{self.corner}"

    def argv(self, folder):
        extra = PLAN.get(self.bench.name, (("tt",), ()))[1]
        return ["signoff", "sim", shown(self.config), self.name, "--corner", self.corner, *extra,
                "-j", "1", "--out", shown(folder / self.key)]


def planned_runs(benches, configs):
    runs = []
    for bench in benches:
        if bench.missed:
            continue
        for corner in PLAN.get(bench.name, (("tt",), ()))[0]:
            runs.append(Run(bench, corner, False, ROOT / bench.config))
            runs.append(Run(bench, corner, True, configs[bench.config]))
    return runs


def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    head = done.stdout.strip() if done.returncode == 0 else "unknown"
    # --no-optional-locks keeps git status from refreshing the index that other people are using
    status = subprocess.run(["git", "--no-optional-locks", "status", "--porcelain", "--", "benches", "blocks", "signoff", "layout"],
                            cwd=ROOT, capture_output=True, text=True)
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.stdout.splitlines() if line.strip()})
    return head, changed


def weight(run, jobs):
    """ngspice processes of one run. parts.py is held to --jobs, and model.py to nothing."""
    return run.bench.processes if run.bench.fixed else max(1, min(run.bench.processes, jobs))


def simulate(runs, folder, jobs):
    """Every run, dearest first, with at most `jobs` ngspice processes at once."""
    folder.mkdir(parents=True, exist_ok=True)
    head, changed = commit()
    queue = sorted(runs, key=lambda run: -run.bench.cost)
    running = []
    try:
        while queue or running:
            for run in list(queue):
                busy = sum(weight(other, jobs) for other in running)
                if running and busy + weight(run, jobs) > jobs:
                    continue
                if weight(run, jobs) > jobs:
                    note(f"{run.key}: {MODEL_SCRIPT} starts {weight(run, jobs)} ngspice processes, more than --jobs {jobs}, "
                         "so it runs alone")
                queue.remove(run)
                (folder / f"{run.key}.json").unlink(missing_ok=True)
                run.log = open(folder / f"{run.key}.log", "w")
                environment = os.environ | {"PARTS_JOBS": str(weight(run, jobs))}
                run.process = subprocess.Popen(run.argv(folder), cwd=ROOT, stdout=run.log, stderr=subprocess.STDOUT,
                                               env=environment)
                run.started = time.time()
                running.append(run)
                note(f"{run.key}: started ({weight(run, jobs)} ngspice)")

            time.sleep(2)
            for run in [run for run in running if run.process.poll() is not None]:
                run.log.close()
                running.remove(run)
                minutes = (time.time() - run.started) / 60
                record = {"bench": run.bench.name, "half": run.half, "corner": run.corner, "argv": run.argv(folder),
                          "exit": run.process.returncode, "commit": head, "changed": changed, "steps": run.bench.steps,
                          "started": datetime.datetime.fromtimestamp(run.started).isoformat(timespec="seconds"),
                          "minutes": round(minutes, 1)}
                (folder / f"{run.key}.json").write_text(json.dumps(record, indent=1) + "\n")
                note(f"{run.key}: exit {run.process.returncode} after {minutes:.1f} min")
    except KeyboardInterrupt:
        for run in running:
            run.process.terminate()
        for run in running:
            run.process.wait()
        raise


# Figures

@dataclasses.dataclass
class Outcome:
    """Figures of one run by point (corner and conditions), or the reason that it was refused."""

    points: dict = dataclasses.field(default_factory=dict)
    refused: str = ""
    absent: str = ""
    missed_rows: list = dataclasses.field(default_factory=list)
    record: dict = dataclasses.field(default_factory=dict)


FIGURE = re.compile(r"(\w+)=(\S+)")


def parse_output(text, bench):
    """Figure lines of a bench in the output of signoff sim, as {point: {figure: value}}, and the lines that failed."""
    points, faults, missed = {}, [], []
    for line in text.splitlines():
        if line.startswith("row ") and re.match(r"row \S+, missed\b", line):
            missed.append(line[4:])
            continue
        head, colon, rest = line.partition(": ")
        words = head.split()
        if not colon or not words or words[0] != bench or len(words) < 2:
            continue
        point = " ".join(words[1:])
        if rest.strip() == "no line 'name = number' was printed":
            faults.append(f"{point}: the bench printed no figures")
            continue
        items = rest.split(", ")
        figures = {}
        for item in items:
            match = FIGURE.fullmatch(item.strip())
            if not match:
                figures = None
                break
            value = match[2]
            if value == "none":
                figures[match[1]] = None
                continue
            try:
                figures[match[1]] = float(value)
            except ValueError:
                figures = None
                break
        if figures is None:
            faults.append(f"{point}: {rest.strip()}")
        else:
            points[point] = figures
    return points, faults, missed


def timestep_logs(folder):
    found = []
    for path in sorted(Path(folder).rglob("*.log")):
        try:
            with open(path, errors="replace") as handle:
                if any("Timestep too small" in line for line in handle):
                    found.append(path)
        except OSError:
            continue
    return found


def read_outcome(run, folder):
    outcome = Outcome()
    log, record = folder / f"{run.key}.log", folder / f"{run.key}.json"
    if not log.is_file() or not record.is_file():
        outcome.absent = f"as {shown(folder)} holds no finished signoff sim {run.name} --corner {run.corner}"
        return outcome
    outcome.record = json.loads(record.read_text())
    text = log.read_text(errors="replace")
    outcome.points, faults, missed = parse_output(text, run.name)
    code = outcome.record.get("exit")
    stuck = timestep_logs(folder / run.key)
    if stuck:
        outcome.refused = f"'Timestep too small' in {shown(stuck[0])}"
    elif faults:
        outcome.refused = faults[0]
    elif not outcome.points:
        last = [line for line in text.splitlines() if line.strip()][-1:] or ["no output"]
        outcome.refused = f"signoff sim exited with {code} and printed no figures ({last[0][:200]})"
    elif code != 0 and not missed:
        outcome.refused = f"signoff sim exited with {code}; see {shown(log)}"
    # A missed specification row also ends signoff sim with 1, though the run itself is sound.
    outcome.missed_rows = list(dict.fromkeys(line.split(",")[0] for line in missed))
    return outcome


# Tolerances

@dataclasses.dataclass
class Rule:
    text: str
    limit: float
    unit: str

    def difference(self, normal, half):
        raise NotImplementedError


class Angle(Rule):
    def difference(self, normal, half):
        return (half - normal + 180.0) % 360.0 - 180.0


class Ratio(Rule):
    def difference(self, normal, half):
        if normal <= 0 or half <= 0:
            raise ConvergenceError(f"a swing of {normal:g} or {half:g} has no ratio in dB")
        return 20 * math.log10(half / normal)


class Plain(Rule):
    def __init__(self, text, limit, unit, scale=1.0):
        super().__init__(text, limit, unit)
        self.scale = scale

    def difference(self, normal, half):
        return (half - normal) * self.scale


class Relative(Rule):
    def difference(self, normal, half):
        if normal == 0:
            return 0.0 if half == 0 else math.inf
        return 100.0 * (half - normal) / abs(normal)


def rule(bench, figure):
    """The tolerance of a figure between the two steps, from the unit at the end of its name."""
    if figure.endswith("_deg"):
        return Angle("0.5 deg", 0.5, "deg")
    if figure.endswith("_mvpp") and bench in QUIET_BENCHES:
        return Plain("1 mV", 1.0, "mV")
    if figure.endswith("_mvpp"):
        return Ratio("0.1 dB", 0.1, "dB")
    if figure == "swing_spread_db":
        return Plain("0.1 dB", 0.1, "dB")
    if figure.endswith("_db") and bench in IMAGE_BENCHES:
        return Plain("0.3 dB", 0.3, "dB")
    if figure.endswith("_v"):
        return Plain("5 mV", 5.0, "mV", scale=1000.0)
    if figure.endswith("_mw"):
        return Relative("1 %", 1.0, "%")
    if figure.endswith("_mv"):
        return Plain("1 mV", 1.0, "mV")
    raise ConvergenceError(f"{bench}.{figure}: no tolerance is set for this figure's unit in tools/convergence.py")


@dataclasses.dataclass
class Row:
    figure: str
    normal: float = None
    half: float = None
    difference: str = ""
    tolerance: str = ""
    holds: bool = False
    problem: str = ""


def compare(bench, normal, half):
    """Rows of one point: every figure of either run, with its difference and whether it holds."""
    rows = []
    for figure in list(normal) + [name for name in half if name not in normal]:
        row = Row(figure, normal.get(figure), half.get(figure))
        try:
            tolerance = rule(bench, figure)
        except ConvergenceError as error:
            row.problem = str(error)
            row.tolerance = "no rule"
            rows.append(row)
            continue
        row.tolerance = tolerance.text
        if figure not in half:
            row.problem = f"{bench}.{figure} is missing from the half-step run"
        elif figure not in normal:
            row.problem = f"{bench}.{figure} is missing from the run at the bench's step"
        elif row.normal is None or row.half is None:
            row.problem = f"{bench}.{figure} has no value"
        else:
            try:
                value = tolerance.difference(row.normal, row.half)
            except ConvergenceError as error:
                row.problem = f"{bench}.{figure}: {error}"
            else:
                row.difference = f"{value:+.3f} {tolerance.unit}"
                row.holds = abs(value) <= tolerance.limit * (1 + 1e-9)
        rows.append(row)
    return rows


# The record

def step_text(word):
    match = NUMBER.fullmatch(word)
    return f"{float(match[1]):g} {match[2].lower()}s" if match else word


def steps_text(steps, half=False):
    words = [step_text(halve(step) if half else step) for step in steps]
    return " and ".join(words) if words else "unknown"


def number(value):
    return "none" if value is None else f"{value:.5g}"


def paragraph(text):
    # Literals are kept on one line.
    text = re.sub(r"``[^`]*``", lambda match: match[0].replace(" ", "\0"), text)
    return [line.replace("\0", " ") for line in textwrap.wrap(text, 100, break_on_hyphens=False)] + [""]


def table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [headers] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def where_text(point):
    """'tt flo_ghz=29.5' as 'tt and 29.5 GHz'."""
    words = point.split()
    conditions = [f"{word.split('=', 1)[1]} GHz" if word.startswith("flo_ghz=") else word for word in words[1:]]
    return " and ".join(words[:1] + conditions)


def words_list(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1] if names else ""


def plan_text(results):
    """Where the benches run, in a sentence: the usual corner first, then the exceptions."""
    corners = {result["bench"].name: PLAN.get(result["bench"].name, (("tt",), ()))[0] for result in results}
    if not corners:
        return ""
    usual = max(set(corners.values()), key=list(corners.values()).count)
    others = [f"{name} at {words_list(found)}" for name, found in corners.items() if found != usual]
    text = f"Every bench runs at {words_list(usual)}" + (f", except {'; '.join(others)}" if others else "")
    at = {}
    for name in corners:
        extra = PLAN.get(name, ((), ()))[1]
        for option, value in zip(extra, extra[1:]):
            if option == "--at":
                at.setdefault(value, []).append(name)
    for value, names in at.items():
        key, _, amount = value.partition("=")
        text += f", and {words_list(names)} at {amount + ' GHz' if key == 'flo_ghz' else value}"
    return text + "."


def method_text(methods):
    configs = words_list(methods)
    if all(method == "trap" for method in methods.values()):
        return f"the trapezoidal rule (method=trap in the [spice] options of {configs})"
    return "the methods " + ", ".join(f"{method} in {config}" for config, method in methods.items())


def document(results, skipped, methods, partial):
    """The text of doc/convergence.rst."""
    records = [outcome.record for result in results for outcome in result["outcomes"] if outcome.record]
    heads = sorted({record.get("commit", "unknown") for record in records})
    changed = sorted({name for record in records for name in record.get("changed", [])})
    dates = sorted(record["started"][:10] for record in records if record.get("started"))
    steps = [step for result in results for step in result["bench"].steps[:1]]
    common = max(set(steps), key=steps.count) if steps else "0.75p"

    lines = [".. Generated by tools/convergence.py (make convergence). Do not edit by hand.", ""]
    lines += heading("Transient step convergence", "=")
    lines += paragraph(
        f"Every chain bench integrates with {method_text(methods)} at the largest step written in its own "
        f"deck's tran lines, {step_text(common)} for most of them. Gear damps the tank, whose loaded Q is 5 to 8, "
        "and read the arc at 29.5 GHz 4 deg low at a 1 ps step. This record checks that the trap step of each "
        "bench is short enough.")
    lines += paragraph(
        "A step counts as converged when every figure that a bench prints stays within its tolerance of the "
        "same bench run at half the step. The half-step run simulates a copy of the bench's deck in which the "
        "step and the largest step of every tran line are halved (the supply ramps of the stress bench too), "
        f"and the model bench is given half its --step-ps and, as its chain reference, the halved copy of the codes deck. {plan_text(results)} The tolerance is set by the "
        "unit at the end of the figure's name.")
    lines += table(["Figure", "Tolerance", "Difference"], [
        ["phase (``_deg``)", "0.5 deg", "half-step less normal, wrapped to plus or minus 180 deg"],
        ["swing (``_mvpp``)", "0.1 dB", "20 log10 of half-step over normal"],
        ["image rejection (``_db`` of irr and irr_drive)", "0.3 dB", "half-step less normal"],
        ["swing spread (``swing_spread_db``)", "0.1 dB", "half-step less normal"],
        ["device stress (``_v``)", "5 mV", "half-step less normal"],
        ["power (``_mw``)", "1 %", "half-step less normal, over normal"],
        ["quiet output (``_mv``, and ``_mvpp`` of the quiet bench)", "1 mV", "half-step less normal"],
    ])
    lines += paragraph(
        "The quiet bench's swing is a few microvolts, so a ratio in dB would mean nothing there and it is held "
        "to 1 mV instead. A figure with any other unit has no tolerance, and it fails the record until a rule "
        "is added to tools/convergence.py.")

    when = "on " + dates[0] if dates and dates[0] == dates[-1] else f"from {dates[0]} to {dates[-1]}" if dates else ""
    if heads:
        text = f"The runs below are of commit {', '.join(heads)}" + (f", started {when}" if when else "") + "."
        if changed:
            folders = dict.fromkeys(name.split("/")[0] + "/" for name in changed)
            text += f" The working tree held uncommitted changes under {words_list(folders)}."
    else:
        text = "No run was found."
    if partial:
        text += f" This record was made for {words_list(result['bench'].name for result in results)} only."
    minutes = sum(record.get("minutes", 0) for record in records)
    if records:
        text += f" Its {len(records)} runs took {minutes:.0f} minutes of wall time added up."
    text += " The record is made again with ``make convergence``."
    lines += paragraph(text)

    lines += heading("Summary", "-")
    lines += table(["Bench", "Step", "Corners", "Result"],
                   [[result["bench"].name, steps_text(result["bench"].steps),
                     ", ".join(PLAN.get(result["bench"].name, (("tt",), ()))[0]), result["verdict"]] for result in results])
    failing = [result["bench"].name for result in results if result["verdict"] != "holds"]
    if failing:
        lines += paragraph(f"The step is not shown to be converged for {words_list(failing)}. Each section "
                           "below says which figure moved too far, or why a run is missing.")
    else:
        lines += paragraph("Every figure of every bench holds its tolerance at half the step.")
    if skipped:
        several = len(skipped) > 1
        lines += paragraph(f"The {'benches' if several else 'bench'} {words_list(skipped)} "
                           f"{'have' if several else 'has'} no transient deck to halve and "
                           f"{'are' if several else 'is'} not part of the record.")

    for result in results:
        bench = result["bench"]
        lines += heading(bench.name, "-")
        if result["missed"]:
            lines += paragraph(f"Not run: {result['missed']}.")
            continue
        step, half = steps_text(bench.steps), steps_text(bench.steps, half=True)
        points = result["points"]
        if points:
            lines += paragraph(f"At {words_list(where_text(point) for point in points)}, {step} against {half}.")
        for text in result["absent"]:
            lines += paragraph(f"Not run: {text}.")
        for text in result["refused"]:
            lines += paragraph(f"Refused: {text}.")
        for corners in dict.fromkeys(tuple(corners) for corners in result["missed_rows"].values()):
            rows = [row for row, found in result["missed_rows"].items() if tuple(found) == corners]
            lines += paragraph(f"The bench's own {'row' if len(rows) == 1 else 'rows'} {words_list(rows)} "
                               f"{'was' if len(rows) == 1 else 'were'} missed at {words_list(corners)}. That is for "
                               "the sign-off to judge, and the figures are compared all the same.")
        if not points:
            continue
        several = len(points) > 1
        headers = ["Figure"] + ["Where"] * several + [f"At {step}", f"At {half}", "Difference", "Tolerance", "Holds"]
        rows = []
        for point, compared in points.items():
            for row in compared:
                rows.append([f"``{row.figure}``"] + [where_text(point)] * several
                            + [number(row.normal), number(row.half), row.difference or "none", row.tolerance,
                               "yes" if row.holds else "no"])
        lines += table(headers, rows)
        problems = [row.problem for compared in points.values() for row in compared if row.problem]
        if problems:
            lines += paragraph(" ".join(f"{problem[0].upper()}{problem[1:]}." for problem in problems))
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


def judge(bench, outcomes_by_corner):
    """Points compared, runs refused or absent, and the verdict of one bench."""
    result = {"bench": bench, "points": {}, "refused": [], "absent": [], "missed_rows": {}, "missed": bench.missed,
              "outcomes": [], "verdict": "holds"}
    if bench.missed:
        result["verdict"] = "not run"
        return result
    failed = False
    for corner, (normal, half) in outcomes_by_corner.items():
        result["outcomes"] += [normal, half]
        for row in normal.missed_rows:
            result["missed_rows"].setdefault(row, []).append(corner)
        runs = (("the run at the bench's step", normal), ("the half-step run", half))
        result["absent"] += [f"{label} at {corner}, {outcome.absent}" for label, outcome in runs if outcome.absent]
        result["refused"] += [f"{label} at {corner}, {outcome.refused}" for label, outcome in runs if outcome.refused]
        if any(outcome.absent or outcome.refused for _, outcome in runs):
            continue
        for point in list(normal.points) + [point for point in half.points if point not in normal.points]:
            if point not in half.points or point not in normal.points:
                which = "half-step run" if point not in half.points else "run at the bench's step"
                result["refused"].append(f"the {which} printed no figures at {where_text(point)}")
                continue
            compared = compare(bench.name, normal.points[point], half.points[point])
            result["points"][point] = compared
            failed |= not all(row.holds for row in compared)
    if result["refused"]:
        result["verdict"] = "refused"
    elif result["absent"]:
        result["verdict"] = "not run"
    elif failed:
        count = sum(not row.holds for compared in result["points"].values() for row in compared)
        total = sum(len(compared) for compared in result["points"].values())
        result["verdict"] = f"{count} of {total} figures outside"
    return result


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--benches", help="benches to run, with commas between them (default every bench of the record)")
    options.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (default 4)")
    options.add_argument("--from-runs", action="store_true", help="write the document from the runs already made")
    options.add_argument("--work", default="build/convergence", help="folder for the copies, configurations and runs")
    options.add_argument("--doc", default="doc/convergence.rst", help="the document to write")
    args = options.parse_args(argv)
    chosen = [name.strip() for name in args.benches.split(",") if name.strip()] if args.benches else []
    work = (ROOT / args.work).resolve()
    runs_folder = work / "runs"
    if args.jobs < 1:
        note("error: --jobs must be at least 1")
        return 2

    try:
        benches, skipped = load_benches(chosen)
        for bench in list(benches):
            if not bench.missed:
                try:
                    prepare(bench, work, args.jobs)
                except ConvergenceError as error:
                    bench.missed = str(error)
            # A bench outside the plan joins the record only where its deck can be halved.
            if bench.missed and bench.name not in PLAN:
                benches.remove(bench)
                skipped.append(bench.name)
        configs = write_configs(benches, work)
        for path in configs.values():
            validate(path)
        runs = planned_runs(benches, configs)
        if not args.from_runs:
            simulate(runs, runs_folder, args.jobs)
    except (ConvergenceError, OSError, tomllib.TOMLDecodeError) as error:
        note(f"error: {error}")
        return 2
    except KeyboardInterrupt:
        note("stopped")
        return 130

    results = []
    for bench in benches:
        pairs = {}
        for run in runs:
            if run.bench is bench:
                pairs.setdefault(run.corner, [None, None])[run.half] = read_outcome(run, runs_folder)
        results.append(judge(bench, {corner: tuple(pair) for corner, pair in pairs.items()}))

    doc = ROOT / args.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(document(results, skipped, {config: spice_method(config) for config in CONFIGS}, bool(chosen)))

    status = 0
    for result in results:
        name = result["bench"].name
        for text in [result["missed"]] * bool(result["missed"]) + result["absent"] + result["refused"]:
            note(f"{name}: error: {text}")
        for compared in result["points"].values():
            for row in compared:
                if row.problem:
                    note(f"{name}: error: {row.problem}")
                elif not row.holds:
                    note(f"{name}: {row.figure} moved {row.difference}, more than {row.tolerance}")
        status |= result["verdict"] != "holds"
        note(f"{name}: {result['verdict']}")
    note(f"wrote {shown(doc)}")
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
