import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "trim/tdt_trim.py"
SIGN_ERROR = ROOT / "tests/cases/trim_sign_error.patch"


def load(path):
    spec = importlib.util.spec_from_file_location(f"trim_{abs(hash(path))}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim = load(SCRIPT)

# Constants for the hand calculations: slope 700 C, 30 C at density 310/700 without the half code, so
# offset_c = -280 - 0.5 * 700 / 1023, and the trim aims at 30.0 C. The target is x = 310/390 = 0.794872.
# A code c taken at trim u gives x = (c - 0.5) / (1023.5 - c), ratio = 0.794872 / x,
# scale = ratio * (1 + 0.00288 * (u - 16)) and the exact trim 16 + (scale - 1) / 0.00288.
READING = {"slope_c": 700.0, "offset_c": -280.0 - 0.5 * 700.0 / 1023, "trim_reading_c": 30.0,
           "trim_unit": 0.00288, "trim_centre": 16}

KNOWN = [
    # code, trim used, trim code, worked out as above
    (443, 16, 31),  # x = 442.5/580.5 = 0.762274, ratio 1.042764, exact 30.849
    (465, 15, 0),   # x = 464.5/558.5 = 0.831692, ratio 0.955729, scale 0.952976, exact -0.328
    (466, 17, 0),   # x = 465.5/557.5 = 0.834978, ratio 0.951968, scale 0.954709, exact 0.274
    (456, 31, 27),  # x = 455.5/567.5 = 0.802643, ratio 0.990318, scale 1.033099, exact 27.493
    (438, 6, 28),   # x = 437.5/585.5 = 0.747225, ratio 1.063766, scale 1.033129, exact 27.503
    (462, 19, 7),   # x = 461.5/561.5 = 0.821906, ratio 0.967108, scale 0.975464, exact 7.481
    (467, 26, 8),   # x = 466.5/556.5 = 0.838275, ratio 0.948223, scale 0.975532, exact 7.504
]


def misses(module):
    found = []
    for code, used, expected in KNOWN:
        try:
            answer = module.trim_code(code, used, READING)
        except module.TrimError as error:
            answer = str(error)
        if answer != expected:
            found.append((code, used, expected, answer))
    return found


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, timeout=60)


def test_known_answers():
    assert misses(trim) == []


def test_a_sign_error_is_caught(tmp_path):
    copy = tmp_path / "trim"
    shutil.copytree(ROOT / "trim", copy)
    subprocess.run(["git", "apply", str(SIGN_ERROR)], cwd=tmp_path, check=True)
    patched = load(copy / "tdt_trim.py")
    assert patched.trim_code(443, 16, READING) != 31
    assert len(misses(patched)) >= 5


@pytest.mark.parametrize("code, used", [(440, 16), (470, 16), (1, 16), (1023, 16)])
def test_a_trim_outside_the_span_is_refused(code, used):
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.trim_code(code, used, READING)


def test_code_zero_is_refused():
    with pytest.raises(trim.TrimError):
        trim.trim_code(0, 16, READING)


@pytest.mark.parametrize("arguments", [["4x0", "16"], ["", "16"], ["-3", "16"], ["1024", "16"], ["450.5", "16"],
                                       ["450", "32"], ["450", "sixteen"], ["450"], []])
def test_a_garbled_or_missing_reading_fails(arguments):
    result = run(*arguments)
    assert result.returncode != 0
    assert result.stderr.startswith("Error:")
    assert result.stdout == ""


# The committed constants: the trim aims at density (29.702 + 277.9205 - 0.344) / 703.74 = 0.436636, x = 0.775053.
COMMITTED = [
    # code, trim used, trim code
    (447, 16, 16),  # the typical part at 30 C: x = 446.5/576.5 = 0.774501, ratio 1.000712, exact 16.247
    (458, 15, 0),   # x = 457.5/565.5 = 0.809019, ratio 0.958016, scale 0.955257, exact 0.464, just below a step
    (449, 15, 13),  # x = 448.5/574.5 = 0.780679, ratio 0.992793, scale 0.989934, exact 12.505, just above one
    (447, 31, 31),  # scale 1.000712 * 1.0432 = 1.043943, exact 31.258
]


@pytest.mark.parametrize("code, used, expected", COMMITTED)
def test_known_answers_of_the_committed_constants(code, used, expected):
    assert trim.trim_code(code, used, trim.load_reading()) == expected


@pytest.mark.parametrize("code", [436, 460])
def test_the_committed_constants_refuse_a_trim_outside_the_span(code):
    # 436 at trim 16 needs 31.821, 460 needs -1.197
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.trim_code(code, 16, trim.load_reading())


def test_the_script_answers_as_its_function():
    reading = trim.load_reading()
    code = round((reading["trim_reading_c"] - reading["offset_c"]) * 1023 / reading["slope_c"])
    result = run(str(code), "16")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == trim.trim_code(code, 16, reading)
    assert abs(int(result.stdout) - 16) <= 1


def test_a_refusal_exits_non_zero():
    result = run("100", "16")
    assert result.returncode != 0
    assert "outside 0 to 31" in result.stderr


def test_garbled_constants_fail(tmp_path):
    path = tmp_path / "reading.toml"
    path.write_text("slope_c = 700.0\noffset_c = \"low\"\n")
    with pytest.raises(trim.TrimError):
        trim.load_reading(path)
    with pytest.raises(trim.TrimError):
        trim.load_reading(tmp_path / "absent.toml")
