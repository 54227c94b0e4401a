#!/usr/bin/env python3
"""A bench deck run as several ngspice processes side by side, each on a share of its states.

A state ends at its wrdata. Each state is led by the alterparam values in force where it
stood in the deck, so it runs exactly as in one run of the whole deck.

Parts run with the KLU solver, which takes about 60% of the default sparse solver's time on the
extracted chain and gives the same waveforms within 2 uV. Its own operating point fails on some
states: a singular matrix in its first gmin steps, after which every other fallback fails too. So
the first run of a state tries dynamic gmin stepping alone, and a state that fails there has its
operating point found alone by the sparse solver and written with wrnodev, and runs again under KLU
from those nodesets, in a deck of its own parsed once, with Newton first: it starts at the solution
and ends in a few iterations. The nodesets only start the operating point, which is solved again in
full. A state that fails that way too runs whole with the sparse solver. Only the last run of a
state must be clean. rshunt (1 Tohm from every node to ground, at most 3.3 pA a node) is given to
every run, so a state reads the same either way. The reruns are urgent in the machine-wide pool of
slots, because they end their bench.

With --share, a deck run with the same header, netlist, deck text and this script gives the same
files, so its files are kept in build/shared under a digest of those inputs, and a later run of
the same inputs copies them instead of simulating again. The model bench's chain reference is the
codes deck at the typical corner, which the codes bench runs too: whichever of the two takes the
digest's lock first simulates, and the other waits for the lock and copies the files, each checked
against the digest of its content that was written with it.
"""

import argparse
import concurrent.futures
import fcntl
import hashlib
import json
import os
import shutil
import re
import subprocess
import sys
import time

import slots

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# control commands that may stand before the first state and are kept in every part
PREAMBLE = {"set", "unset", "save", "option", "echo"}
# a state ends with the file that it writes
WRITES = {"wrdata", "write"}
LOOPS = {"repeat", "while", "dowhile", "if", "goto", "label", "break", "continue"}
# a reset and its operating point, in timepoints of a transient
RESET_COST = 350

FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|"
    r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"^Too (few|many) parameters for subcircuit|^Warning from checkvalid|^Warning: (upper|lower) limit|"
    r"^Note: Transient op started", re.M)
# solver lines after the header: KLU first, the sparse solver for the operating point of a state
# that failed under it and for a state that fails from nodesets too. KLU's relative pivot threshold
# 1e-5 (ngspice's default is 1e-3) let 5 of 5 states that had failed find their operating point in
# scratch runs, and left 4 of the 32 codes at typical failing where 9 had.
FAST = [".options klu rshunt=1e12 pivrel=1e-5 srcsteps=0"]
SURE = [".options sparse rshunt=1e12"]
# The first KLU run of a state gives up when dynamic gmin stepping fails: under KLU the later
# fallbacks (true gmin stepping, source stepping, the transient operating point) have never found
# the operating point after it, and cost three times as long as the failed stepping itself.
FAST_CONTROL = ["set dyngmin", "optran 0 1 0 0 0 0"]
# A run from nodesets tries Newton first, which the sign-off options skip (noopiter) for a cold start.
SEEDED = [".options noopiter=0"]
# wrnodev's output and the nodesets made of it; names that no measurement's file pattern matches
SEED_OUT = "{bench}_seed{index}.op"
SEED_DECK = "{bench}_seed{index}.nodeset"
# echoed around each state, so that its lines of the log can be told apart
MARK = "parts_state"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PartsError(Exception):
    """A deck that cannot be cut into parts, or a part that failed."""


def note(message):
    print(f"parts: {message}", file=sys.stderr)


# Deck text

def deck_lines(path, seen=()):
    """Lines of a deck and of the files that it includes, without comments, continuations or .end."""
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    raw = text.split("\n")
    if not seen:
        raw = raw[1:]
    joined = []
    for line in raw:
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    for line in joined:
        match = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            target = os.path.normpath(os.path.join(os.path.dirname(path), os.path.expandvars(match[1])))
            if target not in seen:
                yield from deck_lines(target, (*seen, path))
        elif line.lower() != ".end":
            yield line


