import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import threading
from pathlib import Path

VARIABLE = "PAVTFIT_RUNS"
KEY_LENGTH = 24
# .lib FILE SECTION includes, while .lib SECTION alone opens a section of a library file
INCLUDE = re.compile(r'^[ \t]*(?:\.(?:include|inc)[ \t]+"?([^"\s]+)"?|\.lib[ \t]+"?([^"\s]+)"?[ \t]+\w+)',
                     re.IGNORECASE | re.MULTILINE)
REQUIRED = ("key", "deck_sha256", "ok", "values")


class StoreError(Exception):
    pass


class VersionMismatch(RuntimeError):
    pass


def runs_dir(build, environ=None):
    """PAVTFIT_RUNS where it is set, else build/runs."""
    environ = os.environ if environ is None else environ
    named = environ.get(VARIABLE)
    return Path(named).expanduser() if named else Path(build) / "runs"


# SIMULATOR
@functools.cache
def ngspice_version():
    """The whole of `ngspice --version`, which names the release and how the binary was built."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StoreError("ngspice is not on PATH, so no run can be keyed")
    proc = subprocess.run([ngspice, "--version"], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL)
    text = "\n".join(line.rstrip() for line in proc.stdout.splitlines() if line.strip())
    if "ngspice-" not in text:
        raise StoreError(f"{ngspice} --version gave no ngspice release: {text[:80]!r}")
    return text


def version_line(version):
    match = re.search(r"ngspice-\S+", version)
    return match.group(0) if match else version.splitlines()[0]


def check_version(expected):
    """A worker refuses work when its ngspice is not the client's."""
    mine = ngspice_version()
    if expected is not None and mine != expected:
        import socket
        raise VersionMismatch(f"{socket.gethostname()}: ngspice ({version_line(mine)}) differs from "
                              f"the client's ({version_line(expected)}), so this worker runs no deck")


# INCLUDED FILES
_digests = {}
_lock = threading.Lock()


def own_digest(path):
    """sha256 of one file and the names it includes, cached while the file is unchanged."""
    try:
        stat = path.stat()
    except OSError:
        raise StoreError(f"{path} is included by a deck but cannot be read")
    stamp = (stat.st_mtime_ns, stat.st_ctime_ns, stat.st_size, stat.st_ino)
    with _lock:
        cached = _digests.get(path)
    if cached and cached[0] == stamp:
        return cached[1], cached[2]
    text = path.read_bytes()
    value = (hashlib.sha256(text).hexdigest(), included_names(text.decode(errors="replace")))
    with _lock:
        _digests[path] = (stamp,) + value
    return value


def file_digest(path, seen=()):
    """sha256 of a file and, in order, of every file it includes in turn."""
    path = Path(path).resolve()
    if path in seen:
        raise StoreError(f"{path} includes itself")
    own, names = own_digest(path)
    if not names:
        return own
    digest = hashlib.sha256(own.encode())
    for name in names:
        digest.update(file_digest(path.parent / name, seen + (path,)).encode())
    return digest.hexdigest()


def included_names(text):
    return [include or library for include, library in INCLUDE.findall(text)]


def includes(deck, folder=None):
    """Every file the deck includes, by the path it names, with its digest."""
    base = Path(folder) if folder else Path.cwd()
    return {name: file_digest(base / name) for name in included_names(deck)}


def key(deck, version=None):
    """Key of a deck's result: its text, what it includes and the simulator that runs it."""
    digest = hashlib.sha256(deck.encode())
    digest.update(b"\0")
    for name, value in includes(deck).items():
        digest.update(f"{name}={value}\n".encode())
    digest.update(b"\0")
    digest.update((version or ngspice_version()).encode())
    return digest.hexdigest()[:KEY_LENGTH]


def deck_sha256(deck):
    return hashlib.sha256(deck.encode()).hexdigest()


# RECORDS
def record_path(runs, job):
    return Path(runs) / f"{job.key}.json"


def set_aside(path, reason, stream=None):
    """Move an unreadable record to a name of its own, so that its deck is run again."""
    stream = stream or sys.stderr
    for n in range(1, 10000):
        target = path.with_name(f"{path.name}.unreadable-{n}")
        if not target.exists():
            break
    try:
        path.rename(target)
    except FileNotFoundError:
        return None
    stream.write(f"store: {path} cannot be read ({reason}), set aside as {target.name} and run again\n")
    stream.flush()
    return target


def load(runs, job):
    """The stored record of a job, or None where there is none or it could not be read.

    A record whose deck is another's fails, because then the store cannot be trusted.
    """
    path = record_path(runs, job)
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        return None
    except NotADirectoryError:
        raise StoreError(f"run store {runs} is not a folder")
    except OSError as error:
        raise StoreError(f"{path} cannot be read ({error.strerror or error})")
    try:
        record = json.loads(raw)
    except (ValueError, UnicodeDecodeError) as error:
        set_aside(path, f"not JSON, {error}")
        return None
    if not isinstance(record, dict) or any(field not in record for field in REQUIRED):
        missing = [f for f in REQUIRED if not isinstance(record, dict) or f not in record]
        set_aside(path, f"no {', '.join(missing)}")
        return None
    if record["deck_sha256"] != deck_sha256(job.deck) or record["key"] != job.key:
        raise StoreError(f"{path} holds the run of another deck ({record.get('label', 'no label')}), "
                         f"not of {job.label}")
    return record


def save(runs, job, result):
    """Write a record under a name of this thread and link it in; the first record of a key stays.

    Gives False where another process had stored that key already.
    """
    path = record_path(runs, job)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = dict(result, key=job.key, deck_sha256=deck_sha256(job.deck))
    tmp = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")

    # the temporary file is removed whatever happens, so Ctrl-C during the dump leaves no stray file
    try:
        with open(tmp, "w") as handle:
            json.dump(record, handle)
            handle.flush()
            os.fsync(handle.fileno())
        os.link(tmp, path)
        return True
    except FileExistsError:
        return False
    finally:
        tmp.unlink(missing_ok=True)
