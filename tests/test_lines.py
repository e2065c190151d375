#------------------------------------------------------------------------------
# test_lines.py      bias lines' share of code 3's corner
#------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import lines  # noqa: E402


def test_corner_from_the_first_line():
    line = "ac tt: corner=1.9e+06..1.53e+07, fc_code0_mhz=1.9106, fc_code3_mhz=15.301, ratio_3_2=2"
    assert lines.corner3(line) == pytest.approx(15.301)


@pytest.mark.parametrize("line", ["ac tt: the measure corner found nothing",
                                  "ac tt: fc_code3_mhz=0", ""])
def test_missing_or_dead_corner_fails(line):
    with pytest.raises(lines.LinesError):
        lines.corner3(line)


def test_share_known_answer_and_sign():
    assert lines.share_pct(15.356, 15.301) == pytest.approx(0.3595, abs=1e-3)
    assert lines.share_pct(15.301, 15.356) == pytest.approx(-0.3582, abs=1e-3)
    assert lines.share_pct(30.602, 15.301) == pytest.approx(100.0)


def test_held_deck_places_each_hold_after_the_load():
    text = "title\nXdut a b aaf\nCload out 0 {cload}\n.control\n.endc\n"
    deck = lines.held_deck(text, ("pb", "nbuf")).splitlines()
    assert deck[2] == "Cload out 0 {cload}"
    assert deck[3:5] == ["Chold_pb xdut.pb 0 1u", "Chold_nbuf xdut.nbuf 0 1u"]
    assert deck[5] == ".control"
    with pytest.raises(lines.LinesError):
        lines.held_deck("title\n.end\n", ("pb",))
