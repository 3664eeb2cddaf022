"""Shared fixtures: cells are built once per test session."""
import pytest

_built = {}


@pytest.fixture(scope="session")
def build():
    """build(cell) -> the cell's info dict; the first call builds it."""
    from nalto.flow.build import build_cell

    def _build(cell):
        if cell not in _built:
            _built[cell] = build_cell(cell, png=True)
        return _built[cell]
    return _build
