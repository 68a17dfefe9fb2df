# Strike and noise reader tests

import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "xcheck"))

import raw_reader  # noqa: E402
from raw_cases import run_raw_cases  # noqa: E402

SCRIPT = ROOT / "xcheck" / "raw_reader.py"
FIGURE = re.compile(r"^(reader_\w+) = (\S+)$")
STRIKE_FIGURES = ["reader_width_diff_ps", "reader_masked_diff", "reader_qcrit_diff_steps", "reader_charge_diff_pct"]
NOISE_FIGURES = ["reader_height_diff_steps", "reader_input_diff_pct", "reader_input_width_diff_ps"]
ROW = re.compile(r"^raw_reader: (\w+) +([\d.]+) +(\S+) +([\d.]+) +(\S+) +([\d.]+) +([\d.]+) +(masked|upset) +(masked|upset)$")
CRITICAL = re.compile(r"^raw_reader: critical charge deck (\S+) fC above (\S+) fC, raw (\S+) fC above (\S+) fC")
LEAST = re.compile(r"^raw_reader: least height of the (\d+) ps pulse deck (\S+) raw (\S+)$")
NOISE_ROW = re.compile(r"^raw_reader: +(\d+) +(full|b\d\d) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+) +([\d.]+) +(-?[\d.]+) +(reached|kept)$")

# The case decks run this study, which the tests hand the reader in place of the sign-off configuration
STRIKE_SETTINGS = """[vars]
strike_charges_fc = [30, 90, 120]
strike_bisect_fc = [0, 160]
strike_bisect_steps = 4
strike_multiples = [1.5, 2]
"""
NOISE_SETTINGS = """[vars]
noise_widths_ps = [20, 40]
noise_wide_widths_ps = [100]
noise_bisect_steps = 3
"""

# Charges of the strike cases by run, and the output widths of 100 - 5500 / Q ps above 55 fC, None where masked.
# The bisection from 0 to 160 fC goes 80 upset, 40 masked, 60 upset and 50 masked, so Qcrit is 60 fC above 50.
STRIKE_RUNS = ["q030", "q090", "q120", "b01", "b02", "b03", "b04", "x1p5", "x2"]
CHARGES = {"q030": 30, "q090": 90, "q120": 120, "b01": 80, "b02": 40, "b03": 60, "b04": 50, "x1p5": 90, "x2": 120}


def hand_width(charge):
    return None if charge <= 55 else 100 - 5500 / charge


# Least heights of the noise cases by width, None where the full-height pulse does not reach n4, and the shares
# that three steps from 0 to 1 run: the 40 ps pulse reaches n4 from about 0.79 and the 100 ps one from about 0.55
LEAST_HEIGHTS = {20: None, 40: 0.875, 100: 0.625}
NOISE_SHARES = {40: [0.5, 0.75, 0.875], 100: [0.5, 0.75, 0.625]}
NOISE_STEP = 0.125


def say(text):
    print(f"test_raw_reader_study: {text}", flush=True)


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return run_raw_cases(tmp_path_factory, "raw_study_cases", ["strike", "noise"], say)


@pytest.fixture(scope="session")
def configs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("study_settings")
    (folder / "strike.toml").write_text(STRIKE_SETTINGS)
    (folder / "noise.toml").write_text(NOISE_SETTINGS)
    return {"strike": folder / "strike.toml", "noise": folder / "noise.toml"}


# Copy one case's deck, log and raw files into a run folder as signoff lays them out
def run_folder(cases, study, case, tmp_path):
    folder = tmp_path / case
    folder.mkdir(parents=True)
    source = cases / study / case
    shutil.copy(source / f"{case}.sp", folder / "run.sp")
    shutil.copy(source / f"{case}.log", folder / "run.log")
    for path in source.glob("*.raw"):
        shutil.copy(path, folder / path.name)
    return folder


def run_reader(mode, folder, config, vdd="1.8", directory=True):
    environment = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        environment.pop(name, None)
    if directory:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(SCRIPT), mode, "--config", str(config)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    say(f"{mode} {folder.name}: exit {result.returncode} in {time.monotonic() - started:.1f} s")
    print(result.stdout, result.stderr, sep="", end="")
    return result


def figures(result):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def passes(mode, folder, config, vdd="1.8"):
    result = run_reader(mode, folder, config, vdd)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert list(found) == (STRIKE_FIGURES if mode == "strike" else NOISE_FIGURES)
    return result, found


def fails(mode, folder, config, words, vdd="1.8", directory=True):
    result = run_reader(mode, folder, config, vdd, directory)
    assert result.returncode == 2
    assert figures(result) == {}
    for word in words:
        assert word in result.stderr
    return result


# Rows of the strike table by run, as (planned, raw charge, deck width, raw width, deck class, raw class)
def strike_rows(result):
    rows = {}
    for match in map(ROW.match, result.stdout.splitlines()):
        if match:
            rows[match.group(1)] = (float(match.group(2)), float(match.group(4)), float(match.group(6)),
                                    float(match.group(7)), match.group(8), match.group(9))
    return rows


def critical(result):
    match, = [match for match in map(CRITICAL.match, result.stdout.splitlines()) if match]
    return tuple(float(value) for value in match.groups())


def least_heights(result):
    found = {}
    for match in map(LEAST.match, result.stdout.splitlines()):
        if match:
            found[int(match.group(1))] = tuple(None if value == "unreached" else float(value)
                                               for value in match.group(2, 3))
    return found


