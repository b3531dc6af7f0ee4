import pytest

from kokvane.merge_parallel import NetlistError, merge, number

HEADER = ["* test, extracted by Magic", ".subckt top a b g vss"]


def devices(lines):
    return [line.split() for line in lines if line[:1] == "X"]


def params(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def test_parallel_mos_merge_with_their_junctions_averaged_in_either_order():
    # Three fingers on the same nets, the middle one drawn with drain and source swapped and
    # unequal areas, so the merged as/ad must be the means after the swap: as (0.1+0.3+0.5)/3
    # on source a, ad (0.2+0.4+0.6)/3 on drain b.
    lines = HEADER + [
        "X0 b g a vss sg13_hv_nmos ad=0.2p pd=1u as=0.1p ps=2u w=1u l=0.45u pre_layout=0",
        "X1 a g b vss sg13_hv_nmos ad=0.3p pd=4u as=0.4p ps=3u w=1u l=0.45u pre_layout=0",
        "X2 b g a vss sg13_hv_nmos ad=0.6p pd=5u as=0.5p ps=6u w=1u l=0.45u pre_layout=0",
        ".ends top",
    ]
    [words] = devices(merge(lines))
    assert words[:6] == ["X0", "a", "g", "b", "vss", "sg13_hv_nmos"]
    got = params(words)
    assert got["m"] == "3"
    # after normalising to drain a: X0 and X2 swap, X1 stays
    assert number(got["ad"]) == pytest.approx((0.1 + 0.3 + 0.5) / 3 * 1e-12)
    assert number(got["as"]) == pytest.approx((0.2 + 0.4 + 0.6) / 3 * 1e-12)
    assert number(got["pd"]) == pytest.approx((2 + 4 + 6) / 3 * 1e-6)
    assert number(got["ps"]) == pytest.approx((1 + 3 + 5) / 3 * 1e-6)
    assert got["w"] == "1u" and got["l"] == "0.45u" and got["pre_layout"] == "0"


def test_mos_on_other_nets_or_sizes_stay_apart():
    lines = HEADER + [
        "X0 a g vss vss sg13_lv_nmos w=1u l=0.13u",
        "X1 a g vss vss sg13_lv_nmos w=2u l=0.13u",
        "X2 b g vss vss sg13_lv_nmos w=1u l=0.13u",
        "X3 a vss vss vss sg13_lv_nmos w=1u l=0.13u",
        ".ends top",
    ]
    assert len(devices(merge(lines))) == 4


def test_parallel_mims_keep_area_and_perimeter_and_plate_order_counts():
    lines = HEADER + [
        "X0 a b cap_cmim l=1.15u w=1.15u",
        "X1 a b cap_cmim l=1.15u w=1.15u",
        "X2 b a cap_cmim l=1.15u w=1.15u",
        "X3 a a cap_cmim l=1.15u w=1.15u",
        ".ends top",
    ]
    found = devices(merge(lines))
    assert len(found) == 2
    first, second = found
    assert first[1:4] == ["a", "b", "cap_cmim"]
    width, length = number(params(first)["w"]), number(params(first)["l"])
    assert width * length == pytest.approx(2 * 1.15e-6 ** 2)
    assert width + length == pytest.approx(4 * 1.15e-6)
    assert second[1:3] == ["b", "a"]
    assert number(params(second)["w"]) == pytest.approx(1.15e-6)


def test_other_lines_are_copied_in_place():
    lines = HEADER + [
        "Cw0 a vss 1.5f",
        "X0 a b g vss npn13g2 nx=4",
        "X1 a b vss rppd l=20u w=0.5u b=0",
        "Rfloat0 net_1 0 1e15",
        ".ends top",
    ]
    assert merge(lines) == lines


@pytest.mark.parametrize("line", [
    "X0 a b sg13_lv_nmos w=1u l=0.13u",        # three nets for a MOS
    "X0 a b c cap_cmim l=1u w=1u",              # three nets for a MIM
    "X0 w=1u",                                  # no nets, no model
    "X0 a g b vss sg13_lv_nmos w=1u l=x",       # garbled size
    "X0 a g b vss sg13_lv_nmos w=1u l",         # a parameter with no value
    "+ w=2u",                                   # a continuation line, which Magic does not write
])
def test_garbled_devices_fail(line):
    with pytest.raises(NetlistError):
        merge(HEADER + [line, "X9 a g b vss sg13_lv_nmos w=1u l=1u", ".ends top"])