def defined_cells(path):
    with open(path) as handle:
        return {words[1].lower() for words in (line.split() for line in handle)
                if len(words) > 1 and words[0].lower() == ".subckt"}


def split_deck(lines, cells):
    """Netlist lines less the subcircuits that the netlist file defines, and the control lines."""
    netlist, control = [], []
    inside, in_control = [], False
    for line in lines:
        words = line.split()
        first = words[0].lower()
        if first == ".control":
            in_control = True
        elif first == ".endc":
            in_control = False
        elif in_control:
            control.append(line)
        else:
            if first == ".subckt":
                inside.append(words[1].lower())
            if not any(name in cells for name in inside):
                netlist.append(line)
            if first == ".ends" and inside:
                inside.pop()
    return netlist, control


def unroll(control):
    """foreach loops written out, with $name and {$name} replaced by each value."""
    out, index = [], 0
    while index < len(control):
        words = control[index].split()
        first = words[0].lower()
        if first in LOOPS:
            raise PartsError(f"'{control[index]}': only foreach loops can be cut into parts")
        if first != "foreach":
            out.append(control[index])
            index += 1
            continue
        depth, end = 1, index + 1
        while end < len(control):
            head = control[end].split()[0].lower()
            depth += (head == "foreach") - (head == "end")
            if depth == 0:
                break
            end += 1
        if depth:
            raise PartsError(f"'{control[index]}' has no end")
        name, values = words[1], words[2:]
        body = unroll(control[index + 1:end])
        pattern = re.compile(r"\{\$" + re.escape(name) + r"\}|\$" + re.escape(name) + r"\b")
        for value in values:
            out += [pattern.sub(value, line) for line in body]
        index = end + 1
    return out


def states(control):
    """(preamble, [(state lines, alterparam lines in force before them)])."""
    preamble, found, current, params = [], [], [], {}
    before = dict(params)
    for line in control:
        first = line.split()[0].lower()
        if not found and not current and first in PREAMBLE:
            preamble.append(line)
            continue
        if first == "alter":
            raise PartsError(f"'{line}': alter carries state from one state to the next; use alterparam")
        current.append(line)
        if first == "alterparam":
            name = line.split(None, 1)[1].split("=")[0].strip().lower()
            params[name] = line
        if first in WRITES:
            found.append((current, list(before.values())))
            current, before = [], dict(params)
    if current:
        if not found:
            raise PartsError("the .control block writes no file")
        found[-1][0].extend(current)
    return preamble, found


def seconds(word):
    match = re.fullmatch(r"([-+.\deE]+)(meg|[fpnumkg])?s?", word.lower())
    if not match:
        raise PartsError(f"'{word}' is not a time")
    return float(match[1]) * UNITS.get(match[2] or "", 1.0)


def cost(lines):
    """Timepoints that a state's transients take, at least, and its resets."""
    total = 0.0
    for line in lines:
        words = line.split()
        if words[0].lower() == "reset":
            total += RESET_COST
        elif words[0].lower() == "tran":
            numbers = [word for word in words[1:] if word.lower() != "uic"]
            step, stop = seconds(numbers[0]), seconds(numbers[1])
            largest = seconds(numbers[3]) if len(numbers) > 3 else step
            total += stop / largest
    return total


def share(found, parts):
    """States dealt to parts, the dearest first to the part with least so far; each part keeps the deck's order."""
    loads = [[0.0, []] for _ in range(min(parts, len(found)))]
    for index in sorted(range(len(found)), key=lambda number: -cost(found[number][0])):
        lightest = min(loads, key=lambda load: load[0])
        lightest[0] += cost(found[index][0])
        lightest[1].append(index)
    return [sorted(load[1]) for load in loads]


def header_params(path):
    with open(path) as handle:
        return [line.strip() for line in handle if line.lower().startswith(".param")]


