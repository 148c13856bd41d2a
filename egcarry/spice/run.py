import os
import queue
import re
import shutil
import signal
import subprocess
import sys
import tempfile
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

DECKS = Path(__file__).parent / "decks"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


# WATCHDOG
# A run that has not returned after this many seconds is ended and fails; it never yields a
# result. The longest row deck of the CI sample takes a few seconds, so this only catches a hung
# ngspice, which has no step or iteration limit that would end such a run itself. A run still
# going at NOTICE of the watchdog prints a line, so that a hang shows before it ends.
WATCHDOG = 900
NOTICE = 0.5

# Each ngspice run at once has a worker folder of its own, so -j is bounded.
MOST_JOBS = 64


class RunError(Exception):
    pass


class Stopped(RunError):
    """The command was stopped (Ctrl-C or SIGTERM): no run starts and nothing more is written."""


def check_watchdog(seconds):
    """The watchdog in seconds, a finite number above 0."""
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not 0 < seconds < float("inf"):
        raise RunError(f"watchdog {seconds!r}: seconds a run may take must be a number above 0")
    return seconds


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
        self.jobs = min(usable_cores(), MOST_JOBS) if jobs is None else jobs
        if not isinstance(self.jobs, int) or self.jobs < 1:
            raise RunError(f"-j {jobs}: the number of ngspice runs at once must be 1 or more")
        if self.jobs > MOST_JOBS:
            raise RunError(f"-j {jobs}: at most {MOST_JOBS} ngspice runs at once")
        self.watchdog = check_watchdog(watchdog)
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
            result, returncode = execute(folder, name, text, self.ngspice, self.environment,
                                         self.watchdog, self._started, self._finished)
            self.check()
            with self.lock:
                self.count += 1
            return check_result(result, returncode)
        finally:
            self.folders.put(folder)

    def _started(self, process):
        with self.lock:
            self.live.add(process)
            late = self.stopped.is_set()
        if late:
            _end(process)

    def _finished(self, process):
        with self.lock:
            self.live.discard(process)


def execute(folder, name, text, ngspice, environment, watchdog, started=None, finished=None):
    """One deck in a run folder that holds the kit's .spiceinit: (Result, exit code)."""
    deck = Path(folder) / f"{name}.sp"
    log = Path(folder) / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        # Own session: the stop ends the whole group, and a terminal's Ctrl-C reaches only
        # egcarry, which then ends its runs in order.
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        if started:
            started(process)
        try:
            try:
                process.wait(timeout=NOTICE * watchdog)
            except subprocess.TimeoutExpired:
                progress(f"ngspice has run {NOTICE * watchdog:g} s, {100 * NOTICE:g} % of the "
                         f"watchdog's {watchdog:g} s, on deck {deck}; the watchdog ends it at {watchdog:g} s")
                process.wait(timeout=watchdog - NOTICE * watchdog)
        except subprocess.TimeoutExpired:
            _end(process)
            raise RunError(f"ngspice did not return within the watchdog's {watchdog:g} s "
                           f"and was ended: deck {deck}, log {log}")
        finally:
            if finished:
                finished(process)
    return Result(deck, log, log.read_text(errors="replace")), process.returncode


def check_result(result, returncode):
    """The run's result, or RunError for a failed exit or an error line in its log."""
    if returncode != 0:
        raise RunError(f"ngspice exited {returncode}: deck {result.deck}, log {result.log}")
    error = ERROR_LINE.search(result.text)
    if error:
        # Name the whole line. The match may start on a blank line before it, as ^\s* spans
        # newlines, or in its middle, as 'failed!' does.
        text = result.text
        at = error.start() + len(text[error.start():]) - len(text[error.start():].lstrip())
        line = text[text.rfind("\n", 0, at) + 1:].splitlines()[0].strip()
        raise RunError(f"ngspice: {line}: deck {result.deck}, log {result.log}")
    return result


