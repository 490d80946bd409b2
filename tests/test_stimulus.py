import ast
import pathlib
import subprocess
import sys

import pytest

from wolim import lane, stimulus

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = sorted((ROOT / "wolim" / "model").glob("*.py"))


def imported(path):
    """Every module that PATH imports, at its top or inside a function, as dotted names."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            names.add(node.module)
            names.update(f"{node.module}.{alias.name}" for alias in node.names)
    return names


def test_the_model_reads_no_deck_module():
    assert len(MODEL) > 5
    for path in MODEL:
        assert "wolim.lane" not in imported(path), path.name


def test_nor_through_another_module():
    names = sorted({name for path in MODEL for name in imported(path) if name.startswith("wolim")})
    names += [f"wolim.model.{path.stem}" for path in MODEL if path.stem != "__init__"]
    # a name imported from a module is not a module, so its parent stands for it
    script = f"""
import importlib, sys
for name in {names!r}:
    try:
        importlib.import_module(name)
    except ModuleNotFoundError:
        importlib.import_module(name.rpartition(".")[0])
print("wolim.lane" in sys.modules)
"""
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert result.stdout.strip() == "False"


def test_the_finder_sees_an_import(tmp_path):
    source = tmp_path / "sample.py"
    source.write_text("def main():\n    from wolim import lane\n")
    assert "wolim.lane" in imported(source)
    source.write_text("import wolim.lane as deck\n")
    assert "wolim.lane" in imported(source)


@pytest.mark.parametrize("name", ["UI", "BIT_RATE", "CLOCK_PERIOD", "SOURCE_SWING", "SOURCE_EDGE", "PRBS_SEED",
                                  "LEAD_IN", "CLOCK_EDGE_20_80", "WORD_BITS", "SETTLE", "bits_for_words"])
def test_the_deck_sends_what_the_model_assumes(name):
    assert getattr(lane, name) is getattr(stimulus, name)


def test_known_stimulus():
    assert stimulus.UI == pytest.approx(500e-12)
    assert stimulus.WORD_TIME == pytest.approx(4e-9)
    assert stimulus.PRBS_SEED == 0x5A
    assert stimulus.SETTLE > stimulus.LEAD_IN
    assert stimulus.bits_for_words(18) - stimulus.bits_for_words(17) == 8
