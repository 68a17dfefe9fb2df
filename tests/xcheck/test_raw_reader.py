# Raw reader tests

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "xcheck"))

import raw_reader  # noqa: E402
from raw_cases import run_raw_cases  # noqa: E402

SCRIPT = ROOT / "xcheck" / "raw_reader.py"
EDGES = "set_chain_edges.raw"
PULSE = "set_chain_pulse.raw"
FIGURES = ["reader_delay_diff_ps", "reader_mismatch_diff_pct", "reader_width_diff_ps", "reader_masked_diff"]
FIGURE = re.compile(r"^(reader_\w+) = (\S+)$")
STAGE = re.compile(r"^raw_reader: stage (\d) (tpLH|tpHL) deck \S+ raw (\S+) ps$")
WORST = re.compile(r"worst stage deck (\d) raw (\d)$")
WIDTH = re.compile(r"^raw_reader: pulse width deck \S+ raw (\S+) ps$")

# Half-supply crossings of stage1_worst's ramps on the edges run, in ps, as (first fall, first rise).
# n0 falls after the input rises and n1 rises after it, so tpLH1 = 330 - 250 = 80 and tpHL1 = 1310 - 1250 = 60;
# then tpLH2 = 1380 - 1310 = 70, tpHL2 = 402 - 330 = 72, tpLH3 = 473 - 402 = 71, tpHL3 = 1450 - 1380 = 70,
# tpLH4 = 1522 - 1450 = 72 and tpHL4 = 544 - 473 = 71. On the pulse run n4 falls at 570 and rises at 760.
CROSSINGS = {"n0": (250, 1250), "n1": (1310, 330), "n2": (402, 1380), "n3": (1450, 473), "n4": (544, 1522)}
HAND = {
    "stage1_worst": {"tpLH": [80, 70, 71, 72], "tpHL": [60, 72, 70, 71], "worst": 1, "width": 190},
    "stage4_worst": {"tpLH": [70, 71, 72, 80], "tpHL": [71, 70, 70, 60], "worst": 4, "width": None},
    "stages_tied": {"tpLH": [70, 80, 60, 71], "tpHL": [71, 60, 80, 70], "worst": 2, "width": 203},
}


def say(text):
    print(f"test_raw_reader: {text}", flush=True)


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    return run_raw_cases(tmp_path_factory, "raw_cases", ["chain"], say)


# Copy one case's deck, log and raw files into a run folder as signoff lays them out
def run_folder(cases, case, tmp_path):
    folder = tmp_path / case
    folder.mkdir(parents=True)
    shutil.copy(cases / case / f"{case}.sp", folder / "run.sp")
    shutil.copy(cases / case / f"{case}.log", folder / "run.log")
    for name in (EDGES, PULSE):
        shutil.copy(cases / case / name, folder / name)
    return folder


def run_reader(folder, vdd="1.8"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_TEMP="27")
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(SCRIPT), "chain"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    say(f"{folder.name}: exit {result.returncode} in {time.monotonic() - started:.1f} s")
    print(result.stdout, result.stderr, sep="", end="")
    return result


def figures(result):
    return {match.group(1): float(match.group(2))
            for match in map(FIGURE.match, result.stdout.splitlines()) if match}


def passes(folder, vdd="1.8"):
    result = run_reader(folder, vdd)
    assert result.returncode == 0, result.stderr
    found = figures(result)
    assert list(found) == FIGURES
    return result, found


def fails(folder, words, vdd="1.8"):
    result = run_reader(folder, vdd)
    assert result.returncode != 0
    assert figures(result) == {}
    for word in words:
        assert word in result.stderr
    return result


def stage_delays(result):
    delays = {"tpLH": [None] * 4, "tpHL": [None] * 4}
    for match in map(STAGE.match, result.stdout.splitlines()):
        if match:
            delays[match.group(2)][int(match.group(1)) - 1] = float(match.group(3))
    return delays


