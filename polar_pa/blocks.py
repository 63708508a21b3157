"""Block simulations that give the model its parameters at one corner."""

import math
import re
import subprocess
from pathlib import Path

from polar_pa import netlist

CARRIER_HZ = 2.44e9
FAILURES = ("simulation interrupted", "timestep too small", "doanalyses", "error:", "fatal", "no such vector")


class SimulationError(RuntimeError):
    pass


def cell_deck(header, cells, vdd):
    """One pa_unit with its p side switched on, the p drain swept from 0 V to the supply."""
    return f"""* pa_unit p side on-resistance and current limit
.include {header}
.include {cells}

vsupply vdd 0 {{vdd}}
vbias vcas 0 {{vdd}}
vdrain dp 0 0
vother dn 0 {{vdd}}
* enabled, lop high and lon low, pre-charge lines high so that both PMOS stay off
xcell vdd vdd 0 vdd vdd dp dn vcas vdd vdd 0 pa_unit

.control
set num_threads=1
dc vdrain 0 {vdd:.4f} 0.01
let current = -i(vdrain)
meas dc small find current at=0.05
meas dc limit find current at={vdd:.4f}
echo "figures $&small $&limit"
.endc
.end
"""


def drain_deck(header, cells):
    """The extracted array with every switch off, drains at the supply: capacitance of dp at the carrier."""
    return f"""* pa_array drain capacitance, switches off
.include {header}
.include {cells}

vsupply vdd 0 {{vdd}}
vbias vcas 0 {{vdd}}
vdrainp dp 0 dc {{vdd}} ac 1
vdrainn dn 0 {{vdd}}
venable enable 0 {{vdd}}
xarray {" ".join("enable" for _ in range(63))} 0 0 vdd vdd dp dn vcas vdd vdd 0 pa_array

.control
set num_threads=1
ac lin 1 {CARRIER_HZ:.6e} {CARRIER_HZ:.6e}
let capacitance = -imag(i(vdrainp)) / (2 * pi * {CARRIER_HZ:.6e})
echo "figures $&capacitance"
.endc
.end
"""


def network_deck(header, drain_capacitance):
    """pa_network with the drains' capacitance, driven by 1 A differential at the carrier."""
    network = netlist.inline(netlist.ROOT / "spice" / "pa_network.spice")
    return f"""* pa_network load and efficiency seen from the drains
.include {header}
{network}

vsupply_pa vdd_pa 0 {{vdd}}
xout dp dn vdd_pa rf_out vss vss_rf pa_network
rload rf_out 0 50
cdrainp dp vss {drain_capacitance:.6e}
cdrainn dn vss {drain_capacitance:.6e}
idrive dn dp dc 0 ac 1

{netlist.RETURNS}

.control
set num_threads=1
ac lin 1 {CARRIER_HZ:.6e} {CARRIER_HZ:.6e}
let drive = v(dp) - v(dn)
let resistance = real(drive)
let reactance = imag(drive)
let output = mag(v(rf_out))
echo "figures $&resistance $&reactance $&output"
.endc
.end
"""


def noise_deck(header, cells):
    """The first inverter of each carrier chain held at its trip point, for .noise at lo_p.

    A 1 H coil from each first stage's output to its input sets the trip point at DC and is open at
    the carrier. KLU has no noise analysis, so this deck goes back to the sparse solver.
    """
    return f"""* carrier_buf input stage noise
.include {header}
.include {cells}
.option sparse

vsupply vdd 0 {{vdd}}
vready ready 0 {{vdd}}
vlo_p lo_p_source 0 dc 0 ac 1
rlo_p lo_p_source lo_p_coupled 50
ccouple_p lo_p_coupled lo_p 1
lbias_p lo_p xcarrier.pa1 1
vlo_n lo_n_source 0 dc 0
rlo_n lo_n_source lo_n_coupled 50
ccouple_n lo_n_coupled lo_n 1
lbias_n lo_n xcarrier.pb1 1
xcarrier lo_p lo_n lop lon vdd 0 ready prp prn carrier_buf

.control
set num_threads=1
noise v(xcarrier.pa1) vlo_p dec 20 1e6 2e10
setplot noise2
echo "figures $&inoise_total"
.endc
.end
"""


def figures(name, log):
    """The numbers of the one 'figures' line of a log, or SimulationError."""
    found = re.findall(r"(?m)^figures\s+(.*)$", log)
    if len(found) != 1:
        raise SimulationError(f"{name}: {len(found)} figures lines in the log")
    try:
        values = [float(word) for word in found[0].split()]
    except ValueError:
        raise SimulationError(f"{name}: unreadable figures '{found[0]}'") from None
    if not values or not all(math.isfinite(value) for value in values):
        raise SimulationError(f"{name}: no finite figures in '{found[0]}'")
    return values


def run(folder, name, text):
    """Run the deck text as NAME.sp in folder and return its log, or SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [word for word in FAILURES if word in log.lower()]
    if done.returncode != 0 or failed:
        raise SimulationError(f"{name}: ngspice failed in {folder} (exit {done.returncode}, {', '.join(failed)})")
    return log


def simulate(folder, name, text):
    """Run one deck in folder and return the numbers of its 'figures' line."""
    return figures(name, run(folder, name, text))


def cell(folder, header, cells, vdd):
    """(R_u in ohm, I_lim in A) of one cell side."""
    small, limit = simulate(folder, "cell", cell_deck(header, cells, vdd))
    if small <= 0 or limit <= 0:
        raise SimulationError(f"cell: the switched-on side carries {small} A at 50 mV and {limit} A at the supply")
    return 0.05 / small, limit


def drain(folder, header, cells):
    """Capacitance of one drain bus of the extracted array, F."""
    (capacitance,) = simulate(folder, "drain", drain_deck(header, cells))
    if capacitance <= 0:
        raise SimulationError(f"drain: capacitance {capacitance} F")
    return capacitance


def carrier_noise(folder, header, cells):
    """Input-referred rms noise of the carrier path's first stage at its trip point, 1 MHz to 20 GHz, V."""
    (noise,) = simulate(folder, "noise", noise_deck(header, cells))
    if noise <= 0:
        raise SimulationError(f"noise: input-referred noise {noise} V")
    return noise


def network(folder, header, drain_capacitance):
    """(R_p in ohm, its phase in degrees, efficiency) of the network with the drains' capacitance."""
    resistance, reactance, output = simulate(folder, "network", network_deck(header, drain_capacitance))
    if resistance <= 0:
        raise SimulationError(f"network: drive resistance {resistance} ohm")
    load = math.hypot(resistance, reactance)
    efficiency = output**2 / (2 * 50.0) / (resistance / 2)
    return load, math.degrees(math.atan2(reactance, resistance)), efficiency
