# ==============================================================================
# test_merge_fingers.py : finger merging of the array extraction
# ==============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_fingers  # noqa: E402

HEADER = ".subckt cell a b g vss\n"
FOOTER = ".ends cell\n"


def run(tmp_path, body):
    source = tmp_path / "extracted.spice"
    source.write_text(body)
    output = tmp_path / "merged.spice"
    status = merge_fingers.main([str(source), str(output)])
    return status, output


def devices(output):
    return [line.split() for line in output.read_text().splitlines() if line.startswith("X")]


def test_flipped_fingers_keep_areas_on_their_nets(tmp_path):
    status, output = run(tmp_path, HEADER
                         + "X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=3p ps=8u w=2u l=0.13u\n"
                         + "X2 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=10u w=2u l=0.13u\n"
                         + "C1 a vss 1f\n" + FOOTER)
    assert status == 0
    merged = devices(output)
    assert len(merged) == 1
    fields = dict(item.split("=") for item in merged[0][6:])
    assert merged[0][1:5] == ["a", "g", "b", "vss"]
    assert fields["m"] == "2"
    assert fields["w"] == "2u"
    # drain a holds 1p + 7p, source b holds 3p + 5p, per copy
    assert float(fields["ad"]) == pytest.approx(4e-12)
    assert float(fields["as"]) == pytest.approx(4e-12)
    assert float(fields["pd"]) == pytest.approx(7e-6)
    assert float(fields["ps"]) == pytest.approx(7e-6)
    assert "C1 a vss 1f" in output.read_text()


def test_unequal_areas_in_both_orders(tmp_path):
    first = "X1 a g b vss sg13_lv_nmos ad=2p pd=1u as=6p ps=1u w=1u l=0.13u\n"
    second = "X2 a g b vss sg13_lv_nmos ad=4p pd=1u as=8p ps=1u w=1u l=0.13u\n"
    for body in (first + second, second + first):
        status, output = run(tmp_path, HEADER + body + FOOTER)
        assert status == 0
        fields = dict(item.split("=") for item in devices(output)[0][6:])
        assert float(fields["ad"]) == pytest.approx(3e-12)
        assert float(fields["as"]) == pytest.approx(7e-12)


def test_different_gate_or_width_stays_apart(tmp_path):
    status, output = run(tmp_path, HEADER
                         + "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u\n"
                         + "X2 a b g vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u\n"
                         + "X3 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n"
                         + FOOTER)
    assert status == 0
    assert len(devices(output)) == 3


def test_shorted_dummy_splits_its_area(tmp_path):
    status, output = run(tmp_path, HEADER
                         + "X1 vss vss vss vss sg13_lv_nmos ad=2p pd=2u as=4p ps=4u w=1u l=0.13u\n"
                         + FOOTER)
    assert status == 0
    fields = dict(item.split("=") for item in devices(output)[0][6:])
    assert float(fields["ad"]) == pytest.approx(3e-12)
    assert float(fields["as"]) == pytest.approx(3e-12)


@pytest.mark.parametrize("body", [
    "",
    HEADER + FOOTER,
    HEADER + "X1 a g b vss sg13_lv_nmos ad=1p pd=1u as=1p ps=1u l=0.13u\n" + FOOTER,
    HEADER + "X1 a g b vss sg13_lv_nmos ad=1q pd=1u as=1p ps=1u w=1u l=0.13u\n" + FOOTER,
    HEADER + "X1 a g b vss sg13_lv_nmos w=1u l=0.13u ng=2\n" + FOOTER,
])
def test_garbled_or_empty_input_fails(tmp_path, body):
    status, _ = run(tmp_path, body)
    assert status != 0


def test_missing_input_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) != 0
