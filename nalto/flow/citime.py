"""Measure the CI time as CI sees it: a clean clone of HEAD, two cores, an
empty HOME, `bash .ci/run`. Writes reports/ci_time.json, which nalto.unmet
compares with the limit in brief.yaml (it holds only for the sources measured).

    python -m nalto.flow.citime [--cores 0,1]      (make ci-time)

The run's output goes to build/ci_time/run.log; a progress line is printed
every minute."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from datetime import date
from pathlib import Path

from nalto.paths import BUILD, ROOT, NaltoError, require_tool
from nalto.unmet import CI_TIME, source_digest

LOG = BUILD / "ci_time" / "run.log"


def measure(cores: str = "0,1", log_path: Path = LOG) -> dict:
    taskset = require_tool("taskset")
    require_tool("git")
    work = Path(tempfile.mkdtemp(prefix="nalto_ci_"))
    home = Path(tempfile.mkdtemp(prefix="nalto_home_"))
    try:
        subprocess.run(["git", "clone", "-q", str(ROOT), str(work / "nalto")], check=True)
        clone = work / "nalto"
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=clone, capture_output=True,
                                text=True, check=True).stdout.strip()
        env = {k: v for k, v in os.environ.items() if not k.startswith("NALTO_")}
        env["HOME"] = str(home)
        log_path.parent.mkdir(parents=True, exist_ok=True)
        t0 = time.monotonic()
        done = threading.Event()

        def progress():
            while not done.wait(60):
                print(f"  ci-time: {(time.monotonic() - t0) / 60:.0f} min ...", flush=True)
        threading.Thread(target=progress, daemon=True).start()
        with open(log_path, "w") as fh:
            # a safety net that fails the run: twice the 60-minute limit in brief.yaml
            p = subprocess.run([taskset, "-c", cores, "bash", ".ci/run"], cwd=clone, env=env,
                               stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                               timeout=2 * 3600)
        done.set()
        seconds = time.monotonic() - t0
        text = log_path.read_text(errors="replace")
        summary = [ln.strip("= ") for ln in text.splitlines()
                   if re.search(r"\d+ (passed|failed)", ln)]
        return {"seconds": round(seconds, 1), "minutes": round(seconds / 60, 1),
                "cores": len(cores.split(",")), "passed": p.returncode == 0,
                "summary": summary[-1] if summary else f"exit {p.returncode}",
                "commit": commit, "sources": source_digest(clone), "date": date.today().isoformat()}
    finally:
        shutil.rmtree(work, ignore_errors=True)
        shutil.rmtree(home, ignore_errors=True)


def main(argv=None) -> int:
    from nalto.schematic.netlist import write_atomic
    ap = argparse.ArgumentParser(prog="python -m nalto.flow.citime", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cores", default="0,1", help="CPU list for taskset (default 0,1)")
    args = ap.parse_args(argv)
    try:
        rec = measure(args.cores)
    except (NaltoError, subprocess.SubprocessError) as exc:
        print(f"CI-TIME ERROR: {exc}", file=sys.stderr)
        return 2
    write_atomic(CI_TIME, json.dumps(rec, indent=1) + "\n")
    print(f"{'passed' if rec['passed'] else 'FAILED'} in {rec['minutes']} min on {rec['cores']} "
          f"cores ({rec['summary']}); wrote {CI_TIME}")
    return 0 if rec["passed"] else 1


if __name__ == "__main__":
    sys.exit(main())