# Rows of the noise table as (width, run): (planned share, input peak V, input width ps, n4 class)
def noise_rows(result):
    return {(int(match.group(1)), match.group(2)): (float(match.group(3)), float(match.group(5)),
                                                    float(match.group(7)), match.group(9))
            for match in map(NOISE_ROW.match, result.stdout.splitlines()) if match}


# Bound of a reader row in the project's generated study rows
def study_bound(row):
    rows = tomllib.loads((ROOT / "signoff" / "study.toml").read_text())["spec"]
    bound, = [entry["max"] for entry in rows if entry["name"] == row]
    return bound


def replace_once(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} in {path.name}"
    path.write_text(text.replace(old, new))


# Change one vector of a binary raw file in place
def edit_vector(path, name, change):
    raw = raw_reader.RawFile.read(path)
    assert raw.binary
    index = [known.lower() for known in raw.names].index(name)
    header, data = path.read_bytes().split(b"Binary:\n", 1)
    values = np.frombuffer(data, dtype="<f8").reshape(raw.points, len(raw.names)).copy()
    change(values[:, index])
    path.write_bytes(header + b"Binary:\n" + values.tobytes())


def scale(factor):
    def change(values):
        values *= factor
    return change


# Replace text in the header of a binary raw file
def replace_binary_header(path, old, new):
    header, data = path.read_bytes().split(b"Binary:\n", 1)
    assert header.count(old) == 1
    path.write_bytes(header.replace(old, new) + b"Binary:\n" + data)


# Keep the first points of a raw file and say so in its header
def keep_points(path, count):
    raw = raw_reader.RawFile.read(path)
    content = path.read_bytes()
    marker = b"Binary:\n" if raw.binary else b"Values:\n"
    header, data = content.split(marker, 1)
    if raw.binary:
        data = data[:count * len(raw.names) * 8]
    else:
        data = b"".join(data.splitlines(keepends=True)[:count * (len(raw.names) + 1)])
    header = header.replace(f"No. Points: {raw.points}\n".encode(), f"No. Points: {count}\n".encode())
    path.write_bytes(header + marker + data)


# Strike cases on ideal sources

@pytest.mark.parametrize("case", ["n1_input_low", "n3_input_high"])
def test_strike_hand_values(cases, configs, tmp_path, case):
    folder = run_folder(cases, "strike", case, tmp_path)
    result, found = passes("strike", folder, configs["strike"])
    rows = strike_rows(result)
    assert list(rows) == STRIKE_RUNS
    for label, charge in CHARGES.items():
        planned, integral, deck_width, width, deck_class, raw_class = rows[label]
        expected = hand_width(charge)
        say(f"{case} {label}: {charge} fC, hand {expected}, raw {width} ps {raw_class}")
        assert planned == pytest.approx(charge, abs=1e-3)
        assert integral == pytest.approx(charge, abs=1e-3)
        assert raw_class == deck_class == ("masked" if expected is None else "upset")
        assert width == pytest.approx(expected or 0.0, abs=0.05)
        assert deck_width == pytest.approx(width, abs=1e-3)
    assert critical(result) == (60, 50, 60, 50)
    assert found == {"reader_width_diff_ps": pytest.approx(0, abs=1e-3), "reader_masked_diff": 0,
                     "reader_qcrit_diff_steps": 0, "reader_charge_diff_pct": pytest.approx(0, abs=1e-3)}


def test_strike_raw_kinds(cases):
    binary = raw_reader.RawFile.read(cases / "strike" / "n1_input_low" / "strike_q030.raw")
    ascii_file = raw_reader.RawFile.read(cases / "strike" / "n3_input_high" / "strike_q030.raw")
    say(f"n1 case binary {binary.binary}, n3 case binary {ascii_file.binary}")
    assert binary.binary and not ascii_file.binary
    assert binary.names == ["time", "v(in)", "v(n4)", "v(vpwr)", "v(n1)", "i(vsense)"]
    assert ascii_file.names == ["time", "v(in)", "v(n4)", "v(vpwr)", "v(n3)", "i(vsense)"]


# Masked runs and the planned stop

def test_masked_with_complete_data(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    assert "masked_q030 = 1.000000e+00" in (folder / "run.log").read_text()
    result, found = passes("strike", folder, configs["strike"])
    rows = strike_rows(result)
    for label in ("q030", "b02", "b04"):
        assert rows[label][2:] == (0.0, 0.0, "masked", "masked")
    assert found["reader_masked_diff"] == 0


@pytest.mark.parametrize("case, name", [
    ("n1_input_low", "strike_q030.raw"), ("n1_input_low", "bisect_b04.raw"), ("n1_input_low", "past_x2.raw"),
    ("n3_input_high", "bisect_b02.raw"),
])
def test_strike_cut_short_fails(cases, configs, tmp_path, case, name):
    folder = run_folder(cases, "strike", case, tmp_path)
    points = raw_reader.RawFile.read(folder / name).points
    keep_points(folder / name, points - 50)
    assert raw_reader.RawFile.read(folder / name).points == points - 50
    fails("strike", folder, configs["strike"], [name, "short of the planned 0.4000 ns"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.5e-10, timestep = 1.25e-22: trouble with node \"n1\"",
    "tran simulation(s) aborted",
])
@pytest.mark.parametrize("mode, case", [("strike", "n1_input_low"), ("noise", "three_widths")])
def test_aborted_log_fails(cases, configs, tmp_path, line, mode, case):
    folder = run_folder(cases, mode, case, tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write(line + "\n")
    fails(mode, folder, configs[mode], ["run.log", "aborted"])


def test_output_not_back_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)

    def stay_low(values):
        values[np.argmax(values < 0.9):] = 0.0
    edit_vector(folder / "bisect_b01.raw", "v(n4)", stay_low)
    fails("strike", folder, configs["strike"], ["bisect_b01.raw", "is not back by the end"])


@pytest.mark.parametrize("name, vector", [("strike_q090.raw", "v(n4)"), ("past_x1p5.raw", "v(n1)")])
def test_strike_start_level_fails(cases, configs, tmp_path, name, vector):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)

    def flip(values):
        values[0] = 1.8 - values[0]
    edit_vector(folder / name, vector, flip)
    fails("strike", folder, configs["strike"], [name, f"{vector} starts at"])


