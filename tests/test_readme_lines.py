import os
import shlex
import subprocess
import sys
from pathlib import Path

import pytest

from onepair import Kit

README = Path(__file__).resolve().parent.parent / "README.md"


def command_lines():
    """Every `onepair ...` line in the README's code blocks, continuation lines joined."""
    lines, inside, pending = [], False, ""
    for line in README.read_text().splitlines():
        if line.lstrip().startswith("```"):
            inside = not inside
            continue
        if not inside:
            continue
        text = pending + line.strip()
        pending = ""
        if text.endswith("\\"):
            pending = text[:-1] + " "
            continue
        if text.startswith("onepair "):
            lines.append(text)
    return lines


LINES = command_lines()
CELL_LINES = [line for line in LINES if shlex.split(line)[1] not in ("check", "size")]
CHECK_LINES = [line for line in LINES if shlex.split(line)[1] == "check"]
# `onepair size --compare` runs signoff for minutes, so its lines are only read here
SIZE_LINES = [line for line in LINES if shlex.split(line)[1] == "size"]


def run(line, cwd):
    arguments = shlex.split(line)[1:]
    # a sizes file is one of the repository's, named from its root
    arguments = [str(README.parent / item) if previous == "--sizes" else item
                 for previous, item in zip([""] + arguments, arguments)]
    return subprocess.run([sys.executable, "-m", "onepair", *arguments], cwd=cwd, capture_output=True, text=True)


def written(line):
    """The GDS that a cell line writes, relative to its folder."""
    arguments = shlex.split(line)[1:]
    for index, item in enumerate(arguments):
        if item in ("-o", "--output"):
            return arguments[index + 1]
        if item.startswith("--output="):
            return item.split("=", 1)[1]
    kit = Kit(arguments[arguments.index("--kit") + 1])
    return os.path.join("build", f"{arguments[0]}_{kit.short_name}.gds")


def files(folder):
    return sorted(os.path.relpath(os.path.join(path, name), folder) for path, _, names in os.walk(folder) for name in names)


def test_readme_has_command_lines():
    assert CELL_LINES, f"no onepair cell command in the code blocks of {README.name}"
    assert any("-o" not in shlex.split(line) for line in CELL_LINES)


@pytest.mark.parametrize("line", CELL_LINES)
def test_cell_line_runs_in_a_fresh_folder(tmp_path, line):
    result = run(line, tmp_path)
    assert result.returncode == 0, result.stderr
    gds = written(line)
    if gds.endswith(".spice"):
        # the op-amp has a schematic alone until its layout is drawn
        assert files(tmp_path) == [os.path.normpath(gds)]
        assert gds in result.stdout
        return
    spice = os.path.splitext(gds)[0] + ".spice"
    assert files(tmp_path) == sorted([os.path.normpath(gds), os.path.normpath(spice)])
    assert gds in result.stdout and spice in result.stdout


@pytest.mark.parametrize("line", CHECK_LINES)
def test_check_line_runs_on_the_cells_of_the_readme(tmp_path, line):
    inputs = [item for item in shlex.split(line)[2:] if item.endswith(".gds")]
    assert inputs, line
    for path in inputs:
        makers = [cell for cell in CELL_LINES if os.path.normpath(written(cell)) == os.path.normpath(path)]
        assert makers, f"no README line writes {path}"
        assert run(makers[0], tmp_path).returncode == 0
    result = run(line, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("line", SIZE_LINES)
def test_size_line_names_a_sizes_file_of_its_kit(line):
    from onepair.blocks.opamp import Opamp
    arguments = shlex.split(line)[2:]
    assert arguments[arguments.index("-o") + 1].endswith(".md")
    Opamp.from_file(str(README.parent / arguments[arguments.index("--compare") + 1]), arguments[arguments.index("--kit") + 1])
