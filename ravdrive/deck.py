"""Decks of the model bench, made whole from a project deck and signoff's header and netlist."""

import os
import re
import subprocess
from pathlib import Path

SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


class DeckError(RuntimeError):
    pass


def _lines(path, seen=()):
    """The deck's lines with every .include inlined, the paths taken from the including file's folder."""
    path = Path(path).resolve()
    if path in seen:
        raise DeckError(f"{path} includes itself")
    if not path.is_file():
        raise DeckError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            if len(words) != 2:
                raise DeckError(f"{path}: unreadable include {line!r}")
            lines.extend(_lines(path.parent / words[1].strip("\"'"), seen + (path,)))
        else:
            lines.append(line)
    return lines


def without_cells(lines, cells):
    """Drop the definitions of the given subcircuits, and every subcircuit nested inside them."""
    cells = {cell.lower() for cell in cells}
    kept, depth = [], 0
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if depth:
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            depth = 1
            continue
        kept.append(line)
    if depth:
        raise DeckError("a subcircuit is not closed by .ends")
    return kept


def compose(deck, header, netlist, cells):
    """The deck with signoff's models and cells in place of the project's own copies of the cells."""
    lines = _lines(deck)
    if not lines:
        raise DeckError(f"{deck} is empty")
    body = without_cells(lines[1:], cells)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run(deck, folder, name, header, netlist, cells, parameters=None):
    """Write the composed deck into folder as NAME.sp, run ngspice there, and return its log."""
    folder = Path(folder)
    text = compose(deck, header, netlist, cells)

    # bench parameters after the deck's own
    for key, value in (parameters or {}).items():
        text = re.sub(r"(?im)^\.control$", f".param {key}={value}\n.control", text, count=1)

    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise DeckError(f"ngspice ended with code {done.returncode} on {name}.sp, see {log}")
    for pattern in (r"(?im)^\s*error", r"(?i)simulation\(s\) aborted", r"(?i)no convergence", r"(?i)timestep too small"):
        match = re.search(pattern, text)
        if match:
            raise DeckError(f"ngspice reported '{text[match.start():match.start() + 80].splitlines()[0].strip()}' on {name}.sp, see {log}")
    return text


CORE = ["ravdrive_driver", "ravdrive_replica", "ravdrive_fbamp", "ravdrive_lpf"]


def netlist_sources(path):
    """Cells of a run's netlist, {cell: who extracted it, or None for a schematic}, from the comment that signoff
    puts above each cell (its name, and for an extraction who made it) where the file defines that cell."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"{path}: no netlist of the run")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise DeckError(f"{path}: no list of cells at the top")
    defined = {line.split()[1] for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1}
    cells = {}
    for line in lines[1:]:
        if not line.startswith("* "):
            continue
        name, _, source = line[2:].partition(", extracted by ")
        name = name.strip()
        if name in defined and (source or name not in cells):
            cells[name] = source.strip() or None
    if not cells:
        raise DeckError(f"{path}: lists no cells")
    return cells


BLOCK_NAMES = {"ravdrive_driver": "driver", "ravdrive_replica": "replica", "ravdrive_fbamp": "feedback amplifier",
               "ravdrive_lpf": "low-pass", "ravdrive_bias": "bias", "ravdrive_buffer": "buffers",
               "ravdrive_lodrv": "LO drivers", "ravdrive_mixer": "mixer"}


def listing(cells):
    names = [BLOCK_NAMES.get(cell, cell) for cell in cells]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe(cells):
    """Which cells of a run are extracted and which are schematics, in a few words."""
    extracted = [cell for cell, source in cells.items() if source]
    schematic = [cell for cell, source in cells.items() if not source]
    if not extracted:
        return "schematic"
    merged = "one device per finger" if "Magic" in {cells[cell] for cell in extracted} else "fingers merged"
    if not schematic:
        return f"extracted layout ({merged})"
    drawn = "core" if sorted(extracted) == sorted(CORE) else listing(extracted)
    return f"{drawn} extracted ({merged}), {listing(schematic)} schematic"