def write_part(folder, name, title, netlist, params, preamble, chosen, solver=()):
    """A part deck; chosen is [(index, (state lines, alterparam lines))], each state echoed between marks."""
    lines = [f"{title} (part {name})", f".include {os.environ['SIGNOFF_HEADER']}", *solver,
             f".include {os.environ['SIGNOFF_NETLIST']}", *netlist]
    # The last .param wins, so the corner's and the row's values are given again after the deck's defaults.
    lines += params
    lines += [".param " + " ".join(f"parts_spare{number}=0" for number in range(100))]
    lines += [".control", *preamble]
    for index, (state, before) in chosen:
        lines += [f"echo {MARK} {index} begin", *before, *state, f"echo {MARK} {index} end"]
    lines += [".endc", ".end", ""]
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path


# Runs

def run_part(folder, deck, urgent=False):
    log = deck[:-3] + ".log"
    with slots.slot(urgent), open(log, "w") as handle:
        started = time.monotonic()
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", os.path.basename(deck)], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(log, errors="replace") as handle:
        text = handle.read()
    return process.returncode, text, usage.ru_utime + usage.ru_stime, time.monotonic() - started


def check(name, code, text):
    if code != 0:
        raise PartsError(f"{name}: ngspice exited with {code}, see {name}.log")
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise PartsError(f"{name}.log: {line[:200]}")
    check_temperature(name, text)


def check_temperature(name, text):
    wanted = os.environ.get("SIGNOFF_TEMP")
    ran = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not ran:
        raise PartsError(f"{name}.log: no analysis ran")
    if wanted and any(abs(value - float(wanted)) > 0.01 for value in ran):
        raise PartsError(f"{name}.log: ran at {sorted(ran)} C, not {wanted} C")


def state_logs(text):
    """({state index: its lines of the log}, the lines before the first state).

    A state's lines run from its begin mark to the next begin mark or the end of the log, so what
    ngspice prints after a state (an error on leaving a failed one) counts against it. A state
    whose end mark is missing is not in the map.
    """
    found, outside, current, ended, lines = {}, [], None, False, []

    def close():
        if current is not None and ended:
            found[current] = "\n".join(lines)

    for line in text.split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == MARK and words[2] in ("begin", "end"):
            if words[2] == "begin":
                close()
                current, ended, lines = int(words[1]), False, []
            elif current == int(words[1]):
                ended = True
            continue
        (lines if current is not None else outside).append(line)
    close()
    return found, "\n".join(outside)


