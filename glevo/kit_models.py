"""The kit's FET library cut to one subcircuit for each size that a deck uses."""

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
SIZE_PARAMETERS = ("l", "w", "nf")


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
            try:
                size = instance_size(tokens)
            except MeasureError as error:
                raise MeasureError(f"{error} ({names[-1]})") from error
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


def subcircuits(lines):
    """Top-level lines and the FET subcircuits of a library, each subcircuit as its own lines."""
    outside, bodies = [], {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            end = index + 1
            while end < len(lines) and not lines[end].lower().startswith(".ends"):
                end += 1
            if end == len(lines):
                raise MeasureError(f"subcircuit {words[1]} has no .ends")
            bodies[words[1].lower()] = lines[index:end + 1]
            index = end + 1
            continue
        outside.append(lines[index])
        index += 1
    return outside, bodies


def split_cards(body):
    """The lines of a subcircuit other than its model cards, and the cards, each as its own lines."""
    rest, cards = [], []
    index = 0
    while index < len(body):
        if body[index].lower().startswith(".model"):
            end = index + 1
            while end < len(body) and body[end].startswith("+"):
                end += 1
            cards.append(body[index:end])
            index = end
            continue
        rest.append(body[index])
        index += 1
    return rest, cards


def covering_cards(cards, size):
    """The cards whose bin holds the size, with the width taken whole and per finger."""
    length, width, fingers = size
    kept = []
    for card in cards:
        limits = bin_limits(" ".join(part.lstrip("+") for part in card))
        if (covers(limits, length * SCALE, width * SCALE)
                or covers(limits, length * SCALE, width / fingers * SCALE)):
            kept.append(card)
    return kept


def parameter_definitions(head):
    """The parameters a subcircuit defines, on its .subckt line and its .param lines, by name."""
    text = " ".join(head)
    text = re.sub(r"^\s*\.subckt\s+\S+", "", text, flags=re.IGNORECASE)
    text = re.sub(r"\.param\b", " ", text, flags=re.IGNORECASE)
    found = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text)
    return {name.lower(): value.strip("{}") for name, value in found}


def fixed_expression(expression, size, definitions, device):
    """An expression of a model card with the instance's size written in as numbers.

    A parameter of the subcircuit that the size does not fix (a mismatch draw, a junction area)
    cannot be moved out of it, so it stops the cut.
    """
    values = dict(zip(SIZE_PARAMETERS, (repr(value) for value in size)))

    def replace(match, depth=0):
        name = match.group(0).lower()
        if name in values:
            return values[name]
        if name not in definitions:
            return match.group(0)
        definition = definitions[name]
        used = {word.lower() for word in re.findall(r"[A-Za-z_]\w*", definition)}
        if used - set(values) - {"e"} or depth:
            raise MeasureError(f"{device}: a model card uses {name} = {definition}, which the size does not fix")
        return "(" + re.sub(r"[A-Za-z_]\w*", lambda inner: replace(inner, depth + 1), definition) + ")"

    return re.sub(r"[A-Za-z_]\w*", replace, expression)


def size_name(device, size):
    text = "_".join(f"{letter}{value:g}" for letter, value in zip(SIZE_PARAMETERS, size))
    return f"{device}__{text.replace('.', 'p').replace('-', 'm')}"


