# Raw file cross-check

import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

EDGES = "set_chain_edges.raw"
PULSE = "set_chain_pulse.raw"
DECK = "run.sp"
LOG = "run.log"
STAGES = 4
NODES = [f"v(n{index})" for index in range(STAGES + 1)]
PULSE_PS = 200.0
STOP_SLACK = 0.1e-12
SUPPLY_SLACK = 1e-3

# Worst-stage mismatches closer than this, in percentage points, count as a tie
TIE_PCT = 1e-6

REQUIRED_FIELDS = ("Title", "Date", "Plotname", "Flags", "No. Variables", "No. Points")
REPEATED_FIELDS = ("Command", "Option")
COUNT = re.compile(r"\d+")
OPTION = re.compile(r"\w+=\S+")

# ngspice scale factors; letters after a number that start none of these are ignored
SCALES = [("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
          ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18)]
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
ABORTED = re.compile(r"timestep too small|aborted", re.IGNORECASE)

DELAY_FIGURES = [f"{kind}{stage}_ps" for stage in range(1, STAGES + 1) for kind in ("tplh", "tphl")]
LOG_FIGURES = DELAY_FIGURES + ["mismatch_pct", "pulse_width_ps", "pulse_masked"]

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "zora.toml"

# Strike decks name their bench in the title, but signoff puts its own title on run.sp
BENCH = re.compile(r"\bset_strike_n(\d+)_(\d+)\b")
SENSE = re.compile(r"vsense\s+n(\d+)\s+strike\s+0", re.IGNORECASE)
HELD = re.compile(r"vin\s+in\s+0\s+(?:dc\s+)?(\S+)", re.IGNORECASE)

# A noise run ends with v(n4) within this share of the supply of where it started
SETTLE_SHARE = 0.05


class ReaderError(Exception):
    pass


def say(text):
    print(f"raw_reader: {text}", flush=True)


# Read a number with an ngspice scale suffix
def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: '{text}'")
    value = float(match.group(1))
    suffix = match.group(2).lower()
    for prefix, scale in SCALES:
        if suffix.startswith(prefix):
            return value * scale
    return value


# Raw files

@dataclass
class RawFile:
    path: Path
    fields: dict
    names: list
    kinds: list
    data: np.ndarray
    binary: bool

    @property
    def points(self):
        return self.data.shape[0]

    def has(self, name):
        return name.lower() in (known.lower() for known in self.names)

    def vector(self, name):
        for index, known in enumerate(self.names):
            if known.lower() == name.lower():
                return self.data[:, index]
        raise ReaderError(f"{self.path}: no vector {name} (it holds {' '.join(self.names)})")

    @classmethod
    def read(cls, path):
        path = Path(path)
        try:
            content = path.read_bytes()
        except OSError as error:
            raise ReaderError(f"{path}: cannot read: {error.strerror}") from None
        fields, names, kinds, start, binary = read_header(path, content)
        variables = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        if binary:
            data = binary_values(path, content[start:], variables, points)
        else:
            data = ascii_values(path, content[start:], variables, points)
        raw = cls(path, fields, names, kinds, data, binary)
        if names[0].lower() == "time":
            steps = np.diff(raw.data[:, 0])
            if np.any(~(steps > 0)):
                point = int(np.argmax(~(steps > 0))) + 1
                raise ReaderError(f"{path}: time does not increase at point {point}")
        return raw