def worst_stages(result):
    found = [WORST.search(line) for line in result.stdout.splitlines()]
    match, = [match for match in found if match]
    return int(match.group(1)), int(match.group(2))


def replace_once(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} in {path.name}"
    path.write_text(text.replace(old, new))


# Edit a raw file's header, leaving its data alone
def edit_header(path, old, new):
    content = path.read_bytes()
    marker = b"Binary:\n" if b"Binary:\n" in content else b"Values:\n"
    header, data = content.split(marker, 1)
    assert header.count(old.encode()) == 1, f"{old!r} in {path.name}"
    path.write_bytes(header.replace(old.encode(), new.encode()) + marker + data)


# Keep the first points of a raw file and say so in its header
def keep_points(path, count):
    raw = raw_reader.RawFile.read(path)
    content = path.read_bytes()
    if raw.binary:
        header, data = content.split(b"Binary:\n", 1)
        data = data[:count * len(raw.names) * 8]
        marker = b"Binary:\n"
    else:
        header, data = content.split(b"Values:\n", 1)
        data = b"".join(data.splitlines(keepends=True)[:count * (len(raw.names) + 1)])
        marker = b"Values:\n"
    header = header.replace(f"No. Points: {raw.points}\n".encode(), f"No. Points: {count}\n".encode())
    path.write_bytes(header + marker + data)


# Rewrite one value of a binary raw file
def set_value(path, point, variable, value):
    raw = raw_reader.RawFile.read(path)
    header, data = path.read_bytes().split(b"Binary:\n", 1)
    values = np.frombuffer(data, dtype="<f8").reshape(raw.points, len(raw.names)).copy()
    values[point, variable] = value
    path.write_bytes(header + b"Binary:\n" + values.tobytes())


# Decks on ideal ramps