# Deck figures against the raw data

@pytest.mark.parametrize("first, last", [(3.0, 1.0), (1.0, 3.0)])
def test_largest_width_difference_in_either_order(cases, configs, tmp_path, first, last):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    log = folder / "run.log"
    replace_once(log, "width_q030_ps = 0.000000e+00", f"width_q030_ps = {first:.6e}")
    replace_once(log, "width_x2_ps = 5.414420e+01", f"width_x2_ps = {54.1442 + last:.6e}")
    result, found = passes("strike", folder, configs["strike"])
    rows = strike_rows(result)
    say(f"width differences first {rows['q030'][2] - rows['q030'][3]:.4f}, last {rows['x2'][2] - rows['x2'][3]:.4f}")
    assert found["reader_width_diff_ps"] == pytest.approx(3.0, abs=1e-3)
    assert found["reader_masked_diff"] == 0


@pytest.mark.parametrize("first, last", [(1.5, 1.2), (1.2, 1.5)])
def test_largest_charge_difference_in_either_order(cases, configs, tmp_path, first, last):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    edit_vector(folder / "strike_q030.raw", "i(vsense)", scale(first))
    edit_vector(folder / "past_x2.raw", "i(vsense)", scale(last))
    result, found = passes("strike", folder, configs["strike"])
    rows = strike_rows(result)
    assert rows["q030"][1] == pytest.approx(30 * first, abs=1e-3)
    assert rows["x2"][1] == pytest.approx(120 * last, abs=1e-3)
    assert found["reader_charge_diff_pct"] == pytest.approx(50, abs=1e-3)
    assert found["reader_width_diff_ps"] < 1e-3


