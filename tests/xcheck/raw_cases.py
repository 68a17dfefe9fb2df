# Shared raw reader case runs

import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES_SCRIPT = ROOT / "tests" / "raw_cases.tcl"


# Run the case decks of GROUPS through the project's ngspice runner into a fresh folder
def run_raw_cases(tmp_path_factory, label, groups, say):
    out = tmp_path_factory.mktemp(label)
    started = time.monotonic()
    result = subprocess.run(["tclsh", str(CASES_SCRIPT), str(out), *groups], cwd=ROOT, capture_output=True,
                            text=True)
    print(result.stdout, result.stderr, sep="", end="")
    assert result.returncode == 0, result.stderr
    say(f"ran the case decks in {time.monotonic() - started:.1f} s")
    return out
