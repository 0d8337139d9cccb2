import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GATE = os.path.join(ROOT, "scripts", "signoff-gate")


def fake_signoff(folder, body):
    path = folder / "signoff"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)


def gate(tmp_path, body, configs=("prims_sky130",)):
    tools = tmp_path / "bin"
    tools.mkdir(exist_ok=True)
    if body is not None:
        fake_signoff(tools, body)
    environment = dict(os.environ, PATH=f"{tools}:/usr/bin:/bin")
    return subprocess.run([GATE, *configs], cwd=tmp_path, env=environment, capture_output=True, text=True)


@pytest.mark.parametrize(
    "body",
    [
        "echo 'SIGNOFF PASS prims_sky130 (signed off)'",
        "echo 'SIGNOFF OPEN prims_sky130 (not signed off): 4 passed; open: spec'",
    ],
)
def test_verdicts_that_pass(tmp_path, body):
    assert gate(tmp_path, body).returncode == 0


@pytest.mark.parametrize(
    "body",
    [
        "echo 'SIGNOFF FAIL prims_sky130 (not signed off)'; exit 1",
        "echo 'SIGNOFF ERROR prims_sky130'; exit 2",
        "echo 'PASS  drc'; kill -9 $$",
        "echo 'PASS  drc'; exit 0",
        "exit 0",
        "echo 'SIGNOFF PASS prims_sky130 (signed off)'; exit 1",
        "echo 'SIGNOFF PARTIAL prims_sky130 (not signed off)'",
        "echo 'SIGNOFF PASS prims_sky130'; echo 'Traceback (most recent call last):'",
    ],
)
def test_runs_that_fail(tmp_path, body):
    result = gate(tmp_path, body)
    assert result.returncode == 1
    assert "signoff-gate" in result.stderr


def test_one_failing_configuration_of_two_fails(tmp_path):
    body = 'case "$2" in *prims_sky130*) echo "SIGNOFF PASS x";; *) echo "SIGNOFF FAIL y"; exit 1;; esac'
    assert gate(tmp_path, body, ("prims_sky130", "bias_sky130")).returncode == 1
    assert gate(tmp_path, body, ("bias_sky130", "prims_sky130")).returncode == 1


def test_missing_command_fails(tmp_path):
    result = gate(tmp_path, None)
    assert result.returncode == 1
    assert "missing" in result.stderr


def test_no_configuration_is_an_error(tmp_path):
    assert gate(tmp_path, "echo 'SIGNOFF PASS x'", ()).returncode == 2
