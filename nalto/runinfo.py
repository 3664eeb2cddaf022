"""The run a report's figures come from: its command, the date and the commit
of the sources it ran on.

Every measured report (reports/*.md written by a run) carries one line

    Run: `<command>` on <YYYY-MM-DD>, sources of commit <hash>.

with "with uncommitted changes" added when tracked sources other than
reports/ and the README differ from that commit (NOT_SOURCES, the same
sources the two-core CI time is bound to). A report's
staleness check leaves this line out (strip_run)."""
import datetime
import subprocess

from nalto.paths import ROOT

RUN_PREFIX = "Run: "
# what a run's sources leave out (also the CI time's, nalto.unmet.source_digest)
NOT_SOURCES = ("reports/", "README.md")


def _git(*args, root=ROOT):
    try:
        p = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    except OSError:
        return None
    return p.stdout.strip() if p.returncode == 0 else None


def sources(root=ROOT) -> str:
    """'commit <hash>' of the checkout, with 'with uncommitted changes' when a
    tracked source differs from it; 'no git commit' outside a repository."""
    head = _git("rev-parse", "--short=7", "HEAD", root=root)
    if not head:
        return "no git commit (not a repository)"
    changed = _git("status", "--porcelain", "--untracked-files=no", "--", ".",
                   *(f":!{p}" for p in NOT_SOURCES), root=root)
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def run_line(command: str, root=ROOT, today=None) -> str:
    day = (today or datetime.date.today()).isoformat()
    return f"{RUN_PREFIX}`{command}` on {day}, sources of {sources(root)}."


def strip_run(text: str) -> str:
    """The text without its run line (for staleness checks)."""
    return "\n".join(ln for ln in text.split("\n") if not ln.startswith(RUN_PREFIX))
