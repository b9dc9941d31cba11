"""The kit's FET library cut down to the size bins that a deck's devices fall in."""

import os
import re

from glevo import MeasureError

FET_LIBRARY = "models_fet.spice"
# models_global.spice sets .option scale=1.0u, so instance sizes are in um and bins in m
SCALE = 1e-6
# bin edges are compared with this slack, so a device on an edge keeps both neighbours
SLACK = 1e-12

DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")


def logical_lines(text):
    """Lines of a SPICE text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def number(text):
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"{text!r} is not a plain number") from error


def device_sizes(texts):
    """Lengths, widths and finger counts of every kit FET instance in the texts, by device name."""
    sizes = {}
    for text in texts:
        for line in logical_lines(text):
            tokens = line.split()
            if not tokens or tokens[0][0].lower() != "x":
                continue
            names = [token for token in tokens[1:] if "=" not in token and DEVICE.match(token)]
            if not names:
                continue
            values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
            if "l" not in values or "w" not in values:
                raise MeasureError(f"{tokens[0]} ({names[-1]}) has no plain l and w")
            size = (number(values["l"]), number(values["w"]), number(values.get("nf", "1")))
            sizes.setdefault(names[-1].lower(), set()).add(size)
    return sizes


def bin_limits(card):
    limits = {}
    for name in BIN_LIMITS:
        found = re.search(rf"\b{name}\s*=\s*([-+0-9.eE]+)", card)
        if not found:
            raise MeasureError(f"model card lacks {name}: {card[:60]}")
        limits[name] = number(found.group(1))
    return limits


def covers(limits, length, width):
    return (limits["lmin"] - SLACK <= length <= limits["lmax"] + SLACK
            and limits["wmin"] - SLACK <= width <= limits["wmax"] + SLACK)


def prune_library(text, sizes):
    """The library text with only the listed devices, each with the model cards that a listed size falls in.

    Cards are kept whole, so every card left is the kit's own. A width is tried both whole
    and per finger, so the kept set holds the bin that either reading selects. A device left
    out makes ngspice stop on an unknown subcircuit, never pass silently.
    """
    lines = text.splitlines()
    used = {device: {size: 0 for size in device_sizes} for device, device_sizes in sizes.items()}
    kept = []
    device = None
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1:
            device = words[1].lower()

        # devices that no size names are left out whole
        if keyword == ".subckt" and device not in used:
            end = index + 1
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            device = None
            index = end + 1
            continue
        if keyword == ".ends":
            device = None

        if keyword == ".model" and device in used:
            end = index + 1
            while end < len(lines) and lines[end].startswith("+"):
                end += 1
            card = lines[index:end]
            limits = bin_limits(" ".join(part.lstrip("+") for part in card))
            hit = False
            for size in used[device]:
                length, width, fingers = size
                if (covers(limits, length * SCALE, width * SCALE)
                        or covers(limits, length * SCALE, width / fingers * SCALE)):
                    used[device][size] += 1
                    hit = True
            if hit:
                kept.extend(card)
            index = end
            continue

        kept.append(line)
        index += 1

    missing = [f"{device} l={size[0]:g} w={size[1]:g} nf={size[2]:g}"
               for device, counts in used.items() for size, count in counts.items() if count == 0]
    if missing:
        raise MeasureError("no model bin covers " + ", ".join(sorted(missing)))
    return "\n".join(kept) + "\n"


def write_header(header_path, sizes, folder):
    """A copy of the header in folder whose FET library holds only the bins of sizes.

    Every device of sizes must be defined in that library. Returns the new header's path.
    """
    try:
        with open(header_path) as handle:
            header = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the header {header_path}: {error}") from error

    includes = [number for number, line in enumerate(header)
                if line.lower().startswith(".include") and line.split()[-1].endswith(FET_LIBRARY)]
    if len(includes) != 1:
        raise MeasureError(f"{header_path} includes {FET_LIBRARY} {len(includes)} times, not once")
    library_path = header[includes[0]].split()[-1].strip("'\"")
    try:
        with open(library_path) as handle:
            library = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {library_path}: {error}") from error

    defined = {line.split()[1].lower() for line in library.splitlines()
               if line.lower().startswith(".subckt") and len(line.split()) > 1}
    unknown = sorted(set(sizes) - defined)
    if unknown:
        raise MeasureError(f"{', '.join(unknown)} not defined in {library_path}")

    pruned_path = os.path.join(folder, FET_LIBRARY)
    with open(pruned_path, "w") as handle:
        handle.write(prune_library(library, sizes))
    header[includes[0]] = f".include {os.path.abspath(pruned_path)}"
    new_header = os.path.join(folder, "header_pruned.spice")
    with open(new_header, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return new_header
