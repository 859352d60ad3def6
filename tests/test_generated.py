"""The generated blocks of the netlists are what their generators write."""

import importlib
import sys
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
sys.path.insert(0, str(IP))

GENERATORS = [("dac_units", "dac.spice", "unit_lines"), ("ptat_pair", "ptat.spice", "pair_lines")]


@pytest.mark.parametrize("module, netlist, lines", GENERATORS)
def test_block_matches_generator(module, netlist, lines):
    generator = importlib.import_module(module)
    text = (IP / netlist).read_text().splitlines()
    block = text[text.index(generator.BEGIN) + 1:text.index(generator.END)]
    assert block == getattr(generator, lines)()
