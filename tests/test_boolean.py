import pytest

from reflop.liberty import boolean


@pytest.mark.parametrize("text, values, expected", [
    ("D", {"D": 1}, True),
    ("!D", {"D": 1}, False),
    ("D'", {"D": 0}, True),
    ("(D&DE) | (IQ&!DE)", {"D": 1, "DE": 0, "IQ": 0}, False),
    ("(D&DE) | (IQ&!DE)", {"D": 0, "DE": 0, "IQ": 1}, True),
    ("(SCD&SCE) | (D&!SCE)", {"SCD": 1, "SCE": 1, "D": 0}, True),
    ("CLK*M0", {"CLK": 1, "M0": 1}, True),
    ("A B", {"A": 1, "B": 0}, False),
    ("A ^ B", {"A": 1, "B": 0}, True),
    ("!VPWR + VGND", {"VPWR": 1, "VGND": 0}, False),
    ('"IQ"', {"IQ": 1}, True),
    ("1", {}, True),
])
def test_evaluate(text, values, expected):
    assert boolean.evaluate(text, values) is expected


def test_names_in_order():
    assert boolean.names("(D&DE) | (IQ&!DE)") == ["D", "DE", "IQ"]


@pytest.mark.parametrize("text", ["(D&DE", "D &", "D $ E", ""])
def test_garbled_expression_fails(text):
    with pytest.raises(boolean.ExpressionError):
        boolean.evaluate(text, {"D": 1, "DE": 1, "E": 1})


def test_unknown_name_fails():
    with pytest.raises(boolean.ExpressionError, match="Q"):
        boolean.evaluate("D&Q", {"D": 1})


def test_assignments_count():
    assert list(boolean.assignments(["A", "B"])) == [
        {"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
