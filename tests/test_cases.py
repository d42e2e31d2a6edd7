"""Every input in tests/cases/ says on its first line how it was made."""

import os

import pytest

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.mark.parametrize("name", sorted(os.listdir(CASES)))
def test_first_line_says_how_made(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as f:
        first = f.readline()
    assert first[:1] in "#*" and ("written by hand" in first or "recorded" in first), name
