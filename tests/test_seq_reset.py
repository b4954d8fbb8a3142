# ----------------------------------------------------------------------------
# test_seq_reset.py  known answers of the sequencer reset test
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

CHECKS = 127

# a register without reset is first loaded after the three cases that
# start from power-up, so it is unknown in their 2 + 25 + 25 checks
POWER_UP_CHECKS = 52


def project_copy(tmp_path):
    for folder in ("rtl", "tb"):
        shutil.copytree(os.path.join(ROOT, folder), tmp_path / folder)
    return tmp_path


def run(project):
    return subprocess.run(["bash", "tb/seq_reset.sh"], cwd=project, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(project / "run")))


def figure(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert len(found) == 1, output
    return int(found[0])


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))


def test_clean_sequencer_has_no_unknown_output(tmp_path):
    result = run(project_copy(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "checks") == CHECKS
    assert figure(result.stdout, "unknown_outputs") == 0


def test_register_without_reset_is_counted_per_bit(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "rtl/athwart_seq.sv",
         "            valid <= 1'b0;\n            chan  <= 1'b0;\n",
         "            valid <= 1'b0;\n")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == POWER_UP_CHECKS
    assert result.stdout.count("chan is x") == POWER_UP_CHECKS


def test_eight_bit_port_without_reset_counts_eight(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "rtl/athwart_seq.sv",
         "            code  <= 8'h80;\n            valid <= 1'b0;\n",
         "            valid <= 1'b0;\n")
    result = run(project)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") == 8 * POWER_UP_CHECKS


def test_syntax_error_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "rtl/athwart_sar.sv", "endmodule", "endmodul")
    result = run(project)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_source_fails(tmp_path):
    project = project_copy(tmp_path)
    os.remove(project / "rtl/athwart_sar.sv")
    result = run(project)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_too_few_checks_fails(tmp_path):
    project = project_copy(tmp_path)
    edit(project / "tb/seq_reset.sv", "    localparam int TICKS_HELD     = 12;",
         "    localparam int TICKS_HELD     = 12;\n    int skipped = 0;")
    edit(project / "tb/seq_reset.sv", "    function automatic void check_outputs(string when);\n        checks++;",
         "    function automatic void check_outputs(string when);\n        if (skipped++ == 0) return;\n        checks++;")
    result = run(project)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
