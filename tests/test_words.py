"""The project's own words: reference documents cited by short title and
section or table (never by file name, number or path), no borrowed
authority ("issue N", a limit that belongs to someone else, "the mission"),
and every figure of the README on a line that names the command of its run.

The greps read every file git tracks. This file is left out of them: it
holds the patterns."""
import re
import subprocess

import pytest

from nalto.paths import ROOT

THIS = "tests/test_words.py"

# A reference document's file name (lower-case words joined by hyphens, .txt),
# an old numbered seed name (three digits and an underscore) or the folder
# the documents sit in.
SEED_NAMES = re.compile(r"[a-z0-9]+(?:-[a-z0-9]+){2,}\.txt|\b\d{3}_[A-Za-z.]|shared/refs")
# Someone else's terms used as an authority.
BORROWED = re.compile(r"\bissues?\b|\bbrief's\b|\bmission", re.IGNORECASE)
# A measured figure: a number with a unit of time, share, energy, power or rate.
FIGURE = re.compile(r"\b\d+(?:\.\d+)?\s?(?:min|s|ms|us|ns|ps|%|fJ|pJ|uW|nW|mW|MHz|GHz|h|"
                    r"CPU-seconds|CPU-minutes)(?![A-Za-z0-9])")
RUN = re.compile(r"\bmake [a-z]|python -m ")
# Switches of the product whose only purpose was a planted fault (the faults
# are patches on copies instead, tests/patches/): none may come back.
FAULT_SWITCHES = re.compile(r"udp_override|NOHOLD_TH22N|\bfaults=|plant_kit_copy|--control\b|"
                            r"--no-stress|NALTO_CI_TIME|NALTO_BUILD")


def tracked_text_files(root=ROOT):
    out = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True)
    files = [f for f in out.stdout.split("\n") if f and f != THIS]
    texts = {}
    for f in files:
        data = (root / f).read_bytes() if (root / f).is_file() else b""
        if b"\0" not in data:                       # text files only (not the PNG pictures)
            texts[f] = data.decode("utf-8", errors="replace")
    return texts


def hits(pattern, texts) -> list:
    return [f"{f}:{n}: {line.strip()[:100]}" for f, text in texts.items()
            for n, line in enumerate(text.splitlines(), 1) if pattern.search(line)]


def figure_lines_without_run(text: str) -> list:
    return [f"{n}: {line.strip()[:100]}" for n, line in enumerate(text.splitlines(), 1)
            if FIGURE.search(line) and not RUN.search(line)]


@pytest.fixture(scope="module")
def texts():
    t = tracked_text_files()
    assert len(t) > 50 and "README.md" in t and "brief.yaml" in t
    return t


def test_no_reference_document_by_file_name_or_path(texts):
    assert hits(SEED_NAMES, texts) == []


def test_no_borrowed_authority(texts):
    assert hits(BORROWED, texts) == []


def product_switch_hits(texts) -> list:
    """FAULT_SWITCHES in the product (nalto/, the Makefile, .ci/)."""
    return hits(FAULT_SWITCHES, {f: x for f, x in texts.items()
                                 if f.startswith(("nalto/", ".ci/")) or f == "Makefile"})


def test_no_fault_switches_in_the_product(texts):
    """No option, flag or environment variable of the product exists to plant
    a fault: the tests plant through patches on copies (tests/patches/). The
    result is recorded for the unmet list; a switch that is back fails here."""
    from nalto.results import record
    assert sum(f.startswith("nalto/") for f in texts) > 40
    found = product_switch_hits(texts)
    record("words", "no_fault_switches", not found,
           f"{len(found)} lines: " + "; ".join(h.split(": ", 1)[0] for h in found))
    assert found == []
    # deliberate test bug in a copy: a fault switch added to a product file; the scan must see it
    assert product_switch_hits({"nalto/x.py": 'ap.add_argument("--no-stress")\n'}) == \
        ['nalto/x.py:1: ap.add_argument("--no-stress")']
    assert product_switch_hits({"Makefile": "\t$(PY) -m nalto.verify.kitxor --control\n"})
    assert product_switch_hits({"tests/x.py": 'NALTO_BUILD\n'}) == []


BUG_LINE = re.compile(r"^deliberate test bug: .+; .+ must fail", re.IGNORECASE)


def patch_first_line(text: str) -> str:
    """The first line of a patch file without its comment or docstring marks."""
    return text.lstrip().lstrip('"*/# ').splitlines()[0] if text.strip() else ""


def test_every_planted_patch_opens_with_its_bug_line(texts):
    patches = {f: t for f, t in texts.items() if f.startswith("tests/patches/")}
    assert len(patches) >= 5, sorted(patches)
    assert [f for f, t in patches.items() if not BUG_LINE.match(patch_first_line(t))] == []


@pytest.mark.parametrize("text, ok", [
    ('"""Deliberate test bug: a wrong row; the Icarus walk must fail.\n"""', True),
    ("* deliberate test bug: no hold; the ring check must fail\n.subckt x", True),
    ("// deliberate test bug: x; the check must fail\n", True),
    ('"""Helpers for the tests.\n\nDeliberate test bug: later; must fail"""', False),
    ("* a TH22n with no hold\n", False), ("", False),
])
def test_bug_line_pattern(text, ok):
    assert bool(BUG_LINE.match(patch_first_line(text))) == ok


def test_every_figure_line_of_the_readme_names_its_run(texts):
    assert figure_lines_without_run(texts["README.md"]) == []


@pytest.mark.parametrize("line, caught", [
    ("Table 2 of ncl-gate-styles-chapter.txt", True),
    ("the chapter 000_x, Table 5", True),
    ("read ../shared/refs/INDEX.md", True),
    ("the NCL gate-styles chapter, section 4, Table 5", False),
    ("tests/cases/ncl_gate_table.txt", False),
])
def test_seed_name_pattern(line, caught):
    assert bool(SEED_NAMES.search(line)) == caught


@pytest.mark.parametrize("line, caught", [
    ("as issue 6 asks", True), ("the Issue asks", True), ("the brief's limit", True),
    ("the mission's faults", True), ("the limit in brief.yaml", False), ("tissue", False),
])
def test_borrowed_pattern(line, caught):
    assert bool(BORROWED.search(line)) == caught


def test_a_figure_without_its_run_is_caught():
    """A README copy with one figure line stripped of its command (a
    deliberate test bug in the copy) is caught; the line with it is not."""
    good = "| two-core CI | 39 min 27 s | `make ci-time` on e4bd7af |\nno figure here\n"
    assert figure_lines_without_run(good) == []
    # deliberate test bug: the run is dropped from a figure line; the check must fail
    bad = good.replace("`make ci-time` on e4bd7af", "measured once")
    assert figure_lines_without_run(bad) == ["1: | two-core CI | 39 min 27 s | measured once |"]
    for line in ("took 20 s", "within 10 %", "at 1.2 GHz", "4.5 min on one thread", "7 fJ"):
        assert figure_lines_without_run(line), line
    for line in ("3.78 um rows", "34 cells", "0.48 um site", "Table 5"):
        assert not figure_lines_without_run(line), line
