# ---------------------------------------------------------------------------
# spice.py  one ngspice batch run in its own folder
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

from .tech import kit_environment, pdk_root


# ngspice runs its device evaluation on two OpenMP threads whatever
# OMP_NUM_THREADS says, so the thread count is set in .spiceinit too.
ONE_THREAD = "set num_threads=1"


def run(deck_text, folder, name="run", files=None, timeout=300, error=RuntimeError, where=""):
    """Run a deck in an emptied folder with the kit's .spiceinit and the
    given extra files, on one thread.  Gives the log; failures raise error."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = (pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + f"\n{ONE_THREAD}\n")
    for file_name, text in (files or {}).items():
        (folder / file_name).write_text(text)
    (folder / f"{name}.sp").write_text(deck_text)
    environment = kit_environment()
    environment["OMP_NUM_THREADS"] = "1"
    suffix = f" {where}" if where else ""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise error("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise error(f"ngspice did not finish {name}.sp{suffix} in {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0:
        raise error(f"ngspice exited {done.returncode} on {name}.sp{suffix}, "
                    f"see {folder / (name + '.out')}")
    return log


def number(text, where, error=ValueError):
    """A finite float from printed text; anything else raises error."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: '{text}' is not a finite number")
    return value
