# ----------------------------------------------------------------------------
# test_noise_table.py    noise shares by block
# ----------------------------------------------------------------------------
import math

import pytest

from meas import MeasError
from meas.noise_table import block_of, measure_file, read_sources, table

# noise2 plot of two 1 kohm and 2 kohm resistors and a 4 kohm one inside x1
SAMPLE = """\
inoise_total = 5.383225e-06
inoise_total_r.x1.r3 = 2.034668e-06
inoise_total_r.x1.r3_1overf = 0.000000e+00
inoise_total_r.x1.r3_thermal = 2.034668e-06
inoise_total_r1 = 4.069335e-06
inoise_total_r1_1overf = 0.000000e+00
inoise_total_r1_thermal = 4.069335e-06
inoise_total_r2 = 2.877455e-06
inoise_total_r2_1overf = 0.000000e+00
inoise_total_r2_thermal = 2.877455e-06
onoise_total = 3.076128e-06
"""

# MOS devices are named with dots, and so are their generators
MOS = """\
inoise_total = 2.0e-08
inoise_total.m.xdut.xcore.xota3.xpa1.msky130_fd_pr__pfet_01v8_lvt = 1.2e-08
inoise_total.m.xdut.xcore.xota3.xpa1.msky130_fd_pr__pfet_01v8_lvt.1overf = 6.0e-09
inoise_total.m.xdut.xcore.xota3.xpa1.msky130_fd_pr__pfet_01v8_lvt.id = 1.03923e-08
inoise_total.m.xdut.xcore.xota1.xin1.msky130_fd_pr__nfet_01v8_lvt = 1.6e-08
inoise_total.m.xdut.xcore.xota1.xin1.msky130_fd_pr__nfet_01v8_lvt.id = 1.6e-08
"""


def write(tmp_path, text):
    path = tmp_path / "sources.txt"
    path.write_text(text)
    return str(path)


def test_shares_add_to_the_total(tmp_path):
    total, sources = read_sources(write(tmp_path, SAMPLE))
    shares, flicker = table(total, sources)
    assert math.isclose(sum(shares.values()), 100.0, rel_tol=1e-3)
    assert flicker == 0.0
    # r1 alone carries 4.069^2 / 5.383^2 of the power
    assert math.isclose(shares["r1"], 57.14, rel_tol=1e-3)


def test_unequal_blocks_sort_in_both_orders(tmp_path):
    swapped = SAMPLE.replace("inoise_total_r1 = 4.069335e-06", "inoise_total_r1 = 2.034668e-06")
    swapped = swapped.replace("inoise_total_r.x1.r3 = 2.034668e-06", "inoise_total_r.x1.r3 = 4.069335e-06")
    for text, first in ((SAMPLE, "r1"), (swapped, "x1")):
        shares, _ = table(*read_sources(write(tmp_path, text)))
        assert next(iter(shares)) == first


def test_flicker_share(tmp_path):
    text = SAMPLE.replace("inoise_total_r1_1overf = 0.000000e+00", "inoise_total_r1_1overf = 2.6916125e-06")
    _, flicker = table(*read_sources(write(tmp_path, text)))
    assert math.isclose(flicker, 25.0, rel_tol=1e-3)


def test_mos_devices_group_by_ota(tmp_path):
    shares, flicker = table(*read_sources(write(tmp_path, MOS)))
    assert list(shares) == ["xdut.xcore.xota1", "xdut.xcore.xota3"]
    assert math.isclose(shares["xdut.xcore.xota1"], 64.0, rel_tol=1e-6)
    assert math.isclose(shares["xdut.xcore.xota3"], 36.0, rel_tol=1e-6)
    assert math.isclose(flicker, 9.0, rel_tol=1e-6)


def test_block_path():
    assert block_of("m.xdut.xcore.xota3.xpa1.msky130_fd_pr__pfet_01v8_lvt") == "xdut.xcore.xota3"
    assert block_of("r.x1.r3") == "x1"


def test_figures(tmp_path):
    figures = measure_file(write(tmp_path, SAMPLE), top=2)
    assert list(figures) == ["noise_flicker_pct", "noise_pct_r1", "noise_pct_r2"]


@pytest.mark.parametrize("text", [
    "",
    "onoise_total = 1e-6\n",
    SAMPLE.replace("inoise_total = 5.383225e-06\n", ""),
    SAMPLE.replace("= 4.069335e-06", "= 4.06x"),
    SAMPLE + "garbage line\n",
])
def test_bad_input_fails(tmp_path, text):
    with pytest.raises(MeasError):
        read_sources(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError):
        read_sources(str(tmp_path / "none.txt"))
