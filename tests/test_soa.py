# ---------------------------------------------------------------------------
# test_soa.py  device walker, stress arithmetic and ratings
# ---------------------------------------------------------------------------

import dataclasses
import importlib.util
import pathlib

import numpy as np
import pytest

from aligner import MeasurementError, chain, soa

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).parent / "cases"
TOY = CASES / "soa_toy.spice"
BLOCK = CASES / "soa_toy_block.spice"
DRAWN = CASES / "soa_toy_drawn.spice"


def bench():
    spec = importlib.util.spec_from_file_location("soa_bench", ROOT / "benches" / "soa.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RATING = bench().RATING


def toy_deck(*includes, top="xdut inp outp a vdd 0 toy_core"):
    return "\n".join(["* toy testbench"] + [f".include {path}" for path in includes]
                     + ["vdd vdd 0 dc 3.3", top, ".end"])


def toy_devices(*includes):
    return {device.name: device for device in soa.deck_devices(toy_deck(*(includes or (TOY, BLOCK))))[1]}


def device(model, cell, length_um, nodes=("d", "g", "s", "b")):
    return soa.Device("x", model, ("top", cell), nodes, nodes, length_um=length_um)


# ---- flattening and terminals ------------------------------------------------

def test_walker_finds_every_mos_with_its_terminals():
    devices = toy_devices()
    assert sorted(devices) == ["xdut.xblk.x8.xms", "xdut.xblk.xd.xmn", "xdut.xblk.xd.xmp", "xdut.xbuf",
                               "xdut.xinv.xmn", "xdut.xinv.xmp"]
    assert devices["xdut.xblk.xd.xmn"].nodes == ("xdut.xblk.ser", "a", "0", "0")
    assert devices["xdut.xblk.x8.xms"].nodes == ("inp", "xdut.xblk.x8.gs", "outp", "0")
    # a continuation line joins its instance
    assert devices["xdut.xinv.xmp"].nodes == ("xdut.ab", "a", "vdd", "vdd")
    assert devices["xdut.xblk.x8.xms"].cells == ("toy_core", "toy_block", "at_pi8")
    assert devices["xdut.xbuf"].oxide == "thin" and devices["xdut.xblk.xd.xmp"].polarity == "p"


def test_listing_sets_lengths_and_matches_terminals():
    devices = list(toy_devices().values())
    soa.check_listing(devices, soa.read_listing((CASES / "soa_listing.txt").read_text().splitlines()))
    lengths = {device.name: device.length_um for device in devices}
    assert lengths["xdut.xblk.x8.xms"] == pytest.approx(0.45)
    assert lengths["xdut.xbuf"] == pytest.approx(0.13)


def test_listing_without_a_device_fails():
    devices = list(toy_devices().values())
    lines = [line for line in (CASES / "soa_listing.txt").read_text().splitlines() if "xbuf" not in line]
    with pytest.raises(MeasurementError, match="not in ngspice's listing"):
        soa.check_listing(devices, soa.read_listing(lines))


def test_listing_with_other_terminals_fails():
    devices = list(toy_devices().values())
    lines = (CASES / "soa_listing.txt").read_text().replace("xdut.ab a 0 0", "xdut.ab a vdd 0").splitlines()
    with pytest.raises(MeasurementError, match="terminals"):
        soa.check_listing(devices, soa.read_listing(lines))


def test_device_count_fails_on_unresolved_terminal(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text(BLOCK.read_text().replace("XD   A  SER  VDD  VSS  toy_drv", "XD   A  SER  VDD  toy_drv"))
    with pytest.raises(MeasurementError, match="connections for 4 ports"):
        toy_devices(TOY, short)
    lost = tmp_path / "lost.spice"
    lost.write_text(TOY.read_text().replace("XMN  Y A VSS VSS  sg13_hv_nmos", "XMN  Y A VSS  sg13_hv_nmos"))
    with pytest.raises(MeasurementError, match="3 terminals"):
        toy_devices(lost, BLOCK)


def test_unknown_model_or_element_fails(tmp_path):
    varactor = tmp_path / "varactor.spice"
    varactor.write_text(TOY.read_text().replace("XRG  SER GS VSS rppd", "XRG  SER GS VSS sg13_hv_svaricap"))
    with pytest.raises(MeasurementError, match="not a subcircuit"):
        toy_devices(varactor, BLOCK)
    native = tmp_path / "native.spice"
    native.write_text(TOY.read_text().replace("CW   Y VSS 1f", "M1 Y A VSS VSS nch"))
    with pytest.raises(MeasurementError, match="kind the bench does not read"):
        toy_devices(native, BLOCK)
    nested = tmp_path / "nested.spice"
    nested.write_text(f".include {BLOCK}\n" + TOY.read_text())
    with pytest.raises(MeasurementError, match="includes a file"):
        toy_devices(nested)
    # the kit's model files are not walked
    assert len(soa.deck_devices(toy_deck(nested, TOY, BLOCK), models=(str(nested),))[1]) == 6


def test_flat_extraction_takes_its_schematic_cells():
    devices = toy_devices(TOY, DRAWN)
    schematic, _ = chain.read_netlist([BLOCK.read_text()])
    soa.assign_parts(devices.values(), schematic["toy_block"])
    assert devices["xdut.xblk.x2"].cell == "at_pi8" and devices["xdut.xblk.x3"].cell == "at_pi8"
    assert devices["xdut.xblk.x0"].cell == "toy_drv"
    assert soa.switch_nodes(devices.values()) == ["inp", "outp"]


def test_missing_vector_fails():
    class Session:
        def vector(self, name):
            if name == "time":
                return np.arange(4.0)
            if name == "v(a)":
                return np.zeros(4)
            raise MeasurementError(f"no vector {name}")

    time, waves = soa.node_waves(Session(), ["a"])
    assert set(waves) == {"a", "0"}
    with pytest.raises(MeasurementError, match="no vector"):
        soa.node_waves(Session(), ["a", "b"])


def test_saves_are_split_into_short_lines():
    class Session:
        commands = []

        def command(self, text):
            self.commands.append(text)
            return []

    session = Session()
    nodes = [f"xdut.xcore.xdl.node{k}" for k in range(100)]
    soa.save_nodes(session, nodes)
    assert all(len(text) < 450 for text in session.commands)
    assert sum(text.count("v(") for text in session.commands) == 100


# ---- stress arithmetic -------------------------------------------------------

def test_nmos_source_is_the_lower_terminal():
    vgs, vgd, vds, forward = soa.stress("n", drain=[0.2, 1.0], gate=[3.0, 3.0], source=[1.0, 0.2], bulk=[0, 0])
    assert vgs == pytest.approx([2.8, 2.8]) and vgd == pytest.approx([2.0, 2.0])
    assert vds == pytest.approx([0.8, 0.8])
    assert forward == pytest.approx([-0.2, -0.2])


def test_pmos_source_is_the_higher_terminal():
    vgs, vgd, vds, _ = soa.stress("p", drain=[3.0, 1.0], gate=[0.0, 0.0], source=[1.0, 3.0], bulk=[3.3, 3.3])
    assert vgs == pytest.approx([-3.0, -3.0]) and vgd == pytest.approx([-1.0, -1.0])
    assert vds == pytest.approx([-2.0, -2.0])


def test_forward_bias_sign():
    # nmos: a drain below its p bulk is forward
    *_, forward = soa.stress("n", drain=[-0.4, 1.0], gate=[0, 0], source=[0.0, 0.0], bulk=[0, 0])
    assert forward == pytest.approx([0.4, 0.0])
    # pmos: a source above its n-well, and an n-well below the substrate
    *_, forward = soa.stress("p", drain=[3.0], gate=[0], source=[3.5], bulk=[3.3])
    assert forward == pytest.approx([0.2])
    *_, forward = soa.stress("p", drain=[-0.5], gate=[0], source=[-0.5], bulk=[-0.2], substrate=0.0)
    assert forward == pytest.approx([0.2])


def test_worst_keeps_the_sign_and_the_run():
    assert soa.largest([0.5, -3.4, 3.3]) == (-3.4, 1)
    record = soa.Record(device("sg13_hv_nmos", "ls", 0.6))
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {"d": np.array([0.0, 3.4, 0.0]), "g": np.array([0.0, 0.0, 3.2]), "s": np.zeros(3), "b": np.zeros(3)}
    record.add(record.device, waves, time, "run")
    assert record.worst["vgs"] == pytest.approx(3.2) and record.where["vgs"] == "run at 2.000 ns"
    assert record.worst["vgd"] == pytest.approx(-3.4) and record.where["vgd"] == "run at 1.000 ns"
    assert RATING.beyond(record.device, record.worst) == ["vgd", "vds"]


def test_same_subcircuit_twice_fails():
    with pytest.raises(MeasurementError, match="defined twice"):
        toy_devices(TOY, BLOCK, DRAWN)


# ---- ratings -----------------------------------------------------------------

def test_length_rule_and_switch_exception():
    assert RATING.length_breach(device("sg13_hv_nmos", "at_pi8", 0.45), 0.1) == ""
    assert RATING.length_breach(device("sg13_hv_nmos", "at_sh05", 0.45), 0.1) == ""
    assert RATING.length_breach(device("sg13_hv_nmos", "at_pi8", 0.40), 0.1) != ""
    assert RATING.length_breach(device("sg13_hv_nmos", "trim", 0.45), 0.1) != ""
    assert RATING.length_breach(device("sg13_hv_nmos", "dl_drv", 0.5)) != ""
    assert RATING.length_breach(device("sg13_hv_nmos", "ls", 0.6)) == ""
    assert RATING.length_breach(device("sg13_hv_pmos", "dl_drv", 0.5)) == ""
    assert RATING.length_breach(device("sg13_hv_pmos", "at_pi8", 0.45)) != ""
    assert RATING.length_breach(device("sg13_lv_nmos", "ls", 0.13)) == ""


def test_switch_exception_covers_the_length_alone():
    switch = device("sg13_hv_nmos", "at_pi4", 0.45)
    worst = {"vgs": -3.4, "vgd": 1.0, "vds": 0.1, "forward": 0.31}
    assert [word.split()[0] for word in RATING.breaches(switch, worst, 0.1)] == ["VGS", "forward"]


def test_thin_oxide_limits():
    thin = device("sg13_lv_pmos", "ls", 0.13)
    assert RATING.beyond(thin, {"vgs": -1.6, "vgd": -1.2, "vds": -1.7, "forward": 0.0}) == ["vds"]


def test_input_breaches_leave_drive_and_static_limits_out():
    driver = dataclasses.replace(device("sg13_hv_nmos", "dl_drv", 0.6), nodes=("sd", "u", "0", "0"))
    quiet = {"vgs": 3.3, "vgd": 3.3, "vds": 0.0, "forward": 0.0}
    loud = {"vgs": 3.31, "vgd": 3.3, "vds": 0.1, "forward": 0.35}
    # the gate is at its drive level, so only the junction counts
    assert soa.input_breaches(driver, loud, quiet, RATING, {"sd"}) == ["forward"]
    # no terminal on the RF path
    assert soa.input_breaches(driver, loud, quiet, RATING, {"l1p"}) == []
    varactor = dataclasses.replace(device("sg13_hv_nmos", "dl_var", 1.0), nodes=("sd", "l1p", "sd", "0"))
    assert soa.input_breaches(varactor, {"vgs": 3.4, "vgd": 3.4, "vds": 0.0, "forward": 0.0},
                              {"vgs": 2.1, "vgd": 2.1, "vds": 0.0, "forward": -2.1}, RATING, {"l1p", "sd"}) \
        == ["vgs", "vgd"]
    assert soa.rf_nodes([varactor, driver], RATING, ["l1p"]) == {"l1p", "sd"}


# ---- length exemption of the RF switches -------------------------------------

PAD = CASES / "soa_toy_pad.spice"
PAD_TOP = "xdut inp outp ser sha shb 0 toy_pad"
PAD_LISTING = CASES / "soa_pad_listing.txt"


def pad_devices(listing=None):
    devices = {device.name: device for device in soa.deck_devices(toy_deck(PAD, top=PAD_TOP))[1]}
    lines = (listing or PAD_LISTING.read_text()).splitlines()
    soa.check_listing(devices.values(), soa.read_listing(lines))
    return devices


def pad_run(found, devices, label, levels):
    """One run of the toy pad: node voltages held over three time points, the switches' on-state |VDS| kept."""
    time = np.array([0.0, 1e-9, 2e-9])
    waves = {node: np.full(3, value) for node, value in levels.items()} | {"0": np.zeros(3)}
    for name, item in devices.items():
        if RATING.is_switch(item):
            vgs, _, vds, _ = soa.stress(item.polarity, *(waves.get(node, np.zeros(3)) for node in item.nodes))
            soa.on_state_vds(found, name, vgs, vds, 0.6, time, label)


# series bypass on: 0.1 V across it; then the pad: 0.9 V across the input arm
BYPASS = {"inp": 1.0, "outp": 0.9, "xdut.x4.gs": 3.0, "xdut.x4.ga": 0.0, "xdut.x4.ma": 0.0}
PAD_ON = {"inp": 1.0, "outp": 0.5, "xdut.x4.gs": 0.0, "xdut.x4.ga": 3.0, "xdut.x4.ma": 0.1}


def test_pad_devices_have_their_lengths():
    devices = pad_devices()
    assert {name: round(item.length_um, 3) for name, item in devices.items()} == \
        {"xdut.x4.xms": 0.45, "xdut.x4.xma": 0.45, "xdut.x4.xmb": 0.45, "xdut.xtr": 0.45}
    assert [name for name, item in devices.items() if RATING.is_switch(item)] == \
        ["xdut.x4.xms", "xdut.x4.xma", "xdut.x4.xmb"]


def test_switch_under_the_limit_is_exempt_and_one_over_it_denied():
    devices, found = pad_devices(), {}
    pad_run(found, devices, "bypass", BYPASS)
    pad_run(found, devices, "pad", PAD_ON)
    assert found["xdut.x4.xms"] == (pytest.approx(0.1), "bypass at 0.000 ns")
    assert found["xdut.x4.xma"] == (pytest.approx(0.9), "pad at 0.000 ns")
    verdicts = soa.length_exemptions(devices, found, RATING)
    assert verdicts["xdut.x4.xms"][0] == "exempt" and verdicts["xdut.x4.xma"][0] == "over"
    assert RATING.length_breach(devices["xdut.x4.xms"], found["xdut.x4.xms"][0]) == ""
    assert "0.900 V" in RATING.length_breach(devices["xdut.x4.xma"], found["xdut.x4.xma"][0])
    assert soa.exempt_summary(verdicts) == (1, pytest.approx(0.1))


def test_limit_is_exclusive():
    switch = device("sg13_hv_nmos", "at_pi4", 0.45)
    assert RATING.length_verdict(switch, 0.199) == "exempt"
    assert RATING.length_verdict(switch, 0.2) == "over"
    assert RATING.length_verdict(switch, 0.4) == "over"
    # shorter than the switches' own length: no figure exempts it
    shorter = dataclasses.replace(switch, name="xdut.short", length_um=0.4)
    assert RATING.length_verdict(shorter, 0.01) == "short"
    assert soa.length_exemptions({"xdut.short": shorter}, {"xdut.short": (0.01, "run")}, RATING) == {}


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_largest_figure_over_runs_in_either_order(first, second):
    devices = pad_devices()
    arm = {"low": {"inp": 1.0, "xdut.x4.ga": 3.0, "xdut.x4.ma": 0.85},
           "high": {"inp": 1.0, "xdut.x4.ga": 3.0, "xdut.x4.ma": 0.75}}
    found = {}
    pad_run(found, devices, first, arm[first])
    pad_run(found, devices, second, arm[second])
    # 0.15 V in one run and 0.25 V in the other: the larger stands, so the arm is denied
    assert found["xdut.x4.xma"] == (pytest.approx(0.25), "high at 0.000 ns")
    assert soa.length_exemptions(devices, found, RATING)["xdut.x4.xma"][0] == "over"


@pytest.mark.parametrize("order", [1, -1])
def test_exempt_summary_in_either_order(order):
    entries = [("xdut.a", ("exempt", 0.12, "run a")), ("xdut.b", ("exempt", 0.05, "run b")),
               ("xdut.c", ("over", 0.9, "run c")), ("xdut.d", ("never on", None, ""))]
    assert soa.exempt_summary(dict(entries[::order])) == (2, pytest.approx(0.12))


def test_switch_with_no_figure_is_denied():
    devices, found = pad_devices(), {}
    pad_run(found, devices, "bypass", BYPASS)
    pad_run(found, devices, "pad", PAD_ON)
    assert "xdut.x4.xmb" not in found
    assert soa.length_exemptions(devices, found, RATING)["xdut.x4.xmb"] == ("never on", None, "")
    assert "no on-state" in RATING.length_breach(devices["xdut.x4.xmb"], None)
    # a switch on at exactly 0 V has a figure
    soa.on_state_vds(found, "xdut.x4.xmb", [3.0], [0.0], 0.6, [0.0], "flat")
    assert found["xdut.x4.xmb"] == (0.0, "flat at 0.000 ns")


def test_device_outside_the_switch_cells_is_never_exempt():
    devices = pad_devices()
    outside = devices["xdut.xtr"]
    assert not RATING.is_switch(outside)
    assert RATING.length_verdict(outside, 0.01) == "short"
    assert RATING.length_breach(outside, 0.01) == "L 0.45 um under 0.6 um"
    assert "xdut.xtr" not in soa.length_exemptions(devices, {"xdut.xtr": (0.01, "run")}, RATING)


def test_resized_switch_needs_no_exemption():
    # the arm redrawn at L 0.6 um: its length comes from the listing, whatever its name or figure
    listing = PAD_LISTING.read_text().replace(
        "xdut.x4.xma:sg13g2_hv_nmos_psp w=    1.000000000000000e-05     l=    4.500000000000000e-07",
        "xdut.x4.xma:sg13g2_hv_nmos_psp w=    1.400000000000000e-05     l=    6.000000000000000e-07")
    devices = pad_devices(listing)
    assert devices["xdut.x4.xma"].length_um == pytest.approx(0.6)
    found = {"xdut.x4.xma": (0.9, "pad"), "xdut.x4.xms": (0.1, "bypass")}
    verdicts = soa.length_exemptions(devices, found, RATING)
    assert "xdut.x4.xma" not in verdicts and verdicts["xdut.x4.xms"][0] == "exempt"
    assert RATING.length_breach(devices["xdut.x4.xma"], 0.9) == ""


def test_garbled_on_state_input_fails():
    with pytest.raises(MeasurementError, match="unequal"):
        soa.on_state_vds({}, "x", [3.0, 3.0], [0.1], 0.6, [0.0, 1e-9], "run")
    with pytest.raises(MeasurementError, match="not finite"):
        soa.on_state_vds({}, "x", [3.0], [np.nan], 0.6, [0.0], "run")
    with pytest.raises(MeasurementError, match="not a number"):
        RATING.length_verdict(device("sg13_hv_nmos", "at_pi4", 0.45), float("nan"))
