"""Liberty header threshold tests"""

from pathlib import Path

import pytest

from bistable.thresholds import HeaderError, read_header

KIT_HEADER = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
DERATE_HEADER = Path(__file__).parent / "cases" / "header_derate05.lib"


def test_kit_header():
    thresholds = read_header(KIT_HEADER).thresholds
    for rising in (True, False):
        assert thresholds.slew_levels(rising) == pytest.approx((0.2, 0.8))
        for output in (True, False):
            assert thresholds.delay_level(rising, output) == pytest.approx(0.5)
    assert thresholds.derate == 1.0
    assert thresholds.ramp(0.6e-9, True) == pytest.approx(1.0e-9, rel=1e-12)
    assert thresholds.ramp(0.6e-9, False) == pytest.approx(1.0e-9, rel=1e-12)


@pytest.mark.parametrize("rising", [True, False])
def test_derate_direction(rising):
    # a derate applied the wrong way would be off by a factor of 4 in the ramp
    thresholds = read_header(DERATE_HEADER).thresholds
    assert thresholds.derate == 0.5
    assert thresholds.slew_levels(rising) == pytest.approx((0.3, 0.7))
    assert thresholds.ramp(0.2e-9, rising) == pytest.approx(0.2e-9 * 0.5 / 0.4, rel=1e-12)
    assert thresholds.written_transition(40e-12, rising) == pytest.approx(40e-12 / 0.5, rel=1e-12)


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("    slew_derate_from_library : 0.5;\n", "", "header lacks slew_derate_from_library"),
        ("    input_threshold_pct_fall : 50.0;\n", "", "header lacks input_threshold_pct_fall"),
        ('delay_model : "table_lookup";', "delay_model : : ;{", "liberty-parser could not read"),
        ("slew_derate_from_library : 0.5;", 'slew_derate_from_library : "half";', "slew_derate_from_library is not a number"),
        ("slew_upper_threshold_pct_rise : 70.0;", "slew_upper_threshold_pct_rise : 20.0;", "slew thresholds for rise"),
    ],
    ids=["no_derate", "no_input_fall", "garbled", "word_for_number", "upper_below_lower"],
)
def test_bad_header(old, new, message, tmp_path):
    text = DERATE_HEADER.read_text()
    assert old in text
    path = tmp_path / "header.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(HeaderError, match=message):
        read_header(path)


def test_truncated_header(tmp_path):
    text = DERATE_HEADER.read_text()
    path = tmp_path / "header.lib"
    path.write_text(text[: text.index("nom_process")])
    with pytest.raises(HeaderError, match="could not read"):
        read_header(path)


def test_missing_header(tmp_path):
    with pytest.raises(HeaderError, match="cannot read Liberty header"):
        read_header(tmp_path / "absent.lib")
