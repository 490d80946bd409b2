"""Counting of the logic bench's cases and failed checks, and the harness's decode of the pins."""

import json
import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from wolim import codes, lane, prbs
from wolim.benches import logic
from wolim.logic_harness import CTLE_LOOKUP, PI_LOOKUP, Fields, ScriptedErrors, signed, training_offset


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


def test_training_offset_from_the_codes():
    for centre in (0, 5, 27, 31):
        for offset in (-8, -7, -4, 0, 4, 7):
            data = (centre + offset) % codes.PI_CODES
            edge = (centre + 8) % codes.PI_CODES
            assert training_offset(data, edge) == offset
    assert training_offset(3, 11) == 0 and training_offset(7, 11) == 4 and training_offset(27, 7) == -4
    with pytest.raises(ValueError):
        training_offset(32, 8)
    with pytest.raises(ValueError):
        training_offset(0, -1)


class PatternSource:
    """PRBS7 words with every edge bit 0, whatever the codes."""

    def __init__(self):
        self.bits = prbs.prbs7(127 * 64, seed=lane.PRBS_SEED).astype(bool)
        self.at = 0

    def next_bits_at(self, ctle, fb, os, cal, data_code, edge_code, count):
        chunk = self.bits[self.at:self.at + count]
        self.at += count
        return np.broadcast_to(chunk, chunk.shape), np.zeros(count, dtype=bool), None


def scripted_stream(rates, other, ctle, fb, offset, updates=64):
    scripted = ScriptedErrors(PatternSource(), rates, other=other)
    edge = 8
    data = (offset + codes.PI_CODES) % codes.PI_CODES
    words = [scripted.next_bits_at(ctle, fb, 32, 0, data, edge, 16)[0] for _ in range(updates)]
    return np.concatenate(words), scripted.source.bits[:16 * updates], scripted


def checker_mismatches(bits):
    """Mismatches of the self-synchronising PRBS7 checker, bit k against bits k - 7 and k - 6."""
    bits = bits.astype(np.uint8)
    return int(np.sum(bits[7:] ^ bits[:-7] ^ bits[1:-6]))


def longest_run(bits):
    edges = np.flatnonzero(np.diff(bits.astype(np.int8))) + 1
    return int(np.max(np.diff(np.concatenate(([0], edges, [bits.size])))))


@pytest.mark.parametrize("offset", [7, -7])
def test_scripted_flips_at_the_named_width(offset):
    stream, sent, scripted = scripted_stream({(3, 1, 7): 1 / 16, (5, 1, 4): 1 / 4}, 0.5, 3, 1, offset, 70)
    flipped = np.flatnonzero(stream != sent)
    assert flipped.size == 4 and scripted.flipped == {(3, 1, offset): 4}
    assert checker_mismatches(sent) == 0
    assert checker_mismatches(stream) == 12
    assert longest_run(stream) <= longest_run(sent) == 7
    assert all(sent[k - 1] == sent[k] == sent[k + 1] for k in flipped)


def test_scripted_rates_by_pair_and_width():
    rates = {(3, 1, 7): 1 / 16, (5, 1, 4): 1 / 4}
    for ctle, fb, offset, flips in ((5, 1, -4, 16), (5, 1, 7, 0), (3, 1, 4, 0), (3, 1, 0, 0),
                                    (0, 2, 5, 32), (0, 2, -1, 32), (0, 2, 0, 0)):
        stream, sent, scripted = scripted_stream(rates, 0.5, ctle, fb, offset)

        # a flip falls due at the end of an update without a run of three and waits for the next
        assert np.count_nonzero(stream != sent) + int(scripted.owed) == flips, (ctle, fb, offset)
        assert scripted.owed < 2


@pytest.mark.parametrize("rates, other", [({(3, 1, 7): 2.0}, 0.0), ({(3, 1, 7): float("nan")}, 0.0),
                                          ({(3, 1, 7): 0.1}, -0.1), ({(3, 1): 0.1}, 0.0), ({(3, 1, 0): 0.1}, 0.0)])
def test_scripted_rates_out_of_range_fail(rates, other):
    with pytest.raises(ValueError):
        ScriptedErrors(PatternSource(), rates, other=other)