def failed_states(name, indices, text):
    """States of a part that must run again: any whose end mark is missing or whose lines show a failure.

    A failure before the first state (the deck itself) fails the part, and the states that ended
    clean must have run at the corner's temperature.
    """
    logs, outside = state_logs(text)
    match = FAILURE.search(outside)
    if match:
        line = outside[outside.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip()
        raise PartsError(f"{name}.log, before its first state: {line[:200]}")
    failed = [index for index in indices if index not in logs or FAILURE.search(logs[index])]
    clean = [logs[index] for index in indices if index not in failed]
    if clean:
        check_temperature(name, "\n".join(clean))
    return failed


# Reruns from nodesets

def seed_lines(state, path):
    """A state's lines up to its transient, then its operating point written to path."""
    lines = []
    for line in state:
        if line.split()[0].lower() == "tran":
            return lines + ["op", f"wrnodev {path}"]
        lines.append(line)
    raise PartsError(f"a state without a transient: '{state[0]}'")


def inline(state, before):
    """(.param lines, control lines) of a state in a deck of its own: the alterparam values in force
    at its transient become .param lines, which stand after every other .param and so win, and the
    reset that would parse the deck again goes. The deck is then parsed once."""
    params, lines, ran = [], [], False
    for line in [*before, *state]:
        first = line.split()[0].lower()
        if not ran and first == "alterparam":
            params.append(".param " + line.split(None, 1)[1].strip())
        elif not ran and first == "reset":
            continue
        else:
            ran = ran or first == "tran"
            lines.append(line)
    return params, lines


def nodesets(source, target):
    """The node voltages that wrnodev wrote (.ic lines) as a deck of .nodeset lines; False if there are none."""
    if not os.path.exists(source):
        return False
    with open(source) as handle:
        found = [".nodeset " + line[4:].strip() for line in handle if line.startswith(".ic ")]
    if not found:
        return False
    with open(target, "w") as handle:
        handle.write("\n".join(["* nodesets from the sparse solver's operating point", *found, ""]))
    return True


def run_decks(folder, decks, jobs, urgent):
    """[(name, deck, indices)] run side by side: [(name, indices, code, text)], with a line of CPU each."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs or len(decks)) as pool:
        done = list(pool.map(lambda part: run_part(folder, part[1], urgent), decks))
    for (name, _, indices), (_, _, cpu, wall) in zip(decks, done):
        note(f"{name}: {len(indices)} states, {cpu:.0f} s of CPU, {wall:.0f} s")
    return [(name, indices, code, text) for (name, _, indices), (code, text, _, _) in zip(decks, done)]


def run_seeded(folder, bench, title, netlist, params, preamble, found, parts, jobs):
    """The given states from nodesets of their sparse operating points, under KLU; the states that still fail."""
    seeds = [(index, (seed_lines(state, SEED_OUT.format(bench=bench, index=index)), before))
             for index, (state, before) in found]
    common = (folder, bench, title, netlist, params, preamble)
    ready = []
    for name, indices, _, text in run_parts(*common, seeds, parts, jobs, SURE, "_seed", True):
        failed = failed_states(name, indices, text)
        for index in indices:
            if index not in failed and nodesets(os.path.join(folder, SEED_OUT.format(bench=bench, index=index)),
                                                os.path.join(folder, SEED_DECK.format(bench=bench, index=index))):
                ready.append(index)
    decks = []
    chosen = dict(found)
    for index in sorted(ready):
        name = f"{bench}_state{index}"
        solver = [*FAST, *SEEDED, f".include {os.path.join(folder, SEED_DECK.format(bench=bench, index=index))}"]
        values, lines = inline(*chosen[index])
        decks.append((name, write_part(folder, name, title, netlist, params + values, preamble, [(index, (lines, []))],
                                       solver), [index]))
    still = [index for index, _ in found if index not in ready]
    if decks:
        for name, indices, _, text in run_decks(folder, decks, jobs, True):
            still += failed_states(name, indices, text)
    return sorted(still)


def run_parts(folder, bench, title, netlist, params, preamble, found, parts, jobs, solver, suffix, urgent,
              control=()):
    """Parts of the chosen states run side by side: [(name, indices, code, text)], with a line of CPU each.
    control lines stand after the deck's own preamble."""
    decks = []
    for number, chosen in enumerate(share([state for _, state in found], max(1, parts)), 1):
        name = f"{bench}_part{number}{suffix}"
        picked = [found[index] for index in chosen]
        decks.append((name, write_part(folder, name, title, netlist, params, [*preamble, *control], picked, solver),
                      [index for index, _ in picked]))
    return run_decks(folder, decks, jobs, urgent)


# Shared results

SHARED = os.path.join(ROOT, "build", "shared")


def inputs_digest(lines):
    """Digest of all that a run's files follow from: the header, the netlist less its comment lines,
    the deck's lines with their includes, the ngspice start-up file and this script."""
    digest = hashlib.sha256()
    paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.path.abspath(__file__)]
    init = os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit")
    paths += [init] if os.environ.get("SPICE_USERINIT_DIR") and os.path.exists(init) else []
    for path in paths:
        with open(path, errors="replace") as handle:
            text = handle.read()
        if path == os.environ["SIGNOFF_NETLIST"]:
            text = "\n".join(line for line in text.split("\n") if not line.startswith("*"))
        digest.update(text.encode() + b"\0")
    digest.update("\n".join(lines).encode())
    return digest.hexdigest()


