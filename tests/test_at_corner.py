from ramvsum import at_corner

MET = "row phase_rms, met on the schematic: 0.438 deg (at most 3) at tt"
MISSED = "row nf, missed on the schematic: 16.47 dB (at most 16) at ss_hot_lowrc"
NO_MODEL = ("row model_agreement, not measured: 1 of 1 runs gave no value: at tt, no line 'model_err_deg = number' "
            "was printed")
CRASHED = ("row phase_rms, not measured: 1 of 1 runs gave no value: at tt, the command of bench states exited with 1")


def test_met_rows_pass():
    assert at_corner.verdict("\n".join([MET, MET]), set())[0]


def test_a_missed_row_fails_in_either_order():
    assert not at_corner.verdict("\n".join([MET, MISSED]), set())[0]
    assert not at_corner.verdict("\n".join([MISSED, MET]), {"nf"})[0]


def test_a_row_without_figure_passes_only_while_pending():
    assert at_corner.verdict("\n".join([MET, NO_MODEL]), {"model_agreement"})[0]
    assert not at_corner.verdict("\n".join([MET, NO_MODEL]), set())[0]


def test_a_crashed_bench_fails_even_for_a_pending_row():
    assert not at_corner.verdict(CRASHED, {"phase_rms"})[0]
    assert not at_corner.verdict("states tt: the command of bench states exited with 1\n" + MET, set())[0]


def test_no_row_or_garbled_output_fails():
    assert not at_corner.verdict("", set())[0]
    assert not at_corner.verdict("row phase_rms met 0.4", set())[0]


def test_pending_rows_read_the_spec_keys(tmp_path):
    listing = tmp_path / "pending"
    listing.write_text("ramvsum:spec:model_agreement   not built\nvga-angle-move   0.41 deg\n\nramvsum:faults   x\n")
    assert at_corner.pending_rows(listing) == {"model_agreement"}