# Read the header up to Binary: or Values:, returning where the data start
def read_header(path, content):
    fields = {}
    names = []
    kinds = []
    position = 0

    # Take the header line by line up to the data
    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise ReaderError(f"{path}: the header ends before Binary: or Values:")
        line = content[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise ReaderError(f"{path}: garbled header line '{line}'")
        value = value.strip()
        if key in REPEATED_FIELDS:
            continue
        if key == "Variables":
            if value or "Variables" in fields or "No. Variables" not in fields:
                raise ReaderError(f"{path}: Variables: is repeated, carries text or comes before No. Variables")
            names, kinds, position = read_variables(path, content, position, int(fields["No. Variables"]))
            fields[key] = ""
            continue
        if key not in REQUIRED_FIELDS:
            raise ReaderError(f"{path}: unknown header field '{key}'")
        if key in fields:
            raise ReaderError(f"{path}: {key} twice in the header")
        if key in ("No. Variables", "No. Points") and not COUNT.fullmatch(value):
            raise ReaderError(f"{path}: {key} is not a count: '{value}'")
        if key == "No. Variables" and int(value) < 1:
            raise ReaderError(f"{path}: no variables")
        fields[key] = value

    # Check the fields before the data
    missing = [key for key in REQUIRED_FIELDS + ("Variables",) if key not in fields]
    if missing:
        raise ReaderError(f"{path}: the header lacks {', '.join(missing)}")
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        raise ReaderError(f"{path}: complex data are not read")
    if "real" not in flags or any(flag not in ("real", "padded", "unpadded") for flag in flags):
        raise ReaderError(f"{path}: unknown flags '{fields['Flags']}'")
    return fields, names, kinds, position, line == "Binary:"


def read_variables(path, content, position, count):
    names = []
    kinds = []
    for index in range(count):
        end = content.find(b"\n", position)
        if end < 0:
            raise ReaderError(f"{path}: the header ends after {index} of {count} variables")
        line = content[position:end].decode("latin-1")
        position = end + 1
        words = line.split()
        if len(words) < 3 or words[0] != str(index) or not all(OPTION.fullmatch(word) for word in words[3:]):
            raise ReaderError(f"{path}: variable line {index} does not parse: '{line.strip()}'")
        if words[1].lower() in (name.lower() for name in names):
            raise ReaderError(f"{path}: variable {words[1]} twice")
        names.append(words[1])
        kinds.append(words[2])
    return names, kinds, position


def binary_values(path, block, variables, points):
    size = variables * points * 8
    if len(block) < size:
        raise ReaderError(f"{path}: truncated, {len(block)} bytes of data where {points} points of "
                          f"{variables} variables take {size}")
    if len(block) > size:
        raise ReaderError(f"{path}: {len(block) - size} bytes past the {points} points of the header")

    # ngspice writes native doubles, little-endian on every host the kit runs on
    return np.frombuffer(block, dtype="<f8").reshape(points, variables).copy()


def ascii_values(path, block, variables, points):
    if points and not block.endswith(b"\n"):
        raise ReaderError(f"{path}: truncated in its last line")
    words = block.decode("latin-1").split()
    per_point = variables + 1
    if len(words) < per_point * points:
        raise ReaderError(f"{path}: truncated, {len(words) // per_point} whole points of {points}")
    if len(words) > per_point * points:
        raise ReaderError(f"{path}: data past the {points} points of the header")
    data = np.empty((points, variables))
    for point in range(points):
        row = words[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise ReaderError(f"{path}: point {point} is numbered '{row[0]}'")
        try:
            data[point] = [float(word) for word in row[1:]]
        except ValueError:
            raise ReaderError(f"{path}: point {point} holds a value that is not a real number") from None
    return data


# Crossings

# Crossings of a level as (time, 1 rising or -1 falling), counted and interpolated as ngspice's meas does
def crossings(time, values, level):
    above = values[0] >= level
    for index in range(1, len(values)):
        value = values[index]
        if above and value <= level:
            sense = -1
        elif not above and value >= level:
            sense = 1
        else:
            continue
        before = values[index - 1]
        start = time[index - 1]
        if value == before:
            yield time[index], sense
        else:
            yield start + (level - before) * (time[index] - start) / (value - before), sense
        above = not above


def first_crossing(time, values, level, direction, after=-math.inf):
    for moment, sense in crossings(time, values, level):
        if sense == direction and moment > after:
            return moment
    return None


# Index of the worst stage, the first of equals
def worst_stage(mismatches):
    top = max(mismatches)
    return next(index for index, value in enumerate(mismatches) if value >= top - TIE_PCT)


# Decks and logs

def read_text(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise ReaderError(f"{path}: cannot read: {error.strerror}") from None


# Read a deck into lines, with continuation lines joined
def deck_lines(path):
    lines = []
    for line in read_text(path).splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


# Read the stop times of the control block's trans and, in order, the tran that each raw file follows
def read_writes(path):
    inside = False
    trans = []
    written = {}
    for line in deck_lines(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command == ".control":
            inside = True
        elif command == ".endc":
            inside = False
        elif inside and command == "tran":
            if len(words) < 3:
                raise ReaderError(f"{path}: a tran line without a stop time: '{line.strip()}'")
            try:
                trans.append(spice_number(words[2]))
            except ValueError:
                raise ReaderError(f"{path}: cannot read the stop time of '{line.strip()}'") from None
        elif inside and command == "write" and len(words) > 1:
            name = words[1].strip("'\"")
            if name in written:
                raise ReaderError(f"{path}: {name} is written twice")
            written[name] = len(trans) - 1
    return trans, written


# Read the planned stop time of each raw file from the deck as signoff ran it
def read_plan(path):
    trans, written = read_writes(path)
    for order, name in enumerate((EDGES, PULSE)):
        if written.get(name) != order:
            raise ReaderError(f"{path}: no write of {name} after tran {order + 1} of the control block")
    return {EDGES: trans[0], PULSE: trans[1]}


# Read every printed name and its values from ngspice's output, failing on an aborted analysis
def read_printed(path):
    text = read_text(path)
    for line in text.splitlines():
        if ABORTED.search(line):
            raise ReaderError(f"{path}: an analysis aborted: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    return found


# Read the deck's printed figures from ngspice's output
def read_log(path):
    found = read_printed(path)

    # Take each printed figure once
    figures = {}
    for name in LOG_FIGURES:
        figures[name] = log_figure(path, found, name)
    if figures["pulse_masked"] not in (0.0, 1.0):
        raise ReaderError(f"{path}: pulse_masked is {figures['pulse_masked']:g}, neither 0 nor 1")
    if figures["pulse_masked"] == 0.0:
        figures["pulse_distortion_ps"] = log_figure(path, found, "pulse_distortion_ps")
    return figures


def log_figure(path, found, name):
    values = found.get(name, [])
    if len(values) != 1:
        raise ReaderError(f"{path}: {name} printed {len(values)} times")
    try:
        value = float(values[0])
    except ValueError:
        raise ReaderError(f"{path}: cannot read {name} '{values[0]}'") from None
    if not math.isfinite(value):
        raise ReaderError(f"{path}: {name} is {values[0]}")
    return value


def supply(environment):
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise ReaderError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise ReaderError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not math.isfinite(value) or value <= 0:
        raise ReaderError(f"SIGNOFF_VDD is not a supply: '{text}'")
    return value


def nodes(raw, names):
    found = {}
    for name in names:
        values = raw.vector(name)
        if not np.all(np.isfinite(values)):
            raise ReaderError(f"{raw.path}: {name} holds values that are not finite")
        found[name] = values
    return found


# Check that a run reached its planned stop on the supply that signoff set
def check_run(raw, stop, vdd):
    time = raw.vector("time")
    if raw.points < 2 or time[-1] < stop - STOP_SLACK:
        end = time[-1] * 1e9 if raw.points else 0.0
        raise ReaderError(f"{raw.path}: the data stop at {end:.4f} ns, short of the planned {stop * 1e9:.4f} ns")
    if raw.has("v(vpwr)"):
        rail = raw.vector("v(vpwr)")[0]
        if abs(rail - vdd) > SUPPLY_SLACK:
            raise ReaderError(f"{raw.path}: v(vpwr) starts at {rail:.4f} V, not SIGNOFF_VDD {vdd:.4f} V")


# Chain study

@dataclass
class Chain:
    tplh: list
    tphl: list
    mismatches: list
    worst: int
    masked: bool
    width: float
    distortion: float


def stage_delays(raw, half):
    time = raw.vector("time")
    waves = nodes(raw, ["v(in)"] + NODES)
    falls = []
    rises = []
    for name in NODES:
        falls.append(first_crossing(time, waves[name], half, -1))
        rises.append(first_crossing(time, waves[name], half, 1))
        if falls[-1] is None or rises[-1] is None:
            raise ReaderError(f"{raw.path}: {name} does not both fall and rise through {half:.4f} V")

    # Time each stage as the deck's meas lines do, from the first edges of the whole run
    tplh = [(rises[stage] - falls[stage - 1]) * 1e12 for stage in range(1, STAGES + 1)]
    tphl = [(falls[stage] - rises[stage - 1]) * 1e12 for stage in range(1, STAGES + 1)]
    return tplh, tphl


def mismatch(tplh, tphl, where):
    if tplh + tphl == 0:
        raise ReaderError(f"{where}: a stage's delays add up to zero")
    return 200 * abs(tplh - tphl) / (tplh + tphl)


# Whether the pulse out of n4 is masked, and its width and distortion in ps if not
def output_pulse(raw, half):
    time = raw.vector("time")
    out = nodes(raw, ["v(in)"] + NODES)["v(n4)"]
    if np.min(out) >= half:
        return True, 0.0, None
    fall = first_crossing(time, out, half, -1)
    if fall is None:
        raise ReaderError(f"{raw.path}: v(n4) is below {half:.4f} V without falling through it")
    rise = first_crossing(time, out, half, 1, after=fall)
    if rise is None:
        raise ReaderError(f"{raw.path}: v(n4) falls at {fall * 1e12:.3f} ps and does not rise again")
    width = (rise - fall) * 1e12
    return False, width, width - PULSE_PS


def measure_chain(folder, vdd, progress=say):
    plan = read_plan(folder / DECK)
    progress(f"read {folder / DECK}: {EDGES} to {plan[EDGES] * 1e9:g} ns, {PULSE} to {plan[PULSE] * 1e9:g} ns")
    deck = read_log(folder / LOG)
    progress(f"read {folder / LOG}: {len(deck)} figures, pulse {'masked' if deck['pulse_masked'] else 'passed'}")
    raws = {}
    for name in (EDGES, PULSE):
        raw = RawFile.read(folder / name)
        check_run(raw, plan[name], vdd)
        progress(f"read {raw.path}: {'binary' if raw.binary else 'ASCII'}, {len(raw.names)} vectors, "
                 f"{raw.points} points to {raw.vector('time')[-1] * 1e9:.4f} ns")
        raws[name] = raw

    # Measure at half of the supply that signoff set
    half = vdd / 2
    tplh, tphl = stage_delays(raws[EDGES], half)
    mismatches = [mismatch(rise, fall, raws[EDGES].path) for rise, fall in zip(tplh, tphl)]
    masked, width, distortion = output_pulse(raws[PULSE], half)
    return deck, Chain(tplh, tphl, mismatches, worst_stage(mismatches), masked, width, distortion)


def compare_chain(deck, chain, progress=say):
    differences = []
    for stage in range(1, STAGES + 1):
        for kind, label, measured in (("tplh", "tpLH", chain.tplh), ("tphl", "tpHL", chain.tphl)):
            printed = deck[f"{kind}{stage}_ps"]
            differences.append(abs(printed - measured[stage - 1]))
            progress(f"stage {stage} {label} deck {printed:.3f} raw {measured[stage - 1]:.3f} ps")

    # Find the deck's own worst stage from its printed delays
    deck_mismatches = [mismatch(deck[f"tplh{stage}_ps"], deck[f"tphl{stage}_ps"], "run.log")
                       for stage in range(1, STAGES + 1)]
    progress(f"mismatch deck {deck['mismatch_pct']:.4f} raw {max(chain.mismatches):.4f} %, "
             f"worst stage deck {worst_stage(deck_mismatches) + 1} raw {chain.worst + 1}")

    deck_masked = deck["pulse_masked"] == 1.0
    names = {True: "masked", False: "passed"}
    progress(f"pulse deck {names[deck_masked]} raw {names[chain.masked]}")
    if deck_masked and chain.masked:
        width_difference = 0.0
    else:
        width_difference = abs(deck["pulse_width_ps"] - chain.width)
        progress(f"pulse width deck {deck['pulse_width_ps']:.3f} raw {chain.width:.3f} ps")
    if not deck_masked and not chain.masked:
        progress(f"pulse distortion deck {deck['pulse_distortion_ps']:.3f} raw {chain.distortion:.3f} ps")
    return {
        "reader_delay_diff_ps": max(differences),
        "reader_mismatch_diff_pct": abs(deck["mismatch_pct"] - max(chain.mismatches)),
        "reader_width_diff_ps": width_difference,
        "reader_masked_diff": int(deck_masked != chain.masked),
    }


def run_folder(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise ReaderError("SIGNOFF_DIR is not set")
    return Path(folder)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


def run_chain(environment, config=None):
    folder = run_folder(environment)
    vdd = supply(environment)
    say(f"chain run in {folder}, corner {environment.get('SIGNOFF_CORNER', 'unset')}, {vdd:g} V")
    deck, chain = measure_chain(folder, vdd)
    print_figures(compare_chain(deck, chain))


# Study settings

# Gather the [vars] of a sign-off configuration and of the files it includes, none of which may set a name twice
def read_settings(config):
    settings = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        try:
            document = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise ReaderError(f"{path}: not TOML: {error}") from None
        variables = document.get("vars", {})
        if not isinstance(variables, dict):
            raise ReaderError(f"{path}: vars is not a table")
        for name, value in variables.items():
            if name in settings:
                raise ReaderError(f"{path}: {name} is set again after {settings[name][1]}")
            settings[name] = (value, path)

        # Follow the includes, which name files from the project's root
        include = document.get("include", [])
        if isinstance(include, str):
            include = [include]
        if not isinstance(include, list) or not all(isinstance(name, str) for name in include):
            raise ReaderError(f"{path}: include is neither a path nor a list of paths")
        pending.extend(ROOT / name for name in include)
    return settings


def setting(settings, name):
    if name not in settings:
        raise ReaderError(f"{name} is not among the [vars] of the sign-off configuration")
    return settings[name]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# A list of distinct positive numbers, whole and below LIMIT where a file name holds them in digits
def positive_list(settings, name, limit=None):
    value, path = setting(settings, name)
    if not isinstance(value, list) or not value:
        raise ReaderError(f"{path}: {name} is not a list of numbers")
    for item in value:
        if not is_number(item) or item <= 0:
            raise ReaderError(f"{path}: {name} holds {item!r}, not a positive number")
        if limit is not None and (not isinstance(item, int) or item >= limit):
            raise ReaderError(f"{path}: {name} holds {item!r}, not a whole number below {limit}")
    if len(set(value)) != len(value):
        raise ReaderError(f"{path}: {name} holds a value twice")
    return value


def charge_label(charge):
    return f"q{charge:03d}"


def step_label(step):
    return f"b{step:02d}"


def multiple_label(multiple):
    return "x" + f"{multiple:g}".replace(".", "p")


def width_label(width):
    return f"w{width:03d}"


@dataclass
class StrikeStudy:
    charges: list
    low: float
    high: float
    steps: int
    multiples: list

    @property
    def step(self):
        return (self.high - self.low) / 2 ** self.steps


def strike_study(settings):
    charges = positive_list(settings, "strike_charges_fc", limit=1000)
    bracket, path = setting(settings, "strike_bisect_fc")
    if not (isinstance(bracket, list) and len(bracket) == 2 and all(is_number(item) for item in bracket)
            and 0 <= bracket[0] < bracket[1]):
        raise ReaderError(f"{path}: strike_bisect_fc is {bracket!r}, not a range [low, high] of charges")
    steps, path = setting(settings, "strike_bisect_steps")
    if not isinstance(steps, int) or isinstance(steps, bool) or not 1 <= steps <= 99:
        raise ReaderError(f"{path}: strike_bisect_steps is {steps!r}, not a whole number from 1 to 99")
    multiples = positive_list(settings, "strike_multiples")
    _, path = setting(settings, "strike_multiples")
    if len({multiple_label(multiple) for multiple in multiples}) != len(multiples):
        raise ReaderError(f"{path}: strike_multiples holds two values with one label")
    return StrikeStudy(charges, float(bracket[0]), float(bracket[1]), steps, multiples)


@dataclass
class NoiseStudy:
    widths: list
    steps: int

    @property
    def step(self):
        return 1 / 2 ** self.steps


def noise_study(settings):
    widths = (positive_list(settings, "noise_widths_ps", limit=10000)
              + positive_list(settings, "noise_wide_widths_ps", limit=10000))
    _, path = setting(settings, "noise_wide_widths_ps")
    if len(set(widths)) != len(widths):
        raise ReaderError(f"{path}: noise_wide_widths_ps holds a width of noise_widths_ps")
    steps, path = setting(settings, "noise_bisect_steps")
    if not isinstance(steps, int) or isinstance(steps, bool) or not 1 <= steps <= 20:
        raise ReaderError(f"{path}: noise_bisect_steps is {steps!r}, not a whole number from 1 to 20")
    return NoiseStudy(sorted(widths), steps)


def flag(path, found, name):
    value = log_figure(path, found, name)
    if value not in (0.0, 1.0):
        raise ReaderError(f"{path}: {name} is {value:g}, neither 0 nor 1")
    return value == 1.0


# Planned stop of each named raw file, which the deck must write in that order and no others
def planned_stops(path, names):
    trans, written = read_writes(path)
    if list(written) != names:
        missing = [name for name in names if name not in written]
        extra = [name for name in written if name not in names]
        if missing:
            raise ReaderError(f"{path}: no write of {missing[0]}")
        if extra:
            raise ReaderError(f"{path}: a write of {extra[0]}, which the study plans no run for")
        raise ReaderError(f"{path}: the raw files are written out of the study's order")
    stops = {}
    for name in names:
        if written[name] < 0:
            raise ReaderError(f"{path}: {name} is written before any tran")
        stops[name] = trans[written[name]]
    return stops


def high(node, state):
    return bool(state) if node % 2 else not state


# Strike study

@dataclass
class StrikeRun:
    label: str
    planned: float
    printed: float
    deck_width: float
    deck_masked: bool
    width: float
    masked: bool
    charge: float


def held_state(path, text, vdd):
    if text.lower() == "{vdd}":
        return 1
    try:
        level = spice_number(text)
    except ValueError:
        raise ReaderError(f"{path}: cannot read the held input '{text}'") from None
    if level == 0:
        return 0
    if abs(level - vdd) <= SUPPLY_SLACK:
        return 1
    raise ReaderError(f"{path}: the input is held at {text}, neither 0 nor the supply")


# Find the struck node and the held input from the title, or else from the sense and input sources
def strike_target(path, vdd):
    lines = deck_lines(path)
    senses = [match for match in (SENSE.fullmatch(line.strip()) for line in lines) if match]
    helds = [match for match in (HELD.fullmatch(line.strip()) for line in lines) if match]
    if len(senses) > 1 or len(helds) > 1:
        raise ReaderError(f"{path}: more than one Vsense or Vin line")
    node = int(senses[0].group(1)) if senses else None
    state = held_state(path, helds[0].group(1), vdd) if helds else None

    # Check a title that names the bench against the deck's sources
    named = BENCH.search(lines[0]) if lines else None
    if named:
        title_node, title_state = int(named.group(1)), int(named.group(2))
        if node is not None and node != title_node:
            raise ReaderError(f"{path}: the title names n{title_node} but Vsense strikes n{node}")
        if state is not None and state != title_state:
            raise ReaderError(f"{path}: the title holds the input at {title_state} but Vin holds it at {state}")
        node, state = title_node, title_state
    if node is None or state is None:
        source = "Vsense nK strike 0" if node is None else "Vin in 0 DC"
        raise ReaderError(f"{path}: the title names no set_strike_nK_S bench and no {source} line names "
                          f"the {'node' if node is None else 'state'}")
    if not 1 <= node <= STAGES or state not in (0, 1):
        raise ReaderError(f"{path}: no chain node n{node} with the input held at {state}")
    return node, state


# Width in ps of the pulse out of n4, or None where v(n4) never leaves its steady level
def upset_width(raw, time, out, half, steady_high):
    away, back = (-1, 1) if steady_high else (1, -1)
    start = first_crossing(time, out, half, away)
    if start is None:
        return None
    end = first_crossing(time, out, half, back, after=start)
    if end is None:
        raise ReaderError(f"{raw.path}: v(n4) leaves its level at {start * 1e12:.3f} ps and is not back by the end")
    return (end - start) * 1e12


# Raw files of a strike run, in the order the deck writes them
def strike_files(study):
    return ([f"strike_{charge_label(charge)}.raw" for charge in study.charges]
            + [f"bisect_{step_label(step)}.raw" for step in range(1, study.steps + 1)]
            + [f"past_{multiple_label(multiple)}.raw" for multiple in study.multiples])


def measure_strike(folder, vdd, study, progress=say):
    node, state = strike_target(folder / DECK, vdd)
    struck = f"v(n{node})"
    steady_high = high(STAGES, state)
    progress(f"read {folder / DECK}: n{node} struck, {'high' if high(node, state) else 'low'}, "
             f"with the input held at {state} and n{STAGES} {'high' if steady_high else 'low'}")
    names = strike_files(study)
    stops = planned_stops(folder / DECK, names)
    progress(f"read {folder / DECK}: {len(names)} runs planned")
    log = folder / LOG
    found = read_printed(log)
    half = vdd / 2

    # Read one run and class it, with the deck's figures beside
    def measure(label, name, planned, printed=None):
        raw = RawFile.read(folder / name)
        check_run(raw, stops[name], vdd)
        time = raw.vector("time")
        waves = nodes(raw, ["v(in)", "v(n4)", struck, "i(vsense)"])
        for vector, level in ((struck, high(node, state)), ("v(n4)", steady_high)):
            start = waves[vector][0]
            if (start >= half) != level:
                raise ReaderError(f"{raw.path}: {vector} starts at {start:.4f} V, where the held input sets it "
                                  f"{'high' if level else 'low'}")
        width = upset_width(raw, time, waves["v(n4)"], half, steady_high)
        charge = float(np.trapezoid(np.abs(waves["i(vsense)"]), time)) * 1e15
        progress(f"read {raw.path}: {'binary' if raw.binary else 'ASCII'}, {raw.points} points to "
                 f"{time[-1] * 1e9:.4f} ns, {'masked' if width is None else f'{width:.3f} ps out'}")
        return StrikeRun(label, planned, printed, log_figure(log, found, f"width_{label}_ps"),
                         flag(log, found, f"masked_{label}"), width or 0.0, width is None, charge)

    runs = [measure(charge_label(charge), f"strike_{charge_label(charge)}.raw", float(charge))
            for charge in study.charges]

    # Replay the bisection with the reader's own classes
    low, high_charge = study.low, study.high
    for step in range(1, study.steps + 1):
        label = step_label(step)
        middle = (low + high_charge) / 2
        run = measure(label, f"bisect_{label}.raw", middle, log_figure(log, found, f"charge_{label}_fc"))
        runs.append(run)
        if run.masked:
            low = middle
        else:
            high_charge = middle

    # Strike past the reader's own critical charge
    for multiple in study.multiples:
        label = multiple_label(multiple)
        runs.append(measure(label, f"past_{label}.raw", multiple * high_charge,
                            log_figure(log, found, f"charge_{label}_fc")))
    deck = {name: log_figure(log, found, name) for name in ("qcrit_fc", "qcrit_low_fc")}
    return runs, deck, {"qcrit_fc": high_charge, "qcrit_low_fc": low}


def compare_strike(runs, deck, reader, study, progress=say):
    classes = {True: "masked", False: "upset"}
    progress(f"{'run':6} {'plan fC':>9} {'deck fC':>9} {'raw fC':>9} {'off %':>8} "
             f"{'deck ps':>9} {'raw ps':>9}  {'deck':7} raw")
    for run in runs:
        printed = "-" if run.printed is None else f"{run.printed:.3f}"
        off = f"{100 * abs(run.charge - run.planned) / run.planned:.3f}" if run.planned > 0 else "-"
        progress(f"{run.label:6} {run.planned:9.3f} {printed:>9} {run.charge:9.3f} {off:>8} "
                 f"{run.deck_width:9.3f} {run.width:9.3f}  {classes[run.deck_masked]:7} {classes[run.masked]}")
    progress(f"critical charge deck {deck['qcrit_fc']:.4f} fC above {deck['qcrit_low_fc']:.4f} fC, "
             f"raw {reader['qcrit_fc']:.4f} fC above {reader['qcrit_low_fc']:.4f} fC, "
             f"steps of {study.step:.4f} fC")
    charged = [run for run in runs if run.planned > 0]
    if not charged:
        raise ReaderError("no run has a planned charge above 0 to hold the strike current against")
    return {
        "reader_width_diff_ps": max(abs(run.deck_width - run.width) for run in runs),
        "reader_masked_diff": sum(run.deck_masked != run.masked for run in runs),
        "reader_qcrit_diff_steps": abs(deck["qcrit_fc"] - reader["qcrit_fc"]) / study.step,
        "reader_charge_diff_pct": max(100 * abs(run.charge - run.planned) / run.planned for run in charged),
    }


def run_strike(environment, config=CONFIG):
    folder = run_folder(environment)
    vdd = supply(environment)
    say(f"strike run in {folder}, corner {environment.get('SIGNOFF_CORNER', 'unset')}, {vdd:g} V")
    study = strike_study(read_settings(config))
    say(f"read {config}: {len(study.charges)} charges, bisection from {study.low:g} to {study.high:g} fC "
        f"in {study.steps} steps, {len(study.multiples)} multiples")
    runs, deck, reader = measure_strike(folder, vdd, study)
    print_figures(compare_strike(runs, deck, reader, study))


# Noise study

@dataclass
class NoiseRun:
    width: int
    label: str
    share: float
    asked: float
    peak: float
    input_width: float
    least: float
    reached: bool


# Deck's least height of each width, None where its full-height pulse did not reach n4
def deck_heights(path, found, study):
    heights = {}
    for width in study.widths:
        label = width_label(width)
        if flag(path, found, f"unreached_{label}"):
            if f"least_height_{label}" in found:
                raise ReaderError(f"{path}: unreached_{label} is 1 but least_height_{label} is printed")
            heights[width] = None
            continue
        least = log_figure(path, found, f"least_height_{label}")
        if not 0 < least <= 1:
            raise ReaderError(f"{path}: least_height_{label} is {least:g}, not a share of the supply above 0")
        heights[width] = least
    return heights


# Raw files of the noise runs by width and run, in the order the deck writes them
def noise_files(study):
    return {(width, run): f"noise_{width_label(width)}_{run}.raw" for width in study.widths
            for run in ["full"] + [step_label(step) for step in range(1, study.steps + 1)]}


# Width in ps of the input pulse at half its own height
def input_width(raw, time, values):
    base = values[0]
    peak = float(np.max(values))
    if not peak > base:
        raise ReaderError(f"{raw.path}: v(in) holds no pulse above its start of {base:.4f} V")
    level = (base + peak) / 2
    rise = first_crossing(time, values, level, 1)
    fall = first_crossing(time, values, level, -1, after=rise)
    if fall is None:
        raise ReaderError(f"{raw.path}: v(in) rises through {level:.4f} V and does not fall again")
    return (fall - rise) * 1e12


def measure_noise(folder, vdd, study, progress=say):
    names = noise_files(study)
    stops = planned_stops(folder / DECK, list(names.values()))
    progress(f"read {folder / DECK}: {len(study.widths)} widths, each at full height and then "
             f"{study.steps} bisection steps where it reaches n4")
    log = folder / LOG
    found = read_printed(log)
    deck = deck_heights(log, found, study)
    for path in sorted(folder.glob("noise_*.raw")):
        if path.name not in names.values():
            raise ReaderError(f"{path}: extra, the study plans no run that writes this file")
    half = vdd / 2

    # Read one run and class it by the least of v(n4)
    def measure(width, run, share):
        path = folder / names[(width, run)]
        raw = RawFile.read(path)
        check_run(raw, stops[path.name], vdd)
        time = raw.vector("time")
        waves = nodes(raw, ["v(in)", "v(n0)", "v(n4)"])
        out = waves["v(n4)"]
        if out[0] < half:
            raise ReaderError(f"{path}: v(n4) starts at {out[0]:.4f} V, low with the input held at 0")
        if out[-1] < out[0] - SETTLE_SHARE * vdd:
            raise ReaderError(f"{path}: v(n4) ends at {out[-1]:.4f} V, not settled back to its start at "
                              f"{out[0]:.4f} V")
        least = float(np.min(out))
        result = NoiseRun(width, run, share, share * vdd, float(np.max(waves["v(in)"])),
                          input_width(raw, time, waves["v(in)"]), least, least < half)
        progress(f"read {path}: {'binary' if raw.binary else 'ASCII'}, {raw.points} points to "
                 f"{time[-1] * 1e9:.4f} ns, n4 {'reached' if result.reached else 'kept'}")
        return result

    # Replay each width's walk with the reader's own classes
    runs = []
    reader = {}
    for width in study.widths:
        full = measure(width, "full", 1.0)
        runs.append(full)
        path = folder / names[(width, "full")]
        if full.reached == (deck[width] is None):
            raise ReaderError(f"{path}: v(n4) falls to {full.least:.4f} V, {'below' if full.reached else 'above'} "
                              f"half the supply, but the deck calls the {width} ps pulse "
                              f"{'unreached' if deck[width] is None else 'reached'} at full height")
        steps = [step_label(step) for step in range(1, study.steps + 1)]
        if not full.reached:
            for run in steps:
                if (folder / names[(width, run)]).exists():
                    raise ReaderError(f"{folder / names[(width, run)]}: extra, the {width} ps pulse did not "
                                      f"reach n4 at full height")
            reader[width] = None
            continue
        low, high = 0.0, 1.0
        for run in steps:
            if not (folder / names[(width, run)]).exists():
                raise ReaderError(f"{folder / names[(width, run)]}: missing, though the {width} ps pulse "
                                  f"reached n4 at full height")
            middle = (low + high) / 2
            runs.append(measure(width, run, middle))
            if runs[-1].reached:
                high = middle
            else:
                low = middle
        reader[width] = high
    return runs, deck, reader


def compare_noise(runs, deck, reader, study, progress=say):
    progress(f"{'width ps':>8} {'run':>4} {'share':>9} {'asked V':>8} {'in V':>8} {'off %':>8} "
             f"{'in ps':>9} {'n4 least V':>10}  n4")
    for run in runs:
        progress(f"{run.width:8d} {run.label:>4} {run.share:9.7f} {run.asked:8.4f} {run.peak:8.4f} "
                 f"{100 * abs(run.peak - run.asked) / run.asked:8.3f} {run.input_width:9.3f} {run.least:10.4f}  "
                 f"{'reached' if run.reached else 'kept'}")

    def height(value):
        return "unreached" if value is None else f"{value:.7f}"

    for width in study.widths:
        progress(f"least height of the {width} ps pulse deck {height(deck[width])} raw {height(reader[width])}")
    reached = [width for width in study.widths if reader[width] is not None]
    if not reached:
        progress("no width reaches n4 at full height, so no least height is compared")
    return {
        "reader_height_diff_steps": max((abs(deck[width] - reader[width]) / study.step for width in reached),
                                        default=0),
        "reader_input_diff_pct": max(100 * abs(run.peak - run.asked) / run.asked for run in runs),
        "reader_input_width_diff_ps": max(abs(run.input_width - run.width) for run in runs),
    }


def run_noise(environment, config=CONFIG):
    folder = run_folder(environment)
    vdd = supply(environment)
    say(f"noise run in {folder}, corner {environment.get('SIGNOFF_CORNER', 'unset')}, {vdd:g} V")
    study = noise_study(read_settings(config))
    say(f"read {config}: widths {' '.join(map(str, study.widths))} ps, bisection in {study.steps} steps "
        f"of {study.step:g} of the supply")
    runs, deck, reader = measure_noise(folder, vdd, study)
    print_figures(compare_noise(runs, deck, reader, study))


MODES = {"chain": run_chain, "strike": run_strike, "noise": run_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the raw files of a signoff run and check the deck's figures")
    parser.add_argument("mode", choices=sorted(MODES), help="which bench's run to check")
    parser.add_argument("--config", type=Path, default=CONFIG,
                        help="sign-off configuration whose [vars], with its includes', set the study")
    arguments = parser.parse_args(argv)
    try:
        MODES[arguments.mode](os.environ, arguments.config)
    except ReaderError as error:
        print(f"raw_reader: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
