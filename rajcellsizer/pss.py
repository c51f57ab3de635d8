import math
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rajcellsizer import raw, spice

TOLERANCE = 1e-4
MOST_ITERATIONS = 20
# Newton's updates shrink F near a periodic state; F grown at this many
# updates running means the iterate is moving away from one, and each further
# update costs a whole run of the copies
DIVERGING_UPDATES = 3
PERTURBATION = 1e-3
# Newton steps are cut to this size, as SPICE limits its junction steps, so
# that one update moves no node by much more than half the supply.
LARGEST_STEP = 1.0
# points of one period kept for the plot and the comparison with a long run
POINTS_PER_PERIOD = 100
COPY = "pss_copy"
COPY_PREFIX = "xpss"
RAW = "pss.raw"

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
number_text = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?(s)?$", re.IGNORECASE)
initial = re.compile(r"^v\(([^()\s,]+)\)=(\S+)$", re.IGNORECASE)
ANALYSES = (".tran", ".op", ".dc", ".ac", ".noise", ".pz", ".tf", ".sens", ".disto")


class PssError(Exception):
    pass


def spice_number(text, what):
    match = number_text.match(text.strip())
    if not match:
        raise PssError(f"{what} {text!r} is not a number")
    value = float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise PssError(f"{what} {text!r} is not a finite number")
    return value


def period_of(text):
    value = spice_number(text, "the period")
    if value <= 0:
        raise PssError(f"the period {text!r} is not a positive time")
    return value


# deck

@dataclass
class Deck:
    title: str
    top: list
    elements: list
    definitions: list
    states: list
    start: np.ndarray


def statements(text):
    """Lines of a deck with their continuation lines joined, after the title."""
    lines = text.splitlines()
    if not lines:
        raise PssError("the netlist is empty")
    joined = []
    for line in lines[1:]:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return lines[0], joined


def read_deck(text, source):
    title, lines = statements(text)
    top, elements, definitions, states, start = [], [], [], [], []
    block = None
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if block == "control":
            if word == ".endc":
                block = None
            continue
        if block == "subckt":
            definitions.append(line)
            if word == ".ends":
                block = None
            continue
        if not word or word.startswith("*"):
            continue
        if word == ".control":
            raise PssError(f"{source} has its own .control block; pss writes the analysis")
        if word == ".subckt":
            definitions.append(line)
            block = "subckt"
        elif word in ANALYSES:
            raise PssError(f"{source} has its own analysis line ({word}); pss writes the analysis")
        elif word == ".ic":
            for item in line.split()[1:]:
                match = initial.match(item)
                if not match:
                    raise PssError(f"{source}: {item!r} in .ic is not v(node)=value")
                node = match[1].lower()
                if node in states:
                    raise PssError(f"{source}: the state node {node} is set twice in .ic")
                states.append(node)
                start.append(spice_number(match[2], f"{source}: the start of {node}"))
        elif word == ".end":
            break
        elif word.startswith("."):
            if word == ".param" and re.search(r"\bperiod\s*=", line, re.IGNORECASE):
                raise PssError(f"{source} sets the period itself; pss sets it from --period")
            top.append(line)
        elif word[0].isalpha():
            if word.startswith(COPY_PREFIX):
                raise PssError(f"{source}: the element name {word} is kept for the copies of the circuit")
            elements.append(line)
        else:
            raise PssError(f"{source}: the line {line!r} is not a statement")
    if block == "subckt":
        raise PssError(f"{source}: a .subckt has no .ends")
    if not states:
        raise PssError(f"{source} names no state nodes: give them, with their start, in an .ic line")
    if not elements:
        raise PssError(f"{source} holds no circuit")
    return Deck(title, top, elements, definitions, states, np.array(start))


