import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/tdt_ctrl.sv", ROOT / "model/tdt_analog_model.sv", ROOT / "benches/accuracy_tb.sv"]
CASES = ROOT / "tests/cases"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "accuracy_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), *map(str, SOURCES)], check=True)
    return path


def convert(binary, tables, jobs, tmp_path, *plusargs):
    job_file = tmp_path / "jobs.txt"
    job_file.write_text("".join(f"{celsius} {trim}\n" for celsius, trim in jobs))
    result = subprocess.run(["vvp", "-n", str(binary), f"+tables={tables}", f"+jobs={job_file}", *plusargs],
                            capture_output=True, text=True, timeout=300)
    codes = [int(found[1]) for found in re.finditer(r"^conversion \S+ \d+ (\d+)$", result.stdout, re.M)]
    return result, codes


# A code lies 0 to 1 above 1023 * mu, so a density that is no multiple of 1/1023 has one right code,
# floor(1023 * mu) + 1. Swapping the packets, halving alpha or dropping the half-cycle all move it far.
def test_flat_tables(binary, tmp_path):
    # Vbe 0.7 V and dVbe 60 mV at every temperature; alpha 10 * (1 + 0.00288 * (trim - 16)).
    # trim 16: mu = 0.6 / 1.3 = 0.461538, 1023 mu = 472.15, code 473
    # trim 0: alpha 9.5392, mu = 0.572352 / 1.272352 = 0.449838, 1023 mu = 460.18, code 461
    # trim 31: alpha 10.432, mu = 0.62592 / 1.32592 = 0.472065, 1023 mu = 482.92, code 483
    result, codes = convert(binary, CASES / "model_tables_flat.txt", [(25, 16), (25, 0), (25, 31)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [473, 461, 483]


def test_tables_are_interpolated_in_temperature(binary, tmp_path):
    # Vbe 0.8 V at -50 C to 0.4 V at 150 C, dVbe 45 to 75 mV, alpha 10 at -40 C and 11 at 105 C.
    # 50 C: Vbe 0.6, dVbe 60 mV, alpha 10 + 90/145 = 10.620690, mu = 0.637241 / 1.237241 = 0.515050,
    #       1023 mu = 526.90, code 527
    # 0 C: Vbe 0.7, dVbe 52.5 mV, alpha 10 + 40/145 = 10.275862, mu = 0.539483 / 1.239483 = 0.435249,
    #       1023 mu = 445.26, code 446
    # -45 C: alpha held at 10, Vbe 0.79, dVbe 45.75 mV, mu = 0.4575 / 1.2475 = 0.366733, 1023 mu = 375.17, code 376
    result, codes = convert(binary, CASES / "model_tables_slope.txt", [(50, 16), (0, 16), (-45, 16)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [527, 446, 376]


def test_comparator_offset_is_an_input(binary, tmp_path):
    # An offset only shifts the integrator state in a first-order loop, so the code moves by one at most.
    result, codes = convert(binary, CASES / "model_tables_flat.txt", [(25, 16)], tmp_path, "+comparator_offset_v=0.05")
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes[0] in (472, 473, 474)


@pytest.mark.parametrize("name", ["model_tables_garbled.txt", "model_tables_short.txt", "absent.txt"])
def test_garbled_or_missing_tables_fail(binary, tmp_path, name):
    result, codes = convert(binary, CASES / name, [(25, 16)], tmp_path)
    assert result.returncode != 0 or "conversions =" not in result.stdout
    assert codes == []


def test_a_temperature_outside_the_readout_table_fails(binary, tmp_path):
    result, codes = convert(binary, CASES / "model_tables_flat.txt", [(125, 16)], tmp_path)
    assert result.returncode != 0 or "conversions =" not in result.stdout
    assert codes == []


# INTEGRATOR TABLE
# With a residue d on vintp - vintn every cycle and gain g, the balance is
# mu = (alpha dVbe + d / (g Cv/Cint)) / (Vbe + alpha dVbe). The tests set Cv/Cint to 0.5.
# Flat tables, trim 16: d = -10 mV gives mu = (0.6 - 0.02) / 1.3 = 0.446154, 1023 mu = 456.42, code 457;
# d = +10 mV gives 0.62 / 1.3 = 0.476923, 1023 mu = 487.89, code 488.
HALF = "+cv_over_cint=0.5"


def integrator_tables(tmp_path, rows):
    flat = (CASES / "model_tables_flat.txt").read_text()
    path = tmp_path / "tables.txt"
    path.write_text(flat + f"integrator {len(rows)}\n" + "".join(" ".join(map(str, row)) + "\n" for row in rows))
    return path


@pytest.mark.parametrize("rows, plusargs, code", [([(30, 1, -0.01, 0)], [], 457),
                                                  ([(30, 1, 0.01, 0)], [], 488),
                                                  ([(30, 1, -0.005, 0)], ["+cv_over_cint=0.25"], 457),
                                                  ([(30, 0.5, -0.005, 0)], [], 457)])
def test_integrator_residue_gain_and_cap_ratio_are_inputs(binary, tmp_path, rows, plusargs, code):
    result, codes = convert(binary, integrator_tables(tmp_path, rows), [(25, 16)], tmp_path, *(plusargs or [HALF]))
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [code]


def test_the_default_cap_ratio_is_the_designs(binary, tmp_path):
    # 0.5 pF of Cv over 1.5 pF of Cint: -10 mV is -30 mV on Cv, mu = 0.57 / 1.3 = 0.438462, 1023 mu = 448.55
    result, codes = convert(binary, integrator_tables(tmp_path, [(30, 1, -0.01, 0)]), [(25, 16)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [449]


def test_the_residue_is_interpolated_in_temperature(binary, tmp_path):
    # -10 mV at -40 C to +10 mV at 105 C: 0 at 32.5 C (code 473), -2.5 mV at 14.375 C, where
    # mu = (0.6 - 0.005) / 1.3 = 0.457692, 1023 mu = 468.22, code 469; held beyond the rows (-45 C, 110 C)
    tables = integrator_tables(tmp_path, [(-40, 1, -0.01, 0), (105, 1, 0.01, 0)])
    result, codes = convert(binary, tables, [(-40, 16), (105, 16), (32.5, 16), (14.375, 16), (-45, 16), (110, 16)],
                            tmp_path, HALF)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [457, 488, 473, 469, 457, 488]


def test_the_gain_is_interpolated_in_temperature(binary, tmp_path):
    # A residue of -5 mV over a gain of 0.5 at -40 C is -20 mV on Cv (code 457), over 1.5 at 105 C -6.67 mV
    # (mu = 0.593333 / 1.3 = 0.456410, 1023 mu = 466.91, code 467). At 32.5 C the gain is 1: code 457 + 8 = 465
    # from mu = (0.6 - 0.01) / 1.3 = 0.453846, 1023 mu = 464.28, code 465.
    tables = integrator_tables(tmp_path, [(-40, 0.5, -0.005, 0), (105, 1.5, -0.005, 0)])
    result, codes = convert(binary, tables, [(-40, 16), (105, 16), (32.5, 16)], tmp_path, HALF)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [457, 467, 465]


def test_reset_level_is_an_input(binary, tmp_path):
    # A code is worth Cv/Cint (Vbe + alpha dVbe) = 0.65 V of vintp - vintn, so starting 1 V off moves it by 1.5
    result, codes = convert(binary, integrator_tables(tmp_path, [(30, 1, 0, 1.0)]), [(25, 16), (25, 16)], tmp_path,
                            HALF)
    assert codes == [474, 474]
    result, codes = convert(binary, integrator_tables(tmp_path, [(30, 1, 0, -1.0)]), [(25, 16)], tmp_path, HALF)
    assert codes == [471]


@pytest.mark.parametrize("section", ["integrator 2\n-40 1 0 0\n105 1 0\n", "integrator 1\n30 1 zero 0\n",
                                     "integrator 1\n30 1 0 0\nextra\n", "integrator 0\n", "readout 1\n",
                                     "integrator 2\n105 1 0 0\n-40 1 0 0\n"])
def test_a_garbled_integrator_table_fails(binary, tmp_path, section):
    path = tmp_path / "tables.txt"
    path.write_text((CASES / "model_tables_flat.txt").read_text() + section)
    result, codes = convert(binary, path, [(25, 16)], tmp_path)
    assert result.returncode != 0 or "conversions =" not in result.stdout
    assert codes == []


@pytest.fixture(scope="module")
def binary_129(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "accuracy_tb_129.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Paccuracy_tb.CYCLES=129", "-o", str(path), *map(str, SOURCES)],
                   check=True)
    return path


def test_truncated_conversion(binary_129, tmp_path):
    # 128 decisions: 128 mu = 59.08 at trim 16, code 60
    result, codes = convert(binary_129, CASES / "model_tables_flat.txt", [(25, 16)], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert codes == [60]


# THE ACCURACY BENCH'S MODEL RUNNER
def runner(binary, tmp_path, tables=CASES / "model_tables_flat.txt"):
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import accuracy
    return accuracy, accuracy.Model(tables, tmp_path, binary=binary)


def test_each_temperature_and_trim_is_converted_once(binary, tmp_path):
    accuracy, model = runner(binary, tmp_path)
    assert model.convert([25.0, 25.0, 30.0], 16) == [473, 473, 473]
    assert model.conversions == 2
    # a repeated job costs nothing; another trim code is another job, and it comes back in its own place
    assert model.convert([30.0, 25.0, 25.0], 0) == [461, 461, 461]
    assert model.convert([25.0, 30.0], 16) == [473, 473]
    assert model.conversions == 4


@pytest.mark.parametrize("answer", ["conversion 25.0000 16 473\nconversions = 1\n",
                                    "conversion 25.0000 16 461\nconversion 30.0000 16 461\nconversions = 2\n",
                                    "conversion 30.0000 0 461\nconversion 26.0000 0 461\nconversions = 2\n"])
def test_a_model_that_answers_other_jobs_fails(binary, tmp_path, monkeypatch, answer):
    # two jobs at trim 0: one answer short, the other trim code, or another temperature
    accuracy, model = runner(binary, tmp_path)
    monkeypatch.setattr(accuracy.subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, 0, answer, ""))
    with pytest.raises(accuracy.AccuracyError):
        model.convert([25.0, 30.0], 0)
