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
