# ==============================================================================
# casedeck.py : runs a case deck of tests/cases in ngspice
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure"


def run_case(case, tmp_path, **fill):
    """Fill in a case deck, run it in tmp_path and return the figures it printed."""
    text = (CASES / case).read_text().replace("MEASURE_DIR", str(MEASURE))
    for key, value in fill.items():
        text = text.replace(key, str(value))
    deck = tmp_path / case
    deck.write_text(text)
    # An empty start-up folder keeps a stray .spiceinit out of the run.
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120,
                          env=environment)
    log = done.stdout + done.stderr
    if done.returncode or re.search(r"(?mi)^\s*error|failed!", log):
        raise RuntimeError(f"ngspice failed on {case}:\n{log[-2000:]}")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