def test_hand_crossings_end_to_end(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    result, found = passes(folder)
    delays = stage_delays(result)
    say(f"raw delays {delays}")
    for stage in range(4):
        n_before, n_after = f"n{stage}", f"n{stage + 1}"
        rise, fall = CROSSINGS[n_after][1] - CROSSINGS[n_before][0], CROSSINGS[n_after][0] - CROSSINGS[n_before][1]
        assert (rise, fall) == (HAND["stage1_worst"]["tpLH"][stage], HAND["stage1_worst"]["tpHL"][stage])
        assert delays["tpLH"][stage] == pytest.approx(rise, abs=0.01)
        assert delays["tpHL"][stage] == pytest.approx(fall, abs=0.01)
    width, = [float(match.group(1)) for match in map(WIDTH.match, result.stdout.splitlines()) if match]
    assert width == pytest.approx(760 - 570, abs=0.01)
    assert worst_stages(result) == (1, 1)
    assert found["reader_delay_diff_ps"] < 0.01
    assert found["reader_mismatch_diff_pct"] < 0.01
    assert found["reader_width_diff_ps"] < 0.01
    assert found["reader_masked_diff"] == 0


@pytest.mark.parametrize("case", ["stage1_worst", "stage4_worst", "stages_tied"])
def test_worst_stage_in_both_orders_and_ties(cases, tmp_path, case):
    folder = run_folder(cases, case, tmp_path)
    result, found = passes(folder)
    hand = HAND[case]
    assert stage_delays(result) == {kind: pytest.approx(hand[kind], abs=0.01) for kind in ("tpLH", "tpHL")}
    assert worst_stages(result) == (hand["worst"], hand["worst"])
    assert found["reader_delay_diff_ps"] < 0.01
    assert found["reader_mismatch_diff_pct"] < 0.01


def test_worst_stage_picks_the_first_of_equals():
    assert raw_reader.worst_stage([1.0, 5.0, 5.0, 2.0]) == 1
    assert raw_reader.worst_stage([3.0, 3.0, 3.0, 3.0]) == 0
    assert raw_reader.worst_stage([1.0, 2.0, 3.0, 4.0]) == 3
    assert raw_reader.worst_stage([4.0, 3.0, 2.0, 1.0]) == 0
    assert raw_reader.worst_stage([28.571428571428573, 1.0, 1.0, 28.57142857142857]) == 0
    assert raw_reader.worst_stage([28.5, 1.0, 1.0, 28.6]) == 3


def test_binary_and_ascii_vectors(cases):
    binary = raw_reader.RawFile.read(cases / "stage1_worst" / EDGES)
    ascii_file = raw_reader.RawFile.read(cases / "stage4_worst" / EDGES)
    for raw in (binary, ascii_file):
        say(f"{raw.path.parent.name}/{raw.path.name}: {'binary' if raw.binary else 'ASCII'}, {raw.points} points")
        assert raw.names == ["time", "v(in)", "v(n0)", "v(n1)", "v(n2)", "v(n3)", "v(n4)", "v(vpwr)"]
        assert raw.fields["Flags"] == "real"
        assert raw.vector("V(VPWR)")[0] == 1.8
        time_points = raw.vector("time")
        assert raw_reader.first_crossing(time_points, raw.vector("v(n0)"), 0.9, -1) == pytest.approx(250e-12, abs=1e-17)
        assert raw_reader.first_crossing(time_points, raw.vector("v(n0)"), 0.9, 1) == pytest.approx(1250e-12, abs=1e-17)
    assert binary.binary and not ascii_file.binary
    with pytest.raises(raw_reader.ReaderError, match="no vector v\\(n5\\)"):
        binary.vector("v(n5)")


def test_crossings_count_as_meas_does():
    time_points = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([1.0, 0.5, 0.0, 0.5, 1.0, 1.0])
    found = list(raw_reader.crossings(time_points, values, 0.5))
    say(f"crossings {found}")
    assert found == [(1.0, -1), (3.0, 1)]
    assert raw_reader.first_crossing(time_points, values, 0.25, 1) == 2.5
    assert raw_reader.first_crossing(time_points, values, 0.25, 1, after=3.0) is None
    assert raw_reader.first_crossing(time_points, values, 2.0, -1) is None


@pytest.mark.parametrize("text, value", [
    ("10.2n", 10.2e-9), ("4.2n", 4.2e-9), ("1200p", 1.2e-9), ("1.2e-9", 1.2e-9), ("2.2ns", 2.2e-9),
    ("1meg", 1e6), ("5m", 5e-3), ("3u", 3e-6), ("2f", 2e-15), ("1k", 1e3), ("1g", 1e9), ("1t", 1e12),
    ("1P", 1e-12), (".5n", 0.5e-9), ("7", 7.0),
])
def test_spice_numbers(text, value):
    assert raw_reader.spice_number(text) == pytest.approx(value, rel=1e-12)


# ngspice reads m as milli, meg as 1e6 and mil as 25.4e-6, and the longer suffixes must win over m
@pytest.mark.parametrize("text, value", [("2mil", 50.8e-6), ("10MIL", 254e-6), ("2.5meg", 2.5e6), ("3Meg", 3e6),
                                         ("2m", 2e-3)])
def test_spice_numbers_with_m_suffixes(text, value):
    assert raw_reader.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["n1", "1..2", "", "$&stop", "{stop}"])
def test_spice_numbers_garbled(text):
    with pytest.raises(ValueError):
        raw_reader.spice_number(text)


# Damaged raw files

@pytest.mark.parametrize("name", [EDGES, PULSE])
def test_truncated_binary_fails(cases, tmp_path, name):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    path = folder / name
    path.write_bytes(path.read_bytes()[:-100])
    fails(folder, [name, "truncated"])


