# ==============================================================================
# test_trim_simulator.py    Readings of the trim bench's ngspice printout
# ==============================================================================

import pytest

from trim import simulator
from trim.simulator import SimulatorError

PRINTOUT = """ngspice 41 -> print trim_n trim_count trim_thermo trim_vid trim_vod
trim_n = 3.000000000000000e+00
trim_count = 3.000000000000000e+00
trim_thermo = 5.800000000000000e-01
trim_vid = -4.986112345678901e-02
trim_vod = -7.982237042101000e-01
"""


def test_thermometer_reads_known_temperatures():
    assert simulator.thermometer(1.0) == pytest.approx(27)
    assert simulator.thermometer(1.58) == pytest.approx(85)
    assert simulator.thermometer(0.33) == pytest.approx(-40)


def test_printed_values_are_read():
    found = simulator.read_values(PRINTOUT, ("trim_n", "trim_vid", "trim_vod"), "test")
    assert found["trim_vid"] == pytest.approx(-0.04986112345678901, abs=1e-15)
    assert found["trim_vod"] == pytest.approx(-0.7982237042101, abs=1e-15)
    assert simulator.thermometer(found["trim_thermo"]) == pytest.approx(-15)


@pytest.mark.parametrize("text", [
    "",
    PRINTOUT.replace("trim_vod = ", "trim_vod =\n"),
    PRINTOUT.replace("-7.982237042101000e-01", "nan"),
    PRINTOUT.replace("trim_vid = -4.98", "trim_vid = x4.98"),
])
def test_missing_or_garbled_value_fails(text):
    with pytest.raises(SimulatorError, match="not printed"):
        simulator.read_values(text, ("trim_n", "trim_vid", "trim_vod"), "test")
