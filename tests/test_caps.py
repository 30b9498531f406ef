import re

import pytest

from sizing import caps


def test_netlist_meets_quantisation_limits():
    k, (f0, q, gain) = caps.check()
    assert abs(f0 / caps.F0_TARGET_HZ - 1) <= 0.003
    assert abs(q / 5.0 - 1) <= 0.015
    assert abs(gain) <= 0.2


def test_netlist_holds_at_passive_corners():
    for area in (0.9 * caps.AREA_FF, 1.1 * caps.AREA_FF):
        _, result = caps.check(area_ff=area)
        assert caps.within(*result)


def test_netlist_matches_search():
    best = caps.search(sides=[caps.UNIT_SIDE_UM])
    found = caps.read_swcap()
    assert found["ci1"] == pytest.approx(best["ci_ff"], rel=1e-9)
    assert found["ci2"] == pytest.approx(best["ci_ff"], rel=1e-9)
    for branch in ("c2", "c4", "c5", "c6"):
        assert found[branch] == pytest.approx(
            caps.value_ff(*best[branch], best["unit_ff"]), rel=1e-9)


def test_design_ratios():
    f0, q, gain = caps.response(*caps.transfer(0.182, 0.736, 0.736, 0.197))
    assert f0 == pytest.approx(4.000e6, rel=1e-4)
    assert q == pytest.approx(5.00, abs=0.01)
    assert gain == pytest.approx(0.0, abs=0.02)


def test_predistorted_design_ratios():
    f0, q, gain = caps.response(*caps.transfer(**caps.K_DESIGN))
    assert caps.F0_TARGET_HZ == pytest.approx(4.040e6)
    assert f0 == pytest.approx(caps.F0_TARGET_HZ, rel=2e-4)
    assert q == pytest.approx(5.00, abs=0.01)
    assert gain == pytest.approx(0.0, abs=0.02)


def test_response_scales_with_clock():
    num, den = caps.transfer(0.182, 0.736, 0.736, 0.197)
    f0, q, _ = caps.response(num, den, fclk=64e6)
    assert f0 == pytest.approx(8.000e6, rel=1e-4)
    assert q == pytest.approx(5.00, abs=0.01)


def test_k6_switched_around_core2_misses():
    f0, q, gain = caps.response(*caps.transfer_k6_switched(0.182, 0.736, 0.736, 0.197))
    assert f0 == pytest.approx(3.66e6, rel=0.01)
    assert q == pytest.approx(4.0, abs=0.1)
    assert gain == pytest.approx(-2.8, abs=0.1)
    assert not caps.within(f0, q, gain)


def test_cmim_formula():
    # 150 fF of area and 1.6 fF of perimeter
    assert caps.cmim_ff(10.0, 10.0) == pytest.approx(151.6)
    assert caps.side_for(151.6) == pytest.approx(10.0)


def test_missing_netlist(tmp_path):
    with pytest.raises(FileNotFoundError):
        caps.read_swcap(str(tmp_path / "swcap.sp"))


def test_garbled_cap_line(tmp_path):
    text = open(caps.SWCAP).read()
    broken = re.sub(r"(xc4p_u3 \S+ \S+ cap_cmim) w=8\.05u", r"\1 w=eight", text)
    assert broken != text
    path = tmp_path / "swcap.sp"
    path.write_text(broken)
    with pytest.raises(ValueError):
        caps.read_swcap(str(path))


def test_missing_branch(tmp_path):
    text = open(caps.SWCAP).read()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("xc2n_"))
    path = tmp_path / "swcap.sp"
    path.write_text(stripped)
    with pytest.raises(ValueError, match="c2n"):
        caps.read_swcap(str(path))


def test_unequal_sides(tmp_path):
    text = open(caps.SWCAP).read()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("xc5n_u13 "))
    path = tmp_path / "swcap.sp"
    path.write_text(stripped)
    with pytest.raises(ValueError, match="differs"):
        caps.read_swcap(str(path))


def test_swapped_plates(tmp_path):
    text = open(caps.SWCAP).read()
    swapped = text.replace("xc6p_u1 s1p outp cap_cmim", "xc6p_u1 outp s1p cap_cmim")
    assert swapped != text
    path = tmp_path / "swcap.sp"
    path.write_text(swapped)
    with pytest.raises(ValueError, match="expected"):
        caps.read_swcap(str(path))


def test_not_a_netlist(tmp_path):
    path = tmp_path / "swcap.sp"
    path.write_text("this is not a netlist\n")
    with pytest.raises(ValueError):
        caps.read_swcap(str(path))
