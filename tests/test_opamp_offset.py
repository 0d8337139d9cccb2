import os
import re
import stat
import sys

import pytest

from onepair import Kit, netlist, spice
from onepair.blocks.opamp import Opamp

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DRIVER = os.path.join(ROOT, "benches", "opamp_bench.py")
SIZES = os.path.join(ROOT, "cells", "opamp_base_sky130.toml")


def schematic():
    return netlist.opamp(Opamp.from_file(SIZES, "sky130"))


def with_input_step(text, step_mv, pin="inp"):
    """The netlist with a source of `step_mv` in series with one input inside the subcircuit opamp, so the
    pair sees that input `step_mv` above the pin. The pair's gate moves to a new net, and every inner net,
    the tail's fingers included, keeps its path."""
    lines = text.splitlines()
    start = lines.index(".subckt opamp inp inn out vdd vss")
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    gated = 0
    for index in range(start + 1, end):
        words = lines[index].split()
        if words and words[0].startswith("Xpair_") and words[2] == pin:
            words[2] = f"stepped_{pin}"
            lines[index] = " ".join(words)
            gated += 1
    assert gated > 0
    lines.insert(start + 1, f"Vstep stepped_{pin} {pin} dc {step_mv}m")
    return "\n".join(lines) + "\n"


def offset_run(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "schematic.spice"
    path.write_text(text)
    command = [sys.executable, DRIVER, "offset", "--kit", "sky130", "--sizes", SIZES]
    return spice.command_bench(Kit("sky130"), command, str(path), str(folder))


def offset_mv(text, folder):
    result = offset_run(text, folder)
    assert result.returncode == 0, result.stderr
    return spice.figures(result.stdout)["vos_mv"]


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return offset_mv(schematic(), tmp_path_factory.mktemp("offset") / "clean")


# sign of the figure on the SKY130 schematic at tt

@pytest.mark.parametrize("steps", [(2, -2), (-2, 2)], ids=["plus_first", "minus_first"])
def test_figure_follows_a_step_in_series_with_inp(clean, tmp_path, steps):
    for index, step in enumerate(steps):
        figure = offset_mv(with_input_step(schematic(), step), tmp_path / f"step{index}")
        print(f"step {step:+} mV on inp: {figure:.4f} mV, clean {clean:.4f} mV")
        assert figure == pytest.approx(clean + step, abs=0.1)


@pytest.mark.parametrize("step", [2, -2])
def test_step_in_series_with_inn_moves_the_figure_the_other_way(clean, tmp_path, step):
    figure = offset_mv(with_input_step(schematic(), step, pin="inn"), tmp_path)
    print(f"step {step:+} mV on inn: {figure:.4f} mV, clean {clean:.4f} mV")
    assert figure == pytest.approx(clean - step, abs=0.1)


def test_zero_step_leaves_the_figure_as_it_is(clean, tmp_path):
    assert offset_mv(with_input_step(schematic(), 0), tmp_path) == pytest.approx(clean, abs=0.01)


# operating-point check at 50 mV

@pytest.mark.parametrize("target", [50.5, -50.5])
def test_offset_just_past_50_mv_fails(clean, tmp_path, target):
    result = offset_run(with_input_step(schematic(), target - clean), tmp_path)
    assert result.returncode == 1
    assert "offset bench: the follower's output is" in result.stdout + result.stderr
    assert "vos_mv =" not in result.stdout


@pytest.mark.parametrize("target", [49.5, -49.5])
def test_offset_just_inside_50_mv_is_printed(clean, tmp_path, target):
    assert offset_mv(with_input_step(schematic(), target - clean), tmp_path) == pytest.approx(target, abs=0.1)


# inputs that must fail

def test_netlist_without_the_opamp_subcircuit_fails(tmp_path):
    text = re.sub(r"^\.subckt opamp ", ".subckt opamp_core ", schematic(), flags=re.MULTILINE)
    result = offset_run(text, tmp_path)
    assert result.returncode == 1
    assert "the netlist has no subcircuit opamp" in result.stderr


@pytest.mark.parametrize("printed, message", [
    ("vos_mv = nan\n", "not a finite number"),
    ("vos_mv = 1.2.3\n", "not a number"),
    ("vos_mv = \n", "printed no vos_mv"),
    ("vos = 1.2\n", "printed no vos_mv"),
    ("vos_mv = 1.2\nvos_mv = 1.3\n", "printed twice"),
])
def test_unreadable_figure_fails(tmp_path, monkeypatch, printed, message):
    # a stand-in for ngspice that prints the garbled lines and exits with status 0
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "printed.txt").write_text(printed)
    fake = tools / "ngspice"
    fake.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write(open({str(tools / 'printed.txt')!r}).read())\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    result = offset_run(schematic(), tmp_path / "run")
    assert result.returncode == 1
    assert message in result.stderr
