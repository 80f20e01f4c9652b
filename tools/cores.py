"""Machine-wide limit on the simulator runs that the command benches start."""

import contextlib
import fcntl
import os
import pathlib
import tempfile
import threading
import time

# Processes that hold a core for as long as they run. signoff starts the deck benches' ngspice
# runs itself, so they are counted here but never wait.
HEAVY = frozenset({"ngspice", "vvp", "openroad", "openroad.bin", "yosys", "iverilog", "klayout",
                   "magic", "netgen", "cc1plus", "Vcold_start_tb"})
POLL_S = 0.5


class CoresError(RuntimeError):
    pass


def cores():
    """Cores that every run on the machine shares: DUBCP_CORES, else the machine's count."""
    text = os.environ.get("DUBCP_CORES", "").strip()
    if not text:
        count = os.cpu_count()
        if not count:
            raise CoresError("the machine's core count is unknown; set DUBCP_CORES")
        return count
    try:
        count = int(text)
    except ValueError:
        raise CoresError(f"DUBCP_CORES reads {text!r}, not a whole number") from None
    if count < 1:
        raise CoresError(f"DUBCP_CORES is {count}, below one core")
    return count


def busy(proc="/proc"):
    """Heavy processes running on the machine, from each process's comm file."""
    root = pathlib.Path(proc)
    if not root.is_dir():
        raise CoresError(f"no process table at {root}")
    count = 0
    for entry in root.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            name = (entry / "comm").read_text().strip()
        except (FileNotFoundError, ProcessLookupError, PermissionError):
            # the process ended while we listed it
            continue
        if name in HEAVY:
            count += 1
    return count


def lock_path():
    return pathlib.Path(tempfile.gettempdir()) / "dubcp-cores.lock"


@contextlib.contextmanager
def gate(limit=None, proc="/proc", poll_s=POLL_S, lock=None, ready=None):
    """Wait until fewer than limit heavy processes run, or until ready() holds, then hold the
    gate while the caller starts its process, so two benches never take the same free core."""
    limit = cores() if limit is None else limit
    path = pathlib.Path(lock) if lock else lock_path()
    with open(path, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            while busy(proc) >= limit and not (ready is not None and ready()):
                time.sleep(poll_s)
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


class Runs:
    """The heavy runs of one bench. A run starts at once while the bench has no process of its
    own, as a deck bench's run does in the job that signoff gave it, and every further run waits
    at the gate for a free core."""

    def __init__(self, **gate_options):
        self.running = 0
        self._lock = threading.Lock()
        self._gate_options = gate_options

    def idle(self):
        with self._lock:
            return self.running == 0

    def _take(self, only_if_idle):
        with self._lock:
            if only_if_idle and self.running:
                return False
            self.running += 1
            return True

    @contextlib.contextmanager
    def starting(self):
        # A run that waits is not counted until it passes the gate, so that it starts as soon
        # as the bench's last process ends even while the machine stays full.
        taken = self._take(only_if_idle=True)
        try:
            if taken:
                yield
            else:
                with gate(ready=self.idle, **self._gate_options):
                    taken = self._take(only_if_idle=False)
                    yield
        except BaseException:
            if taken:
                self.finished()
            raise

    def finished(self):
        with self._lock:
            if self.running < 1:
                raise CoresError("a run finished that was never started")
            self.running -= 1


RUNS = Runs()
