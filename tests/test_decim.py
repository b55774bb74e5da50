"""The decimator's command bench (benches/decim.sh) on the clean tree: it must exit 0 and print
exactly two figures, failures = 0 and reset_unknowns = 0. Icarus missing fails the test."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_decim_bench_prints_both_figures_at_zero(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run(["bash", "benches/decim.sh"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, flags=re.M))
    assert figures == {"failures": "0", "reset_unknowns": "0"}, run.stdout
