from pathlib import Path

import pytest

from tests.cases.generate import cases

FOLDER = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("name", sorted(cases()))
def test_case_matches_its_generator(name):
    assert (FOLDER / name).read_text() == cases()[name]
