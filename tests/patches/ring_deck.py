"""Deliberate test bug: one register instance of a copy of a ring run is switched to another subcircuit (tests/patches/ring_nohold_th22n.sp); the ring check (nalto.char.ring.analyse_ring) must fail.

with_register_replaced(run, instance, subckt_file, tag) copies the run's
folder (deck.cir, cells.spice) to a sibling folder, appends the subcircuit
of `subckt_file` to the copy's cells.spice and points the X line of
`instance` at it. The ring builder itself has no fault option."""
import shutil
from pathlib import Path


def with_register_replaced(run, instance: str, subckt_file: Path, tag: str):
    text = Path(subckt_file).read_text()
    name = next(ln.split()[1] for ln in text.splitlines() if ln.lower().startswith(".subckt"))
    dst = run.run_dir.with_name(run.run_dir.name + tag)
    if dst.exists():
        shutil.rmtree(dst)
    shutil.copytree(run.run_dir, dst)
    with open(dst / "cells.spice", "a") as fh:
        fh.write(text)
    deck = (dst / "deck.cir").read_text().splitlines()
    hits = [i for i, ln in enumerate(deck) if ln.split()[:1] == [f"X{instance}"]]
    if len(hits) != 1:
        raise ValueError(f"{len(hits)} X lines for {instance} in {dst / 'deck.cir'}")
    tok = deck[hits[0]].split()
    deck[hits[0]] = " ".join(tok[:-1] + [name])
    (dst / "deck.cir").write_text("\n".join(deck) + "\n")
    # a new Run (its own waveform dict), not a copy of the good one
    return type(run)(run.name + tag, dst, list(run.probes), run.tstop)
