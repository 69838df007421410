# ==========================================================================
# output.py  files written whole or not at all
# ==========================================================================

import os
import tempfile
from pathlib import Path


def write_file(path, fill, binary: bool = False, encoding: str = "utf-8") -> Path:
    """Write beside the target and rename, so a reader never sees half a file.

    fill(stream) writes the content into the open temporary file.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "wb" if binary else "w",
                       encoding=None if binary else encoding) as stream:
            fill(stream)
            stream.flush()
            os.fsync(stream.fileno())
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return path


def write_text(path, text: str, encoding: str = "utf-8") -> Path:
    return write_file(path, lambda stream: stream.write(text), encoding=encoding)


def write_bytes(path, data: bytes) -> Path:
    return write_file(path, lambda stream: stream.write(data), binary=True)
