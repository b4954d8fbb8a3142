# ----------------------------------------------------------------------------
# test_seq_bench.py  known answers of the sequencer bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

FAULT = "tests/faults/wake_count_one_instant_short.patch"

# one early word after the first lock, each of the 100 power cycles and
# each of the 20 resets, with valid checked in both halves of its tick
EARLY_WORD_FAILURES = 2 * (1 + 100 + 20)

# a run cut short misses its end, its checks, its words, its cycles, its
# locks of channel B and its codes
SHORT_RUN_FAILURES = 6

def project_copy(path):
    for folder in ("rtl", "model", "tb", "tests/faults"):
        shutil.copytree(os.path.join(ROOT, folder), path / folder)
    return path


def run(project, *arguments):
    return subprocess.run(["bash", "tb/seq_bench.sh", *arguments], cwd=project,
                          capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(project / "run")))


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output[-2000:]
    return int(found[0])


@pytest.fixture(scope="module")
def clean_run(tmp_path_factory):
    project = project_copy(tmp_path_factory.mktemp("clean"))
    return project, run(project)


def test_clean_sequencer_passes(clean_run):
    _, result = clean_run
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 0
    assert figure(result.stdout, "checks") >= 300000
    assert "FAIL" not in result.stdout


def test_short_run_fails(clean_run):
    project, _ = clean_run
    result = subprocess.run([str(project / "run/seq_bench"), "+verilator+quiet", "+edge_limit=200"],
                            capture_output=True, text=True)
    assert figure(result.stdout, "failures") == SHORT_RUN_FAILURES
    assert "did not finish within 200 clk edges" in result.stdout


def test_planted_fault_fails_once_per_early_word(tmp_path):
    project = project_copy(tmp_path)
    subprocess.run(["git", "apply", FAULT], cwd=project, check=True)
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == EARLY_WORD_FAILURES
    assert result.stdout.count("valid expected 0, got 1") == EARLY_WORD_FAILURES


def test_missing_source_fails(tmp_path):
    project = project_copy(tmp_path)
    os.remove(project / "model/athwart_analog.sv")
    result = run(project)
    assert result.returncode != 0
    assert "failures = " not in result.stdout