def netlist(bench, folder):
    """The bench's ngspice netlist, written by xschem in batch."""
    bench = Path(bench)
    if not bench.is_file():
        raise PssError(f"the bench {bench} does not exist")
    if shutil.which("xschem") is None:
        raise PssError("xschem is not on the PATH")
    folder = Path(folder)
    home = folder / "xschem_home"
    home.mkdir(parents=True, exist_ok=True)
    name = f"{bench.stem}.spice"
    output = folder / name
    output.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "--tcl", "set undo_type memory",
               "-o", str(folder.resolve()), "-N", name, str(bench.resolve())]
    finished = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                              env={**os.environ, "HOME": str(home.resolve())})
    if finished.returncode != 0 or not output.is_file():
        raise PssError(f"xschem could not netlist {bench}: {(finished.stderr or finished.stdout).strip()[-400:]}")
    text = output.read_text(errors="replace")
    if "IS MISSING" in text:
        raise PssError(f"{bench}: a symbol is missing")
    return text


def time_step(period):
    return period / POINTS_PER_PERIOD


def spice_value(value):
    return f"{value:.12g}"


def control(saved, stop, period):
    return [".control", "set num_threads=1", "save " + " ".join(saved),
            f"tran {spice_value(time_step(period) / 10)} {spice_value(stop)} 0 {spice_value(time_step(period))}",
            f"write {RAW}", "quit", ".endc"]


def probe(node, copy=0):
    return f"v({node})" if copy == 0 else f"v({COPY_PREFIX}{copy}.{node})"


def shooting_deck(deck, period, starts):
    """Copy 0 at the top level from starts[0], and one copy of the circuit for each further start."""
    lines = [deck.title, f".param period={spice_value(period)}"] + deck.top + deck.elements
    if len(starts) > 1:
        lines += [f".subckt {COPY}"] + deck.elements + [".ends"]
        lines += [f"{COPY_PREFIX}{copy} {COPY}" for copy in range(1, len(starts))]
    lines += deck.definitions
    for copy, start in enumerate(starts):
        lines.append(".ic " + " ".join(f"{probe(node, copy)}={spice_value(value)}"
                                       for node, value in zip(deck.states, start)))
    saved = [probe(node, copy) for copy in range(len(starts)) for node in deck.states]
    lines += control(saved + measured_nodes(deck), period, period) + [".end"]
    return "\n".join(lines) + "\n"


def transient_deck(deck, period, periods, start):
    lines = [deck.title, f".param period={spice_value(period)}"] + deck.top + deck.elements + deck.definitions
    lines.append(".ic " + " ".join(f"v({node})={spice_value(value)}" for node, value in zip(deck.states, start)))
    lines += control([probe(node) for node in deck.states] + measured_nodes(deck), periods * period, period)
    return "\n".join(lines + [".end"]) + "\n"


def measured_nodes(deck):
    """Nodes that the deck's own .meas lines read, which must be saved with the states."""
    found = []
    for line in deck.top:
        if line.split()[0].lower() == ".meas":
            for node in re.findall(r"\bv\(([^()\s,]+)\)", line, re.IGNORECASE):
                name = f"v({node.lower()})"
                if name not in found and node.lower() not in deck.states:
                    found.append(name)
    return found


# runs

def run(text, folder, name):
    try:
        log = spice.run(text, folder, name)
        vectors = raw.read(Path(folder) / RAW)
    except (spice.SpiceError, raw.RawError) as error:
        raise PssError(str(error)) from None
    return log, vectors


def vector(vectors, name):
    if name not in vectors:
        raise PssError(f"the run saved no vector {name}")
    values = vectors[name]
    if not np.all(np.isfinite(values)):
        raise PssError(f"the vector {name} is not finite at every point")
    return values


def end_states(vectors, deck, copies, period):
    times = vector(vectors, "time")
    if abs(times[-1] - period) > 1e-6 * period:
        raise PssError(f"the run ends at {times[-1]:g} s, not at the period {period:g} s")
    return np.array([[vector(vectors, probe(node, copy))[-1] for node in deck.states] for copy in range(copies)])


