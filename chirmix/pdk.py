"""Where the IHP SG13G2 kit lives and what of it the project reads at run time."""
import os
import shutil
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitMissing(RuntimeError):
    pass


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set: export PDK_ROOT=<folder holding ihp-sg13g2>")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech" / "ngspice").is_dir():
        raise KitMissing(f"IHP kit not found at {kit}: set PDK_ROOT correctly")
    return kit


def ngspice_dir() -> Path:
    return kit_root() / "libs.tech" / "ngspice"


def spiceinit() -> Path:
    return ngspice_dir() / ".spiceinit"


def sim_env() -> dict:
    """Environment for ngspice/xschem: the kit's .spiceinit expands $PDK_ROOT/$PDK."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(kit_root().parent)
    env.setdefault("OMP_NUM_THREADS", "1")
    return env


# One OpenMP thread per ngspice: jobs run in parallel on all cores already, and two threads per
# job on a loaded machine made every run about ten times slower (measured).
SPICEINIT_EXTRA = "\n* chirmix: one thread per job (parallelism is across jobs)\nset num_threads=1\n"


def place_spiceinit(run_dir: Path) -> Path:
    """Copy the kit's .spiceinit beside a deck (ngspice reads it from the cwd)."""
    dst = Path(run_dir) / ".spiceinit"
    shutil.copyfile(spiceinit(), dst)
    with open(dst, "a") as f:
        f.write(SPICEINIT_EXTRA)
    return dst
