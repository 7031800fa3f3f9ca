from pathlib import Path

import pytest

from ramvsum import logic, logic4q

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCHES = ROOT / "benches/logic"


def figures(rtl, folder):
    return logic4q.run(rtl, folder, BENCHES)


def test_design_passes(tmp_path):
    result = figures(ROOT / "rtl/phase_table4q.sv", tmp_path)
    assert result["failures"] == 0
    assert result["reset_unknown_bits"] == 0


def test_dead_table_fails(tmp_path):
    assert figures(CASES / "phase_table4q_dead.sv", tmp_path)["failures"] > 0


def test_unreset_table_fails_reset(tmp_path):
    assert figures(CASES / "phase_table4q_unreset.sv", tmp_path)["reset_unknown_bits"] > 0


def test_swapped_signs_fail(tmp_path):
    swapped = tmp_path / "swapped.sv"
    swapped.write_text((ROOT / "rtl/phase_table4q.sv").read_text().replace(
        "assign {sign_i, wi, sign_q, wq}", "assign {sign_q, wi, sign_i, wq}"))
    assert figures(swapped, tmp_path)["failures"] > 0


def test_90_degree_table_does_not_compile(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        figures(ROOT / "rtl/phase_table.sv", tmp_path)


def test_module_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module phase_table4q (input logic rst_n);\n    assign missing = ;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        figures(broken, tmp_path)


def test_missing_figure_line(tmp_path):
    # a module that stops the run before any figure is printed
    early = tmp_path / "early.sv"
    early.write_text((CASES / "phase_table4q_dead.sv").read_text().replace(
        "    assign miso = 1'b0;", "    assign miso = 1'b0;\n    initial #1 $finish;"))
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        figures(early, tmp_path)


def test_too_little_activity(tmp_path):
    # a bench whose stimulus is cut to a handful of frames
    quiet = tmp_path / "benches"
    quiet.mkdir()
    for name in ("phase_table4q_tb.sv", "reset4q_tb.sv"):
        (quiet / name).write_text((BENCHES / name).read_text())
    bench = quiet / "phase_table4q_tb.sv"
    bench.write_text(bench.read_text().replace("RANDOM_FRAMES = 2000", "RANDOM_FRAMES = 0")
                     .replace("        for (int address = 0; address < 64; address++) read(address, FRAME);",
                              "        read(0, FRAME);"))
    with pytest.raises(logic.LogicError, match="the stimulus did not run"):
        logic4q.run(ROOT / "rtl/phase_table4q.sv", tmp_path / "work", quiet)


def test_command_exits_nonzero_without_module(tmp_path):
    assert logic4q.main(["--rtl", str(tmp_path / "none.sv"), "--work", str(tmp_path)]) == 1
