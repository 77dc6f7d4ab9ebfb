"""Whole-file writes and stage locks"""

import contextlib
import fcntl
import json
import os
import tempfile
from pathlib import Path


def write_text(path, text):
    """Write text to a temporary file beside path and rename it into place.

    A kill part way through leaves the old file, or none, and never half of
    the new one. The text is not written again when the file already holds
    it, so a stage that two builds reach writes its output once.
    Returns True when the file was written.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.is_file() and path.read_text() == text:
        return False
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    os.close(handle)
    try:
        Path(temporary).write_text(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return True


def write_json(path, record, indent=1):
    return write_text(path, json.dumps(record, indent=indent) + "\n")


@contextlib.contextmanager
def lock(path):
    """Hold an exclusive lock on path for the block, waiting while another build holds it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