def written_files(found):
    """The files that the states write, by name, in the deck's order."""
    names = []
    for state, _ in found:
        for line in state:
            words = line.split()
            if words[0].lower() in WRITES and len(words) > 1:
                names.append(words[1])
    return names


def file_digest(path):
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def take_shared(key, names, folder):
    """Copy a kept run's files into folder; False where there is none or a file differs from its digest."""
    manifest = os.path.join(SHARED, key, "files.json")
    if not os.path.exists(manifest):
        return False
    with open(manifest) as handle:
        kept = json.load(handle)
    if sorted(kept) != sorted(names):
        return False
    for name in names:
        source = os.path.join(SHARED, key, name)
        if not os.path.exists(source) or file_digest(source) != kept[name]:
            return False
    for name in names:
        shutil.copyfile(os.path.join(SHARED, key, name), os.path.join(folder, name))
    return True


def keep_shared(key, names, folder):
    target = os.path.join(SHARED, key)
    shutil.rmtree(target, ignore_errors=True)
    os.makedirs(target)
    kept = {}
    for name in names:
        shutil.copyfile(os.path.join(folder, name), os.path.join(target, name))
        kept[name] = file_digest(os.path.join(target, name))
    with open(os.path.join(target, "files.json"), "w") as handle:
        json.dump(kept, handle, indent=1)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    options.add_argument("deck", help="the bench deck, from the project's root")
    options.add_argument("--parts", type=int, default=4, help="ngspice processes, one a part (default 4)")
    options.add_argument("--jobs", type=int, default=int(os.environ.get("PARTS_JOBS", 0)) or None,
                         help="parts run at once (default every part, or PARTS_JOBS)")
    options.add_argument("--urgent", action="store_true",
                         help="take freed ngspice slots before other benches (for a bench that sign-off starts late)")
    options.add_argument("--share", action="store_true",
                         help="keep the files in build/shared, or take them from there, for a run of the same inputs")
    args = options.parse_args(argv)
    for variable in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(variable):
            note(f"{variable} is not set")
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    bench = os.path.splitext(os.path.basename(args.deck))[0]

    try:
        with open(args.deck) as handle:
            title = handle.readline().strip()
        netlist, control = split_deck(list(deck_lines(args.deck)), defined_cells(os.environ["SIGNOFF_NETLIST"]))
        preamble, found = states(unroll(control))
        if args.share:
            names = written_files(found)
            key = inputs_digest([title, *netlist, ".control", *preamble, *(line for state, _ in found for line in state)])
            os.makedirs(SHARED, exist_ok=True)
            # held until the process ends: a run of the same inputs waits here, and no slot is held meanwhile
            lock = open(os.path.join(SHARED, f"{key}.lock"), "w")
            fcntl.flock(lock, fcntl.LOCK_EX)
            if take_shared(key, names, folder):
                note(f"{len(names)} files of a run of the same inputs taken from build/shared/{key[:16]}, 0 s of CPU")
                return 0
        found = list(enumerate(found))
        common = (folder, bench, title, netlist, header_params(os.environ["SIGNOFF_HEADER"]), preamble)
        again = []
        for name, indices, _, text in run_parts(*common, found, args.parts, args.jobs, FAST, "", args.urgent,
                                                FAST_CONTROL):
            failed = failed_states(name, indices, text)
            if failed:
                note(f"{name}: states {failed} run again under KLU from their sparse operating points")
            again += failed
        if again:
            again = run_seeded(*common, [found[index] for index in sorted(again)], args.parts, args.jobs)
        if again:
            note(f"states {again} run again with the sparse solver")
            for name, _, code, text in run_parts(*common, [found[index] for index in again],
                                                 args.parts, args.jobs, SURE, "_sparse", True):
                check(name, code, text)
        if args.share:
            keep_shared(key, names, folder)
    except (PartsError, OSError) as error:
        note(str(error))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
