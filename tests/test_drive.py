import re

import pytest

import drive

UNIT = """.subckt pa_unit en lop lon prp prn dp dn vcas vpre vdd vss
XM6 gatep nandp vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM8 sourcep gatep vss vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XM20 gaten nandn vss vss sg13_lv_nmos w=6u l=0.13u ng=2 m=1
XM22 sourcen gaten vss vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XC2 gatep vss cparasitic C=17f
.ends
"""
TRUNK = """.subckt carrier_buf lo_p lo_n lop lon vdd vss ready prp prn
XMPA4 lop pa3 vdd vdd sg13_lv_pmos w=264u l=0.13u ng=40 m=1
XMPX3 lon lop vdd vdd sg13_lv_pmos w=52.8u l=0.13u ng=8 m=1
XMNX4 lop lon vss vss sg13_lv_nmos w=24u l=0.13u ng=4 m=1
.ends
"""
LINES = """* carrier_lines
.subckt carrier_lines lop lon prp prn dp dn vdd vcas vpre vss
xc0 lon lop cparasitic c=100.00f
xc1 lop vss cparasitic c=500.00f
xc2 lon vss cparasitic c=700.00f
xc3 dp prp cparasitic c=40.00f
.ends carrier_lines
"""


def test_resized_sets_width_and_fingers_of_the_named_devices_only():
    unit = drive.resized(UNIT, ("XM6", "XM20"), 9.0, 3)
    assert "XM6 gatep nandp vss vss sg13_lv_nmos w=9u l=0.13u ng=3" in unit
    assert "XM20 gaten nandn vss vss sg13_lv_nmos w=9u l=0.13u ng=3" in unit
    assert "XM8 sourcep gatep vss vss sg13_lv_nmos w=24u l=0.13u ng=12" in unit
    with pytest.raises(ValueError, match="XM9"):
        drive.resized(UNIT, ("XM9",), 9.0, 3)


def test_cells_drop_only_the_output_keepers_and_group_the_estimates():
    text = drive.cells_text(TRUNK + UNIT, drive.Variant(keepers=False, switch_um=32.0))
    assert "XMPA4" in text and "XMPX3" not in text and "XMNX4" not in text
    assert "w=32u l=0.13u ng=16" in text
    assert re.search(r"(?m)^XC2 gatep vss cparasitic C=17f m=1$", text)


def test_lines_scale_each_carrier_line_to_its_total(tmp_path, monkeypatch):
    path = tmp_path / "carrier_lines.spice"
    path.write_text(LINES)
    monkeypatch.setattr(drive, "LINES", path)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(xc\d) .* c=([\d.]+)f$", drive.lines(1.0))}
    # lop carries 600 fF and lon 800 fF; the capacitor between them is scaled with lop
    assert values["xc1"] == pytest.approx(500 * 1000 / 600, abs=0.01)
    assert values["xc2"] == pytest.approx(700 * 1000 / 800, abs=0.01)
    assert values["xc0"] == pytest.approx(100 * 1000 / 600, abs=0.01)
    assert values["xc3"] == pytest.approx(40.0)
    assert drive.lines(None) == LINES
