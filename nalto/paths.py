"""Where things are: the repo, the build folder, the kit, the tools.

Every stage imports its paths from here so that a missing kit or tool is
reported once, clearly, before anything is written."""
import os
import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
REPORTS = ROOT / "reports"
VIEWS = ROOT / "views"

GDS_DIR = BUILD / "gds"
CDL_DIR = BUILD / "cdl"
EXT_DIR = BUILD / "ext"
PNG_DIR = BUILD / "png"
RUN_DIR = BUILD / "runs"

PDK_NAME = "ihp-sg13g2"


class NaltoError(RuntimeError):
    """A user-facing error: bad input, missing kit, missing tool."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NaltoError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
    kit = Path(root) / PDK_NAME
    if not kit.is_dir():
        raise NaltoError(f"PDK_ROOT={root} has no {PDK_NAME} folder")
    return kit


def kit_path(*parts) -> Path:
    return pdk_root().joinpath(*parts)


def stdcell(*parts) -> Path:
    return kit_path("libs.ref", "sg13g2_stdcell", *parts)


def tool_env() -> dict:
    """Environment for kit scripts and tools: PDK must name the IHP kit
    (the machine presets PDK=sky130A)."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root().parent)
    # ngspice's OpenMP threads busy-wait: many simulations side by side on a
    # two-core machine crawl unless each keeps to one thread
    env.setdefault("OMP_NUM_THREADS", "1")
    env.setdefault("OMP_WAIT_POLICY", "passive")
    return env


def cpus() -> int:
    """The CPUs this process may run on (taskset limits them; os.cpu_count()
    does not see that): every pool of workers is sized by it."""
    return len(os.sched_getaffinity(0)) or 1


def write_spiceinit(run_dir) -> Path:
    """The kit's ngspice .spiceinit in run_dir (ngspice reads it from the
    working folder), with one solver thread: ngspice starts two OpenMP
    threads of its own whatever OMP_NUM_THREADS says, and runs side by side
    on a two-core machine then fight for the cores."""
    kit = kit_path("libs.tech", "ngspice", ".spiceinit")
    if not kit.is_file():
        raise NaltoError(f"kit .spiceinit not found: {kit}")
    out = Path(run_dir) / ".spiceinit"
    out.write_text("set num_threads=1\n" + kit.read_text())
    return out


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise NaltoError(f"required tool '{name}' is not on PATH")
    return path


def kit_python() -> str:
    """A Python with the klayout module for the kit's run_drc.py/run_lvs.py:
    our own venv interpreter (it has klayout from requirements.txt)."""
    import sys
    try:
        import klayout.db  # noqa: F401
    except ImportError as exc:
        raise NaltoError("the klayout Python module is missing: run `make library`") from exc
    return sys.executable


def flow_home() -> Path:
    """OpenROAD-flow-scripts' flow folder ($FLOW_HOME): its ihp-sg13g2 platform
    Tcl and util/def2stream.py are used where they lie."""
    home = os.environ.get("FLOW_HOME")
    if not home or not Path(home).is_dir():
        raise NaltoError("FLOW_HOME is not set to OpenROAD-flow-scripts' flow folder "
                         f"(got {home!r})")
    return Path(home)


def flow_platform() -> Path:
    plat = flow_home() / "platforms" / PDK_NAME
    if not plat.is_dir():
        raise NaltoError(f"ORFS has no {PDK_NAME} platform at {plat}")
    return plat
