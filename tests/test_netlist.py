from polar_pa import netlist


def test_netlist_drops_only_the_supplied_subcircuits():
    text = ".subckt a x\nr1 x 0 1\n.ends a\n.subckt B y\nr2 y 0 2\n.ends\nx1 n a\n"
    assert netlist.defined(text) == {"a", "b"}
    kept = netlist.without(text, {"b"})
    assert ".subckt a x" in kept and "r1 x 0 1" in kept and "x1 n a" in kept
    assert "r2" not in kept and ".subckt B" not in kept
    assert netlist.without(text, set()) == text