def evaluate(deck, period, start, folder, name):
    """x(T) and dx(T)/dx(0) from one period, with one perturbed copy of the circuit for each state."""
    size = len(start)
    starts = [start] + [start + PERTURBATION * np.eye(size)[index] for index in range(size)]
    log, vectors = run(shooting_deck(deck, period, starts), folder, name)
    ends = end_states(vectors, deck, len(starts), period)
    return ends[0], ((ends[1:] - ends[0]) / PERTURBATION).T


# Newton

@dataclass
class Solution:
    state: np.ndarray
    residual: np.ndarray
    jacobian: np.ndarray
    multipliers: np.ndarray
    iterations: int
    evaluations: int
    history: list


def multipliers_of(jacobian):
    values = np.linalg.eigvals(jacobian)
    return values[np.lexsort((values.imag, values.real, -np.abs(values)))]


def limited(step):
    largest = float(np.max(np.abs(step))) if len(step) else 0.0
    return step * (LARGEST_STEP / largest) if largest > LARGEST_STEP else step


def newton(shoot, start, tolerance=TOLERANCE, most=MOST_ITERATIONS):
    """Shooting-Newton on F(x) = x(T) - x(0). shoot(x, iteration) returns x(T) and dx(T)/dx(0); at most
    `most` Newton updates are made."""
    state = np.array(start, dtype=float)
    history = []
    for iteration in range(most + 1):
        end, jacobian = shoot(state, iteration)
        residual = end - state
        largest = float(np.max(np.abs(residual)))
        if not math.isfinite(largest) or not np.all(np.isfinite(jacobian)):
            raise PssError(f"no periodic state: iteration {iteration} gave a value that is not finite")
        history.append(largest)
        recent = history[-DIVERGING_UPDATES - 1:]
        if len(recent) > DIVERGING_UPDATES and all(later > earlier for earlier, later in zip(recent, recent[1:])):
            raise PssError(f"no periodic state: the largest component of F grew at {DIVERGING_UPDATES} updates "
                           f"running, to {largest * 1e3:.4g} mV at iteration {iteration}")
        if largest < tolerance:
            multipliers = multipliers_of(jacobian)
            if np.max(np.abs(multipliers)) >= 1:
                raise PssError(f"no stable periodic state: a Floquet multiplier has magnitude "
                               f"{np.max(np.abs(multipliers)):.4f}, at or above 1")
            return Solution(state, residual, jacobian, multipliers, iteration, iteration + 1, history)
        if iteration == most:
            break
        try:
            step = np.linalg.solve(jacobian - np.eye(len(state)), -residual)
        except np.linalg.LinAlgError:
            raise PssError(f"no periodic state: J - I is singular at iteration {iteration}, so a multiplier "
                           f"is 1") from None
        state = state + limited(step)
    raise PssError(f"no periodic state after {most} iterations: the largest component of F is "
                   f"{history[-1] * 1e3:.4g} mV, above {tolerance * 1e3:g} mV")


# result

@dataclass
class Result:
    bench: Path
    period: float
    states: list
    start: np.ndarray
    solution: Solution
    copies: int
    seconds: float
    figures: dict
    times: np.ndarray
    waves: dict
    settled: np.ndarray
    condition: list
    files: dict = field(default_factory=dict)

    @property
    def periods(self):
        return self.solution.evaluations * self.copies + SETTLING_PERIODS


# The periodic state is run on for two periods in a deck of one copy. The
# second period is the waveform reported: its time steps carry a whole
# period's history, as those of a long run do, and at the fast edges two runs
# of the same period with different step histories differ by about 1 mV.
SETTLING_PERIODS = 2


