"""Store of block fits

The model, step, loop and logic benches fit the same blocks at the same corner from the same cells.
The store keeps each set of fits under a key of everything its decks read: the model's scripts, decks
and behavioural models, the corner's header and the files of this tree that it includes, the cells
that the set's decks instantiate with every cell inside them, and the values passed in. The first bench
that needs a set runs its decks, and fails if it fills a deck that the set does not declare; a bench
that finds the set under its key reads the figures instead. A bench that waits for another to finish
the same set holds a lock and spends no CPU time meanwhile.
"""

import fcntl
import glob
import hashlib
import json
import os
import re

import spice

STORE = os.path.join(os.path.abspath(spice.ROOT), "build", "fits")
MODEL = os.path.join(os.path.abspath(spice.ROOT), "model")
SOURCES = ("*.py", "decks/*", "behav/*")
DECKS = os.path.join(MODEL, "decks")
INCLUDE = re.compile(r"""^\s*\.(?:include|lib)\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)


def logical_lines(text):
    """Lines of a netlist with every continuation line joined to its line, comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def instance_of(line):
    """Subcircuit that an x line instantiates, in lower case: its last token that sets no parameter."""
    # Drop braced expressions and join each parameter to its value before splitting
    line = re.sub(r"\s*=\s*", "=", re.sub(r"\{[^}]*\}", "{}", line))
    tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
    return tokens[-1].lower() if len(tokens) > 1 else None


def subcircuits(text):
    """Every .subckt of a netlist by name in lower case, as its logical lines, and the lines outside them."""
    blocks, loose, name = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            name = line.split()[1].lower()
            blocks[name] = [line]
        elif name is not None:
            blocks[name].append(line)
            if word == ".ends":
                name = None
        else:
            loose.append(line)
    return blocks, loose


def instances(lines):
    """Subcircuits that x lines among lines instantiate."""
    return {instance_of(line) for line in lines if line[0].lower() == "x"} - {None}


def closure(blocks, roots):
    """Names of the roots found among blocks and of every block inside them, sorted."""
    found, pending = set(), [root for root in roots if root in blocks]
    while pending:
        name = pending.pop()
        if name not in found:
            found.add(name)
            pending += [inner for inner in instances(blocks[name][1:]) if inner in blocks]
    return sorted(found)


def fit_roots(decks):
    """Cells that the named decks instantiate."""
    roots = set()
    for name in decks:
        with open(os.path.join(DECKS, name)) as handle:
            roots |= instances(logical_lines(handle.read()))
    return roots


def file_digest(path):
    """SHA-256 of a file's bytes."""
    with open(path, "rb") as handle:
        return hashlib.sha256(handle.read()).hexdigest()


def header_text(path):
    """A corner's header with the paths into this tree made relative and followed by their files' digests,
    so that a copy of the tree reads the same key."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    root, kept = os.path.abspath(spice.ROOT), []
    for line in lines:
        match = INCLUDE.match(line)
        if match and os.path.isfile(match[1]) and os.path.abspath(match[1]).startswith(root + os.sep):
            relative = os.path.relpath(os.path.abspath(match[1]), root)
            kept.append(line.replace(match[1], relative) + f" sha256 {file_digest(match[1])}")
        else:
            kept.append(line)
    return "\n".join(kept)


def key(corner, name, decks, values=""):
    """Key of the fits named name at the corner, filled from the named decks, with the values that the bench
    passes in."""
    digest = hashlib.sha256()

    # Take the name, the decks, the corner and the values passed in
    digest.update(f"{name}\n{' '.join(decks)}\n{corner.name} {corner.vdd!r} {corner.temp!r}\n{values}\n".encode())
    digest.update(os.environ.get("PDK_ROOT", "/opt/pdk").encode())

    # Take the model's scripts, decks and behavioural models
    for pattern in SOURCES:
        for path in sorted(glob.glob(os.path.join(MODEL, pattern))):
            if os.path.isfile(path):
                digest.update(f"{os.path.relpath(path, MODEL)} {file_digest(path)}\n".encode())

    # Take the header and the cells that the set's decks reach
    digest.update(header_text(corner.header).encode())
    with open(corner.netlist) as handle:
        blocks, loose = subcircuits(handle.read())
    digest.update("\n".join(loose).encode())
    for cell in closure(blocks, fit_roots(decks)):
        digest.update("\n".join(blocks[cell]).encode())
    return digest.hexdigest()


def read(path, digest):
    """Stored fits at path under digest, or None when the file is missing, unreadable or another key's."""
    try:
        with open(path) as handle:
            stored = json.load(handle)
    except (OSError, ValueError):
        return None
    if not isinstance(stored, dict) or stored.get("key") != digest or "fits" not in stored:
        return None
    return stored


def fetch(corner, name, compute, decks, values=""):
    """The fits named name at the corner, filled from the named decks: read from the store under their key,
    or computed by compute(), stored and read back, so that every bench takes the same numbers in the same
    types."""
    digest = key(corner, name, decks, values)
    os.makedirs(STORE, exist_ok=True)
    path = os.path.join(STORE, f"{name}_{corner.name}_{digest[:20]}.json")
    with open(path + ".lock", "w") as lock:
        # Wait for a bench that is computing the same set
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = read(path, digest)
        if stored is not None:
            print(f"fit: {name} fits read from the store ({path}), computed in "
                  f"{stored['folder']}", flush=True)
            return stored["fits"]

        # Compute the set, refuse it if it filled a deck outside the key, write it whole and read it back
        first = len(spice.FILLED)
        fits = compute()
        undeclared = sorted({os.path.relpath(filled, DECKS) for filled in spice.FILLED[first:]} - set(decks))
        if undeclared:
            raise spice.SimulationError(f"the {name} fits filled {', '.join(undeclared)}, which their store key "
                                        f"does not take")
        text = json.dumps({"key": digest, "folder": corner.folder, "fits": fits}, allow_nan=False)
        partial = f"{path}.{os.getpid()}"
        with open(partial, "w") as handle:
            handle.write(text)
        os.replace(partial, path)
        return json.loads(text)["fits"]
