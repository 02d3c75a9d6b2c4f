"""Probe cache"""

import hashlib
import json
import math
import os
import re
import sys
import threading
import uuid
from pathlib import Path

from . import batch, ngspice, provenance

# entry layout; a change of it or of the key's make-up moves every key
FORMAT = 1

# what one probe's entry may take on disk
PROBE_BYTES = 512

DEFAULT_FOLDER = Path("build/cache")

KEY = re.compile(r"[0-9a-f]{64}")


class CacheError(Exception):
    pass


# include trees

_trees = {}
_trees_lock = threading.Lock()


def _stamp(path):
    status = os.stat(path)
    return status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


def _named(line):
    """The match of an .include or .lib line that names a file, with the path as group 2, or None."""
    match = provenance.INCLUDE.match(line)

    # a .lib line with one word opens a section of its own file
    if match is None or (match.group(1).lower() == "lib" and len(line.split()) <= 2):
        return None
    return match


def _walk(path, trail, files):
    """Digest of PATH's tree, noting every file read with its stamp in FILES."""
    if path in trail:
        raise CacheError(f"{path} includes itself through {' -> '.join(str(step) for step in trail)}")
    try:
        stamp = _stamp(path)
        data = path.read_bytes()
    except OSError as error:
        raise CacheError(f"included file {path} cannot be read: {error.strerror}") from error
    files.append((str(path), stamp))
    digest = hashlib.sha256(data)
    for line in data.decode(errors="replace").splitlines():
        match = _named(line)
        if match is not None:
            target = (path.parent / match.group(2)).resolve()
            digest.update(b"\0" + _walk(target, trail + (path,), files).encode())
    return digest.hexdigest()


def tree_digest(path):
    """SHA-256 of a file's contents and of the trees of every file it includes, in the order included.

    No path enters the digest, so a moved checkout or kit keeps it and a changed file at the same path changes
    it. A tree's digest is kept for the life of the process and used again only while every file of the tree
    has the identity, size and change times that it had when it was read.
    """
    name = str(path)
    with _trees_lock:
        known = _trees.get(name)
    if known is not None:
        digest, files = known
        try:
            if all(_stamp(file) == stamp for file, stamp in files):
                return digest
        except OSError:
            pass
    files = []
    digest = _walk(Path(path).resolve(), (), files)
    with _trees_lock:
        _trees[name] = (digest, tuple(files))
    return digest


def keyed_text(text):
    """Deck TEXT with the path of every .include and .lib line replaced by the digest of the file's tree."""
    out = []
    for line in text.splitlines():
        match = _named(line)
        if match is not None:
            path = Path(match.group(2))
            if not path.is_absolute():
                raise CacheError(f"a probe deck includes {path} by a relative path, which has no single file")
            line = f"{line[:match.start(2)]}sha256:{tree_digest(path)}{line[match.end(2):]}"
        out.append(line)
    return "\n".join(out)


# entries

def _finite(value, where):
    """Fail unless VALUE holds only finite numbers, None, strings, lists and string-keyed dicts."""
    if isinstance(value, bool) or value is None or isinstance(value, str):
        return
    if isinstance(value, (int, float)):
        if not math.isfinite(value):
            raise CacheError(f"{where}: holds the non-finite number {value!r}")
        return
    if isinstance(value, list):
        for item in value:
            _finite(item, where)
        return
    if isinstance(value, dict):
        for name, item in value.items():
            if not isinstance(name, str):
                raise CacheError(f"{where}: holds a key {name!r} that is not text")
            _finite(item, where)
        return
    raise CacheError(f"{where}: holds a {type(value).__name__}, which an entry cannot")


def _refuse_constant(text):
    raise ValueError(f"{text} is not a finite number")


class Tally:
    """Hits, misses and the ngspice CPU-s that the hits saved, shared by every view of one cache."""

    def __init__(self):
        self.lock = threading.Lock()
        self.hits = 0
        self.misses = 0
        self.unread = 0
        self.saved = 0.0


