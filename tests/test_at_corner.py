import pytest

from ramvsum import at_corner
from ramvsum.measure import MeasurementError


def run_folder(tmp_path, files, corners=("tt",)):
    for corner in corners:
        folder = tmp_path / "run" / "spec" / "states" / corner
        folder.mkdir(parents=True)
        for name, text in files.items():
            (folder / name).write_text(text)
    return tmp_path / "run"


def test_the_table_and_its_frames_are_copied(tmp_path):
    run = run_folder(tmp_path, {"table.txt": "0 31 1 0x003f\n", "frames.txt": "0000001111100001\n"})
    written = at_corner.copy_out(run, "states", at_corner.TABLE_FILES, tmp_path / "out")
    assert [path.read_text() for path in written] == ["0 31 1 0x003f\n", "0000001111100001\n"]


@pytest.mark.parametrize("files", [{}, {"table.txt": "0 31 1 0x003f\n"}, {"table.txt": "x\n", "frames.txt": "\n"}])
def test_a_missing_or_empty_table_fails(tmp_path, files):
    run = run_folder(tmp_path, files) if files else tmp_path / "run"
    with pytest.raises(MeasurementError):
        at_corner.copy_out(run, "states", at_corner.TABLE_FILES, tmp_path / "out")


def test_two_tables_fail(tmp_path):
    run = run_folder(tmp_path, {"table.txt": "a\n", "frames.txt": "b\n"}, corners=("tt", "ss_hot"))
    with pytest.raises(MeasurementError, match="not one"):
        at_corner.copy_out(run, "states", at_corner.TABLE_FILES, tmp_path / "out")
