"""Deliberate test bug: two pin labels (Metal1 text) exchanged in a copy of a cell's GDS; the kit LVS of the cell alone (nalto.verify.lvs.run_lvs) must fail.

swap_labels(gds, cell, a, b, out) writes `out` with the texts `a` and `b`
exchanged and nothing else changed."""
from pathlib import Path

METAL1_TEXT = (8, 25)


def swap_labels(gds: Path, cell: str, a: str, b: str, out: Path) -> Path:
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    li = ly.find_layer(*METAL1_TEXT)
    seen = {a: 0, b: 0}
    for sh in top.shapes(li).each():
        if sh.is_text() and sh.text.string in seen:
            t = sh.text
            seen[t.string] += 1
            t.string = b if t.string == a else a
            sh.text = t
    if seen != {a: 1, b: 1}:
        raise ValueError(f"{gds}: labels {seen}, expected one {a} and one {b}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return Path(out)