def shoot_bench(bench, period, folder):
    folder = Path(folder)
    deck = read_deck(netlist(bench, folder), str(bench))
    runs = folder / "runs"

    def shoot(state, iteration):
        try:
            return evaluate(deck, period, state, runs, f"iteration{iteration:02d}")
        except PssError as error:
            raise PssError(f"no periodic state: the run of iteration {iteration} failed: {error}") from None

    started = time.monotonic()
    solution = newton(shoot, deck.start)
    log, vectors = transient(deck, period, SETTLING_PERIODS, folder / "settle", "settle", solution.state)
    seconds = time.monotonic() - started
    try:
        figures = {name: values[0] for name, values in spice.figures(log, "settle").items()}
    except spice.SpiceError as error:
        raise PssError(str(error)) from None
    times = None
    waves = {}
    for node in deck.states:
        times, waves[node] = last_period(vectors, node, period, SETTLING_PERIODS)
    settled = boundary_states(vectors, deck.states, period, SETTLING_PERIODS)[-1]
    condition_lines = [line for line in deck.top if line.split()[0].lower() in (".lib", ".temp", ".param")]
    return deck, Result(Path(bench), period, deck.states, deck.start, solution, len(deck.states) + 1, seconds,
                        figures, times, waves, settled, condition_lines)


def outputs(folder, bench):
    stem = Path(bench).stem
    return {"report": Path(folder) / f"{stem}.md", "plot": Path(folder) / f"{stem}_sn.png"}


def find(bench, period, folder="build/pss"):
    """The periodic steady state of a bench; a failure leaves no report or plot behind."""
    files = outputs(folder, bench)
    for path in files.values():
        path.unlink(missing_ok=True)
    try:
        deck, result = shoot_bench(bench, period, Path(folder) / Path(bench).stem)
        plot(result, files["plot"])
        files["report"].write_text(report(result, files["plot"].name))
    except BaseException:
        for path in files.values():
            path.unlink(missing_ok=True)
        raise
    result.files = files
    return result


def storage_nodes(states):
    """The cells' storage nodes among the states, the victim's first as the bench lists it."""
    return [node for node in states if node.endswith(".sn")]


