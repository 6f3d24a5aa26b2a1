import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402

CASES = ROOT / "tests/cases"
DECK = (ROOT / "benches/conversion.sp").read_text()


# CONVERSION DECK
def test_the_conversion_deck_is_taken_whole():
    body, trim, cycles = agreement.conversion_deck(DECK, Path("/project"))
    assert trim == 16
    assert cycles == 129
    assert DECK.splitlines()[0] not in body
    assert "../spice/" not in body and "$ROOT" not in body
    assert ".include /project/spice/tdt_analog.spice" in body
    assert 'sim_args=["/project/build/rtl/tdt_ctrl_129.vvp"]' in body
    assert body.count("\n") == DECK.count("\n") - 1
    assert body.rstrip().endswith(".end")


@pytest.mark.parametrize("bits, trim", [({0}, 1), ({4}, 16), ({0, 3}, 9), (set(), 0), ({0, 1, 2, 3, 4}, 31)])
def test_the_trim_code_is_read_from_the_pin_drivers(bits, trim):
    text = DECK
    for bit in range(5):
        level = "trimh" if bit in bits else "triml"
        text = text.replace(f"xbt{bit} trimh_src ", f"xbt{bit} {level}_src ")
        text = text.replace(f"xbt{bit} triml_src ", f"xbt{bit} {level}_src ")
    assert agreement.conversion_deck(text, ROOT)[1] == trim


@pytest.mark.parametrize("old, new", [("xbt2 triml_src", "xbt7 triml_src"),
                                      ("$ROOT/build/rtl/tdt_ctrl_129.vvp", "tdt_ctrl.vvp"),
                                      (".include ../spice/", ".include spice/")])
def test_a_deck_of_another_shape_fails(old, new):
    assert old in DECK
    with pytest.raises(agreement.AgreementError):
        agreement.conversion_deck(DECK.replace(old, new), ROOT)


def test_an_empty_deck_fails():
    with pytest.raises(agreement.AgreementError, match="empty"):
        agreement.conversion_deck("title only\n", ROOT)


# FIGURES
def test_density_delta_known_answer():
    figures = agreement.agreement(56, 58, 128)
    assert figures["density_delta"] == pytest.approx(2 / 128)
    assert figures["density_model"] == pytest.approx(0.4375)
    assert figures["density_transistors"] == pytest.approx(0.453125)


def test_density_delta_in_both_orders():
    first = agreement.agreement(61, 56, 128)
    second = agreement.agreement(56, 61, 128)
    assert first["density_delta"] == second["density_delta"] == pytest.approx(5 / 128)
    assert first["density_model"] == second["density_transistors"]


@pytest.mark.parametrize("model, transistors", [(-1, 56), (56, 129), (None, 56), (56.0, 56)])
def test_a_code_that_is_no_count_fails(model, transistors):
    with pytest.raises(agreement.AgreementError):
        agreement.agreement(model, transistors, 128)


def test_garbled_or_missing_waveforms_fail(tmp_path):
    with pytest.raises(agreement.AgreementError, match="transistor conversion"):
        agreement.transistor_code(CASES / "conversion_garbled.txt", 1.8, 128)
    with pytest.raises(agreement.AgreementError, match="missing"):
        agreement.transistor_code(tmp_path / "conversion.txt", 1.8, 128)


# BENCH
def test_another_temperature_is_refused(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-40",
                        "SIGNOFF_CORNER": "ss_cold"}.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(agreement.AgreementError, match="27 C"):
        agreement.main()
    assert list(tmp_path.iterdir()) == []


def test_the_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(agreement.accuracy.AccuracyError, match="SIGNOFF_DIR"):
        agreement.main()


# KIT CELLS
LIBRARY = """* kit
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


def test_kit_cells_that_the_netlist_lacks_are_added():
    deck = "xa in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2\nxb in 0 0 vdd vdd out sky130_fd_sc_hd__buf_1 $ sky130_fd_sc_hd__buf_8\n"
    netlist = ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n.ends\n"
    cells = agreement.kit_cells([deck], netlist, LIBRARY)
    assert cells.startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert cells.count(".subckt") == 1 and cells.rstrip().endswith(".ends")
    assert agreement.kit_cells([deck], netlist + LIBRARY, LIBRARY) == ""


def test_a_cell_that_the_kit_lacks_fails():
    with pytest.raises(agreement.AgreementError, match="buf_16"):
        agreement.kit_cells(["xa in 0 0 vdd vdd out sky130_fd_sc_hd__buf_16\n"], "", LIBRARY)
