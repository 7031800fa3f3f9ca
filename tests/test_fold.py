import pytest

from ramvsum.fold import FoldError, fold

NETLIST = """.subckt pair a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.5 ps=3.0 w=2.5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.6 as=0.4 ps=2.8 w=2.5 l=0.15
X2 a h b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=1.0 l=0.15
C0 a vss 1e-15
.ends
"""


def lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_fingers_fold_with_their_sides_kept():
    text, fingers, devices = fold(NETLIST)
    assert (fingers, devices) == (3, 2)
    first = lines(text)[0].split()
    assert first[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    values = dict(word.split("=") for word in first[6:])
    assert float(values["w"]) == pytest.approx(5.0)
    assert values["nf"] == "2"
    # the second finger is turned round, so its drain area lands on the source side
    assert float(values["ad"]) == pytest.approx(0.8)
    assert float(values["as"]) == pytest.approx(1.2)
    assert float(values["ps"]) == pytest.approx(8.6)
    assert "C0 a vss 1e-15" in text


def test_another_gate_stays_apart():
    text, _, _ = fold(NETLIST)
    second = lines(text)[1].split()
    assert second[2] == "h" and "nf=1" in second


def test_garbled_and_folded_lines_fail():
    with pytest.raises(FoldError):
        fold("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=x as=0.4 ps=2.8 w=2.5 l=0.15\n")
    with pytest.raises(FoldError):
        fold("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 as=0.4 ps=2.8 w=5 l=0.15 nf=2\n")
    with pytest.raises(FoldError):
        fold("X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.8 w=2.5 l=0.15\n")