def plot(result, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    nodes = storage_nodes(result.states) or result.states
    figure, (every, first) = pyplot.subplots(2, 1, figsize=(7, 6.5), sharex=True)
    scale = 1e6
    for node in nodes:
        every.plot(result.times * scale, result.waves[node], label=node, linewidth=0.9)
    every.set_ylabel("storage node (V)")
    every.set_title(f"{result.bench.name}, periodic steady state, period {result.period * scale:g} us")
    every.legend(fontsize=7)
    first.plot(result.times * scale, result.waves[nodes[0]], color="black", linewidth=0.9)
    first.set_ylabel(f"{nodes[0]} (V)")
    first.set_xlabel("time in the period (us)")
    # the edges of the refresh would hide the decay between refreshes
    low, high = np.percentile(result.waves[nodes[0]], [2, 98])
    margin = max(0.2 * (high - low), 1e-3)
    first.set_ylim(low - margin, high + margin)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def multiplier_text(value):
    if abs(value.imag) < 1e-12:
        return f"{value.real:.4f}"
    return f"{value.real:.4f} {'+' if value.imag >= 0 else '-'} {abs(value.imag):.4f}j"


def report(result, picture):
    solution = result.solution
    largest = np.max(np.abs(solution.multipliers))
    lines = [f"# Periodic steady state of {result.bench.name}", "",
             f"Shooting-Newton over one period of {result.period * 1e6:g} us from the start in the bench's .ic "
             f"line. Each run holds the circuit once from the iterate and once more for each state, perturbed by "
             f"{PERTURBATION * 1e3:g} mV, so that every column of the Jacobian comes from the same time steps. "
             f"The periodic state is then run for {SETTLING_PERIODS} periods in a deck of one copy, and the last "
             f"of them is the waveform shown.", "",
             "| figure | value |", "|---|---|",
             f"| Newton iterations | {solution.iterations} |",
             f"| simulated periods | {result.periods} ({solution.evaluations} runs of {result.copies} copies, "
             f"{SETTLING_PERIODS} to settle) |",
             f"| largest component of F | {np.max(np.abs(solution.residual)) * 1e3:.4g} mV |",
             f"| largest change over the settling periods | "
             f"{np.max(np.abs(result.settled - solution.state)) * 1e3:.4g} mV |",
             f"| largest Floquet multiplier magnitude | {largest:.4f} |",
             f"| run time | {result.seconds:.1f} s |"]
    for name, value in result.figures.items():
        lines.append(f"| {name} (the bench's .meas, V) | {value:.6g} |")
    lines += ["", "| state node | periodic state (V) | start (V) |", "|---|---|---|"]
    for node, value, begun in zip(result.states, solution.state, result.start):
        lines.append(f"| {node} | {value:.5f} | {begun:g} |")
    lines += ["", "Floquet multipliers, the eigenvalues of the monodromy matrix J = dx(T)/dx(0):", "",
              ", ".join(multiplier_text(value) for value in solution.multipliers), "",
              "Largest component of F at each run (mV): "
              + ", ".join(f"{value * 1e3:.4g}" for value in solution.history), "",
              "Condition: " + "; ".join(result.condition), "", f"![storage nodes]({picture})", ""]
    return "\n".join(lines)


# brute force

def transient(deck, period, periods, folder, name="transient", start=None):
    """The log and vectors of a deck of one copy run for a whole number of periods, from the bench's start
    unless another is given."""
    if periods < 1 or int(periods) != periods:
        raise PssError(f"a transient runs a whole number of periods, not {periods}")
    log, vectors = run(transient_deck(deck, period, periods, deck.start if start is None else start), folder, name)
    times = vector(vectors, "time")
    if abs(times[-1] - periods * period) > 1e-6 * period:
        raise PssError(f"the transient ends at {times[-1]:g} s, not after {periods} periods")
    return log, vectors


def last_period(vectors, node, period, periods):
    times = vector(vectors, "time")
    values = vector(vectors, probe(node))
    keep = times >= (periods - 1) * period * (1 - 1e-12)
    return times[keep] - (periods - 1) * period, values[keep]


def largest_difference(times, values, other_times, other_values):
    """The largest difference at the samples of the first waveform, the second interpolated onto them."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    other_times, other_values = np.asarray(other_times, float), np.asarray(other_values, float)
    for label, stamp, wave in (("first", times, values), ("second", other_times, other_values)):
        if len(stamp) < 2 or len(stamp) != len(wave):
            raise PssError(f"the {label} waveform has no two samples or unequal lengths")
        if not (np.all(np.isfinite(stamp)) and np.all(np.isfinite(wave))):
            raise PssError(f"the {label} waveform is not finite")
        if np.any(np.diff(stamp) < 0):
            raise PssError(f"the {label} waveform's time does not rise")
    if times[0] < other_times[0] - 1e-15 or times[-1] > other_times[-1] + 1e-15:
        raise PssError("the second waveform does not cover the first")
    differences = np.abs(values - np.interp(times, other_times, other_values))
    index = int(np.argmax(differences))
    return float(differences[index]), float(times[index])


def boundary_states(vectors, states, period, periods):
    """The state at the start of every period and at the end of the last."""
    times = vector(vectors, "time")
    marks = np.arange(periods + 1) * period
    return np.array([[np.interp(mark, times, vector(vectors, probe(node))) for node in states] for mark in marks])


def deviations(boundaries, periodic):
    """Largest deviation of each period's start from the periodic state."""
    boundaries = np.asarray(boundaries, float)
    periodic = np.asarray(periodic, float)
    if boundaries.ndim != 2 or boundaries.shape[1] != len(periodic) or not np.all(np.isfinite(boundaries)):
        raise PssError("the boundary states do not match the periodic state")
    return np.max(np.abs(boundaries - periodic), axis=1)


def periods_within(distance, bound):
    """The first period count after which the deviation stays below the bound, or None."""
    below = np.asarray(distance) < bound
    for index in range(len(below)):
        if np.all(below[index:]):
            return index
    return None


def contraction(distance, level):
    """Ratio of successive deviations at the first period whose deviation is below the level."""
    distance = np.asarray(distance, float)
    for index in range(len(distance) - 1):
        if 0 < distance[index] < level:
            return float(distance[index + 1] / distance[index]), index
    raise PssError(f"no deviation falls below {level * 1e3:g} mV before the last period")
