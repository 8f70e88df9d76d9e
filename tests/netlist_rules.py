# Rules for the hand-written netlists

import re

KIT_PREFIX = "sky130_fd_pr__"
JUNCTION_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    # Join continuation lines and drop comments
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s\$$|;", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    # Split the file into its subcircuits
    blocks = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {name} is not closed before {words[1]}")
            name = words[1]
            blocks[name] = {"pins": [word for word in words[2:] if "=" not in word], "elements": []}
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends without .subckt")
            name = None
        elif name is not None:
            blocks[name]["elements"].append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return blocks


def parameters(words):
    # Read key=value pairs
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def instance_model(line):
    # Find the subcircuit that an X line calls
    words = [word for word in line.split() if "=" not in word]
    if len(words) < 3:
        raise NetlistError(f"instance with no model: {line}")
    return words[-1]


def check_leaf(name, block):
    # Hold a leaf block to kit devices only
    for line in block["elements"]:
        if line[0].upper() != "X":
            raise NetlistError(f"{name}: element that is not a kit device: {line}")
        model = instance_model(line)
        if not model.startswith(KIT_PREFIX):
            raise NetlistError(f"{name}: model {model} is not the kit's")
        found = parameters(line.split())
        if "m" in found or "mult" in found:
            raise NetlistError(f"{name}: copies made with m share one mismatch draw: {line}")
        if "fet" in model:
            missing = [key for key in JUNCTION_KEYS if key not in found]
            if missing:
                raise NetlistError(f"{name}: transistor without {', '.join(missing)}: {line}")


def check_level(name, block, cells):
    # Hold a level above the leaves to project cells and wire loads
    for line in block["elements"]:
        kind = line[0].upper()
        if kind == "C":
            continue
        if kind != "X":
            raise NetlistError(f"{name}: element that is neither a cell nor a wire load: {line}")
        if "=" in line:
            raise NetlistError(f"{name}: parameters on a project subcircuit: {line}")
        model = instance_model(line)
        if model not in cells:
            raise NetlistError(f"{name}: unknown cell {model}")