def sized_library(text, sizes):
    """The library with one subcircuit for every size of sizes, each with the model cards of its bin.

    Every subcircuit is the kit's own, renamed, and its cards sit outside it under a name of their
    own, with the one parameter they take from the instance (the sheet resistance, from w and nf)
    written in as a number. All instances of a size then share one copy of each card, where the
    kit's library gives every instance its own copy of every card of the device. A size that no
    card covers is refused, and a device left out makes ngspice stop on an unknown subcircuit.
    Returns the text and the names to call each (device, size) by.
    """
    outside, bodies = subcircuits(text.splitlines())
    unknown = sorted(set(sizes) - set(bodies))
    if unknown:
        raise MeasureError(f"{', '.join(unknown)} not defined in the library")

    cards_out, bodies_out, names, missing = [], [], {}, []
    for device in sorted(sizes):
        head, cards = split_cards(bodies[device])
        bases = {card[0].split()[1].rsplit(".", 1)[0] for card in cards}
        if len(bases) != 1:
            raise MeasureError(f"{device} holds cards of {len(bases)} model names, not one")
        base = bases.pop()
        definitions = parameter_definitions([line for line in logical_lines("\n".join(head))
                                             if line.lower().startswith((".subckt", ".param"))])
        if definitions.get("nf", "1") not in ("1", "1.0"):
            raise MeasureError(f"{device} defaults nf to {definitions['nf']}, not 1")

        for size in sorted(sizes[device]):
            kept = covering_cards(cards, size)
            if not kept:
                missing.append(f"{device} l={size[0]:g} w={size[1]:g} nf={size[2]:g}")
                continue
            name = size_name(device, size)
            names[(device, size)] = name
            for card in kept:
                first = card[0].replace(base + ".", f"{name}_model.", 1)
                lines = [first] + card[1:]
                cards_out += [re.sub(r"\{([^}]*)\}", lambda found: "{" + fixed_expression(found.group(1), size, definitions, device) + "}", line)
                              for line in lines]
            renamed = [re.sub(rf"(?i)(\.subckt\s+){re.escape(device)}\b", rf"\g<1>{name}", head[0])]
            renamed += [re.sub(rf"(\s){re.escape(base)}(\s)", rf"\g<1>{name}_model\g<2>", line) for line in head[1:]
                        if not line.lower().startswith(".ends")]
            bodies_out += renamed + [f".ends {name}"]

    if missing:
        raise MeasureError("no model bin covers " + ", ".join(missing))
    return "\n".join(outside + cards_out + bodies_out) + "\n", names


def instance_size(tokens):
    values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    if "l" not in values or "w" not in values:
        raise MeasureError(f"{tokens[0]} has no plain l and w")
    return (number(values["l"]), number(values["w"]), number(values.get("nf", "1")))


def rename_devices(text, names):
    """The text with every kit FET instance calling the subcircuit of its own size."""
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        devices = [token for token in tokens[1:] if "=" not in token and DEVICE.match(token)] if tokens else []
        if not devices or tokens[0][0].lower() != "x":
            lines.append(line)
            continue
        key = (devices[-1].lower(), instance_size(tokens))
        if key not in names:
            raise MeasureError(f"{tokens[0]} ({devices[-1]} l={key[1][0]:g} w={key[1][1]:g}) has no sized subcircuit")
        lines.append(re.sub(rf"(\s){re.escape(devices[-1])}(\s|$)", rf"\g<1>{names[key]}\g<2>", line, count=1))
    return "\n".join(lines) + "\n"


def write_header(header_path, sizes, folder):
    """A copy of the header in folder whose FET library holds one subcircuit for each of sizes.

    Returns the new header's path and the names of the sized subcircuits.
    """
    try:
        with open(header_path) as handle:
            header = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read the header {header_path}: {error}") from error

    includes = [number for number, line in enumerate(header)
                if line.lower().startswith(".include") and line.split()[-1].strip("'\"").endswith(FET_LIBRARY)]
    if len(includes) != 1:
        raise MeasureError(f"{header_path} includes {FET_LIBRARY} {len(includes)} times, not once")
    library_path = header[includes[0]].split()[-1].strip("'\"")
    try:
        with open(library_path) as handle:
            library = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {library_path}: {error}") from error

    try:
        text, names = sized_library(library, sizes)
    except MeasureError as error:
        raise MeasureError(f"{library_path}: {error}") from error
    sized_path = os.path.join(folder, FET_LIBRARY)
    with open(sized_path, "w") as handle:
        handle.write(text)
    header[includes[0]] = f".include {os.path.abspath(sized_path)}"
    new_header = os.path.join(folder, "header_sized.spice")
    with open(new_header, "w") as handle:
        handle.write("\n".join(header) + "\n")
    return new_header, names
