"""MIM capacitor sizes from SPICE netlists."""

import re
from pathlib import Path


class NetlistError(Exception):
    """A netlist that cannot be read, or a device size that cannot be worked out."""


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*")


def spice_number(text):
    """Value of a SPICE number such as 65.8u, 65.8e-6 or 65.8um, or None if it is not one."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        return None
    return float(match[1]) * SCALE.get(match[2], 1.0)


def _lines(path):
    """Logical lines of a netlist, with continuations joined and comments dropped."""
    try:
        text = Path(path).read_text(errors="strict")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: cannot be read ({error})") from error
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = re.split(r"\s[;$]\s|\s[;$]$|;", stripped)[0].strip()
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: a continuation line opens the file")
            joined[-1] += " " + stripped[1:].strip()
        elif stripped:
            joined.append(stripped)
    return joined


def _include_target(line, folder, root):
    argument = line.split(None, 1)[1].strip().strip("'\"")
    if root is not None:
        argument = argument.replace("$ROOT", str(root))
    if "$" in argument:
        return None
    target = Path(argument)
    if not target.is_absolute():
        target = folder / target
    if target.is_file():
        return target
    # A bare file name is looked up on the simulator's source path, as the kit's files are.
    if len(Path(argument).parts) == 1:
        return None
    raise NetlistError(f"included file {argument} not found from {folder}")


def _value(text, parameters, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1].strip()
    text = text.strip("'\"")
    number = spice_number(text)
    if number is None and text.lower() in parameters:
        number = parameters[text.lower()]
    if number is None:
        raise NetlistError(f"{where}: cannot work out '{text}'")
    return number


def mim_devices(paths, root=None):
    """Every cap_cmim instance in the netlists and the files they include.

    Returns a list of (file, instance, w, l) with w and l in metres. Each instance is listed
    once for the file that holds it, however often its subcircuit is used. root replaces
    $ROOT in include paths.
    """
    found, visited = [], set()
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0).resolve()
        if path in visited:
            continue
        visited.add(path)
        lines = _lines(path)

        parameters = {}
        for line in lines:
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]):
                    number = spice_number(value.strip("{}'\" "))
                    if number is not None:
                        parameters[name.lower()] = number

        for line in lines:
            lowered = line.lower()
            if lowered.startswith(".include") or lowered.startswith(".inc "):
                target = _include_target(line, path.parent, root)
                if target is not None:
                    pending.append(target)
                continue
            if line.startswith("."):
                continue
            words = re.sub(r"\s*=\s*", "=", line).split()
            plain = [word for word in words if "=" not in word]
            if len(plain) < 2 or plain[-1].lower() != "cap_cmim":
                continue
            settings = dict(word.split("=", 1) for word in words if "=" in word)
            settings = {key.lower(): value for key, value in settings.items()}
            where = f"{path}: {plain[0]}"
            if "w" not in settings or "l" not in settings:
                raise NetlistError(f"{where}: cap_cmim without both w and l")
            found.append((str(path), plain[0], _value(settings["w"], parameters, where),
                          _value(settings["l"], parameters, where)))
    return found
