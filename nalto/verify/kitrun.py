"""Running one of the kit's KLayout scripts (run_drc.py, run_lvs.py) in its
own run folder, with its output in a log we can point the user to."""
import os
import signal
import subprocess
import time
from pathlib import Path

from nalto.paths import NaltoError, kit_path, kit_python, require_tool, tool_env


def run_kit_script(kind: str, args: list, run_dir: Path, stale: tuple, label: str,
                   timeout: float):
    """Run libs.tech/klayout/tech/<kind>/run_<kind>.py with `args` in `run_dir`
    (old files matching `stale` are removed first, so a previous run's results
    are never counted as this one's). Returns (completed process, log, seconds)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for pattern in stale:
        for old in run_dir.glob(pattern):
            old.unlink()
    script = kit_path("libs.tech", "klayout", "tech", kind, f"run_{kind}.py")
    if not script.is_file():
        raise NaltoError(f"kit {kind.upper()} script not found: {script}")
    require_tool("klayout")          # the kit scripts shell out to `klayout -b`
    cmd = [kit_python(), str(script)] + list(args)
    log = run_dir / f"nalto_{kind}.log"
    t0 = time.time()
    with open(log, "w") as fh:
        fh.write("$ " + " ".join(cmd) + "\n")
        fh.flush()
        # its own process group: on a timeout the klayout it started goes too
        proc = subprocess.Popen(cmd, stdout=fh, stderr=subprocess.STDOUT, cwd=run_dir,
                                env=tool_env(), start_new_session=True)
        try:
            proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired as exc:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise NaltoError(f"{kind.upper()} of {label} timed out after {timeout} s; log {log}") from exc
    return proc, log, time.time() - t0