def _end(process):
    """End a run and every process it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.wait()


def progress(message):
    print(message, file=sys.stderr, flush=True)


# CLUSTER
# The same units on a dask.distributed cluster (architecture section 12). Each unit runs on a
# worker in a run folder of its own beside a copy of the kit's .spiceinit, and comes back as the
# same Result. The kit must lie at the same $PDK_ROOT on every worker.
def run_on_worker(name, text, spiceinit, environment, watchdog):
    """One deck on a dask worker."""
    folder = Path(tempfile.mkdtemp(prefix="egcarry-"))
    (folder / ".spiceinit").write_text(spiceinit)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RunError(f"ngspice not found on PATH of the worker, for deck {name}")
    result, returncode = execute(folder, name, text, ngspice, dict(os.environ, **environment), watchdog)
    return check_result(result, returncode)


# An address of a scheduler: HOST:PORT with an optional scheme, or an in-process inproc:// one.
ADDRESS = re.compile(r"(?:[a-z]+://)?(?:\[[0-9A-Fa-f:.]+\]|[^\s:/\[\]]+):(?P<port>[0-9]+)|inproc://\S+")


def check_address(address):
    """Refuse an address that names no host and port before a client is made for it. distributed
    raises deep inside the client on one, and in a process that runs a cluster of its own the
    half-made client hung when it was collected."""
    found = ADDRESS.fullmatch(address)
    if found is None or (found["port"] is not None and not 0 < int(found["port"]) < 65536):
        raise RunError(f"--scheduler {address}: not the address of a dask.distributed scheduler, "
                       "such as tcp://10.0.0.5:8786")
    return address


class ClusterRunner(Runner):
    """A Runner whose units go to a dask.distributed scheduler. A stop cancels the units not yet
    started; one already on a worker ends there, at the latest by the watchdog."""

    def __init__(self, kit, address, watchdog=WATCHDOG, timeout="30s"):
        from distributed import Client

        self.kit = kit
        self.watchdog = check_watchdog(watchdog)
        check_address(address)
        try:
            self.client = Client(address, timeout=timeout)
        except ValueError as error:
            raise RunError(f"--scheduler {address}: not the address of a dask.distributed scheduler, "
                           f"such as tcp://10.0.0.5:8786 ({error})")
        except (OSError, TimeoutError) as error:
            raise RunError(f"no dask.distributed scheduler answers at {address}: {error}")
        self.jobs = sum(self.client.nthreads().values())
        if self.jobs < 1:
            raise RunError(f"the scheduler at {address} has no worker thread")
        self.spiceinit = Path(kit.spiceinit).read_text()
        self.environment = {"PDK_ROOT": str(kit.root.parent), "PDK": kit.name, "OMP_NUM_THREADS": "1"}
        self.count = 0
        self.lock = threading.Lock()
        self.stopped = threading.Event()
        self.writing = threading.Lock()
        self.shared = {}
        self.pending = set()

    def submit(self, name, text):
        if self.stopped.is_set():
            raise Stopped("stopped before deck " + name)
        unit = self.client.submit(run_on_worker, name, text, self.spiceinit, self.environment,
                                  self.watchdog, pure=False)
        future = Future()
        with self.lock:
            self.pending.add(unit)

        def done(unit):
            with self.lock:
                self.pending.discard(unit)
            if self.stopped.is_set():
                future.set_exception(Stopped("stopped at deck " + name))
                return
            try:
                result = unit.result()
            except BaseException as error:
                future.set_exception(error)
                return
            with self.lock:
                self.count += 1
            future.set_result(result)

        unit.add_done_callback(done)
        return future

    def close(self):
        self.client.close()

    def stop(self):
        with self.writing:
            self.stopped.set()
        with self.lock:
            pending = list(self.pending)
        if pending:
            self.client.cancel(pending)


# UNITS OF A COMMAND
def run_all(runner, function, units, workers=None):
    """function(unit) for every unit, in threads. On a stop or an error the runner stops first,
    ending the running decks before the threads are waited on, so that a hung run neither holds
    the command nor outlives it."""
    pool = ThreadPoolExecutor(max_workers=max(1, workers or len(units)))
    futures = []
    try:
        futures = [pool.submit(function, unit) for unit in units]
        return [future.result() for future in futures]
    except BaseException:
        runner.stop()
        for future in futures:
            future.cancel()
        raise
    finally:
        pool.shutdown(wait=True)
