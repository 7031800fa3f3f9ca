from ramvsum import crossings

OUTPUT = """bias ff_hot_lowrc: vga_i_ma=5.6846, buffer_ma=8.92
states ff_hot_lowrc: phase_rms_deg=0.5, nf_db=12.1
dac5 ff_hot_lowrc: the command of bench dac5 exited with 1: no operating point; see x.log
row nf, met on the schematic: 12.1 dB (at most 16) at ff_hot_lowrc
Not a sign-off. Schematic of bias; runs in build/crossings
"""


def test_figures_failures_and_rows_are_kept():
    results, rows = crossings.parse(OUTPUT)
    assert results["bias"] == ({"vga_i_ma": "5.6846", "buffer_ma": "8.92"}, "")
    assert results["states"][0]["nf_db"] == "12.1"
    assert results["dac5"][0] is None and "exited with 1" in results["dac5"][1]
    assert rows == ["row nf, met on the schematic: 12.1 dB (at most 16) at ff_hot_lowrc"]
    assert "output" not in results


def test_lines_of_other_benches_or_garbage_are_not_results():
    results, rows = crossings.parse("tran tt: phase_rms_deg=1\nsome noise here\n")
    assert results == {} and rows == []


def test_the_crossings_are_beyond_the_locked_corners():
    names = {corner["name"] for corner in crossings.crossing_corners()}
    assert names == {"ff_hot_lowrc", "ff_hot_highrc", "ss_cold_lowrc"}


def test_the_record_keeps_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "DOC", tmp_path / "crossings.md")
    results, rows = crossings.parse(OUTPUT)
    crossings.write({"ff_hot_lowrc": ("ff devices", results, rows), "ss_cold_lowrc": ("ss devices", {}, [])}, "abc1234")
    text = (tmp_path / "crossings.md").read_text()
    assert "| vga_i_ma | 5.6846 | failed |" in text
    assert "ff_hot_lowrc: FAILED, the command of bench dac5 exited with 1" in text
    assert "ss_cold_lowrc: FAILED, no result printed" in text
    assert "commit abc1234" in text
