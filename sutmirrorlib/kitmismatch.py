import os
import re
from dataclasses import dataclass
from pathlib import Path

from sutmirrorlib import kits


class KitMismatchError(ValueError):
    pass


@dataclass(frozen=True)
class GeometrySigma:
    width: float        # um, one instance
    length: float       # um, one instance
    source: str


NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")
AGAUSS = re.compile(r"agauss\s*\(")
# the kit's switch: one sigma when mm_ok is left at its default of 1
SWITCH = re.compile(r"^\(?\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\s*\)?$")


def pdk_file(relative, pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise KitMismatchError("PDK_ROOT is not set, so the kit's mismatch models cannot be read")
    path = Path(root) / relative
    if not path.is_file():
        raise KitMismatchError(f"no mismatch model file {path}")
    return path


# SPICE LINES
# Comments go first, because the kit files put commented-out lines between a device line and its
# continuations.
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise KitMismatchError("a continuation line opens the file")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def subckt_body(lines, name, where):
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) > 1 and words[0] == ".subckt" and words[1] == name:
            start = i
        elif start is not None and words[0] == ".ends":
            return lines[start:i + 1]
    if start is None:
        raise KitMismatchError(f"{where}: no subcircuit {name}")
    raise KitMismatchError(f"{where}: subcircuit {name} has no .ends")


def param_value(lines, name, where):
    found = []
    for line in lines:
        if not line.startswith(".param"):
            continue
        for key, value in ASSIGNMENT.findall(line[len(".param"):]):
            if key == name:
                found.append(value.strip("'{}"))
    if not found:
        raise KitMismatchError(f"{where}: no .param {name}")
    if len(found) > 1:
        raise KitMismatchError(f"{where}: .param {name} is given {len(found)} times")
    text = found[0]
    if not NUMBER.fullmatch(text):
        raise KitMismatchError(f"{where}: .param {name} = {text!r} is not a number")
    value = float(text)
    if value < 0:
        raise KitMismatchError(f"{where}: .param {name} is negative")
    return value


# the arguments of a call whose "(" ends at start, and the index after its ")"
def call_arguments(text, start):
    depth, args, current = 1, [], ""
    for i in range(start, len(text)):
        ch = text[i]
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
            if depth == 0:
                args.append(current.strip())
                return args, i + 1
        if ch == "," and depth == 1:
            args.append(current.strip())
            current = ""
        else:
            current += ch
    raise KitMismatchError(f"unclosed agauss in {text!r}")


# GEOMETRY TERMS OF ONE SUBCIRCUIT
# Every device line of the subcircuit is read. A w or l that the kit draws must be agauss(w, NAME,
# switch) with NAME a plain .param, so the sigma is the same for every instance whatever its m. Any
# other form, or a draw hidden behind a parameter of the subcircuit, fails rather than reads as 0.
def geometry_terms(body, where):
    drawn = {}
    hidden = {key for line in body if line.startswith((".param", ".subckt"))
              for key, value in ASSIGNMENT.findall(line) if AGAUSS.search(value)}
    for line in body:
        if line.startswith(".model") and AGAUSS.search(line):
            raise KitMismatchError(f"{where}: a model card draws a random value, which this reader does not read")
        if line[0] not in "mnx":
            continue
        for key, value in ASSIGNMENT.findall(line):
            if key not in ("w", "l"):
                continue
            expr = value.strip("'{}")
            names = set(re.findall(r"[a-z_]\w*", expr))
            if names & hidden:
                raise KitMismatchError(f"{where}: {key} of {line.split()[0]} depends on a random parameter")
            match = AGAUSS.search(expr)
            if match is None:
                continue
            args, end = call_arguments(expr, match.end())
            if (len(args) != 3 or args[0] != key or not re.fullmatch(r"[a-z_]\w*", args[1])
                    or not (args[2] == "1" or SWITCH.match(args[2]))
                    or expr[:match.start()].strip() or expr[end:].strip()):
                raise KitMismatchError(f"{where}: cannot read {key}={value} of {line.split()[0]}")
            drawn.setdefault(key, set()).add(args[1])
    for key, names in drawn.items():
        if len(names) != 1:
            raise KitMismatchError(f"{where}: the device lines draw {key} from {sorted(names)}")
    return {key: names.pop() for key, names in drawn.items()}


def read_geometry_sigma(kit_name, kind, pdk_root=None):
    try:
        kit = kits.get(kit_name)
    except kits.KitError as e:
        raise KitMismatchError(str(e)) from None
    if kind not in kit.DEVICES:
        raise KitMismatchError(f"{kit_name} has no {kind}")
    table = kit.MISMATCH
    subckt = kit.DEVICES[kind]["model"].lower()
    models = pdk_file(table["models"], pdk_root)
    body = subckt_body(logical_lines(models.read_text(errors="replace")), subckt, models.name)
    drawn = geometry_terms(body, f"{models.name}, {subckt}")

    named = {key: table[kind].get(key) for key in ("w", "l")}
    for key in ("w", "l"):
        if drawn.get(key) != named[key]:
            raise KitMismatchError(f"{models.name}, {subckt}: draws {key} from {drawn.get(key)}, "
                                   f"the kit table names {named[key]}")

    sigma = {"w": 0.0, "l": 0.0}
    if drawn:
        values = pdk_file(table["values"], pdk_root)
        lines = logical_lines(values.read_text(errors="replace"))
        for key, name in drawn.items():
            sigma[key] = param_value(lines, name, values.name)
    # SG13G2 takes w and l in metres, SKY130 in um
    scale = 1e6 if kit.NETLIST_UNIT == "u" else 1.0
    source = ", ".join(str(Path(p).name) for p in (table["models"],) + ((table["values"],) if drawn else ()))
    return GeometrySigma(sigma["w"] * scale, sigma["l"] * scale, source)
