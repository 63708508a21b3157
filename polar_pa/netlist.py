"""The project's SPICE files as one text, for decks that ngspice reads directly."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def inline(path, root=ROOT, seen=()):
    """Read a SPICE file with its .include lines replaced by the files, and $ROOT by the project's folder."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            lines.append(inline(path.parent / match[1], root, (*seen, path)))
        else:
            lines.append(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), line))
    return "\n".join(lines)


def defined(text):
    """Names of the subcircuits that a SPICE text defines."""
    return {match.lower() for match in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", text)}


def without(text, names):
    """The text less the definitions of the named subcircuits, which another file supplies."""
    names = {name.lower() for name in names}
    kept, skipping = [], False
    for line in text.split("\n"):
        start = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if start and start[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and re.match(r"\s*\.ends\b", line, re.I):
            skipping = False
    return "\n".join(kept)
