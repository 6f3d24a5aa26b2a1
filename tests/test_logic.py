import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

CASES = ROOT / "tests/cases"


def table_rows():
    lines = logic.nominal_tables().splitlines()
    count = int(lines[0].split()[1])
    readout = {float(line.split()[0]): [float(word) for word in line.split()[1:]] for line in lines[1:count + 1]}
    assert lines[count + 1] == "alpha 1"
    alphas = [float(word) for word in lines[count + 2].split()[1:]]
    assert len(lines) == count + 3
    return readout, alphas


# NOMINAL TABLES
def test_tables_known_values():
    readout, alphas = table_rows()
    assert readout[25.0][0] == pytest.approx(0.654, abs=1e-9)
    assert readout[-40.0][0] == pytest.approx(0.784, abs=1e-9)
    assert readout[105.0][0] == pytest.approx(0.494, abs=1e-9)
    assert readout[25.0][1] == pytest.approx(0.053426, rel=1e-4)
    assert readout[105.0][1] / readout[-40.0][1] == pytest.approx(378.15 / 233.15, rel=1e-6)
    assert alphas[16] == pytest.approx(10.0)
    assert alphas[0] == pytest.approx(9.5392)
    assert alphas[31] == pytest.approx(10.432)


def test_tables_span_and_rise():
    readout, alphas = table_rows()
    temperatures = sorted(readout)
    assert temperatures[0] < -40 and temperatures[-1] > 105
    assert temperatures == list(readout)
    assert all(second > first for first, second in zip(alphas, alphas[1:]))


def test_tables_codes_inside_range():
    readout, alphas = table_rows()
    codes = []
    for celsius in (-40.0, 105.0):
        vbe, dvbe = readout[celsius]
        codes.append(1023 * alphas[16] * dvbe / (vbe + alphas[16] * dvbe))
    assert codes[0] == pytest.approx(355.6, abs=0.5)
    assert codes[1] == pytest.approx(591.7, abs=0.5)


# BENCH OUTPUT
def test_parse_clean_run():
    figures, failed = logic.parse_output((CASES / "logic_output_pass.txt").read_text())
    assert figures == {"checks": 82539, "conversions": 56, "clock_cycles": 5501329, "failures": 0}
    assert failed == []


def test_parse_failed_checks():
    figures, failed = logic.parse_output((CASES / "logic_output_fail.txt").read_text())
    assert figures["failures"] == 2
    assert failed[1].startswith("FAIL conversion at -40.0 C: done on code 0")


def test_parse_cut_run_fails():
    with pytest.raises(logic.LogicError, match="printed no clock_cycles, failures"):
        logic.parse_output((CASES / "logic_output_short.txt").read_text())


def test_parse_empty_output_fails():
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.parse_output("")


@pytest.mark.parametrize("old, new, message", [
    ("failures = 0", "failures = none", "unparsed line"),
    ("failures = 0", "failures = -1", "unparsed line"),
    ("checks = 82539", "checks = 82539\nVCD info: dumpfile opened", "unparsed line"),
    ("failures = 0", "failures = 0\nfailures = 0", "twice"),
    ("failures = 0", "failures = 1", "counts 1 failures but printed 0"),
    ("sweep 105.0 C code 592", "sweep 105.0 C code 592\nFAIL conversion at 105.0 C: no done", "counts 0"),
])
def test_parse_garbled_fails(old, new, message):
    text = (CASES / "logic_output_pass.txt").read_text()
    assert old in text
    with pytest.raises(logic.LogicError, match=message):
        logic.parse_output(text.replace(old, new))


# BENCH
def test_run_known_bench(tmp_path):
    figures, failed = logic.run_bench(tmp_path, [CASES / "logic_one_failure_tb.sv"], "logic_one_failure_tb")
    assert figures == {"checks": 2, "conversions": 0, "clock_cycles": 0, "failures": 1}
    assert failed == ["FAIL held start: no done while start is held (1000.0 ns)"]
    assert (tmp_path / "logic_tables.txt").read_text() == logic.nominal_tables()


@pytest.mark.parametrize("bench, message", [
    ("logic_broken_tb", "iverilog failed"),
    ("logic_fatal_tb", "vvp exited with 1"),
    ("logic_no_summary_tb", "did not finish"),
])
def test_run_failing_bench(tmp_path, bench, message):
    with pytest.raises(logic.LogicError, match=message):
        logic.run_bench(tmp_path, [CASES / f"{bench}.sv"], bench)


def test_run_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError, match="iverilog is not on PATH"):
        logic.run_bench(tmp_path, [CASES / "logic_one_failure_tb.sv"], "logic_one_failure_tb")


def test_main_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(logic.LogicError, match="SIGNOFF_DIR"):
        logic.main([])
