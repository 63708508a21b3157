* pa_array: written by tools/array_map.py from layout/array_map.csv; edit the table, not this file
.subckt pa_array en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32 en33 en34 en35 en36 en37 en38 en39 en40 en41 en42 en43 en44 en45 en46 en47 en48 en49 en50 en51 en52 en53 en54 en55 en56 en57 en58 en59 en60 en61 en62 en63 lop lon prp prn dp dn vcas vpre vdd vss

* unit cells, named by grid position
xr0c0 en1 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c7 en2 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c0 en3 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c7 en4 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c0 en5 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c7 en6 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c0 en7 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c7 en8 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c0 en9 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c7 en10 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c0 en11 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c7 en12 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c0 en13 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c7 en14 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c0 en15 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c7 en16 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c2 en17 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c5 en18 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c2 en19 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c5 en20 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c2 en21 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c5 en22 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c2 en23 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c5 en24 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c2 en25 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c5 en26 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c2 en27 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c5 en28 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c2 en29 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c5 en30 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c2 en31 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c5 en32 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c1 en33 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c6 en34 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c1 en35 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c6 en36 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c1 en37 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c6 en38 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c1 en39 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c6 en40 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c1 en41 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c6 en42 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c1 en43 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c6 en44 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c1 en45 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c6 en46 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c1 en47 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c6 en48 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c3 en49 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c4 en50 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c3 en51 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c4 en52 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c3 en53 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c4 en54 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c3 en55 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c4 en56 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr1c3 en57 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr6c4 en58 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr5c3 en59 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr2c4 en60 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr3c3 en61 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr4c4 en62 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr7c3 en63 lop lon prp prn dp dn vcas vpre vdd vss pa_unit
xr0c4 vss lop lon prp prn dp dn vcas vpre vdd vss pa_unit
.ends pa_array