def test_least_charge_counts_against_its_plan(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    edit_vector(folder / "bisect_b04.raw", "i(vsense)", scale(0.7))
    _, found = passes("strike", folder, configs["strike"])
    assert found["reader_charge_diff_pct"] == pytest.approx(30, abs=1e-3)


def test_charge_twice_the_plan(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "charge_doubled", tmp_path)
    result, found = passes("strike", folder, configs["strike"])
    planned, integral, deck_width, width, deck_class, raw_class = strike_rows(result)["q030"]
    assert (planned, integral) == (pytest.approx(30, abs=1e-3), pytest.approx(60, abs=1e-3))
    assert width == pytest.approx(hand_width(60), abs=0.05)
    assert found["reader_charge_diff_pct"] == pytest.approx(100, abs=1e-3)
    assert found["reader_qcrit_diff_steps"] == 0


def test_bisection_replay_with_a_misclassed_step(cases, configs, tmp_path):
    # The deck calls 80 fC masked and bisects on to 120, 100 and 90 fC, so its Qcrit is 90 fC above 80.
    # The reader calls every one of those runs upset and plans 40, 20 and 10 fC, so its Qcrit is 10 fC above 0,
    # 8 steps of 10 fC below the deck's, with the multiples planned at 15 and 20 fC against 135 and 180 run.
    folder = run_folder(cases, "strike", "deck_misclassed", tmp_path)
    result, found = passes("strike", folder, configs["strike"])
    rows = strike_rows(result)
    assert rows["b01"][4:] == ("masked", "upset")
    ran = {"b02": 120, "b03": 100, "b04": 90, "x1p5": 135, "x2": 180}
    planned = {"b02": 40, "b03": 20, "b04": 10, "x1p5": 15, "x2": 20}
    for label in ran:
        assert rows[label][0] == pytest.approx(planned[label], abs=1e-3)
        assert rows[label][1] == pytest.approx(ran[label], abs=1e-3)
    assert critical(result) == (90, 80, 10, 0)
    assert found["reader_qcrit_diff_steps"] == pytest.approx(8, abs=1e-6)
    assert found["reader_masked_diff"] == 1
    assert found["reader_width_diff_ps"] == pytest.approx(hand_width(80), abs=0.05)
    assert found["reader_charge_diff_pct"] == pytest.approx(800, abs=1e-3)


def test_deck_qcrit_off_by_half_a_step(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    replace_once(folder / "run.log", "qcrit_fc = 6.000000e+01", "qcrit_fc = 6.500000e+01")
    _, found = passes("strike", folder, configs["strike"])
    assert found["reader_qcrit_diff_steps"] == pytest.approx(0.5, abs=1e-6)


def test_deck_masked_where_raw_upsets(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    replace_once(folder / "run.log", "width_q090_ps = 3.887340e+01\nmasked_q090 = 0.000000e+00",
                 "width_q090_ps = 0.000000e+00\nmasked_q090 = 1.000000e+00")
    result, found = passes("strike", folder, configs["strike"])
    assert strike_rows(result)["q090"][4:] == ("masked", "upset")
    assert found["reader_masked_diff"] == 1
    assert found["reader_width_diff_ps"] == pytest.approx(hand_width(90), abs=0.05)


# Struck node and held input

@pytest.mark.parametrize("title", ["* run at tt, 1.8 V, 25 C", "* set_strike_n1_0 as signoff ran it"])
def test_title_of_signoff_or_the_bench_passes(cases, configs, tmp_path, title):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    deck = folder / "run.sp"
    lines = deck.read_text().splitlines(keepends=True)
    deck.write_text(title + "\n" + "".join(lines[1:]))
    result, _ = passes("strike", folder, configs["strike"])
    assert "n1 struck, low, with the input held at 0 and n4 high" in result.stdout


@pytest.mark.parametrize("edits, words", [
    ([("* set_strike_n1_0:", "* run at tt, 1.8 V, 25 C;"), ("Vsense n1 strike 0", "Vprobe n1 strike 0")],
     ["names no set_strike_nK_S bench", "Vsense"]),
    ([("* set_strike_n1_0:", "* run at tt, 1.8 V, 25 C;"), ("Vin in 0 DC 0", "Vin in 0 PWL(0 0 1n 0)")],
     ["names no set_strike_nK_S bench", "Vin"]),
    ([("* set_strike_n1_0:", "* set_strike_n2_0:")], ["title names n2 but Vsense strikes n1"]),
    ([("* set_strike_n1_0:", "* set_strike_n1_1:")], ["title holds the input at 1 but Vin holds it at 0"]),
    ([("* set_strike_n1_0:", "* set_strike_n7_0:"), ("Vsense n1 strike 0", "Vprobe n1 strike 0")],
     ["no chain node n7"]),
    ([("Vin in 0 DC 0", "Vin in 0 DC 0.9")], ["held at 0.9, neither 0 nor the supply"]),
    ([("Vin in 0 DC 0", "Vin in 0 DC low")], ["cannot read the held input 'low'"]),
])
def test_target_garbled_fails(cases, configs, tmp_path, edits, words):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    for old, new in edits:
        replace_once(folder / "run.sp", old, new)
    fails("strike", folder, configs["strike"], ["run.sp"] + words)


@pytest.mark.parametrize("node, state", [(node, state) for node in range(1, 5) for state in (0, 1)])
def test_study_decks_name_their_target(tmp_path, node, state):
    deck = ROOT / "study" / f"set_strike_n{node}_{state}.sp"
    assert raw_reader.strike_target(deck, 1.8) == (node, state)

    # Put signoff's title on and drop the comments, as run.sp has them
    lines = [line for line in deck.read_text().splitlines()[1:] if not line.startswith("*")]
    run = tmp_path / "run.sp"
    run.write_text("\n".join(["* run at ss, 1.6 V, 100 C", ".param vdd=1.6"] + lines) + "\n")
    assert raw_reader.strike_target(run, 1.6) == (node, state)
    say(f"{deck.name}: n{node} with the input at {state}, from the title and from the sources")


def test_study_decks_write_the_planned_runs():
    settings = raw_reader.read_settings(raw_reader.CONFIG)
    study = raw_reader.strike_study(settings)
    names = raw_reader.strike_files(study)
    say(f"{len(names)} strike runs, {names[0]} to {names[-1]}")
    assert settings["strike_charges_fc"][1].name == "zora.limits.toml"
    assert settings["strike_bisect_fc"][1].name == "zora.toml"
    for node in range(1, 5):
        for state in (0, 1):
            stops = raw_reader.planned_stops(ROOT / "study" / f"set_strike_n{node}_{state}.sp", names)
            assert list(stops.values()) == [pytest.approx(1.3e-9)] * len(names)
    noise = raw_reader.noise_study(settings)
    assert settings["noise_wide_widths_ps"][1].name == "zora.toml"
    files = raw_reader.noise_files(noise)
    say(f"{len(files)} noise runs, {list(files.values())[0]} to {list(files.values())[-1]}")
    assert len(files) == len(noise.widths) * (1 + noise.steps)
    stops = raw_reader.planned_stops(ROOT / "study" / "set_noise.sp", list(files.values()))

    # Each run stops 800 ps after its pulse, which starts at 100 ps
    for (width, run), name in files.items():
        assert stops[name] == pytest.approx((100 + width + 800) * 1e-12), name


# Damaged strike inputs

@pytest.mark.parametrize("name", ["run.sp", "run.log", "strike_q090.raw", "bisect_b03.raw", "past_x1p5.raw"])
def test_strike_missing_files_fail(cases, configs, tmp_path, name):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    (folder / name).unlink()
    fails("strike", folder, configs["strike"], [name, "cannot read"])


@pytest.mark.parametrize("name", ["strike_q120.raw", "bisect_b02.raw"])
def test_strike_truncated_raw_fails(cases, configs, tmp_path, name):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    path = folder / name
    path.write_bytes(path.read_bytes()[:-100])
    fails("strike", folder, configs["strike"], [name, "truncated"])


def test_strike_garbled_ascii_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n3_input_high", tmp_path)
    path = folder / "past_x1p5.raw"
    head, values = path.read_text().split("Values:\n")
    path.write_text(head + "Values:\n" + values.replace("\t1.800000000000000e+00\n", "\t1.8,0\n", 1))
    fails("strike", folder, configs["strike"], ["past_x1p5.raw", "not a real number"])


def test_strike_missing_vector_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    path = folder / "bisect_b03.raw"
    header, data = path.read_bytes().split(b"Binary:\n", 1)
    path.write_bytes(header.replace(b"\ti(vsense)\tcurrent", b"\ti(other)\tcurrent") + b"Binary:\n" + data)
    fails("strike", folder, configs["strike"], ["bisect_b03.raw", "no vector i(vsense)"])


@pytest.mark.parametrize("old, new, words", [
    ("width_b02_ps = 0.000000e+00\n", "", ["width_b02_ps printed 0 times"]),
    ("masked_x1p5 = 0.000000e+00\n", "", ["masked_x1p5 printed 0 times"]),
    ("charge_b03_fc = 6.000000e+01\n", "", ["charge_b03_fc printed 0 times"]),
    ("charge_x2_fc = 1.200000e+02\n", "", ["charge_x2_fc printed 0 times"]),
    ("qcrit_fc = 6.000000e+01\n", "", ["qcrit_fc printed 0 times"]),
    ("qcrit_low_fc = 5.000000e+01\n", "", ["qcrit_low_fc printed 0 times"]),
    ("width_q090_ps = 3.887340e+01", "width_q090_ps = 3.8873.40e+01", ["cannot read width_q090_ps"]),
    ("masked_b04 = 1.000000e+00", "masked_b04 = 5.000000e-01", ["masked_b04 is 0.5, neither 0 nor 1"]),
    ("masked_q030 = 1.000000e+00", "masked_q030 = 1.000000e+00\nmasked_q030 = 1.000000e+00",
     ["masked_q030 printed 2 times"]),
])
def test_strike_damaged_log_fails(cases, configs, tmp_path, old, new, words):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    replace_once(folder / "run.log", old, new)
    fails("strike", folder, configs["strike"], ["run.log"] + words)


@pytest.mark.parametrize("old, new, words", [
    ("write bisect_b04.raw", "write bisect_b05.raw", ["no write of bisect_b04.raw"]),
    ("write past_x2.raw v(in)", "write past_x2.raw v(in)\nwrite past_x3.raw v(in)", ["past_x3.raw", "plans no run"]),
    ("write strike_q090.raw v(in) v(n4) v(vpwr) v(n1) i(vsense)\n", "", ["no write of strike_q090.raw"]),
])
def test_strike_unpaired_plan_fails(cases, configs, tmp_path, old, new, words):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    replace_once(folder / "run.sp", old, new)
    fails("strike", folder, configs["strike"], ["run.sp"] + words)


def test_strike_garbled_stop_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    text = (folder / "run.sp").read_text()
    (folder / "run.sp").write_text(text.replace("tran 1p 0.4n 0 1p", "tran 1p $&stop 0 1p", 1))
    fails("strike", folder, configs["strike"], ["run.sp", "cannot read the stop time"])


def test_strike_runs_out_of_order_fail(cases, configs, tmp_path):
    folder = run_folder(cases, "strike", "n1_input_low", tmp_path)
    deck = folder / "run.sp"
    replace_once(deck, "write strike_q090.raw", "write strike_q120.raw.held")
    replace_once(deck, "write strike_q120.raw ", "write strike_q090.raw ")
    replace_once(deck, "write strike_q120.raw.held", "write strike_q120.raw")
    fails("strike", folder, configs["strike"], ["run.sp", "out of the study's order"])


# Damaged settings and environment

@pytest.mark.parametrize("mode, case", [("strike", "n1_input_low"), ("noise", "three_widths")])
@pytest.mark.parametrize("vdd, directory, words", [
    ("1.8", False, ["SIGNOFF_DIR is not set"]),
    (None, True, ["SIGNOFF_VDD is not set"]),
    ("1.8 V", True, ["SIGNOFF_VDD is not a number"]),
    ("0", True, ["SIGNOFF_VDD is not a supply"]),
    ("1.6", True, ["v(vpwr) starts at 1.8000 V, not SIGNOFF_VDD 1.6000 V"]),
])
def test_bad_environment_fails(cases, configs, tmp_path, mode, case, vdd, directory, words):
    folder = run_folder(cases, mode, case, tmp_path)
    fails(mode, folder, configs[mode], words, vdd=vdd, directory=directory)


@pytest.mark.parametrize("mode, case, old, new, words", [
    ("strike", "n1_input_low", "strike_multiples = [1.5, 2]\n", "", ["strike_multiples is not among the [vars]"]),
    ("strike", "n1_input_low", "strike_charges_fc = [30, 90, 120]", "strike_charges_fc = [30, 90.5, 120]",
     ["strike_charges_fc holds 90.5, not a whole number below 1000"]),
    ("strike", "n1_input_low", "strike_bisect_fc = [0, 160]", "strike_bisect_fc = [160, 0]",
     ["strike_bisect_fc is [160, 0], not a range"]),
    ("strike", "n1_input_low", "strike_bisect_steps = 4", "strike_bisect_steps = 0",
     ["strike_bisect_steps is 0"]),
    ("strike", "n1_input_low", "strike_multiples = [1.5, 2]", "strike_multiples = [1.5, 2, 2.0]",
     ["strike_multiples holds a value twice"]),
    ("strike", "n1_input_low", "[vars]", "[vars\n", ["not TOML"]),
    ("strike", "n1_input_low", "[vars]", 'include = "signoff/absent.toml"\n[vars]', ["absent.toml", "cannot read"]),
    ("noise", "three_widths", "noise_widths_ps = [20, 40]\n", "", ["noise_widths_ps is not among the [vars]"]),
    ("noise", "three_widths", "noise_wide_widths_ps = [100]\n", "", ["noise_wide_widths_ps is not among the [vars]"]),
    ("noise", "three_widths", "noise_bisect_steps = 3\n", "", ["noise_bisect_steps is not among the [vars]"]),
    ("noise", "three_widths", "noise_widths_ps = [20, 40]", "noise_widths_ps = [20, -40]",
     ["noise_widths_ps holds -40, not a positive number"]),
    ("noise", "three_widths", "noise_wide_widths_ps = [100]", "noise_wide_widths_ps = [100.5]",
     ["noise_wide_widths_ps holds 100.5, not a whole number below 10000"]),
    ("noise", "three_widths", "noise_wide_widths_ps = [100]", "noise_wide_widths_ps = [40, 100]",
     ["noise_wide_widths_ps holds a width of noise_widths_ps"]),
    ("noise", "three_widths", "noise_bisect_steps = 3", "noise_bisect_steps = 0", ["noise_bisect_steps is 0"]),
    ("noise", "three_widths", "noise_bisect_steps = 3", "noise_bisect_steps = 3.0", ["noise_bisect_steps is 3.0"]),
])
def test_bad_settings_fail(cases, tmp_path, mode, case, old, new, words):
    folder = run_folder(cases, mode, case, tmp_path)
    config = tmp_path / "settings.toml"
    text = STRIKE_SETTINGS if mode == "strike" else NOISE_SETTINGS
    assert text.count(old) == 1
    config.write_text(text.replace(old, new))
    fails(mode, folder, config, words)


def test_missing_settings_fail(cases, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    fails("noise", folder, tmp_path / "absent.toml", ["absent.toml", "cannot read"])


def test_settings_set_twice_fail(tmp_path):
    first = tmp_path / "first.toml"
    second = tmp_path / "second.toml"
    first.write_text(f'include = "{second}"\n' + STRIKE_SETTINGS)
    second.write_text("[vars]\nstrike_bisect_steps = 6\n")
    with pytest.raises(raw_reader.ReaderError, match="strike_bisect_steps is set again"):
        raw_reader.read_settings(first)


def test_unknown_mode_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), "glitch"], cwd=ROOT, capture_output=True, text=True)
    say(f"glitch: exit {result.returncode}")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr


# Noise cases on ideal sources

def test_noise_hand_least_heights(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    result, found = passes("noise", folder, configs["noise"])
    heights = least_heights(result)
    say(f"least heights {heights}")
    assert heights == {width: (least, least) for width, least in LEAST_HEIGHTS.items()}
    rows = noise_rows(result)
    for width, shares in NOISE_SHARES.items():
        assert [rows[(width, f"b{step:02d}")][0] for step in (1, 2, 3)] == shares
    assert {key: row[2] for key, row in rows.items()} == {key: pytest.approx(key[0], abs=0.01) for key in rows}
    assert found == {"reader_height_diff_steps": 0, "reader_input_diff_pct": pytest.approx(0, abs=1e-3),
                     "reader_input_width_diff_ps": pytest.approx(0, abs=0.01)}


def test_noise_unreached_width_runs_once(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    log = (folder / "run.log").read_text()
    assert "unreached_w020 = 1.000000e+00" in log
    assert "least_height_w020" not in log
    assert sorted(path.name for path in folder.glob("noise_w020_*.raw")) == ["noise_w020_full.raw"]
    for width in NOISE_SHARES:
        found = sorted(path.name for path in folder.glob(f"noise_w{width:03d}_*.raw"))
        say(f"{width} ps: {' '.join(found)}")
        assert found == [f"noise_w{width:03d}_{run}.raw" for run in ("b01", "b02", "b03", "full")]
    result, _ = passes("noise", folder, configs["noise"])
    assert [key for key in noise_rows(result) if key[0] == 20] == [(20, "full")]
    assert least_heights(result)[20] == (None, None)


@pytest.mark.parametrize("name, words", [
    ("noise_w020_full.raw", ["cannot read"]),
    ("noise_w100_full.raw", ["cannot read"]),
    ("noise_w040_b01.raw", ["missing, though the 40 ps pulse reached n4 at full height"]),
    ("noise_w100_b03.raw", ["missing, though the 100 ps pulse reached n4 at full height"]),
])
def test_noise_missing_run_fails(cases, configs, tmp_path, name, words):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    (folder / name).unlink()
    fails("noise", folder, configs["noise"], [name] + words)


@pytest.mark.parametrize("source, name, words", [
    ("noise_w040_b01.raw", "noise_w020_b01.raw", ["extra, the 20 ps pulse did not reach n4 at full height"]),
    ("noise_w040_b03.raw", "noise_w040_b04.raw", ["extra, the study plans no run"]),
    ("noise_w040_b03.raw", "noise_w040_h090.raw", ["extra, the study plans no run"]),
    ("noise_w100_full.raw", "noise_w060_full.raw", ["extra, the study plans no run"]),
])
def test_noise_extra_run_fails(cases, configs, tmp_path, source, name, words):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    shutil.copy(folder / source, folder / name)
    fails("noise", folder, configs["noise"], [name] + words)


# The deck's least height of 0.875 put one step and a hair past one step below the reader's
@pytest.mark.parametrize("printed, steps", [(0.75, 1.0), (0.74, 1.08)])
def test_height_difference_at_the_one_step_goal(cases, configs, tmp_path, printed, steps):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    replace_once(folder / "run.log", "least_height_w040 = 8.750000e-01", f"least_height_w040 = {printed:.6e}")
    result, found = passes("noise", folder, configs["noise"])
    bound = study_bound("reader_noise_height")
    say(f"height difference {found['reader_height_diff_steps']} steps against the bound of {bound}")
    assert least_heights(result)[40] == (printed, 0.875)
    assert found["reader_height_diff_steps"] == pytest.approx(steps, abs=1e-6)
    assert (found["reader_height_diff_steps"] <= bound) == (steps == 1.0)


# Two steps off at 40 ps and one at 100 ps, then one at 40 ps and two at 100 ps
@pytest.mark.parametrize("first, last, steps", [(0.625, 0.5, 2), (0.75, 0.375, 2)])
def test_largest_height_difference_in_either_order(cases, configs, tmp_path, first, last, steps):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    log = folder / "run.log"
    replace_once(log, "least_height_w040 = 8.750000e-01", f"least_height_w040 = {first:.6e}")
    replace_once(log, "least_height_w100 = 6.250000e-01", f"least_height_w100 = {last:.6e}")
    result, found = passes("noise", folder, configs["noise"])
    heights = least_heights(result)
    say(f"least heights {heights}")
    assert (heights[40], heights[100]) == ((first, 0.875), (last, 0.625))
    assert found["reader_height_diff_steps"] == pytest.approx(steps, abs=1e-6)


def test_bisection_replay_with_a_misclassed_step(cases, configs, tmp_path):
    # The deck calls the 100 ps pulse at 0.5 reached and runs 0.25 and 0.375, both kept, so its least height is 0.5.
    # The reader calls 0.5 kept and plans 0.75 and 0.875, reads the runs at 0.25 and 0.375 as kept, and ends at 1.
    folder = run_folder(cases, "noise", "deck_misclassed", tmp_path)
    result, found = passes("noise", folder, configs["noise"])
    rows = noise_rows(result)
    assert [rows[(100, run)][0] for run in ("b01", "b02", "b03")] == [0.5, 0.75, 0.875]
    assert [rows[(100, run)][1] for run in ("b01", "b02", "b03")] == [0.9, 0.45, 0.675]
    assert least_heights(result)[100] == (0.5, 1.0)
    assert found["reader_height_diff_steps"] == pytest.approx(4, abs=1e-6)
    assert found["reader_input_diff_pct"] == pytest.approx(100 * 0.5 / 0.75, abs=1e-3)


def test_input_ten_percent_short(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "input_short", tmp_path)
    result, found = passes("noise", folder, configs["noise"])
    assert found["reader_input_diff_pct"] == pytest.approx(10, abs=1e-3)
    assert least_heights(result) == {width: (least, least) for width, least in LEAST_HEIGHTS.items()}


@pytest.mark.parametrize("case, wider, passing", [("input_wide", 1.0, False), ("input_near", 0.4, True)])
def test_input_width_against_its_bound(cases, configs, tmp_path, case, wider, passing):
    folder = run_folder(cases, "noise", case, tmp_path)
    result, found = passes("noise", folder, configs["noise"])
    bound = study_bound("reader_noise_input_width")
    say(f"{case}: input width {found['reader_input_width_diff_ps']} ps off against the bound of {bound} ps")
    assert bound == 0.5
    assert found["reader_input_width_diff_ps"] == pytest.approx(wider, abs=0.01)
    assert (found["reader_input_width_diff_ps"] <= bound) == passing
    assert least_heights(result) == {width: (least, least) for width, least in LEAST_HEIGHTS.items()}


@pytest.mark.parametrize("first, last", [(0.98, 1.04), (1.04, 0.98)])
def test_largest_input_difference_in_either_order(cases, configs, tmp_path, first, last):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    edit_vector(folder / "noise_w020_full.raw", "v(in)", scale(first))
    edit_vector(folder / "noise_w100_b02.raw", "v(in)", scale(last))
    _, found = passes("noise", folder, configs["noise"])
    assert found["reader_input_diff_pct"] == pytest.approx(4, abs=1e-3)


# Unequal differences in both orders, on runs made in the test
@pytest.mark.parametrize("order", [1, -1])
def test_largest_noise_differences_in_either_order(order):
    study = raw_reader.NoiseStudy([40, 100, 300][::order], 7)
    runs = [raw_reader.NoiseRun(40, "full", 1.0, 1.8, 1.809, 40.3, 0.0, True),
            raw_reader.NoiseRun(100, "b01", 0.5, 0.9, 0.909, 100.0, 1.8, False),
            raw_reader.NoiseRun(300, "b02", 0.25, 0.45, 0.45, 300.7, 1.8, False)][::order]
    deck = {40: 0.5, 100: 0.25, 300: None}
    reader = {40: 0.5 + 3 / 128, 100: 0.25 - 1 / 128, 300: None}
    found = raw_reader.compare_noise(runs, deck, reader, study, progress=say)
    assert found == {"reader_height_diff_steps": pytest.approx(3), "reader_input_diff_pct": pytest.approx(1),
                     "reader_input_width_diff_ps": pytest.approx(0.7)}


# Damaged noise inputs

@pytest.mark.parametrize("name, stop", [("noise_w020_full.raw", "0.4200"), ("noise_w040_b02.raw", "0.4400"),
                                        ("noise_w100_full.raw", "0.5000")])
def test_noise_cut_short_fails(cases, configs, tmp_path, name, stop):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    keep_points(folder / name, raw_reader.RawFile.read(folder / name).points - 50)
    fails("noise", folder, configs["noise"], [name, f"short of the planned {stop} ns"])


def test_noise_output_not_settled_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)

    def stay_low(values):
        values[np.argmax(values < 0.9):] = 0.0
    edit_vector(folder / "noise_w100_b02.raw", "v(n4)", stay_low)
    fails("noise", folder, configs["noise"], ["noise_w100_b02.raw", "not settled back"])


@pytest.mark.parametrize("name", ["run.sp", "run.log"])
def test_noise_missing_files_fail(cases, configs, tmp_path, name):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    (folder / name).unlink()
    fails("noise", folder, configs["noise"], [name, "cannot read"])


@pytest.mark.parametrize("name", ["noise_w020_full.raw", "noise_w040_b02.raw"])
def test_noise_truncated_raw_fails(cases, configs, tmp_path, name):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    path = folder / name
    path.write_bytes(path.read_bytes()[:-8])
    fails("noise", folder, configs["noise"], [name, "truncated"])


def test_noise_garbled_header_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    path = folder / "noise_w100_b01.raw"
    replace_binary_header(path, b"No. Points: ", b"No. Pts: ")
    fails("noise", folder, configs["noise"], ["noise_w100_b01.raw", "unknown header field"])


@pytest.mark.parametrize("old, new", [("\tv(n0)\tvoltage", "\tv(nx)\tvoltage"), ("\tv(in)\tvoltage", "\tv(ix)\tvoltage")])
def test_noise_missing_vector_fails(cases, configs, tmp_path, old, new):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    replace_binary_header(folder / "noise_w100_b01.raw", old.encode(), new.encode())
    fails("noise", folder, configs["noise"], ["noise_w100_b01.raw", "no vector"])


def test_noise_start_level_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)

    def start_low(values):
        values[0] = 0.1
    edit_vector(folder / "noise_w040_full.raw", "v(n4)", start_low)
    fails("noise", folder, configs["noise"], ["noise_w040_full.raw", "v(n4) starts at 0.1000 V"])


def test_noise_input_without_pulse_fails(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)

    def flat(values):
        values[:] = 0.0
    edit_vector(folder / "noise_w020_full.raw", "v(in)", flat)
    fails("noise", folder, configs["noise"], ["noise_w020_full.raw", "v(in) holds no pulse"])


@pytest.mark.parametrize("old, new, words", [
    ("least_height_w040 = 8.750000e-01\n", "", ["least_height_w040 printed 0 times"]),
    ("unreached_w100 = 0.000000e+00\n", "", ["unreached_w100 printed 0 times"]),
    ("unreached_w020 = 1.000000e+00\n", "", ["unreached_w020 printed 0 times"]),
    ("least_height_w040 = 8.750000e-01", "least_height_w040 = 0.000000e+00",
     ["least_height_w040 is 0, not a share of the supply above 0"]),
    ("least_height_w040 = 8.750000e-01", "least_height_w040 = 1.250000e+00",
     ["least_height_w040 is 1.25, not a share of the supply above 0"]),
    ("unreached_w020 = 1.000000e+00", "unreached_w020 = 1.000000e+00\nleast_height_w020 = 0.000000e+00",
     ["unreached_w020 is 1 but least_height_w020 is printed"]),
    ("unreached_w100 = 0.000000e+00", "unreached_w100 = 2.000000e+00", ["unreached_w100 is 2, neither 0 nor 1"]),
    ("least_height_w100 = 6.250000e-01", "least_height_w100 = 0.6.25", ["cannot read least_height_w100"]),
    ("least_height_w100 = 6.250000e-01", "least_height_w100 = 6.250000e-01\nleast_height_w100 = 6.250000e-01",
     ["least_height_w100 printed 2 times"]),
])
def test_noise_damaged_log_fails(cases, configs, tmp_path, old, new, words):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    replace_once(folder / "run.log", old, new)
    fails("noise", folder, configs["noise"], ["run.log"] + words)


@pytest.mark.parametrize("old, new, words", [
    ("least_height_w040 = 8.750000e-01\nunreached_w040 = 0.000000e+00", "unreached_w040 = 1.000000e+00",
     ["noise_w040_full.raw", "below half the supply", "calls the 40 ps pulse unreached"]),
    ("unreached_w020 = 1.000000e+00", "least_height_w020 = 5.000000e-01\nunreached_w020 = 0.000000e+00",
     ["noise_w020_full.raw", "above half the supply", "calls the 20 ps pulse reached"]),
])
def test_noise_full_height_classed_differently_fails(cases, configs, tmp_path, old, new, words):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    replace_once(folder / "run.log", old, new)
    fails("noise", folder, configs["noise"], words)


@pytest.mark.parametrize("old, new, words", [
    ("  write noise_w040_b02.raw v(in) v(n0) v(n4) v(vpwr)\n", "", ["no write of noise_w040_b02.raw"]),
    ("write noise_w020_full.raw", "write noise_w020_half.raw", ["no write of noise_w020_full.raw"]),
    ("  write noise_w100_b03.raw v(in) v(n0) v(n4) v(vpwr)\n",
     "  write noise_w100_b03.raw v(in) v(n0) v(n4) v(vpwr)\n  write noise_w100_b04.raw v(in)\n",
     ["noise_w100_b04.raw", "plans no run"]),
])
def test_noise_unpaired_plan_fails(cases, configs, tmp_path, old, new, words):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    replace_once(folder / "run.sp", old, new)
    fails("noise", folder, configs["noise"], ["run.sp"] + words)


def test_noise_runs_out_of_order_fail(cases, configs, tmp_path):
    folder = run_folder(cases, "noise", "three_widths", tmp_path)
    deck = folder / "run.sp"
    replace_once(deck, "write noise_w040_b01.raw", "write noise_w040_b02.raw.held")
    replace_once(deck, "write noise_w040_b02.raw ", "write noise_w040_b01.raw ")
    replace_once(deck, "write noise_w040_b02.raw.held", "write noise_w040_b02.raw")
    fails("noise", folder, configs["noise"], ["run.sp", "out of the study's order"])
