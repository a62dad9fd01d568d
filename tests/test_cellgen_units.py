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
