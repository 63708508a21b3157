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


# The load returns to the board beside vss_rf's bonds. Without the pads' capacitance the die's
# ground hangs on the bond inductance alone, and ngspice stalled at the reset edge (timestep too
# small at vdd) at ss and 85 C.
RETURNS = """* ground returns, each about four down bonds in parallel, and their pads
rbond vss bond 0.02
lbond bond 0 0.3n
cpad vss 0 2p
rbond_rf vss_rf bond_rf 0.02
lbond_rf bond_rf 0 0.3n
cpad_rf vss_rf 0 2p"""


def sources(carrier_hz):
    """The supplies behind the package's 1 nH and 0.1 ohm, and the carrier from 50 ohm with 25 ps edges."""
    period = 1 / carrier_hz
    return f"""* supplies through package and bond wire
vsupply supply 0 {{vdd}}
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 {{vdd}}
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* carrier, 50 ohm sources
vlo_p lo_p_source 0 pulse(0 {{vdd}} 0 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})
vlo_n lo_n_source 0 pulse({{vdd}} 0 0 25p 25p {period / 2 - 25e-12:.6e} {period:.6e})
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50"""
