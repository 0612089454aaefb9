import pytest

from measure.figures import parse_figures, pick

LOG = """Circuit: pump testbench
Warning: redefinition of .subckt dffr, ignored
i_up_ua = 47.0227
v_top_v = 1.63188
trim_min_pct = 6.03788e+01
 No. of Data Rows : 181
label = text
v_top_v = 1.5
"""


def test_figures_are_read_by_name():
    found = parse_figures(LOG)
    assert found["i_up_ua"] == pytest.approx(47.0227)
    assert found["trim_min_pct"] == pytest.approx(60.3788)
    assert "label" not in found


def test_a_repeated_name_keeps_its_last_value():
    assert parse_figures(LOG)["v_top_v"] == pytest.approx(1.5)


def test_pick_names_the_missing_and_the_garbled():
    found = parse_figures(LOG + "pin_error_mv = nan\n")
    assert pick(found, ["i_up_ua"]) == {"i_up_ua": pytest.approx(47.0227)}
    with pytest.raises(ValueError, match="no figure reset_width_ps"):
        pick(found, ["i_up_ua", "reset_width_ps"], "pfd bench")
    with pytest.raises(ValueError, match="pin_error_mv is not finite"):
        pick(found, ["pin_error_mv"])
    with pytest.raises(ValueError, match="no figure"):
        pick(parse_figures(""), ["i_up_ua"])


def test_truncated_or_garbled_figure_is_missing():
    for line in ["i_up_ua =", "i_up_ua = 47.0e", "i_up_ua = 4 7"]:
        with pytest.raises(ValueError, match="no figure i_up_ua"):
            pick(parse_figures(line + "\n"), ["i_up_ua"])


def test_garbled_repeat_does_not_keep_the_earlier_value():
    with pytest.raises(ValueError):
        pick(parse_figures("v_top_v = 1.63188\nv_top_v = 1.5.2\n"), ["v_top_v"])
