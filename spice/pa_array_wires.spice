* pa_array_wires: written by tools/pa_wires.py from the drawn array (layout/pa_array.tcl); do not edit
* Series resistance of the drain buses, the vss grid and the four carrier trees at 27 C, from the
* drawn widths, lengths and via arrays with the kit's sheet and via resistances, each the resistance
* that dissipates the path's power when the cells share its current equally. The extracted array
* brings the capacitance.

.subckt pa_array_wires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn
xbusp dpcell dp Rparasitic r=0.4181
xbusn dncell dn Rparasitic r=0.4212
xgrid vsscell vss Rparasitic r=0.176
xtreelop lopcell lop Rparasitic r=4.612
xtreelon loncell lon Rparasitic r=4.626
xtreeprp prpcell prp Rparasitic r=12.51
xtreeprn prncell prn Rparasitic r=12.74
.ends pa_array_wires
