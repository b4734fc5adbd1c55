# SPICE text reader tests
import pytest

from swingport import spice


@pytest.mark.parametrize("word, value", [("0.5u", 0.5e-6), ("15.48um", 15.48e-6), ("2meg", 2e6),
                                         ("3", 3.0), ("-1.5e-3", -1.5e-3), ("10mil", 254e-6)])
def test_numbers_with_scales(word, value):
    print(f"reading {word}")
    assert spice.number(word) == pytest.approx(value)


@pytest.mark.parametrize("word", ["two", "", "u5", "1.2.3"])
def test_garbled_number_fails(word):
    print(f"{word!r} must fail")
    with pytest.raises(ValueError):
        spice.number(word)


def test_continuations_and_comments():
    print("continuations join, comments and blank lines drop, a $ inside a word stays")
    text = "* title\nXM1 a b\n+ c d model w=1u $ finger\n\nR$1 a b 1k ; note\n"
    assert spice.logical_lines(text) == [(2, "XM1 a b c d model w=1u"), (5, "R$1 a b 1k")]


def test_continuation_first_fails():
    print("a continuation before any statement must fail")
    with pytest.raises(ValueError, match="line 1"):
        spice.logical_lines("+ a b\n")


def test_split_words_of_a_device_line():
    assert spice.split_words(["d", "g", "s", "b", "sg13_lv_nmos", "W=0.5u", "l=0.13u"]) == \
        (["d", "g", "s", "b", "sg13_lv_nmos"], {"w": "0.5u", "l": "0.13u"})


@pytest.mark.parametrize("words, message", [
    (["d", "w=0.5u", "g"], "'g' follows the parameters"),
    (["d", "=0.5u"], "unreadable parameter"),
    (["d", "w="], "unreadable parameter"),
])
def test_split_words_refuses_garbled_lines(words, message):
    with pytest.raises(ValueError, match=message):
        spice.split_words(words)


SUBCKT = """* two cells
.subckt OTHER a b
R1 a b 1k
.ends
.subckt CELL A Y VDD VSS w=1
X1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
+ m=2
C1 Y VSS 1f
.ends CELL
"""


def test_subckt_body_gives_ports_and_statements():
    ports, body = spice.subckt_body(SUBCKT, "CELL")
    assert ports == ["A", "Y", "VDD", "VSS"]
    assert [(number, words[0]) for number, words in body] == [(6, "X1"), (8, "C1")]
    assert body[0][1][-1] == "m=2"


@pytest.mark.parametrize("text, message", [
    (SUBCKT.replace(".subckt CELL", ".subckt NONE"), "no .subckt CELL"),
    (SUBCKT.replace(".ends CELL\n", ""), ".subckt CELL has no .ends"),
    (SUBCKT.replace("C1 Y VSS 1f", ".subckt INNER\nC1 Y VSS 1f"), "line 8: .subckt inside .subckt CELL"),
    (SUBCKT.replace("C1 Y VSS 1f", ".param x=1"), "line 8: unexpected .param in CELL"),
])
def test_subckt_body_fails_on_a_broken_subcircuit(text, message):
    with pytest.raises(ValueError, match=message):
        spice.subckt_body(text, "CELL")
