# ---------------------------------------------------------------------------
# fault_patch.py  planted driver-well fault, rebuilt on the generated line
# ---------------------------------------------------------------------------

import difflib
import pathlib
import re
import subprocess

from .errors import MeasurementError

PATCH = "tests/faults/dl_drv_well_on_vdd.patch"
UNITS = 16

PORT_LINE = re.compile(r"^\+ VCMD VTRIM VSS$")
DRIVER = re.compile(r"^(xdrv\d+\s+U\d+\s+SD\d+\s+VTRIM)(\s+)(VSS\s+dl_drv)$")
LINE_INSTANCE = re.compile(r"^\+ VCMD VTRIM VSS dl$")


# ===========================================================================
# the fault on each generated file
# ===========================================================================

def line_with_vdd(text):
    """spice/dl.spice with a VDD pin on the line and on every unit driver."""
    lines = text.splitlines(keepends=True)
    ports = drivers = 0
    for k, line in enumerate(lines):
        bare = line.rstrip("\n")
        if PORT_LINE.match(bare) and k and lines[k - 1].lower().startswith(".subckt dl "):
            lines[k] = "+ VCMD VTRIM VDD VSS\n"
            ports += 1
        match = DRIVER.match(bare)
        if match:
            lines[k] = f"{match.group(1)}{match.group(2)}VDD{match.group(2)}{match.group(3)}\n"
            drivers += 1
    if ports != 1 or drivers != UNITS:
        raise MeasurementError(f"dl.spice: {ports} port lines and {drivers} unit drivers found, not 1 and {UNITS}")
    return "".join(lines)


def chain_with_vdd(text):
    """spice/chain.spice with the line's new pin tied to the drive rail."""
    lines = text.splitlines(keepends=True)
    found = [k for k, line in enumerate(lines) if LINE_INSTANCE.match(line.rstrip("\n"))]
    if len(found) != 1:
        raise MeasurementError(f"chain.spice: {len(found)} line instances end in VCMD VTRIM VSS dl, not one")
    lines[found[0]] = "+ VCMD VTRIM VDRV VSS dl\n"
    return "".join(lines)


GENERATED = {"spice/chain.spice": chain_with_vdd, "spice/dl.spice": line_with_vdd}


# ===========================================================================
# the patch
# ===========================================================================

def sections(text):
    """The patch's leading text, and each file's section by path, in order."""
    head, files, current = [], {}, None
    for line in text.splitlines(keepends=True):
        match = re.match(r"^diff --git a/(\S+) b/(\S+)", line)
        if match:
            current = match.group(1)
            files[current] = []
        if current is None:
            head.append(line)
        else:
            files[current].append(line)
    if not files:
        raise MeasurementError("the fault patch holds no file")
    return "".join(head), {path: "".join(body) for path, body in files.items()}


def file_diff(path, before, after):
    body = difflib.unified_diff(before.splitlines(keepends=True), after.splitlines(keepends=True),
                                fromfile=f"a/{path}", tofile=f"b/{path}", n=3)
    text = "".join(body)
    if not text:
        raise MeasurementError(f"the fault changes nothing in {path}")
    return f"diff --git a/{path} b/{path}\n" + text


def rebuild(root, write=True):
    """The fault patch with its sections on the generated netlists made again from the tree.

    The leading text and the hand-written sections (the bench and the driver's schematic) are
    kept. The result is checked with git apply --check against the tree before it is written.
    """
    root = pathlib.Path(root)
    patch = root / PATCH
    head, files = sections(patch.read_text())
    if not head.lower().startswith("deliberate test bug"):
        raise MeasurementError(f"{PATCH} no longer opens by saying it is a deliberate test bug")
    for path, transform in GENERATED.items():
        if path not in files:
            raise MeasurementError(f"{PATCH} has no section on {path}")
        before = (root / path).read_text()
        files[path] = file_diff(path, before, transform(before))
    text = head + "".join(files.values())
    if write:
        done = subprocess.run(["git", "apply", "--check", "-"], cwd=root, input=text, text=True,
                              capture_output=True)
        if done.returncode != 0:
            raise MeasurementError(f"the rebuilt fault patch does not apply: {done.stderr.strip()}")
        patch.write_text(text)
    return text
