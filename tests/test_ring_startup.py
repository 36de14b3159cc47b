import re

from bench.ring_startup import CODE_LINE, at_code


def _param(text, name):
    return re.search(rf"(?m)^\.param {name}=(.*)$", text).group(1)


def test_code_is_set_and_bits_follow_it():
    text = at_code(337)
    assert _param(text, "code") == "337"
    assert len(CODE_LINE.findall(text)) == 1
    # the bits are still taken from the code, not fixed
    assert "floor(code/1)" in _param(text, "b0")


def test_deck_starts_from_zero_by_default():
    text = at_code(431)
    assert _param(text, "held") == "0"
    assert re.search(r"(?m)^tran .* uic$", text)
