import hashlib
import json
from pathlib import Path

from .errors import FlowError
from .files import replace_text

KINDS = {dict: "an object", list: "a list", str: "a string", int: "a number", float: "a number",
         bool: "true or false", type(None): "null"}


class RecordError(FlowError):
    pass


# PATHS
def folder(build):
    return Path(build) / "reports"


def report_path(build, name):
    return folder(build) / f"{name}.json"


# READ AND WRITE
def kind(value):
    return KINDS.get(type(value), type(value).__name__)


def read(path, command=None, fields=None, error=RecordError, required=True):
    """A JSON record as a dict, or None where it is missing and not required.

    fields maps a key that the record must hold to the type of its value. Every fault raises
    error with one line that names the file, and with command, the pavtfit command that makes it.
    """
    path = Path(path)
    tail = f": run pavtfit {command}" if command else ""
    if not path.exists():
        if not required:
            return None
        raise error(f"{path} is missing{tail}")

    def fault(what):
        return error(f"{path} cannot be read ({what}){tail + ' again' if tail else ''}")

    if path.is_dir():
        raise fault("a folder, not a file")
    try:
        record = json.loads(path.read_bytes().decode())
    except OSError as problem:
        raise fault(problem.strerror or str(problem)) from None
    except UnicodeDecodeError as problem:
        raise fault(f"not UTF-8 text, byte {problem.start}") from None
    except json.JSONDecodeError as problem:
        raise fault(f"not JSON, {problem.msg} at line {problem.lineno} column {problem.colno}") from None
    if not isinstance(record, dict):
        raise fault(f"{kind(record)}, not an object")
    for key, wanted in (fields or {}).items():
        if key not in record:
            raise fault(f"no {key}")
        if not isinstance(record[key], wanted):
            raise fault(f"{key} is {kind(record[key])}, not {KINDS.get(wanted, wanted.__name__)}")
    return record


def write(path, record):
    """The record as indented JSON, through a temporary file so that a failed write keeps the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    replace_text(path, json.dumps(record, indent=1))
    return path


# MODEL HASHES
def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def judges(entry, model_digest, sigma_digest=None):
    """Whether a check's entry of a cell was made on this model, and on this sigma model where one is given."""
    if not isinstance(entry, dict) or entry.get("model_sha256") != model_digest:
        return False
    return sigma_digest is None or entry.get("sigma_sha256") == sigma_digest
