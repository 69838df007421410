# ==========================================================================
# output.py  files written whole or not at all
# ==========================================================================

import os
import tempfile
from pathlib import Path

from .errors import OutputError


def write_file(path, fill, binary: bool = False, encoding: str = "utf-8") -> Path:
    """Write beside the target and rename, so a reader never sees half a file.

    fill(stream) writes the content into the open temporary file.
    """
    path = Path(path)
    temporary = None
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp",
                                             dir=path.parent)
        with os.fdopen(handle, "wb" if binary else "w",
                       encoding=None if binary else encoding) as stream:
            fill(stream)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException as exc:
        if temporary:
            Path(temporary).unlink(missing_ok=True)
        if isinstance(exc, OSError):
            raise OutputError(f"cannot write {path}: {exc.strerror or exc}") from exc
        raise
    return path


def write_text(path, text: str, encoding: str = "utf-8") -> Path:
    return write_file(path, lambda stream: stream.write(text), encoding=encoding)


def write_bytes(path, data: bytes) -> Path:
    return write_file(path, lambda stream: stream.write(data), binary=True)
