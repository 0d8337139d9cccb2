import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FAULTS = os.path.join(ROOT, "tests", "faults")
PATCHES = sorted(name for name in os.listdir(FAULTS) if name.endswith(".patch"))


def test_every_configured_fault_has_its_patch():
    named = set()
    for name in os.listdir(os.path.join(ROOT, "signoff")):
        if name.endswith(".toml") and not name.endswith(".limits.toml"):
            with open(os.path.join(ROOT, "signoff", name)) as stream:
                named |= {line.split('"')[1].rsplit("/", 1)[-1] for line in stream if line.startswith("patch = ")}
    assert named == set(PATCHES)


@pytest.mark.parametrize("name", PATCHES)
def test_patch_says_what_it_is_and_applies_to_the_product(name):
    path = os.path.join(FAULTS, name)
    with open(path) as stream:
        assert stream.readline().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "--silent", "-i", path], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
