import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pd_dly  # noqa: E402

DECK = (Path(__file__).resolve().parents[1] / "benches" / "pd.sp").read_text()


def test_detector_hangs_on_the_delay_line():
    deck = pd_dly.through_delay_line(DECK, 32)
    assert "xdly dp dn c0 c1 c2 c3 c4 c5 dlp dln vbn vdd 0 dly" in deck
    assert "xpd dlp dln s1p s1n" in deck
    assert "xpd dp dn" not in deck
    assert deck.count("xlim inp inn dp dn vbn vdd 0 lim") == 1
    assert " v(dp,dn) v(dlp,dln)\n" in deck


def test_code_32_sets_c5_alone():
    deck = pd_dly.through_delay_line(DECK, 32)
    assert "Vc5 code5 0 {vdd}" in deck
    for bit in range(5):
        assert f"Vc{bit} code{bit} 0 0\n" in deck


def test_code_37_sets_its_bits():
    deck = pd_dly.through_delay_line(DECK, 37)
    for bit, level in enumerate(("{vdd}", "0", "{vdd}", "0", "0", "{vdd}")):
        assert f"Vc{bit} code{bit} 0 {level}\n" in deck


def test_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        pd_dly.through_delay_line(DECK, 64)


def test_refuses_a_rewired_deck():
    with pytest.raises(ValueError):
        pd_dly.through_delay_line(DECK.replace("xlim inp inn dp dn", "xlim inp inn dq dn"), 32)


def test_codes_trained_then_ends_once_each():
    assert pd_dly.codes_to_run(25) == [25, 0, 63]
    assert pd_dly.codes_to_run(0) == [0, 63]
    assert pd_dly.codes_to_run(63) == [63, 0]
