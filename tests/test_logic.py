import pytest

import logic

NAMES = ("checks", "failures", "unknown_outputs")

GOOD = """UNKNOWN   105.000 ns first edge after release: code 100101 expected 0 got x
checks = 35
failures = 2
unknown_outputs = 0
benches/logic/therm_dec_reset_tb.sv:109: $finish called at 223000 (1ps)
"""


def test_good_text():
    assert logic.parse_figures(GOOD, NAMES) == {"checks": 35, "failures": 2, "unknown_outputs": 0}


def test_missing_line():
    text = GOOD.replace("unknown_outputs = 0\n", "")
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.parse_figures(text, NAMES)


def test_empty_output():
    with pytest.raises(logic.BenchError):
        logic.parse_figures("", NAMES)


@pytest.mark.parametrize("line", ["failures = ", "failures = x", "failures = -1", "failures = 3.0", "failures = 2 of 9"])
def test_garbled_line(line):
    with pytest.raises(logic.BenchError, match="failures"):
        logic.parse_figures(GOOD.replace("failures = 2", line), NAMES)


def test_repeated_line():
    with pytest.raises(logic.BenchError, match="more than once"):
        logic.parse_figures(GOOD + "failures = 0\n", NAMES)


def test_other_text_is_ignored():
    text = "FAIL 5.000 ns: failures = 7 expected 0\n" + GOOD
    assert logic.parse_figures(text, NAMES)["failures"] == 2


def test_reset_bench_runs(tmp_path):
    top, source, names = logic.RUNS[1]
    figures = logic.simulate(top, source, names, tmp_path)
    assert figures["checks"] > 0
    assert figures["unknown_outputs"] == 0


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"failures = 0\") end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.simulate("broken_tb", broken, ("failures",), tmp_path)
