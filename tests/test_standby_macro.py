import importlib.util
import re

import pytest

from stand_in import ROOT

spec = importlib.util.spec_from_file_location("gen_standby_macro", ROOT / "benches" / "gen_standby_macro.py")
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)

MACRO = (ROOT / "cells" / "limnand_macro.spice").read_text()


def statements(text):
    return gen.statements(text)


# THE COMMITTED INCLUDE
def test_include_is_current():
    assert (ROOT / "benches" / "standby_macro.inc").read_text() == gen.generate(MACRO)


def test_every_instance_kept_with_its_own_supply():
    original = {words[0]: words for words in statements(MACRO)[1:-1]}
    split = {words[0]: words for words in statements(gen.generate(MACRO))[1:-1] if not words[0].startswith("VI")}
    assert set(split) == set(original)
    for name, words in original.items():
        if "VDD" in words[1:-1]:
            expected = gen.supply_of(name)
            assert split[name] == [expected if node == "VDD" else node for node in words]
    assert not any("VDD" in words[1:-1] for words in split.values())


def test_every_array_line_has_an_ammeter():
    ammeters = [words for words in statements(gen.generate(MACRO)) if words[0].startswith("VI")]
    assert len(ammeters) == 48
    for words in ammeters:
        assert re.fullmatch(r"(WBLB?|RBL)\d+", words[1]) and words[2] == words[1] + "_ARRAY" and words[3] == "0"
    array = next(words for words in statements(gen.generate(MACRO)) if words[0] == "XARR")
    assert sum(node.endswith("_ARRAY") for node in array) == 48


# REFUSALS
def test_instance_without_group_fails():
    text = MACRO.replace("* WIRE LOADS", "XNEW A B VDD VSS sg13g2_inv_1\n* WIRE LOADS")
    with pytest.raises(gen.GenerateError):
        gen.generate(text)


def test_missing_array_fails():
    text = re.sub(r"(?m)^XARR .*(\n\+.*)*\n", "", MACRO)
    with pytest.raises(gen.GenerateError):
        gen.generate(text)


def test_wire_load_on_vdd_fails():
    with pytest.raises(gen.GenerateError):
        gen.generate(MACRO.replace("CWSAE SAE VSS 6f", "CWSAE SAE VDD 6f"))
