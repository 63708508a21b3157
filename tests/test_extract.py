from collections import Counter, defaultdict

import pytest

from conftest import ROOT

EXTRACTED = ROOT / "build/extracted/pa_array.spice"
SIDE_PORTS = {"dp": "d", "dn": "d", "lop": "lo", "lon": "lo", "prp": "pr", "prn": "pr"}


def roles(text):
    """Junction area and perimeter on each terminal of every transistor, keyed by its part in a
    cell or a dummy and its side, whichever way round its drain and source are written."""
    found = defaultdict(dict)
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        nets, model = words[1:5], words[5]
        values = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        cell, side, part = "dummy", "", []
        for net in nets:
            if net.startswith("xr") and "_" in net:
                cell, net = net.split("_", 1)
                side, net = net[-1], net[:-1]
            elif net in SIDE_PORTS:
                side, net = net[-1], SIDE_PORTS[net]
            elif net.startswith("en") and net[2:].isdigit():
                net = "en"
            part.append(net)
        drain, gate, source, body = part
        size = tuple(values.get(key, "") for key in ("w", "l", "m"))
        key = (model, gate, body, *sorted((drain, source)), *size)
        place = (cell, side)
        if key in found and place in found[key]:
            place = (cell, side, len(found[key]))
        found[key][place] = tuple(sorted([(drain, values.get("ad"), values.get("pd")),
                                          (source, values.get("as"), values.get("ps"))]))
    return found


def odd_ones(text):
    """Devices whose junction values differ from the most common ones for their part."""
    odd = []
    for key, places in roles(text).items():
        common, _ = Counter(places.values()).most_common(1)[0]
        odd += [(key, place, values) for place, values in places.items() if values != common]
    return odd


SAMPLE = """\
.subckt pa_array en1 en2 dp dn vcas vss
XM1 dp vcas xr0c0_sourcep vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.45u M=10 pre_layout=0
XM2 dn vcas xr0c0_sourcen vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.45u M=10 pre_layout=0
XM3 dp vcas xr0c1_sourcep vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.45u M=10 pre_layout=0
XM4 xr0c1_sourcen vcas dn vss sg13_hv_nmos ad=1.32p pd=7.64u as=1.14p ps=6.38u w=6u l=0.45u M=10 pre_layout=0
XM5 xr0c0_stackp en1 vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
XM6 xr0c1_stackp en2 vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
.ends pa_array
"""


def test_equal_cells_pass():
    assert odd_ones(SAMPLE) == []
    assert len(roles(SAMPLE)) == 2


def test_outer_finger_area_is_caught():
    odd = SAMPLE.replace("XM3 dp vcas xr0c1_sourcep vss sg13_hv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u",
                         "XM3 dp vcas xr0c1_sourcep vss sg13_hv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u")
    found = odd_ones(odd)
    assert len(found) == 1 and found[0][1] == ("xr0c1", "p")


def test_area_on_the_other_terminal_is_caught():
    swapped = SAMPLE.replace("XM4 xr0c1_sourcen vcas dn vss sg13_hv_nmos ad=1.32p pd=7.64u as=1.14p ps=6.38u",
                             "XM4 dn vcas xr0c1_sourcen vss sg13_hv_nmos ad=1.32p pd=7.64u as=1.14p ps=6.38u")
    assert [place for _, place, _ in odd_ones(swapped)] == [("xr0c1", "n")]


def test_extracted_cells_carry_equal_areas():
    if not EXTRACTED.exists():
        pytest.fail(f"{EXTRACTED} is missing; run make extract first")
    text = EXTRACTED.read_text()
    found = roles(text)
    cells = {place[0] for places in found.values() for place in places if place[0] != "dummy"}
    assert len(cells) == 64, f"{EXTRACTED} names {len(cells)} unit cells, not 64"
    odd = odd_ones(text)
    assert not odd, f"{len(odd)} devices differ from their part's usual areas, first {odd[:3]}"
