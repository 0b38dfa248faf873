import fcntl
import hashlib
import json
import os
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from duplex import spice

FOLDER = spice.ROOT / "build/cache"
SOURCES = ("benches", "spice", "duplex", "tb", "rtl")
SKIPPED_FOLDERS = {"__pycache__", ".pytest_cache"}
SKIPPED_SUFFIXES = (".pyc", ".raw")


class CacheError(RuntimeError):
    pass


@dataclass
class Outcome:
    ran: bool
    waited_s: float
    reason: str = ""


# KEY

def source_files(root):
    """Every file under the source folders, in a fixed order, without Python's own byte code."""
    root = Path(root)
    for name in SOURCES:
        base = root / name
        if not base.is_dir():
            raise CacheError(f"missing source folder {base}")
        for folder, children, files in os.walk(base):
            children[:] = sorted(child for child in children if child not in SKIPPED_FOLDERS)
            for file in sorted(files):
                if not file.endswith(SKIPPED_SUFFIXES):
                    yield Path(folder) / file


def without_comments(text):
    """SPICE text less its comment lines, which ngspice never reads."""
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def key(corner, header, cells, conditions=(), root=spice.ROOT):
    """SHA-256 over the corner, its conditions, the header and netlist text and every source file.

    Comment lines of the header and netlist are left out, because sign-off names the
    bench in the netlist's first line and the blocks and lane benches must share a key.
    Each part goes in with its name and length, so no two different sets of inputs
    run together into the same bytes.
    """
    digest = hashlib.sha256()

    def part(name, data):
        digest.update(f"{name}\0{len(data)}\0".encode() + data)

    root = Path(root)
    part("corner", corner.encode())
    for name, value in conditions:
        part(name, repr(value).encode())
    part("header", without_comments(header).encode())
    part("cells", without_comments(cells).encode())
    for path in source_files(root):
        part("file " + path.relative_to(root).as_posix(), path.read_bytes())
    return digest.hexdigest()


# ENTRIES

def checksum(payload):
    return hashlib.sha256(json.dumps(payload, sort_keys=True).encode()).hexdigest()


def entry_path(folder, key):
    return Path(folder) / f"{key}.json"


def load(folder, key):
    """The stored payload, or None when there is no entry. An entry that can't be used raises CacheError."""
    path = entry_path(folder, key)
    if not path.exists():
        return None
    try:
        entry = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CacheError(f"entry {path.name} can't be read ({error})") from None
    if not isinstance(entry, dict) or entry.get("key") != key or "payload" not in entry:
        raise CacheError(f"entry {path.name} is incomplete")
    if entry.get("sha256") != checksum(entry["payload"]):
        raise CacheError(f"entry {path.name} does not match its checksum")
    return entry["payload"]


def store(folder, key, payload):
    """Write the entry under a temporary name and rename it, so a reader sees all of it or nothing."""
    payload = json.loads(json.dumps(payload))
    entry = {"key": key, "sha256": checksum(payload), "payload": payload}
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=f".{key[:12]}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as file:
            os.fchmod(file.fileno(), 0o644)
            json.dump(entry, file)
            file.flush()
            os.fsync(file.fileno())
        os.replace(temporary, entry_path(folder, key))
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


# ONE RUN FOR EACH KEY

def once(key, work, encode, decode, folder=FOLDER):
    """work()'s result for key, decoded from the stored entry or made by running work.

    The key's lock file is held from before the entry is looked up until a new entry
    is stored, so a second caller waits for the first and then reuses its entry. A
    failed work leaves no entry, and the next caller runs it again. An entry that
    can't be read or decoded is removed and the work is run. decode must raise
    CacheError, KeyError, TypeError, ValueError or IndexError on a payload it can't use.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / f"{key}.lock", "a") as lock:
        start = time.monotonic()
        fcntl.flock(lock, fcntl.LOCK_EX)
        waited = time.monotonic() - start
        reason = ""
        try:
            payload = load(folder, key)
            if payload is not None:
                return decode(payload), Outcome(False, waited)
        except (CacheError, KeyError, TypeError, ValueError, IndexError) as error:
            reason = str(error) or type(error).__name__
            entry_path(folder, key).unlink(missing_ok=True)
        value = work()
        store(folder, key, encode(value))
        return value, Outcome(True, waited, reason)
