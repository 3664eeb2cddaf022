"""Shared fixtures: cells are built once per test session."""
import pytest

_built = {}


@pytest.fixture(scope="session")
def build():
    """build(cell) -> the cell's info dict; the first call builds it."""
    from nalto.flow.build import build_cell

    def _build(cell):
        if cell not in _built:
            from nalto.flow.build import LIBRARY_CELLS, build_many
            if cell in LIBRARY_CELLS:
                # the first library cell asked for builds the whole library,
                # on every core at once
                _built.update(build_many([c for c in LIBRARY_CELLS if c not in _built]))
            else:
                _built[cell] = build_cell(cell, png=True)
        return _built[cell]
    return _build
