import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


# WATCHDOG
# A run that has not returned after this many seconds is ended and fails; it never yields a
# result. The longest row deck of the CI sample takes a few seconds, so this only catches a hung
# ngspice, which has no step or iteration limit that would end such a run itself.
WATCHDOG = 900


class RunError(Exception):
    pass


class Stopped(RunError):
    """The command was stopped (Ctrl-C or SIGTERM): no run starts and nothing more is written."""


def usable_cores():
    """Cores this process may run on, which a container or taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


def fill(text, name, **values):
    """Fill a template's {{name}} fields; every field must be given and every value used."""
    names = set(PLACEHOLDER.findall(text))
    missing = names - set(values)
    unused = set(values) - names
    if missing or unused:
        raise RunError(f"deck template {name}: missing {sorted(missing)}, unused {sorted(unused)}")
    return PLACEHOLDER.sub(lambda m: str(values[m.group(1)]), text)


def render(template, **values):
    """A template of egcarry/spice/decks by name, or any template by its path, filled."""
    return fill((DECKS / template).read_text(), template, **values)


@dataclass
class Result:
    deck: Path
    log: Path
    text: str


ERROR_LINE = re.compile(r"^(?:Error|ERROR)\b|\bfailed!|^\s*Fatal|^\s*doAnalyses:|timestep too small",
                        re.M)


class Runner:
    """A pool of ngspice workers, each in its own run folder with the kit's .spiceinit."""

    def __init__(self, kit, jobs=None, build="build", ngspice="ngspice", watchdog=WATCHDOG):
        self.kit = kit
        self.jobs = usable_cores() if jobs is None else jobs
        if not isinstance(self.jobs, int) or self.jobs < 1:
            raise RunError(f"-j {jobs}: the number of ngspice runs at once must be 1 or more")
        self.watchdog = watchdog
        self.ngspice = shutil.which(ngspice)
        if self.ngspice is None:
            raise RunError(f"{ngspice} not found on PATH")
        self.root = Path(build).resolve() / "run"
        self.folders = queue.Queue()
        for index in range(self.jobs):
            folder = self.root / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            shutil.copy(kit.spiceinit, folder / ".spiceinit")
            self.folders.put(folder)
        self.pool = ThreadPoolExecutor(max_workers=self.jobs)
        self.environment = dict(os.environ, PDK_ROOT=str(kit.root.parent), PDK=kit.name,
                                OMP_NUM_THREADS="1")
        self.count = 0
        self.lock = threading.Lock()
        self.live = set()
        self.stopped = threading.Event()
        # Held while results are written, so that a stop never lands inside a write.
        self.writing = threading.Lock()
        self.shared = {}

    def once(self, key, make):
        """make() for the first caller of a key, its result or error for every later one, so that
        a measurement that every cell at a corner needs (the FO4 stage) runs once a command."""
        with self.lock:
            future = self.shared.get(key)
            first = future is None
            if first:
                future = self.shared[key] = Future()
        if first:
            try:
                future.set_result(make())
            except BaseException as error:
                future.set_exception(error)
        return future.result()

    def submit(self, name, text):
        if self.stopped.is_set():
            raise Stopped("stopped before deck " + name)
        return self.pool.submit(self._run, name, text)

    def run(self, name, text):
        return self.submit(name, text).result()

    def close(self):
        self.pool.shutdown(wait=True)

    # STOP
    def stop(self):
        """Start no run, end the running ones, and drop the queued ones."""
        with self.writing:
            self.stopped.set()
        with self.lock:
            live = list(self.live)
        for process in live:
            _end(process)
        self.pool.shutdown(wait=False, cancel_futures=True)

    def check(self):
        if self.stopped.is_set():
            raise Stopped("stopped")

    # ONE RUN
    def _run(self, name, text):
        folder = self.folders.get()
        try:
            self.check()
            deck = folder / f"{name}.sp"
            log = folder / f"{name}.log"
            deck.write_text(text)
            with open(log, "w") as handle:
                # Own session: the stop ends the whole group, and a terminal's Ctrl-C reaches only
                # egcarry, which then ends its runs in order.
                process = subprocess.Popen([self.ngspice, "-b", deck.name], cwd=folder,
                                           env=self.environment, stdout=handle,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                           start_new_session=True)
                with self.lock:
                    self.live.add(process)
                    late = self.stopped.is_set()
                if late:
                    _end(process)
                try:
                    process.wait(timeout=self.watchdog)
                except subprocess.TimeoutExpired:
                    _end(process)
                    raise RunError(f"ngspice did not return within the watchdog's {self.watchdog} s "
                                   f"and was ended: deck {deck}, log {log}")
                finally:
                    with self.lock:
                        self.live.discard(process)
            self.check()
            with self.lock:
                self.count += 1
            output = log.read_text(errors="replace")
            if process.returncode != 0:
                raise RunError(f"ngspice exited {process.returncode}: deck {deck}, log {log}")
            error = ERROR_LINE.search(output)
            if error:
                line = output[error.start():].splitlines()[0].strip()
                raise RunError(f"ngspice: {line}: deck {deck}, log {log}")
            return Result(deck, log, output)
        finally:
            self.folders.put(folder)


def _end(process):
    """End a run and every process it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def progress(message):
    print(message, file=sys.stderr, flush=True)
