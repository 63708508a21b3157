"""The reduced circuit: carrier buffer, bias, wires, transformer and the array as two grouped cells.

The enabled cells and the disabled ones (the spare among them) are two pa_unit instances with m = N
and m = 64 - N, so a run costs a few seconds per nanosecond instead of minutes. It agreed with the
whole circuit within the limits given in the design notes. One more cell can stand apart from the
groups, so that its own mismatch draw and its own drain current can be seen.
"""

import re
from pathlib import Path

from polar_pa import measure, netlist, raw

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
CELLS = 63
SPICE = netlist.ROOT / "spice"


def grouped_cells(text):
    """A kit cparasitic inside a grouped instance scales only when its own line carries m=1."""
    return re.sub(r"(?mi)^(x\S+\s+\S+\s+\S+\s+cparasitic\b(?:(?!\bm=).)*)$", r"\1 m=1", text)


def deck(header, cells, code, stop_clocks=4.0, step_clocks=1.0, single=False, save=(), options="",
         ammeters=False, apart="pa_unit"):
    """Deck text: code 0 until step_clocks, then code, to stop_clocks. single puts one enabled cell apart (xcell).

    With step_clocks at 0 the enable is high from the operating point on. ammeters puts 0 V sources
    (vonp, vonn, voffp, voffn) in series with the groups' drains, and apart names the subcircuit of
    the cell apart, so that it can differ from the groups' copy.
    """
    if not 1 <= code <= CELLS:
        raise ValueError(f"code {code} is outside 1 to {CELLS}")
    grouped = code - 1 if single else code
    step = step_clocks * CLOCK_S
    on_drains, off_drains = ("dpon dnon", "dpoff dnoff") if ammeters else ("dpcell dncell", "dpcell dncell")
    on = f"xon en lopcell loncell prpcell prncell {on_drains} vcas vpre vdd vsscell pa_unit m={grouped}" if grouped else ""
    if grouped and ammeters:
        on += "\nvonp dpcell dpon 0\nvonn dncell dnon 0"
    off_ammeters = "voffp dpcell dpoff 0\nvoffn dncell dnoff 0" if ammeters else ""
    cell = (f"xcell en lopcell loncell prpcell prncell dpcell_cell dncell_cell vcas vpre vdd vsscell {apart}\n"
            "vcellp dpcell dpcell_cell 0\nvcelln dncell dncell_cell 0") if single else ""
    enable = ("ven enable vss {vdd}" if step_clocks <= 0
              else f"ven enable vss pwl(0 0 {step:.6e} 0 {step + 50e-12:.6e} {{vdd}})")
    return f"""* polar_pa reduced circuit, code {code}
.include {header}
.include {cells}
{netlist.inline(SPICE / "pa_network.spice")}
{netlist.inline(SPICE / "pa_array_wires.spice")}
{netlist.inline(SPICE / "pa_decap.spice")}
{options}

{netlist.sources(CARRIER_HZ)}

{netlist.RETURNS}

* the enable through the kit buffer of the decoder
{enable}
xbuffer en enable vdd vss sg13g2_buf_8 m={code}

* blocks
xcarrier lo_p lo_n lop lon vdd vss ready prp prn carrier_buf
xbias vdd vcas vss vdd_pa vpre ready casc_bias
xwires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn pa_array_wires
* bus and tree wiring capacitance of the drawn array (its extraction), since the grouped cells are schematics and the wire file carries resistance only
xloaddp dp vss cparasitic c=2100f
xloaddn dn vss cparasitic c=2100f
xloadlop lopcell vss cparasitic c=1500f
xloadlon loncell vss cparasitic c=1500f
xloadprp prpcell vss cparasitic c=1500f
xloadprn prncell vss cparasitic c=1500f
{on}
{cell}
xoff vss lopcell loncell prpcell prncell {off_drains} vcas vpre vdd vsscell pa_unit m={CELLS + 1 - code}
{off_ammeters}
xout dp dn vdd_pa rf_out vss vss_rf pa_network
xdecap vdd vss pa_decap
rload rf_out 0 50

.control
set num_threads=1
save v(rf_out) v(lo_p) v(supply) v(supply_pa) i(vsupply) i(vsupply_pa) {" ".join(save)}
tran 2p {stop_clocks * CLOCK_S + 20e-12:.6e} 0 5p
set filetype=binary
write reduced.raw
.endc
.end
"""


def prepare(folder, cells):
    """A copy of the cell netlist, fit for grouped instances, in the run's folder."""
    copy = Path(folder) / "cells_grouped.spice"
    copy.write_text(grouped_cells(Path(cells).read_text()))
    return copy


def figures(vectors, stop_clocks, window_clocks=0.5):
    """Output, phase against lo_p, drain and core power over the last window of the run."""
    time = raw.vector(vectors, "time")
    stop = stop_clocks * CLOCK_S
    start = stop - window_clocks * CLOCK_S
    cycles = round((stop - start) * CARRIER_HZ)
    amplitude, phase = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start, cycles)
    _, reference = measure.fundamental(time, raw.vector(vectors, "v(lo_p)"), CARRIER_HZ, start, cycles)
    drain = -measure.mean(time, raw.vector(vectors, "v(supply_pa)") * raw.vector(vectors, "i(vsupply_pa)"), start, stop)
    core = -measure.mean(time, raw.vector(vectors, "v(supply)") * raw.vector(vectors, "i(vsupply)"), start, stop)
    return {"amplitude_v": amplitude, "phase_deg": measure.phase_difference(phase, reference),
            "drain_w": drain, "core_w": core}
