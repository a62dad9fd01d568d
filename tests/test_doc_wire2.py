"""The doubled-wire table's reading of bench outputs and its margins."""
import pytest

from tilehop.doc import wire2


def test_figures_read_and_garbled_line_refused():
    text = "# run ring_b0: ring.sp in 5 s\n[typ] done x\nf_low_ghz = 1.79\nn = -3e-2\n"
    assert wire2.figures_of(text) == {"f_low_ghz": 1.79, "n": -0.03}
    with pytest.raises(wire2.DocError):
        wire2.figures_of("f_low_ghz = 1.79 GHz\n")
    with pytest.raises(wire2.DocError):
        wire2.figures_of("f_low_ghz = \n")


def test_margin_sign_for_min_and_max_rows():
    assert wire2.margin(6.5, ("min", 6.0)) == pytest.approx(0.5)
    assert wire2.margin(5.5, ("min", 6.0)) == pytest.approx(-0.5)
    assert wire2.margin(2.0, ("max", 3.0)) == pytest.approx(1.0)
    assert wire2.margin(4.0, ("max", 3.0)) == pytest.approx(-1.0)
    with pytest.raises(wire2.DocError):
        wire2.margin(1.0, ("between", 3.0))


def test_limits_are_the_rows_own():
    lims = wire2.limits()
    assert lims["range_high"] == ("min", 6.0) and lims["range_low"] == ("max", 3.0)
    assert lims["supply_jitter_wire2"] == ("max", 12.0) and lims["divider_margin_wire2"] == ("min", 5.0)


def _runs(tmp_path, drop=None):
    spec = tmp_path / "spec"
    for bench in ("blocks", "loop", "divider", "wire2", "model"):
        for corner in wire2.CORNERS:
            lines = []
            for _, std, w2, _, _ in wire2.FIGURES:
                for fig, val in ((std, 1.0), (w2, 2.0)):
                    b, name = fig.split(".")
                    if b == bench and (b, name, corner) != drop:
                        if name.startswith("tr_") and b == "wire2" and corner != "typ":
                            continue
                        lines.append(f"{name} = {val}")
            (spec / bench / corner).mkdir(parents=True)
            (spec / bench / corner / "command.log").write_text("\n".join(lines) + "\n")
    return spec


def test_table_has_both_views_and_says_what_was_not_run(tmp_path):
    spec = _runs(tmp_path)
    out = tmp_path / "wire2.md"
    wire2.write(spec, "a test run", {}, out)
    text = out.read_text()
    assert "| range_high | slow | >= 6 GHz | 1 GHz | -5 | 2 GHz | -4 | +1 GHz |" in text
    assert "| transistor_count | fast | <= 0 cycles | 1 cycles | -1 | not run cycles |" in text
    assert "at slow and fast was not run" in text


def test_missing_figure_or_bench_output_fails(tmp_path):
    spec = _runs(tmp_path, drop=("wire2", "f_high_ghz", "slow"))
    with pytest.raises(wire2.DocError):
        wire2.write(spec, "x", {}, tmp_path / "o.md")
    assert wire2.main(["--spec", str(tmp_path / "nothing"), "--run", "x", "--out", str(tmp_path / "o.md")]) == 1


def test_transistor_record_must_hold_its_figures(tmp_path):
    spec = _runs(tmp_path)
    rec = tmp_path / "slow.out"
    rec.write_text("tr_count_err = 0\n")
    with pytest.raises(wire2.DocError):
        wire2.write(spec, "x", {"slow": rec}, tmp_path / "o.md")
    rec.write_text("tr_count_err = 0\ntr_correction_pct = 97.5\n")
    wire2.write(spec, "x", {"slow": rec}, tmp_path / "o.md")
    assert "| transistor_correction | slow | >= 20 % | 1 % | -19 | 97.5 % | 77.5 |" in (tmp_path / "o.md").read_text()


def test_together_says_where_the_views_part():
    runs = {("blocks", c): {"s": v} for c, v in zip(wire2.CORNERS, (4.0, 25.0, 11.0))}
    runs.update({("wire2", c): {"s": v} for c, v in zip(wire2.CORNERS, (4.5, 26.0, 13.0))})
    assert wire2.together(runs, "blocks.s", "wire2.s", 12.0) == "The two views differ on the row at fast."
    runs[("wire2", "fast")]["s"] = 11.5
    assert wire2.together(runs, "blocks.s", "wire2.s", 12.0).startswith("The two views meet or miss")
    runs[("blocks", "typ")]["s"] = 12.5   # the other order: the standard view misses, the doubled one meets
    assert wire2.together(runs, "blocks.s", "wire2.s", 12.0) == "The two views differ on the row at typ."


def test_trim_note_only_where_calibration_lands_apart():
    runs = {("model", c): {"hop_trim": 31.0, "wire2_hop_trim": 31.0} for c in wire2.CORNERS}
    assert wire2.trim_note(runs) == ""
    runs[("model", "slow")]["wire2_hop_trim"] = 32.0
    assert "at slow calibration lands" in wire2.trim_note(runs)