def test_binary_with_extra_bytes_fails(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    path = folder / EDGES
    path.write_bytes(path.read_bytes() + bytes(16))
    fails(folder, [EDGES, "past the"])


@pytest.mark.parametrize("cut", ["lines", "mid-number"])
def test_truncated_ascii_fails(cases, tmp_path, cut):
    folder = run_folder(cases, "stage4_worst", tmp_path)
    path = folder / EDGES
    text = path.read_text()
    if cut == "lines":
        path.write_text("".join(text.splitlines(keepends=True)[:-30]))
        fails(folder, [EDGES, "truncated"])
    else:
        path.write_text(text[:-12])
        fails(folder, [EDGES, "truncated in its last line"])


@pytest.mark.parametrize("old, new, words", [
    ("No. Points: ", "No. Points: x", ["No. Points is not a count"]),
    ("No. Variables: 8", "No. Variables: 8.0", ["No. Variables is not a count"]),
    ("No. Variables: 8", "No. Variables: 9", ["variable line 8 does not parse"]),
    ("No. Variables: 8", "No. Variables: 7", ["garbled header line"]),
    ("Flags: real", "Flags: complex", ["complex data"]),
    ("Flags: real", "Flags: real double", ["unknown flags"]),
    ("Plotname: Transient Analysis\n", "", ["lacks Plotname"]),
    ("Plotname: Transient Analysis\n", "Plotname: Transient Analysis\nColour: blue\n", ["unknown header field"]),
    ("Plotname: Transient Analysis\n", "Plotname: Transient Analysis\nPlotname: again\n", ["Plotname twice"]),
    ("\t3\tv(n1)\tvoltage", "\t3 v(n1)", ["variable line 3 does not parse"]),
    ("\t3\tv(n1)\tvoltage", "\t5\tv(n1)\tvoltage", ["variable line 3 does not parse"]),
    ("\t3\tv(n1)\tvoltage", "\t3\tv(n1)\tvoltage dims", ["variable line 3 does not parse"]),
    ("\t3\tv(n1)\tvoltage", "\t3\tv(n0)\tvoltage", ["variable v(n0) twice"]),
])
@pytest.mark.parametrize("case", ["stage1_worst", "stage4_worst"])
def test_garbled_header_fails(cases, tmp_path, case, old, new, words):
    folder = run_folder(cases, case, tmp_path)
    edit_header(folder / EDGES, old, new)
    fails(folder, [EDGES] + words)


def test_ascii_value_garbled_fails(cases, tmp_path):
    folder = run_folder(cases, "stage4_worst", tmp_path)
    path = folder / PULSE
    text = path.read_text()
    head, values = text.split("Values:\n")
    path.write_text(head + "Values:\n" + values.replace("\t1.800000000000000e+00\n", "\t1.8,0.0\n", 1))
    fails(folder, [PULSE, "not a real number"])


@pytest.mark.parametrize("name", ["time", "v(in)", "v(n0)", "v(n3)", "v(n4)"])
def test_missing_variable_fails(cases, tmp_path, name):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    kind = "time" if name == "time" else "voltage"
    edit_header(folder / EDGES, f"\t{name}\t{kind}", f"\tv(spare)\t{kind}")
    fails(folder, [EDGES, f"no vector {name}"])


def test_non_monotonic_time_fails(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    set_value(folder / EDGES, 100, 0, 1e-9)
    fails(folder, [EDGES, "time does not increase"])


# Masked pulse and the planned stop

def test_masked_with_complete_data(cases, tmp_path):
    folder = run_folder(cases, "stage4_worst", tmp_path)
    assert "pulse_masked = 1.000000e+00" in (folder / "run.log").read_text()
    result, found = passes(folder)
    assert "raw_reader: pulse deck masked raw masked" in result.stdout
    assert found["reader_masked_diff"] == 0
    assert found["reader_width_diff_ps"] == 0


@pytest.mark.parametrize("case, name", [("stage4_worst", PULSE), ("stage1_worst", PULSE), ("stage1_worst", EDGES)])
def test_data_cut_short_fails(cases, tmp_path, case, name):
    folder = run_folder(cases, case, tmp_path)
    points = raw_reader.RawFile.read(folder / name).points
    keep_points(folder / name, points - 200)
    assert raw_reader.RawFile.read(folder / name).points == points - 200
    fails(folder, [name, "short of the planned"])


@pytest.mark.parametrize("short_ps, ok", [(0.05, True), (0.2, False)])
def test_stop_slack(cases, tmp_path, short_ps, ok):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    raw = raw_reader.RawFile.read(folder / PULSE)
    set_value(folder / PULSE, raw.points - 1, 0, 1.2e-9 - short_ps * 1e-12)
    if ok:
        passes(folder)
    else:
        fails(folder, [PULSE, "short of the planned 1.2000 ns"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 5.2e-10, timestep = 1.25e-22: trouble with node \"n3\"",
    "tran simulation(s) aborted",
    "Transient analysis ABORTED",
])
def test_aborted_log_fails(cases, tmp_path, line):
    folder = run_folder(cases, "stage4_worst", tmp_path)
    with open(folder / "run.log", "a") as log:
        log.write(line + "\n")
    fails(folder, ["run.log", "aborted"])


# Deck figures against the raw data

def test_deck_figure_off_by_one_and_a_half(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    replace_once(folder / "run.log", "tplh2_ps = 7.000000e+01", "tplh2_ps = 7.150000e+01")
    result, found = passes(folder)
    assert found["reader_delay_diff_ps"] == pytest.approx(1.5, abs=0.01)
    assert "raw_reader: stage 2 tpLH deck 71.500 raw 70.000 ps" in result.stdout


def test_deck_figure_doubled(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    replace_once(folder / "run.log", "tphl3_ps = 7.000000e+01", "tphl3_ps = 1.400000e+02")
    _, found = passes(folder)
    assert found["reader_delay_diff_ps"] == pytest.approx(70, abs=0.01)


def test_swapped_edges_in_log(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    log = folder / "run.log"
    replace_once(log, "tplh1_ps = 8.000000e+01", "tplh1_ps = SWAP")
    replace_once(log, "tphl1_ps = 6.000000e+01", "tphl1_ps = 8.000000e+01")
    replace_once(log, "tplh1_ps = SWAP", "tplh1_ps = 6.000000e+01")
    _, found = passes(folder)
    assert found["reader_delay_diff_ps"] == pytest.approx(20, abs=0.01)
    assert found["reader_mismatch_diff_pct"] < 0.01


def test_mismatch_off(cases, tmp_path):
    folder = run_folder(cases, "stages_tied", tmp_path)
    replace_once(folder / "run.log", "mismatch_pct = 2.857143e+01", "mismatch_pct = 2.877143e+01")
    _, found = passes(folder)
    assert found["reader_mismatch_diff_pct"] == pytest.approx(0.2, abs=0.001)
    assert found["reader_delay_diff_ps"] < 0.01


def test_width_off(cases, tmp_path):
    folder = run_folder(cases, "stages_tied", tmp_path)
    replace_once(folder / "run.log", "pulse_width_ps = 2.030000e+02", "pulse_width_ps = 2.045000e+02")
    _, found = passes(folder)
    assert found["reader_width_diff_ps"] == pytest.approx(1.5, abs=0.01)
    assert found["reader_masked_diff"] == 0


def test_deck_masked_where_raw_passes(cases, tmp_path):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    kept = [line for line in text.splitlines() if not line.startswith(("pulse_", "out_"))]
    log.write_text("\n".join(kept + ["pulse_width_ps = 0.000000e+00", "pulse_masked = 1.000000e+00"]) + "\n")
    result, found = passes(folder)
    assert "raw_reader: pulse deck masked raw passed" in result.stdout
    assert found["reader_masked_diff"] == 1
    assert found["reader_width_diff_ps"] == pytest.approx(190, abs=0.01)


def test_deck_passed_where_raw_masks(cases, tmp_path):
    folder = run_folder(cases, "stage4_worst", tmp_path)
    replace_once(folder / "run.log", "pulse_width_ps = 0.000000e+00\npulse_masked = 1.000000e+00",
                 "pulse_width_ps = 1.950000e+02\npulse_distortion_ps = -5.00000e+00\npulse_masked = 0.000000e+00")
    result, found = passes(folder)
    assert "raw_reader: pulse deck passed raw masked" in result.stdout
    assert found["reader_masked_diff"] == 1
    assert found["reader_width_diff_ps"] == pytest.approx(195, abs=0.01)


# Damaged logs, decks and supply

@pytest.mark.parametrize("old, new, words", [
    ("mismatch_pct = 2.857143e+01\n", "", ["mismatch_pct printed 0 times"]),
    ("tphl4_ps = 7.100000e+01", "tphl4_ps = 7.1O0000e+01", ["cannot read tphl4_ps"]),
    ("tplh3_ps = 7.100000e+01", "tplh3_ps = nan", ["tplh3_ps is nan"]),
    ("pulse_masked = 0.000000e+00", "pulse_masked = 5.000000e-01", ["neither 0 nor 1"]),
    ("pulse_distortion_ps = -1.00000e+01\n", "", ["pulse_distortion_ps printed 0 times"]),
    ("tplh1_ps = 8.000000e+01", "tplh1_ps = 8.000000e+01\ntplh1_ps = 8.000000e+01", ["tplh1_ps printed 2 times"]),
])
def test_damaged_log_fails(cases, tmp_path, old, new, words):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    replace_once(folder / "run.log", old, new)
    fails(folder, ["run.log"] + words)


def test_missing_files_fail(cases, tmp_path):
    for name in ("run.sp", "run.log", EDGES, PULSE):
        folder = run_folder(cases, "stage1_worst", tmp_path / name)
        (folder / name).unlink()
        fails(folder, [name, "cannot read"])


@pytest.mark.parametrize("old, new", [
    ("write set_chain_pulse.raw", "write set_chain_other.raw"),
    ("tran 1p 1.2n 0 1p", "* no second run"),
    ("tran 1p 2.2n 0 1p", "tran 1p $&stop 0 1p"),
    ("tran 1p 2.2n 0 1p", "tran 1p"),
    ("write set_chain_edges.raw", "write set_chain_pulse.raw"),
])
def test_unpaired_plan_fails(cases, tmp_path, old, new):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    replace_once(folder / "run.sp", old, new)
    fails(folder, ["run.sp"])


@pytest.mark.parametrize("vdd, words", [
    (None, ["SIGNOFF_VDD is not set"]),
    ("", ["SIGNOFF_VDD is not a number"]),
    ("1.8 V", ["SIGNOFF_VDD is not a number"]),
    ("-1.8", ["SIGNOFF_VDD is not a supply"]),
    ("1.7", [EDGES, "v(vpwr) starts at 1.8000 V"]),
    ("1.8015", [EDGES, "v(vpwr) starts at 1.8000 V"]),
])
def test_bad_supply_fails(cases, tmp_path, vdd, words):
    folder = run_folder(cases, "stage1_worst", tmp_path)
    fails(folder, words, vdd=vdd)


def test_supply_within_a_millivolt(cases, tmp_path):
    # half of 0.9 mV moves each 45 V/ns ramp's crossing by 0.01 ps, one way on rising and the other on falling edges
    folder = run_folder(cases, "stage1_worst", tmp_path)
    _, found = passes(folder, vdd="1.8009")
    assert found["reader_delay_diff_ps"] == pytest.approx(0.02, abs=0.001)


def test_unknown_mode_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "glitch"], cwd=ROOT, capture_output=True, text=True)
    say(f"glitch: exit {result.returncode}")
    assert result.returncode != 0
    assert "invalid choice" in result.stderr
