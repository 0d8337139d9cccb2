import subprocess
import sys

import pytest

from onepair import Kit, Mirror, Pair


def run(arguments, cwd):
    return subprocess.run([sys.executable, "-m", "onepair", "check", *arguments], cwd=cwd, capture_output=True, text=True)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    kit = Kit("sky130")
    folder = tmp_path_factory.mktemp("cells")
    Pair(kit, w=1, l=0.5, fingers=2, quad=True).build().write(str(folder / "pair.gds"))
    Mirror(kit, ratio=(1, 4, 12), w=1, l=0.5, pattern="ABAB", dummies=0).build().write(str(folder / "three.gds"))
    return folder


def test_common_centroid_pair_passes_both_checks(cells):
    result = run(["--kit", "sky130", "pair.gds"], cells)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "== centroid pair.gds" in result.stdout and "== ring pair.gds" in result.stdout


def test_plain_interdigitation_fails_the_centroid_check_only(cells):
    assert run(["--kit", "sky130", "--only", "ring", "three.gds"], cells).returncode == 0
    result = run(["--kit", "sky130", "three.gds"], cells)
    assert result.returncode == 1
    assert "1 failed, 0 could not run" in result.stdout


def test_a_missing_file_beside_a_good_one_is_an_error(cells):
    result = run(["--kit", "sky130", "pair.gds", "missing.gds"], cells)
    assert result.returncode == 2
    assert "missing.gds: no such file" in result.stderr


@pytest.mark.parametrize("arguments", [["--kit", "nokit", "pair.gds"], ["pair.gds"], ["--kit", "sky130"], ["--kit", "sky130", "--only", "nocheck", "pair.gds"]])
def test_bad_arguments(cells, arguments):
    result = run(arguments, cells)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
