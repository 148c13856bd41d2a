import fcntl
import os
import tempfile
from pathlib import Path


class BuildError(Exception):
    pass


# WHOLE FILES
def write_whole(path, text):
    """Write beside the target and rename into place, so a reader sees the old file or the new one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, scratch = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(scratch, path)
    except BaseException:
        Path(scratch).unlink(missing_ok=True)
        raise
    return path


# BUILD FOLDER
def check_build(build):
    """Refuse a --build that names a file or lies under one, before anything is made in it."""
    build = Path(build)
    for folder in (build, *build.parents):
        if folder.exists() and not folder.is_dir():
            where = "names" if folder == build else "lies under"
            raise BuildError(f"--build {build} {where} the file {folder}, not a folder: "
                             "give --build a folder or a path where one can be made")
    return build


# BUILD FOLDER LOCK
class BuildLock:
    """One egcarry command at a time owns a build folder; a second is refused, not queued.
    The kernel drops the lock when the holder exits, however it ends."""

    def __init__(self, build):
        self.build = Path(build)
        self.path = self.build / ".lock"
        self.handle = None

    def __enter__(self):
        check_build(self.build)
        try:
            self.build.mkdir(parents=True, exist_ok=True)
            handle = open(self.path, "a+")
        except OSError as error:
            raise BuildError(f"build folder {self.build} cannot be made or locked: "
                             f"{error.strerror or error}")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "unknown"
            handle.close()
            raise BuildError(f"build folder {self.build} is in use by another egcarry command "
                             f"(process {holder}); wait for it to end or give another --build")
        handle.seek(0)
        handle.truncate()
        handle.write(str(os.getpid()))
        handle.flush()
        self.handle = handle
        return self

    def __exit__(self, *exc):
        self.handle.seek(0)
        self.handle.truncate()
        fcntl.flock(self.handle, fcntl.LOCK_UN)
        self.handle.close()
        self.handle = None
        return False
