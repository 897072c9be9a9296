# ---------------------------------------------------------------------------
# test_thermometer.py  decoder output check of the main bench
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

import numpy as np
import pytest

from aligner import MeasurementError

SPEC = importlib.util.spec_from_file_location("main_bench", pathlib.Path(__file__).parents[1] / "benches" / "main.py")
main_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(main_bench)

VDDL = 1.2
TIME = np.arange(0, 100e-9, 0.1e-9)
WINDOWS = [40.0, 90.0]


def outputs(codes, change_ns=50.0):
    """Thermometer at the first code until change_ns, then at the second."""
    first, second = codes
    return {node: np.where(TIME < change_ns * 1e-9, VDDL * (k < first), VDDL * (k < second))
            for k, node in enumerate(main_bench.THERMOMETER)}


def test_matching_outputs_pass():
    main_bench.check_thermometer(TIME, outputs((0, 16)), WINDOWS, [0, 16], VDDL)
    main_bench.check_thermometer(TIME, outputs((16, 5)), WINDOWS, [16, 5], VDDL)


def test_lost_output_fails():
    wave = outputs((0, 16))
    wave["xdut.th9"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError, match="TH9 do not match code 16"):
        main_bench.check_thermometer(TIME, wave, WINDOWS, [0, 16], VDDL)


def test_late_or_wrong_code_fails():
    # the second code arriving 5 ns into its window must fail, as must a window read for the wrong code
    with pytest.raises(MeasurementError, match="ending at 90"):
        main_bench.check_thermometer(TIME, outputs((0, 16), change_ns=85.0), WINDOWS, [0, 16], VDDL)
    with pytest.raises(MeasurementError, match="ending at 40"):
        main_bench.check_thermometer(TIME, outputs((0, 16)), WINDOWS, [1, 16], VDDL)


def test_missing_window_or_output_fails():
    with pytest.raises(MeasurementError, match="no time point"):
        main_bench.check_thermometer(TIME, outputs((0, 16)), [40.0, 250.0], [0, 16], VDDL)
    with pytest.raises(MeasurementError, match="windows for"):
        main_bench.check_thermometer(TIME, outputs((0, 16)), WINDOWS, [0, 16, 0], VDDL)
    wave = outputs((0, 16))
    del wave["xdut.th3"]
    with pytest.raises(KeyError):
        main_bench.check_thermometer(TIME, wave, WINDOWS, [0, 16], VDDL)
