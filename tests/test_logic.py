from pathlib import Path

import pytest

from ramvsum import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
BENCHES = ROOT / "benches/logic"


def figures(rtl, folder):
    return logic.run(rtl, folder, BENCHES)


def test_design_passes(tmp_path):
    result = figures(ROOT / "rtl/phase_table.sv", tmp_path)
    assert result["failures"] == 0
    assert result["reset_unknown_bits"] == 0


def test_dead_table_fails(tmp_path):
    assert figures(CASES / "phase_table_dead.sv", tmp_path)["failures"] > 0


def test_unreset_table_fails_reset(tmp_path):
    assert figures(CASES / "phase_table_unreset.sv", tmp_path)["reset_unknown_bits"] > 0


def test_module_that_does_not_compile(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module phase_table (input logic rst_n);\n    assign missing = ;\nendmodule\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        figures(broken, tmp_path)


def test_missing_figure_line(tmp_path):
    # a module that stops the run before any figure is printed
    early = tmp_path / "early.sv"
    early.write_text((CASES / "phase_table_dead.sv").read_text().replace(
        "    assign miso = 1'b0;", "    assign miso = 1'b0;\n    initial #1 $finish;"))
    with pytest.raises(logic.LogicError, match="no 'failures = N' line"):
        figures(early, tmp_path)


def test_command_exits_nonzero_without_module(tmp_path):
    assert logic.main(["--rtl", str(tmp_path / "none.sv"), "--work", str(tmp_path)]) == 1
