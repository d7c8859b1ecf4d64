"""Test inputs from tests/cases and small edits of them"""

import os

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def replace_once(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


def drop_line(text, start):
    lines = text.splitlines()
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) == len(lines) - 1, start
    return "\n".join(kept) + "\n"
