# Raw file cross-check

import argparse
import math
import os
import re
import sys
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


# Chain deck and log

# Read the planned stop time of each raw file from the deck as signoff ran it
def read_plan(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReaderError(f"{path}: cannot read: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)

    # Pair each tran of the control block with the raw files written after it
    inside = False
    trans = []
    written = {}
    for line in lines:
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
    for order, name in enumerate((EDGES, PULSE)):
        if written.get(name) != order:
            raise ReaderError(f"{path}: no write of {name} after tran {order + 1} of the control block")
    return {EDGES: trans[0], PULSE: trans[1]}


# Read the deck's printed figures from ngspice's output
def read_log(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ReaderError(f"{path}: cannot read: {error.strerror}") from None
    for line in text.splitlines():
        if ABORTED.search(line):
            raise ReaderError(f"{path}: an analysis aborted: {line.strip()}")

    # Take each printed figure once
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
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


def run_chain(environment):
    folder = environment.get("SIGNOFF_DIR")
    if not folder:
        raise ReaderError("SIGNOFF_DIR is not set")
    vdd = supply(environment)
    say(f"chain run in {folder}, corner {environment.get('SIGNOFF_CORNER', 'unset')}, {vdd:g} V")
    deck, chain = measure_chain(Path(folder), vdd)
    figures = compare_chain(deck, chain)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}", flush=True)


MODES = {"chain": run_chain}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read the raw files of a signoff run and check the deck's figures")
    parser.add_argument("mode", choices=sorted(MODES), help="which bench's run to check")
    arguments = parser.parse_args(argv)
    try:
        MODES[arguments.mode](os.environ)
    except ReaderError as error:
        print(f"raw_reader: {error}", file=sys.stderr, flush=True)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
