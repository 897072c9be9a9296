# ---------------------------------------------------------------------------
# test_fault_patch.py  driver-well fault rebuilt on the generated line
# ---------------------------------------------------------------------------

import pathlib

import pytest

from aligner import MeasurementError, fault_patch

ROOT = pathlib.Path(__file__).resolve().parents[1]

LINE = """.subckt dl INP INN OUTP OUTN U0 U1
+ VCMD VTRIM VSS
xblkp  INP  L0P  cap_cmim    w=142u  l=142u  m=1
""" + "".join(f"xdrv{k}  U{k}  SD{k}  VTRIM  VSS  dl_drv\nxvar{k}_0  L1P  L1N  SD{k}  VSS  dl_var4\n"
              for k in range(16)) + ".ends dl\n"


def test_every_driver_and_the_port_line_gain_vdd():
    faulty = fault_patch.line_with_vdd(LINE).splitlines()
    assert faulty[1] == "+ VCMD VTRIM VDD VSS"
    assert faulty[3] == "xdrv0  U0  SD0  VTRIM  VDD  VSS  dl_drv"
    assert sum("VDD  VSS  dl_drv" in line for line in faulty) == 16
    assert faulty[4] == "xvar0_0  L1P  L1N  SD0  VSS  dl_var4"


def test_line_with_a_driver_missing_fails():
    with pytest.raises(MeasurementError, match="15 unit drivers"):
        fault_patch.line_with_vdd(LINE.replace("xdrv7  U7  SD7  VTRIM  VSS  dl_drv\n", ""))
    with pytest.raises(MeasurementError, match="0 port lines"):
        fault_patch.line_with_vdd(LINE.replace("+ VCMD VTRIM VSS\n", "+ VCMD VTRIM VSS VDRV\n"))


def test_chain_ties_the_new_pin_to_the_rail():
    text = "xdl   MIDP MIDN OUTP OUTN U0\n+ VCMD VTRIM VSS dl\n"
    assert fault_patch.chain_with_vdd(text).splitlines()[1] == "+ VCMD VTRIM VDRV VSS dl"
    with pytest.raises(MeasurementError, match="0 line instances"):
        fault_patch.chain_with_vdd("xdl   MIDP MIDN OUTP OUTN U0 VCMD VTRIM VSS dl\n")


def test_patch_holds_no_file_fails():
    with pytest.raises(MeasurementError, match="no file"):
        fault_patch.sections("Deliberate test bug, for the fault check only.\n")


def test_committed_patch_follows_the_generated_line():
    # a line generated again without its fault patch shows here
    rebuilt = fault_patch.rebuild(ROOT, write=False)
    assert rebuilt == (ROOT / fault_patch.PATCH).read_text()
    assert rebuilt.startswith("Deliberate test bug")
