import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sequencer_bench  # noqa: E402

LOG = """plan 4
check nominal_count PASS count=23 en_to_pg=23.450
check nominal_pass FAIL en=1 sink_en=0 done=1 pass=0 pg_drop=0 count=23
unknown reset_low_1ns count xxxxxxxx
check glitch_cycle_31 PASS after_ns=3137.0 width_ns=30.0
unknown t=12.0ns outputs 0x000000
check delay_90.50_pass FAIL count=90 limit=90 pass=0 pg_drop=0
end checks 4 failed 2 unknown 2
"""


# known answer
def test_counts_checks_failures_and_unknowns():
    summary = sequencer_bench.parse_log(LOG)
    assert summary == {"checks": 4, "failed": 2, "unknown": 2}


def test_clean_log_has_no_failures():
    log = "plan 2\ncheck a PASS\ncheck b PASS detail\nend checks 2 failed 0\n"
    assert sequencer_bench.parse_log(log) == {"checks": 2, "failed": 0, "unknown": 0}


# garbled and incomplete logs
def test_garbled_line_fails():
    log = LOG.replace("check glitch_cycle_31 PASS", "check glitch_cycle_31 PAS")
    with pytest.raises(sequencer_bench.BenchError, match="not understood"):
        sequencer_bench.parse_log(log)


def test_stray_simulator_line_fails():
    log = LOG.replace("end checks", "abort watchdog at 20000000 ns\nend checks")
    with pytest.raises(sequencer_bench.BenchError, match="not understood"):
        sequencer_bench.parse_log(log)


def test_missing_end_line_fails():
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith("end"))
    with pytest.raises(sequencer_bench.BenchError, match="no end line"):
        sequencer_bench.parse_log(log)


def test_missing_plan_fails():
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith("plan"))
    with pytest.raises(sequencer_bench.BenchError, match="plan"):
        sequencer_bench.parse_log(log)


def test_empty_log_fails():
    with pytest.raises(sequencer_bench.BenchError):
        sequencer_bench.parse_log("")


def test_checks_short_of_plan_fail():
    log = LOG.replace("plan 4", "plan 5")
    with pytest.raises(sequencer_bench.BenchError, match="plan of 5"):
        sequencer_bench.parse_log(log)


def test_end_line_that_disagrees_fails():
    log = LOG.replace("failed 2", "failed 0")
    with pytest.raises(sequencer_bench.BenchError, match="disagrees"):
        sequencer_bench.parse_log(log)


# missing simulator
def test_missing_tool_exits_without_figure(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "sequencer_bench.py")
    env = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, script], capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "missing tool" in result.stderr
