# Tests of the dc bench's own reading of ngspice output

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dc  # noqa: E402
import measure  # noqa: E402

PRINTED = """dc-range output before the mark
xcore.xbuffer.tail = 9.9e+00
dc-operating-point
out = 1.6115122439e-01
vref#branch = -1.097247231e-04
xcore.xarray.xhold.drive = 4.5e+00
xcore.xarray.xhold.hold_n = 4.9999998565e+00
xcore.xarray.xhold.ngate = 6.6176392467e-01
xcore.xarray.xhold.nr7 = 5.3057326760e-02
xcore.xarray.xhold.xr1.x0.rb = 6.7905762015e-02
xcore.xarray.vccd_bad = 8.4e-09
xcore.xarray.vccd_good = 4.9999976920e+00
xcore.xarray.t1h = 4.9999999e+00
xcore.xbias.nb = 7.0e-01
xcore.xbuffer.drive = 3.9076037355e+00
xcore.xbuffer.mirror = 3.6148888801e+00
xcore.xbuffer.tail = 1.8056702037e+00
xcore.xbuffer.xmb1#dbody = 1.0e-12
"""


def test_guide_takes_the_buffer_bias_and_hold_nodes_after_the_mark():
    solution = dc.guide(PRINTED)
    assert solution["xcore.xbuffer.tail"] == pytest.approx(1.8056702037)
    assert solution["xcore.xarray.xhold.ngate"] == pytest.approx(0.66176392467)
    assert solution["xcore.xbias.nb"] == pytest.approx(0.7)
    assert solution["xcore.xarray.vccd_good"] == pytest.approx(4.999997692)
    assert set(solution) == {"xcore.xarray.xhold.drive", "xcore.xarray.xhold.hold_n", "xcore.xarray.xhold.ngate",
                             "xcore.xarray.vccd_bad", "xcore.xarray.vccd_good",
                             "xcore.xbias.nb", "xcore.xbuffer.drive", "xcore.xbuffer.mirror", "xcore.xbuffer.tail"}


def test_guide_fails_without_the_mark():
    with pytest.raises(measure.MeasureError):
        dc.guide(PRINTED.replace(dc.GUIDE_MARK, "something else"))


@pytest.mark.parametrize("line", ["xcore.xbuffer.mirror = 3.6148888801e+00\n", "xcore.xbias.nb = 7.0e-01\n",
                                  "xcore.xarray.vccd_good = 4.9999976920e+00\n"])
def test_guide_fails_on_a_missing_node(line):
    with pytest.raises(measure.MeasureError):
        dc.guide(PRINTED.replace(line, ""))


def test_guide_fails_on_a_garbled_value():
    with pytest.raises(measure.MeasureError):
        dc.guide(PRINTED.replace("1.8056702037e+00", "1.80567O2037e+00"))


def write_range(folder, name, first, codes=None):
    codes = np.arange(first, first + dc.RANGE) if codes is None else codes
    rows = np.column_stack([codes, codes * measure.LSB, np.full(codes.size, -110e-6)])
    np.savetxt(folder / f"{name}_{first}.txt", rows)


def test_read_range_keeps_its_codes(tmp_path):
    write_range(tmp_path, "compensated", 256)
    table = dc.read_range(tmp_path, "compensated", 256)
    assert table[0, 0] == 256 and table[-1, 0] == 256 + dc.RANGE - 1
    assert table[10, 1] == pytest.approx(266 * measure.LSB)


def test_read_range_fails_on_a_short_or_shifted_range(tmp_path):
    write_range(tmp_path, "compensated", 0, np.arange(0, dc.RANGE - 1))
    with pytest.raises(measure.MeasureError):
        dc.read_range(tmp_path, "compensated", 0)
    write_range(tmp_path, "compensated", 128, np.arange(129, 129 + dc.RANGE))
    with pytest.raises(measure.MeasureError):
        dc.read_range(tmp_path, "compensated", 128)


def test_read_range_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        dc.read_range(tmp_path, "uncompensated", 512)
