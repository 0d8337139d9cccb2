import random

import klayout.db as db
import pytest

from onepair.checks import CheckError, grid, latchup, wide_spacing
from onepair.checks.__main__ import main as check_command

CHECKS = [("grid", grid), ("latchup", latchup), ("wide_spacing", wide_spacing)]


@pytest.fixture
def one_cell(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("only").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = str(tmp_path / "one.gds")
    layout.write(path)
    return path


@pytest.mark.parametrize("name, check", CHECKS, ids=[name for name, _ in CHECKS])
def test_missing_file(sg13g2, tmp_path, name, check):
    path = str(tmp_path / "absent.gds")
    with pytest.raises(CheckError, match="no such file"):
        check.run(path, sg13g2)
    assert check_command(["--kit", "ihp-sg13g2", "--only", name, path]) == 2


@pytest.mark.parametrize("name, check", CHECKS, ids=[name for name, _ in CHECKS])
def test_missing_top_cell(sg13g2, one_cell, name, check):
    with pytest.raises(CheckError, match="no cell named nocell"):
        check.run(one_cell, sg13g2, "nocell")
    assert check_command(["--kit", "ihp-sg13g2", "--only", name, "--top", "nocell", one_cell]) == 2


@pytest.mark.parametrize("name, check", CHECKS, ids=[name for name, _ in CHECKS])
def test_garbled_file(sg13g2, tmp_path, capsys, name, check):
    path = tmp_path / "random.gds"
    path.write_bytes(random.Random(1).randbytes(4096))
    with pytest.raises(CheckError):
        check.run(str(path), sg13g2)
    assert check_command(["--kit", "ihp-sg13g2", "--only", name, str(path)]) == 2
    assert "Traceback" not in capsys.readouterr().err


@pytest.mark.parametrize("name, check", CHECKS, ids=[name for name, _ in CHECKS])
def test_empty_file(sg13g2, tmp_path, name, check):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    with pytest.raises(CheckError, match="cannot read GDS"):
        check.run(str(path), sg13g2)
    assert check_command(["--kit", "ihp-sg13g2", "--only", name, str(path)]) == 2


@pytest.mark.parametrize("name, check", CHECKS, ids=[name for name, _ in CHECKS])
def test_layout_without_cells(sg13g2, tmp_path, name, check):
    path = str(tmp_path / "nocells.gds")
    db.Layout().write(path)
    with pytest.raises(CheckError, match="expected one top cell, found none"):
        check.run(path, sg13g2)
    assert check_command(["--kit", "ihp-sg13g2", "--only", name, path]) == 2