class Cache:
    """Observations of probes in FOLDER, one file per probe named by its key.

    A view made by `unread` writes what it is given but never reads, for probes that must be simulated.
    """

    def __init__(self, folder=DEFAULT_FOLDER, read=True, tally=None, fixed=None):
        self.folder = Path(folder)
        self.read = read
        self.tally = tally or Tally()
        self._fixed = fixed if fixed is not None else {}

    def unread(self):
        return Cache(self.folder, read=False, tally=self.tally, fixed=self._fixed)

    def fixed(self, code=None):
        """The parts of every key that one run shares: ngspice, its spinit, Python and the measuring code,
        which is the method code unless CODE gives another digest.
        """
        if not self._fixed:
            self._fixed.update({
                "ngspice": ngspice.version(),
                "spinit": ngspice.spinit_digest(),
                "python": f"{sys.version_info.major}.{sys.version_info.minor}",
            })

        # the method digest parses every method module, so it is taken only by a run that keys with it
        if code is None:
            if "method_code" not in self._fixed:
                self._fixed["method_code"] = provenance.method_digest()
            code = self._fixed["method_code"]
        return {**{name: value for name, value in self._fixed.items() if name != "method_code"},
                "method_code": code}

    def key(self, deck_text, settings, code=None):
        """Key of a deck and the settings applied in Python to what it gives; CODE replaces the method code's
        digest for a deck measured by other code.
        """
        payload = {"format": FORMAT, "deck": keyed_text(deck_text), "settings": settings, **self.fixed(code)}
        try:
            text = json.dumps(payload, sort_keys=True, allow_nan=False)
        except (TypeError, ValueError) as error:
            raise CacheError(f"settings of a probe cannot form a key: {error}") from error
        return hashlib.sha256(text.encode()).hexdigest()

    def probe_key(self, config, spec, probe, netlist, tmax, settings):
        """Key of the deck that would run PROBE alone on one instance of SPEC."""
        text, _, _, _ = batch.render(config, spec, [probe], "probe", netlist, tmax)
        return self.key(text, settings)

    def path(self, key):
        if not KEY.fullmatch(key):
            raise CacheError(f"{key!r} is not a cache key")
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        """The observation kept under KEY, or None; an entry that cannot be trusted stops the run."""
        if not self.read:
            with self.tally.lock:
                self.tally.unread += 1
            return None
        path = self.path(key)
        try:
            text = path.read_text()
        except FileNotFoundError:
            with self.tally.lock:
                self.tally.misses += 1
            return None
        except (OSError, UnicodeDecodeError) as error:
            raise CacheError(f"cache entry {path} cannot be read: {error}") from error
        try:
            entry = json.loads(text, parse_constant=_refuse_constant)
        except ValueError as error:
            raise CacheError(f"cache entry {path} is not whole JSON ({error}); delete it or the cache") from error
        if not isinstance(entry, dict) or set(entry) != {"key", "cpu", "value"}:
            raise CacheError(f"cache entry {path} does not hold exactly a key, a cpu figure and a value")
        if entry["key"] != key:
            raise CacheError(f"cache entry {path} holds the key {str(entry['key'])[:16]}..., not its own name")
        _finite(entry["value"], f"cache entry {path}")
        cpu = entry["cpu"]
        if isinstance(cpu, bool) or not isinstance(cpu, (int, float)) or not math.isfinite(cpu) or cpu < 0:
            raise CacheError(f"cache entry {path} gives {cpu!r} CPU-s")
        with self.tally.lock:
            self.tally.hits += 1
            self.tally.saved += cpu
        return entry["value"]

    def put(self, key, value, cpu, probes=1):
        """Keep VALUE under KEY: written to a name of its own, then renamed, so that a reader or a second writer
        only ever finds a whole entry.
        """
        path = self.path(key)
        _finite(value, f"observation for {path}")
        text = json.dumps({"key": key, "cpu": round(cpu, 3), "value": value}, separators=(",", ":"),
                          allow_nan=False)
        if len(text.encode()) > PROBE_BYTES * probes:
            raise CacheError(f"observation for {path} takes {len(text.encode())} bytes, over {PROBE_BYTES} a probe "
                             f"for {probes}")
        temporary = path.with_name(f".{key}.{os.getpid()}.{uuid.uuid4().hex}.tmp")
        try:
            path.parent.mkdir(parents=True, exist_ok=True)
            temporary.write_text(text)
            os.replace(temporary, path)
        except OSError as error:
            try:
                temporary.unlink()
            except OSError:
                pass
            raise CacheError(f"cache entry {path} cannot be written: {error.strerror or error}") from error

    def summary(self):
        tally = self.tally
        unread = f", {tally.unread} simulated without reading it" if tally.unread else ""
        return (f"cache {self.folder}: {tally.hits} hits, {tally.misses} misses{unread}, "
                f"{tally.saved:.1f} ngspice CPU-s saved by the hits")


def summary(cache):
    """The line a command prints about its cache, also where it ran without one."""
    return "cache: not used (--no-cache)" if cache is None else cache.summary()
