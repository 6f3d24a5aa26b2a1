#!/usr/bin/env python3
import math
import sys
import tomllib
from pathlib import Path

READING_FILE = Path(__file__).resolve().parent / "reading.toml"
TRIM_TEMPERATURE_C = 30.0
DECISIONS = 1023
TRIM_CODES = 32


class TrimError(Exception):
    pass


def load_reading(path=READING_FILE):
    try:
        with open(path, "rb") as handle:
            reading = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TrimError(f"can't read the reading constants: {error}") from None
    for name in ("slope_c", "offset_c", "trim_reading_c", "trim_unit", "trim_centre"):
        if not isinstance(reading.get(name), (int, float)) or isinstance(reading.get(name), bool):
            raise TrimError(f"{path} has no number {name}")
    if reading["slope_c"] <= 0 or reading["trim_unit"] <= 0:
        raise TrimError(f"{path}: slope_c and trim_unit must be positive")
    return reading


def whole_number(text, name, low, high):
    text = text.strip()
    if not text.isascii() or not text.isdigit():
        raise TrimError(f"{name} {text!r} is not a whole number")
    value = int(text)
    if not low <= value <= high:
        raise TrimError(f"{name} {value} is outside {low} to {high}")
    return value


def reading_c(code, reading):
    return reading["slope_c"] * code / DECISIONS + reading["offset_c"]


def trim_code(code, used, reading):
    """Trim code for a conversion at 30 C that gave `code` with trim code `used`.

    The density of ones is x / (1 + x), where x = alpha * dVbe / Vbe, and trim scales alpha by
    1 + trim_unit * (trim - trim_centre). The count lies 0 to 1 code above 1023 * density, so the
    density is taken half a code below it. The trim aims at the density that reads trim_reading_c,
    the reading of a typical part at 30 C.
    """
    slope = reading["slope_c"]
    centre_offset = reading["offset_c"] + 0.5 * slope / DECISIONS
    unit = reading["trim_unit"]
    centre = reading["trim_centre"]

    density = (code - 0.5) / DECISIONS
    target = (reading["trim_reading_c"] - centre_offset) / slope
    if not 0 < target < 1:
        raise TrimError(f"the reading constants put the trim at density {target:.4f}")
    if density <= 0:
        raise TrimError(f"code {code} is no conversion of a working sensor")

    ratio = (target / (1 - target)) / (density / (1 - density))
    scale = ratio * (1 + unit * (used - centre))
    exact = centre + (scale - 1) / unit
    chosen = math.floor(exact + 0.5)
    if not 0 <= chosen < TRIM_CODES:
        raise TrimError(f"the reading {reading_c(code, reading):.2f} C at trim {used} needs trim {exact:.1f}, "
                        f"outside 0 to {TRIM_CODES - 1}")
    return chosen


def main(arguments):
    if len(arguments) != 2:
        raise TrimError("usage: tdt_trim.py CODE TRIM (the code of one conversion at 30 C and the trim code it ran with)")
    code = whole_number(arguments[0], "code", 0, DECISIONS)
    used = whole_number(arguments[1], "trim code", 0, TRIM_CODES - 1)
    print(trim_code(code, used, load_reading()))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TrimError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(2)
