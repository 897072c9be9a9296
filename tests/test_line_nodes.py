# ---------------------------------------------------------------------------
# test_line_nodes.py  line reader and node impedance
# ---------------------------------------------------------------------------

import pathlib

import pytest

from aligner import MeasurementError, chain

CASES = pathlib.Path(__file__).parent / "cases"
TOP_NODES = ["inp", "inn", "outp", "outn", "0"]


def toy_line(name="toy_line.spice"):
    return chain.Line(chain.read_subcircuits([CASES / name]), "toy_core", TOP_NODES)


def test_line_follows_connections_not_listing():
    line = toy_line()
    assert line.nodes == [("IN", "inp", "inn"), ("N1", "xdut.xtr.n1p", "xdut.xtr.n1n"),
                          ("N2", "xdut.xtr.n2p", "xdut.xtr.n2n"), ("OUT", "outp", "outn")]
    assert [path for path, _, _ in line.coils] == ["xdut.xtr.xfirst.xwind", "xdut.xtr.xmid", "xdut.xtr.xlast.xwind"]
    assert line.coils[1][1] == ["l.xdut.xtr.xmid.la", "l.xdut.xtr.xmid.lb"]
    assert line.coils[2][2] == "k.xdut.xtr.xlast.xwind.kab"


def test_probes_drive_each_node_from_its_negative_line():
    probes = chain.line_probes(toy_line()).splitlines()
    assert probes[1] == "iline0 inn inp dc 0 ac 0"
    assert probes[-1] == "iline3 outn outp dc 0 ac 0"


def test_line_with_a_gap_fails():
    with pytest.raises(MeasurementError, match="one line"):
        toy_line("broken_line.spice")


def input_line(top, outside=("xcin",)):
    return chain.Line(chain.read_subcircuits([CASES / "toy_input_line.spice"]), top, TOP_NODES, outside=outside)


def test_input_coil_is_kept_apart_from_the_line():
    line = input_line("toy_core")
    assert line.nodes == [("M", "xdut.mp", "xdut.mn"), ("N1", "xdut.xtr.n1p", "xdut.xtr.n1n"),
                          ("OUT", "outp", "outn")]
    assert [path for path, _, _ in line.coils] == ["xdut.xtr.xone", "xdut.xtr.xtwo"]
    assert line.outside == [("xdut.xcin", ["l.xdut.xcin.la", "l.xdut.xcin.lb"], "k.xdut.xcin.kab")]
    probes = chain.line_probes(line).splitlines()
    assert len(probes) == 4 and not any("xcin" in probe or " inp" in probe for probe in probes)


def test_input_coil_not_named_breaks_the_line():
    with pytest.raises(MeasurementError, match="one line"):
        input_line("toy_core", outside=())


def test_stray_coil_pair_beside_the_input_coil_fails():
    with pytest.raises(MeasurementError, match="one line|off the line"):
        input_line("toy_stray")


def test_input_coil_on_a_line_node_fails():
    with pytest.raises(MeasurementError, match="touches a line node"):
        input_line("toy_touching")


def test_named_input_coil_that_is_absent_fails():
    with pytest.raises(MeasurementError, match="no coil pair at xdut.xin"):
        input_line("toy_core", outside=("xcin", "xin"))


def test_missing_netlist_fails():
    with pytest.raises(OSError):
        chain.read_subcircuits([CASES / "absent.spice"])


def test_node_impedance_of_a_uniform_line():
    # 2 nH a side: 0.8 pF on an interior node and half that on an end node both give 50 ohm.
    line = toy_line()
    capacitance = {"IN": 0.4e-12, "N1": 0.8e-12, "N2": 0.8e-12, "OUT": 0.4e-12}
    impedance = chain.node_impedance(line, [2e-9] * 3, capacitance)
    assert impedance == pytest.approx({"IN": 50.0, "N1": 50.0, "N2": 50.0, "OUT": 50.0}, rel=1e-9)
    capacitance["N1"] = 3.2e-12
    assert chain.node_impedance(line, [2e-9] * 3, capacitance)["N1"] == pytest.approx(25.0, rel=1e-9)


def test_node_impedance_takes_half_of_each_neighbour():
    line = toy_line()
    capacitance = {"IN": 1e-12, "N1": 1e-12, "N2": 1e-12, "OUT": 1e-12}
    impedance = chain.node_impedance(line, [1e-9, 3e-9, 3e-9], capacitance)
    assert impedance["IN"] == pytest.approx(22.36, abs=0.01)
    assert impedance["N1"] == pytest.approx(44.72, abs=0.01)
    assert impedance["OUT"] == pytest.approx(38.73, abs=0.01)


def test_node_impedance_of_a_bad_capacitance_fails():
    capacitance = {"IN": 0.4e-12, "N1": -0.8e-12, "N2": 0.8e-12, "OUT": 0.4e-12}
    with pytest.raises(MeasurementError, match="not positive"):
        chain.node_impedance(toy_line(), [2e-9] * 3, capacitance)
    with pytest.raises(KeyError):
        chain.node_impedance(toy_line(), [2e-9] * 3, {"IN": 0.4e-12})
