"""The rule table: loads rules.yaml (kit rule name -> value) and checks it
against the kit's own deck values."""
import json
from functools import lru_cache
from pathlib import Path

import yaml

from nalto.paths import NaltoError, kit_path

RULES_FILE = Path(__file__).with_name("rules.yaml")


@lru_cache(maxsize=None)
def table() -> dict:
    raw = yaml.safe_load(RULES_FILE.read_text())
    return {name: float(entry["value"]) for name, entry in raw.items()}


def rule(name: str) -> float:
    try:
        return table()[name]
    except KeyError:
        raise NaltoError(f"rule {name!r} is not in {RULES_FILE.name}") from None


def deck_key(name: str, entry: dict) -> str | None:
    """Name of the rule in the kit's sg13g2_tech_default.json."""
    if "deck" in entry:
        return None if entry["deck"] == "none" else entry["deck"]
    return name.replace(".", "_")


def mismatches_against_kit() -> list:
    """(rule, ours, kit) for every value that differs from the kit deck."""
    deck = json.loads(kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks",
                               "sg13g2_tech_default.json").read_text())["drc_rules"]
    docs = "\n".join(p.read_text() for p in
                     kit_path("libs.tech", "klayout", "tech", "drc", "docs").glob("*.md"))
    bad = []
    for name, entry in yaml.safe_load(RULES_FILE.read_text()).items():
        key = deck_key(name, entry)
        if key is not None:
            kit = deck.get(key)
            if kit is None or abs(float(kit) - float(entry["value"])) > 1e-9:
                bad.append((name, entry["value"], kit))
        else:  # documented only: the docs table row must carry the same value
            import re
            m = re.search(r"^\|\s*" + re.escape(name) + r"\s*\|[^|]*\|\s*([0-9.]+)", docs, re.M)
            if not m or abs(float(m.group(1)) - float(entry["value"])) > 1e-9:
                bad.append((name, entry["value"], m.group(1) if m else None))
    return bad
