from ramvsum import bench

CORE = """.subckt core rfin sum vbg sp_i sn_i sp_q sn_q vdd vdump vss vss_in
X0 a g vss vss sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=100
C0 sum vss 2e-15
C1 outi vss 3.5e-15
.ends
.subckt buffer sum out vbuf vdd vss
C9 out vss 100e-15
.ends
"""


def test_a_configured_core_leaves_out_its_schematic_level(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    lines = bench.includes(str(netlist)).splitlines()
    assert lines[0] == f".include {netlist}"
    assert not any(line.endswith("spice/core.spice") for line in lines)
    assert any(line.endswith("spice/ramvsum.spice") for line in lines)


def test_the_core_wiring_counts_only_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    assert bench.core_wiring_ff(str(netlist)) == 5.5
    assert bench.mos_count(str(netlist)) == 1


def test_a_schematic_core_shows_no_wiring(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt buffer sum out vbuf vdd vss\nC9 out vss 100e-15\n.ends\n")
    lines = bench.includes(str(netlist)).splitlines()
    assert any(line.endswith("spice/core.spice") for line in lines)
    assert bench.core_wiring_ff(str(netlist)) == 0.0
