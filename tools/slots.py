"""Slots for the ngspice runs of the model and loop benches, shared by every thread of one bench."""

import threading

URGENT = 0
BACKGROUND = 1


def run_count(text, default=3):
    """Number of ngspice runs a bench keeps going at once, from DUBCP_RUNS (unset or empty: default)."""
    if text is None or not text.strip():
        return default
    try:
        count = int(text.strip())
    except ValueError:
        raise ValueError(f"DUBCP_RUNS must be a whole number, not {text!r}") from None
    if count < 1:
        raise ValueError(f"DUBCP_RUNS must be at least 1, not {count}")
    return count


class Slots:
    """Counting semaphore whose waiters are served by priority, then in order of arrival.

    A thread's priority is BACKGROUND unless it runs inside urgent(), so the runs on the critical
    path take the next free slot before any run that was queued earlier in the background.
    """

    def __init__(self, count):
        if count < 1:
            raise ValueError("at least one slot")
        self.count = count
        self._free = count
        self._queue = []
        self._arrivals = 0
        self._condition = threading.Condition()
        self._local = threading.local()

    def priority(self):
        return getattr(self._local, "priority", BACKGROUND)

    def acquire(self):
        with self._condition:
            self._arrivals += 1
            ticket = (self.priority(), self._arrivals)
            self._queue.append(ticket)
            while self._free == 0 or min(self._queue) != ticket:
                self._condition.wait()
            self._queue.remove(ticket)
            self._free -= 1
            self._condition.notify_all()

    def release(self):
        with self._condition:
            if self._free >= self.count:
                raise RuntimeError("a slot was released that was not taken")
            self._free += 1
            self._condition.notify_all()

    def wait_busy(self, count, future=None):
        """Wait until count slots are taken, or until future is done, since it may fail first."""
        if future is not None:
            future.add_done_callback(lambda _: self._wake())
        with self._condition:
            while self.count - self._free < count and not (future is not None and future.done()):
                self._condition.wait()

    def _wake(self):
        with self._condition:
            self._condition.notify_all()

    def __enter__(self):
        self.acquire()
        return self

    def __exit__(self, *exception):
        self.release()
        return False

    def urgent(self, function, *args, **keywords):
        """Call function with this thread's runs ahead of the background."""
        previous = self.priority()
        self._local.priority = URGENT
        try:
            return function(*args, **keywords)
        finally:
            self._local.priority = previous
