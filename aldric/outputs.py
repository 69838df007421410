# ==========================================================================
# outputs.py  output sets, their manifest, install and check
# ==========================================================================

import fcntl
import hashlib
import json
import os
import re
import secrets
import shutil
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from . import stop
from .errors import AldricError
from .output import write_text
from .runid import run_text

MANIFEST      = "manifest.json"
LINKED        = ("models", "lib", "verilog")          # build folders served by the set
RESIDUES      = "table_residues.json"                 # under reports, read by the audit
REPORTS       = ("characterise.json", "characterisation.md", RESIDUES)
PARTIAL_SETS  = 3                                     # newest partial sets kept
PARTIAL_NOTE  = ("This is a partial run of {what}. It was not installed, and the library "
                 "in build/lib was not touched.")

_RUN_LINE = re.compile(r"^\s*/\* ALDRIC run (.*) \*/\s*$")
_HEADER_LINES = 8


class SetError(AldricError):
    pass


# ==========================================================================
# Folders of one run
# ==========================================================================

def own_folder(parent: Path) -> Path:
    """A fresh folder under parent that no other run can share."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    stamp = time.strftime("%Y%m%dT%H%M%S")
    folder = Path(tempfile.mkdtemp(prefix=f"{stamp}-{os.getpid()}-", dir=parent))
    stop.claim(folder)
    folder.chmod(0o755)
    return folder


def staging_folder(build: Path) -> Path:
    return own_folder(Path(build) / "staging")


def _unique(path: Path, kind: str) -> Path:
    return path.with_name(f".{path.name}.{os.getpid()}.{secrets.token_hex(4)}.{kind}")


# ==========================================================================
# Manifest
# ==========================================================================

def file_hash(path: Path) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def set_files(folder: Path) -> list[str]:
    folder = Path(folder)
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*")
                  if p.is_file() and p.name != MANIFEST)


def write_manifest(folder: Path, run: dict) -> Path:
    """Name the run of every file of the set, with its sha256."""
    folder = Path(folder)
    files = {name: file_hash(folder / name) for name in set_files(folder)}
    return write_text(folder / MANIFEST, json.dumps({"run": run, "run_text": run_text(run),
                                                     "files": files}, indent=1))


def read_manifest(folder: Path) -> dict:
    path = Path(folder) / MANIFEST
    try:
        manifest = json.loads(path.read_text())
    except FileNotFoundError as exc:
        raise SetError(f"{path}: the output set has no manifest") from exc
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise SetError(f"{path}: not a manifest: {exc}") from exc
    if not isinstance(manifest, dict) or not isinstance(manifest.get("run"), dict) \
            or not isinstance(manifest.get("files"), dict) or not manifest["files"]:
        raise SetError(f"{path}: not a manifest: it must hold a run and its files")
    try:
        manifest["run_text"] = run_text(manifest["run"])
    except (KeyError, TypeError) as exc:
        raise SetError(f"{path}: the run identifier lacks {exc}") from exc
    return manifest


# ==========================================================================
# Install
# ==========================================================================

@contextmanager
def install_lock(build: Path):
    """One install at a time, so a run never removes a set that another installs."""
    build.mkdir(parents=True, exist_ok=True)
    with open(build / ".install.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _link(path: Path, target: Path) -> None:
    temporary = _unique(path, "link")
    os.symlink(target, temporary)
    try:
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def _link_folder(path: Path, target: Path) -> None:
    if path.is_symlink() and os.readlink(path) == str(target):
        return

    # A real folder left by an older tree is moved aside first, because a
    # rename cannot replace a folder that holds files.
    aside = None
    if path.is_dir() and not path.is_symlink():
        aside = _unique(path, "old")
        os.rename(path, aside)
    _link(path, target)
    if aside is not None:
        shutil.rmtree(aside)


def install(build: Path, staged: Path) -> Path:
    """Make a complete staged set the current one and remove the sets before it."""
    build, staged = Path(build), Path(staged)
    check_folder(staged)
    for name in LINKED:
        (staged / name).mkdir(exist_ok=True)
    sets = build / "sets"
    with install_lock(build):
        sets.mkdir(exist_ok=True)
        folder = sets / staged.name
        os.rename(staged, folder)
        _link(build / "current", Path("sets") / folder.name)

        # Paths that signoff and the other commands read
        for name in LINKED:
            _link_folder(build / name, Path("current") / name)
        (build / "reports").mkdir(exist_ok=True)
        for name in REPORTS:
            if (folder / "reports" / name).is_file():
                _link(build / "reports" / name, Path("..") / "current" / "reports" / name)

        for old in sets.iterdir():
            if old.name != folder.name:
                shutil.rmtree(old)
    return folder


def _age(folder: Path) -> tuple:
    # The manifest is the last file written into a set
    manifest = folder / MANIFEST
    return (manifest.stat().st_mtime_ns if manifest.is_file() else 0, folder.name)


def keep_partial(build: Path, staged: Path) -> Path:
    """Move a complete partial set to build/partial, never to be installed.

    Only the newest PARTIAL_SETS sets are kept there, the one moved in among them.
    """
    build = Path(build)
    partial = build / "partial"
    folder = partial / Path(staged).name
    with install_lock(build):
        partial.mkdir(parents=True, exist_ok=True)
        os.rename(staged, folder)
        older = sorted((p for p in partial.iterdir() if p != folder), key=_age)
        for old in older[:max(0, len(older) - PARTIAL_SETS + 1)]:
            if old.is_dir() and not old.is_symlink():
                shutil.rmtree(old)
            else:
                old.unlink()
    return folder


def partial_note(what: str) -> str:
    return PARTIAL_NOTE.format(what=what)


# ==========================================================================
# Check
# ==========================================================================

def liberty_run(path: Path) -> str:
    """Run text of the header comment of a written Liberty file."""
    try:
        with open(path, encoding="ascii") as stream:
            head = [stream.readline() for _ in range(_HEADER_LINES)]
    except (OSError, UnicodeDecodeError) as exc:
        raise SetError(f"{path}: Liberty file cannot be read ({exc})") from exc
    for line in head:
        match = _RUN_LINE.match(line)
        if match:
            return match.group(1)
    raise SetError(f"{path}: the Liberty header names no run")


def model_run(path: Path) -> str:
    if not Path(path).is_file():
        raise SetError(f"{path}: not a model file: not a regular file")
    try:
        model = json.loads(Path(path).read_text())
        return run_text(model["run"])
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as exc:
        raise SetError(f"{path}: not a model file: {exc}") from exc
    except (KeyError, TypeError) as exc:
        raise SetError(f"{path}: the model names no run") from exc


def check_folder(folder: Path) -> dict:
    """Refuse a set whose Liberty, models or files disagree on their run.

    Returns the manifest. The Liberty of each corner is compared with the
    models of that corner first, so that a mixed set is named by its runs
    rather than by a hash.
    """
    folder = Path(folder)
    manifest = read_manifest(folder)
    expected = manifest["run_text"]

    # Liberty against its models
    models = {}
    for path in sorted(folder.glob("models/*/*.json")):
        models[path] = model_run(path)
    for path in sorted(folder.glob("lib/*/*.lib")):
        written = liberty_run(path)
        for model, found in models.items():
            if model.parent.name == path.stem and found != written:
                raise SetError(f"{path} was written by run {written}, but its model "
                                  f"{model} by run {found}; refused")
        if written != expected:
            raise SetError(f"{path} was written by run {written}, but the manifest names "
                              f"run {expected}; refused")
    for model, found in models.items():
        if found != expected:
            raise SetError(f"{model} was written by run {found}, but the manifest names "
                              f"run {expected}; refused")

    # Every file against the manifest
    listed = manifest["files"]
    present = set_files(folder)
    extra = [name for name in present if name not in listed]
    if extra:
        raise SetError(f"{folder / extra[0]} is not in the manifest of run {expected}; "
                          "refused")
    for name, digest in listed.items():
        path = folder / name
        if not path.is_file():
            raise SetError(f"{path} is named in the manifest of run {expected} but missing")
        if file_hash(path) != digest:
            raise SetError(f"{path} differs from the manifest of run {expected}; refused")
    return manifest


def check_set(build: Path) -> Path:
    """The folder of the installed set, once it has passed check_folder."""
    link = Path(build) / "current"
    if not link.is_symlink():
        raise SetError(f"{link}: no output set is installed; run aldric characterise")
    try:
        folder = link.resolve(strict=True)
    except (OSError, RuntimeError) as exc:
        raise SetError(f"{link}: the installed output set is missing ({exc})") from exc
    for name in LINKED:
        path = Path(build) / name
        if not path.is_symlink() or os.readlink(path) != str(Path("current") / name):
            raise SetError(f"{path} does not lead to the installed set of build/current; "
                              "refused")
    check_folder(folder)
    return folder
