import pytest

from ramvsum.matching import MatchingError, check

BALANCED = """C0 xvga_i_gate vss 50e-15
C1 xvga_q_gate vss 50e-15
C2 outi vss 30e-15
C3 outq vss 29e-15
C4 outq vss_in 1e-15
C5 xvga_i_gate sum 0.2e-15
"""


def test_balanced_core_passes_and_sums_every_capacitor():
    lines, failures = check(BALANCED)
    assert failures == []
    assert "outi 30.00 fF, outq 30.00 fF" in lines[3]
    assert "xvga_i_gate 50.20 fF" in lines[0]


@pytest.mark.parametrize("net", ["xvga_i_gate", "xvga_q_gate"])
def test_a_longer_gate_route_fails_on_either_side(net):
    _, failures = check(BALANCED + f"C9 {net} vdd 5e-15\n")
    assert len(failures) == 1 and "gate capacitances differ" in failures[0]


@pytest.mark.parametrize("net", ["outi", "outq"])
def test_coupling_to_sum_fails_on_either_output(net):
    _, failures = check(BALANCED + f"C9 {net} sum 1.5e-15\nC10 {'outq' if net == 'outi' else 'outi'} vss 1.5e-15\n")
    assert failures == [f"{net} couples 1.500 fF to sum"]


def test_missing_net_and_garbled_value_fail():
    with pytest.raises(MatchingError):
        check(BALANCED.replace("outq", "outx"))
    with pytest.raises(MatchingError):
        check(BALANCED + "C9 outi vss 3f\n")
