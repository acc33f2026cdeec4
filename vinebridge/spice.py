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


def prepare(deck_text, folder, name, files=None):
    """An emptied folder holding the deck, the kit's .spiceinit and the extra
    files, and the environment of a one-thread run there."""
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
    return folder, environment


def run(deck_text, folder, name="run", files=None, timeout=300, error=RuntimeError, where=""):
    """Run a deck in an emptied folder with the kit's .spiceinit and the
    given extra files, on one thread.  Gives the log; failures raise error."""
    folder, environment = prepare(deck_text, folder, name, files)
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


class Session:
    """ngspice in pipe mode in its own folder, for searches that choose each
    next step from the last result (one thread, the kit's .spiceinit)."""

    MARK = "vinebridge_done"

    def __init__(self, deck_text, folder, name="session", files=None, timeout=300,
                 error=RuntimeError):
        import queue
        import threading

        folder, environment = prepare(deck_text, folder, name, files)
        self.error, self.timeout, self.count = error, timeout, 0
        self.log_path = folder / f"{name}.out"
        self.log = []
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", f"{name}.sp"], cwd=folder, env=environment, text=True,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise error("ngspice not found on PATH") from None
        self.lines = queue.Queue()

        def pump():
            for line in self.process.stdout:
                self.lines.put(line)
            self.lines.put(None)

        threading.Thread(target=pump, daemon=True).start()
        self.command("echo started")

    def command(self, text):
        """Runs one or more control lines and gives what ngspice printed."""
        import queue
        import time

        self.count += 1
        mark = f"{self.MARK}_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail("ngspice stopped")
        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                self._fail(f"ngspice did not answer '{text.splitlines()[0]}' in {self.timeout} s")
            if line is None:
                self._fail(f"ngspice stopped during '{text.splitlines()[0]}'")
            self.log.append(line)
            if line.strip() == mark:
                return "".join(out)
            out.append(line)

    def _fail(self, message):
        self.close()
        raise self.error(f"{message}, see {self.log_path}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log_path.write_text("".join(self.log))
