"""Make targets build what their benches need before the benches run."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = "layout/wwb_pump.py"
SCAN = "wwb.scan"


def dry_run(tree, target):
    """Commands that make would run for the target, in order."""
    environment = dict(os.environ, MAKEFLAGS="")
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """Copy of the sources without build/, as a fresh clone has it."""
    tree = tmp_path_factory.mktemp("clean") / "tree"
    shutil.copytree(ROOT, tree, ignore=shutil.ignore_patterns(
        "build", ".git", "__pycache__", ".pytest_cache"))
    return tree


def first_line(lines, word):
    found = [index for index, line in enumerate(lines) if word in line]
    return found[0] if found else None


def order_problem(lines):
    """What runs too late in a dry run, or None when the layout and scans precede every bench."""
    # signoff extract, which the scans need, runs no bench
    runs = [index for index, line in enumerate(lines)
            if "signoff sim " in line or "signoff run " in line]
    bench = runs[0] if runs else None
    if bench is None:
        return "no bench runs"
    for name, word in (("layout", LAYOUT), ("scans", SCAN)):
        built = first_line(lines, word)
        if built is None or built > bench:
            return f"a bench runs before the {name}"
    return None


@pytest.mark.parametrize("target", ["sim", "signoff", "ramps", "crossings"])
def test_layout_and_scans_come_before_the_first_bench(clean_tree, target):
    print(f"make -n {target} on a tree without build/", flush=True)
    assert order_problem(dry_run(clean_tree, target)) is None


def test_a_target_without_the_layout_is_caught(tmp_path, clean_tree):
    tree = tmp_path / "tree"
    shutil.copytree(clean_tree, tree)
    makefile = tree / "Makefile"
    text = makefile.read_text()
    assert "sim: gen layout" in text
    makefile.write_text(text.replace("sim: gen layout", "sim: gen"))
    assert order_problem(dry_run(tree, "sim")) == "a bench runs before the layout"
