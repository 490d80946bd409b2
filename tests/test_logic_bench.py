"""Counting of the logic bench's cases and failed checks, and the harness's decode of the pins."""

import json
import xml.etree.ElementTree as ElementTree

import pytest

from wolim import codes
from wolim.benches import logic
from wolim.logic_harness import CTLE_LOOKUP, PI_LOOKUP, Fields, signed


def write_module(folder, module, cases):
    suite = ElementTree.Element("testsuite")
    for name, failed in cases:
        case = ElementTree.SubElement(suite, "testcase", name=name)
        if failed:
            ElementTree.SubElement(case, "failure")
    ElementTree.ElementTree(suite).write(folder / f"{module}.xml")


def write_checks(folder, case, oks):
    (folder / "results").mkdir(exist_ok=True)
    checks = [{"name": f"check {k}", "ok": ok, "detail": ""} for k, ok in enumerate(oks)]
    (folder / "results" / f"{case}.json").write_text(json.dumps({"case": case, "checks": checks}))


def test_counts_failed_checks_and_names_cases(tmp_path):
    write_module(tmp_path, "one", [("good", False), ("bad", True)])
    write_checks(tmp_path, "good", [True, True, True])
    write_checks(tmp_path, "bad", [True, False, False])
    assert logic.collect(tmp_path, ["one"]) == (2, 2, ["bad"])


def test_crashed_case_counts_once(tmp_path):
    write_module(tmp_path, "one", [("good", False), ("crashed", True)])
    write_checks(tmp_path, "good", [True])
    assert logic.collect(tmp_path, ["one"]) == (1, 2, ["crashed"])


def test_case_without_record_is_a_failure_even_if_marked_passed(tmp_path):
    write_module(tmp_path, "one", [("silent", False)])
    assert logic.collect(tmp_path, ["one"]) == (1, 1, ["silent"])


def test_missing_module_results_fail(tmp_path):
    write_module(tmp_path, "one", [("good", False)])
    write_checks(tmp_path, "good", [True])
    with pytest.raises(RuntimeError):
        logic.collect(tmp_path, ["one", "two"])


def test_garbled_results_fail(tmp_path):
    (tmp_path / "one.xml").write_text("<testsuite><testcase name=")
    with pytest.raises(ElementTree.ParseError):
        logic.collect(tmp_path, ["one"])


def test_pin_maps_invert_wolim_codes():
    for code in range(codes.PI_CODES):
        sgn_i, sgn_q, cells = codes.pi_controls(code)
        bits = codes.thermometer(cells, codes.PI_CELLS)
        assert PI_LOOKUP[(sgn_i, sgn_q, sum(b << k for k, b in enumerate(bits)))] == code
    assert len(PI_LOOKUP) == 32
    assert CTLE_LOOKUP[0b111111] == 0 and CTLE_LOOKUP[0] == 6 and len(CTLE_LOOKUP) == 7


def test_fields_from_the_top_and_sign():
    field = Fields(0b1_0110_11, 7)
    assert (field.take(1), field.take(4), field.take(2)) == (1, 0b0110, 0b11)
    assert signed(0b1000, 4) == -8 and signed(0b0111, 4) == 7 and signed(0b1111, 4) == -1
