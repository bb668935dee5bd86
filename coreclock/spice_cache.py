"""Reuse of ngspice runs whose deck and subcircuits are unchanged, within one CI run."""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

INCLUDE = re.compile(r"^\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


def folder():
    """The cache folder named by SPICE_CACHE, or None when runs are not reused."""
    value = os.environ.get("SPICE_CACHE", "").strip()
    return Path(value) if value else None


# DECK KEY

def logical_lines(text, keep_title=False):
    """Lines with continuations joined, and comment and blank lines left out.

    A trailing $ comment stays, because $ also starts a variable in a .control section."""
    lines = []
    raw = text.splitlines()
    if keep_title and raw:
        lines.append(raw[0].rstrip())
        raw = raw[1:]
    for line in raw:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def stat_tag(path):
    """Path, size and time of a file that is not read in full (the kit's files, ngspice)."""
    try:
        info = Path(path).stat()
    except OSError:
        return f"{path}:missing"
    return f"{path}:{info.st_size}:{info.st_mtime_ns}"


class Library:
    """Subcircuits and top-level lines of the project files that a deck includes."""

    def __init__(self, kit_root):
        self.kit_root = str(kit_root)
        self.files = []             # (tag, top-level lines), in include order
        self.subckts = {}           # lower-case name -> definitions, in include order

    def add(self, path, seen):
        path = Path(path)
        if str(path).startswith(self.kit_root) or not path.is_file():
            return "kit " + stat_tag(path)
        resolved = path.resolve()
        if resolved in seen:
            return f"again {resolved.name}"
        seen.add(resolved)
        top, current, depth = [], None, 0
        for line in logical_lines(path.read_text(errors="replace")):
            opening = SUBCKT.match(line)
            if opening:
                depth += 1
                if depth > 1:
                    raise ValueError(f"{path}: nested .subckt")
                current = [line]
                name = opening.group(1).lower()
                self.subckts.setdefault(name, []).append(current)
                continue
            if current is not None:
                current.append(line)
                if ENDS.match(line):
                    current, depth = None, 0
                continue
            include = INCLUDE.match(line)
            if include:
                top.append(self.add(resolve(include.group(2), path.parent), seen) + include.group(3))
            else:
                top.append(line)
        tag = f"file {len(self.files)}"
        self.files.append((tag, top))
        return tag

    def reachable(self, lines):
        """Every subcircuit named by a token of an instance line, and those named inside them."""
        found, queue = set(), list(lines)
        while queue:
            line = queue.pop()
            if not line[:1].lower() == "x":
                continue
            for token in line.split()[1:]:
                name = token.lower()
                if "=" in name or name in found or name not in self.subckts:
                    continue
                found.add(name)
                for definition in self.subckts[name]:
                    queue.extend(definition[1:])
        return sorted(found)


def resolve(text, base):
    path = Path(text.strip("'\""))
    return path if path.is_absolute() else Path(base) / path


def deck_key(deck, workdir, name, kit_root, extra=()):
    """Hash of what a run depends on: its deck, the project files and subcircuits it uses, the kit
    files and tools by path and time. A subcircuit that the deck never instantiates is left out,
    so that a change to another block keeps the run."""
    library = Library(kit_root)
    seen = set()
    own = []
    for line in logical_lines(deck, keep_title=True):
        include = INCLUDE.match(line)
        own.append(library.add(resolve(include.group(2), workdir), seen) + include.group(3) if include else line)
    parts = [f"name {name}", *extra, "deck", *own]
    for tag, top in library.files:
        parts += [tag, *top]
    for subckt in library.reachable(own + [line for _, top in library.files for line in top]):
        for definition in library.subckts[subckt]:
            parts += definition
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


# STORE

class Entry:
    """One cached run under an exclusive lock, so that two benches never compute the same run."""

    def __init__(self, root, key):
        self.path = Path(root) / key[:2] / key
        self.lock_path = self.path.with_suffix(".lock")

    def __enter__(self):
        self.lock_path.parent.mkdir(parents=True, exist_ok=True)
        self.lock = open(self.lock_path, "w")
        fcntl.flock(self.lock, fcntl.LOCK_EX)
        return self

    def __exit__(self, *exception):
        fcntl.flock(self.lock, fcntl.LOCK_UN)
        self.lock.close()

    def restore(self, workdir):
        """Copy a complete entry's files into workdir; None when there is none."""
        if not (self.path / ".complete").is_file():
            return None
        for item in self.path.iterdir():
            if item.name != ".complete":
                shutil.copy2(item, Path(workdir) / item.name)
        return True

    def store(self, workdir, files):
        partial = self.path.with_name(self.path.name + ".partial")
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir(parents=True)
        for name in files:
            shutil.copy2(Path(workdir) / name, partial / name)
        (partial / ".complete").write_text("")
        shutil.rmtree(self.path, ignore_errors=True)
        partial.rename(self.path)
