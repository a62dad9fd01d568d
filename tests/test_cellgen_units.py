"""The cell generators' shared pieces: the passives' scaling check and the device count, on known lines."""
from tilehop.cellgen import units


def test_unscaled_passives_known_answer():
    lines = ["R1 a b {1k}", "R2 a b {1k*rscale}", "Cx a b 1p", "Cy a b {1p*cscale}", "Cw_a a vss {wire}", "N1 a b c d m"]
    assert units.unscaled_passives(lines) == ["R1 a b {1k}", "Cx a b 1p"]


def test_count_counts_instance_lines_only():
    assert units.count("* N commented\nN1 a b c d m nfin=1\nR1 a b 1\nN2 a b c d m nfin=2\n") == 2


def test_cell_writes_each_element_under_its_reason():
    c = units.Cell(value_text=lambda v: f"{v / 1e3:g}k")
    c.dev("why d", "a", "d", "g", "s", "nmos_lvt", 2)
    c.res("why r", "b", "x", "y", 2000.0)
    c.cap("why c", "c", "x", "vss", 1e-13)
    assert c.lines == ["* why d", "Na d g s vss nmos_lvt nfin=2", "* why r", "Rb x y {2k*rscale}", "* why c",
                       "Cc x vss {100f*cscale}"]


def test_reason_once_a_size():
    lines = ["* unit, 2 fins at 10 uA", "Na0 d g s0 vss nmos_lvt nfin=2", "Ra0 s0 vss {8000*rscale}",
             "Na1 d g s1 vss nmos_lvt nfin=2", "Ra1 s1 vss {8000*rscale}", "Cw_d d vss 0.15f"]
    assert units.unreasoned(lines) == ["Ra0 s0 vss {8000*rscale}"]
    assert units.unreasoned(["* resistor of the unit", *lines[2:]]) == ["Na1 d g s1 vss nmos_lvt nfin=2"]
    assert units.unreasoned(lines[:3] + ["Nb0 d g s0 vss nmos_lvt nfin=4"]) == ["Ra0 s0 vss {8000*rscale}",
                                                                               "Nb0 d g s0 vss nmos_lvt nfin=4"]
    assert units.unreasoned(["* short", "Na0 d g s0 vss nmos_lvt nfin=2"]) == ["Na0 d g s0 vss nmos_lvt nfin=2"]
