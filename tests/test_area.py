"""Tests of tilehop.bench.area: the inventory of a tiny typed-in netlist (tests/cases/area/), its area from the stated
assumptions, a doubled fin count, garbled lines and a missing or zero logic area."""
import pytest

from tilehop.bench import area

CASES = area.ROOT / "tests" / "cases" / "area"
TOP = CASES / "top.sp"
LOGIC = CASES / "logic_area.json"


def inv(cells=CASES / "cells", top=TOP):
    return area.inventory(area.parse(area.netlist_text(cells, top), "case"), "areatest_top")


def test_inventory_known_answer():
    got = inv()
    # buf: two inverters of 3 + 2 fins; inv2 placed with nn=4: 2 + 4 fins
    assert got["fins"] == 16
    assert got["devices"] == 6
    assert got["c_mos"] == pytest.approx(10e-12)       # C1 to vss; the wire estimates are left out
    assert got["c_mom"] == pytest.approx(2e-12)        # Cf between two signal nets
    assert got["r"] == pytest.approx(50e3)


def test_figures_known_answer():
    f = area.figures(logic_json=LOGIC, cells=CASES / "cells", top=TOP, top_name="areatest_top")
    # typed-in arithmetic of the stated assumptions: 27 nm x 54 nm a fin, overhead 3
    assert area.FIN_PITCH_UM == 0.027 and area.GATE_PITCH_UM == 0.054
    assert f["area_devices_um2"] == pytest.approx(16 * 0.027 * 0.054 * area.DEVICE_OVERHEAD)
    assert f["area_caps_um2"] == pytest.approx((10000 / area.MOS_CAP_FF_PER_UM2 + 2000 / area.MOM_CAP_FF_PER_UM2)
                                               * area.CAP_OVERHEAD)
    assert f["area_res_um2"] == pytest.approx(50e3 / area.RES_SHEET_OHM * area.RES_WIDTH_UM ** 2 * area.RES_OVERHEAD)
    assert f["area_logic_um2"] == 100.0
    assert f["area_est_um2"] == pytest.approx(f["area_devices_um2"] + f["area_caps_um2"] + f["area_res_um2"] + 100.0)


def test_doubled_fins_double_the_device_area(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (CASES / "cells" / "areatest.sp").read_text()
    text = text.replace("nfin=3", "nfin=6").replace("nfin=2", "nfin=4")
    (cells / "areatest.sp").write_text(text)
    top = tmp_path / "top.sp"
    top.write_text(TOP.read_text().replace("nn=4", "nn=8"))
    one = area.figures(logic_json=LOGIC, cells=CASES / "cells", top=TOP, top_name="areatest_top")
    two = area.figures(logic_json=LOGIC, cells=cells, top=top, top_name="areatest_top")
    assert two["area_devices_um2"] == pytest.approx(2 * one["area_devices_um2"])
    assert two["area_caps_um2"] == pytest.approx(one["area_caps_um2"])


def test_garbled_netlist_raises():
    with pytest.raises(area.AreaError, match="nfin"):
        inv(cells=CASES / "garbled")


@pytest.mark.parametrize("line", [
    "Nx y a vss vss nmos_lvt",                # no nfin
    "Nx y a vss nokit_nmos nfin=2",           # not a kit model
    "Cx a y 2p",                              # a capacitor neither designed nor wire
    "Rx a y {50k*cscale}",                    # a resistor scaled as a capacitor
    "Vx a 0 0.7",                             # a source inside a cell
    "Xx a y vdd vss areatest_missing",        # an undefined subcircuit
    "Nx y a vss vss nmos_lvt nfin={nq}",      # a parameter not set
])
def test_garbled_lines_raise(tmp_path, line):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (CASES / "cells" / "areatest.sp").read_text()
    (cells / "areatest.sp").write_text(text.replace(".ends areatest_buf", line + "\n.ends areatest_buf"))
    with pytest.raises(area.AreaError):
        inv(cells=cells)


def test_logic_area_missing_or_zero_raises(tmp_path):
    with pytest.raises(area.AreaError):
        area.figures(logic_json=None, cells=CASES / "cells", top=TOP, top_name="areatest_top")
    with pytest.raises(area.AreaError):
        area.read_logic_area(tmp_path / "none.json")
    with pytest.raises(area.AreaError):
        area.read_logic_area(CASES / "logic_area_zero.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"logic_area": 5}')
    with pytest.raises(area.AreaError):
        area.read_logic_area(bad)


def test_product_netlist_reads():
    # the project's own cells and top flatten without error, and the ring holds most of the fins
    got = area.inventory(area.parse(area.netlist_text(), "netlist"))
    assert got["fins"] > 10000
    fins = {block: e["fins"] for block, e in got["per_block"].items()}
    assert max(fins, key=fins.get) == "Xring"
