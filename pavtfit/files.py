import os
from pathlib import Path


def replace_text(path, text):
    """Write text to path through a temporary file in the same folder, so a failed write leaves the old file."""
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    try:
        temporary.write_text(text)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
