import math

import pytest

from picklock import pfdcp_post as post

PERIOD = 20e-9
RP = 40e3


def point(code, window, offset_ps, q_int, q_prop=0.0, width=400e-12):
    return (
        f"point code={code} vwin={window} toff_ps={offset_ps} q_int={q_int:.6e} q_prop={q_prop:.6e} "
        f"rp={RP} w_up={width} w_dn={width} p_supply=2e-4 period={PERIOD}"
    )


def linear_table(crossings, i_up=4e-6, i_down=4e-6, ip=32e-6):
    """Charge against offset with a known crossing for each (code, window)."""
    lines = []
    for (code, window), crossing in crossings.items():
        for offset in (-100, 0, 100):
            current = i_up if offset > 0 else i_down
            q_int = current * (offset - crossing) * 1e-12
            lines.append(point(code, window, offset, q_int, ip * offset * 1e-12))
    return "\n".join(lines)


def uniform(crossing):
    return {(code, window): crossing for code in (0, 31) for window in (0.5, 0.9, 1.3)}


# ZERO CROSSING
def test_crossing_between_points():
    assert post.zero_crossing([-100, 0, 100], [-3e-16, -1e-16, 1e-16]) == pytest.approx(50.0)


def test_crossing_outside_the_sweep():
    assert post.zero_crossing([-100, 0, 100], [1e-16, 2e-16, 3e-16]) == pytest.approx(-200.0)


def test_crossing_sign_follows_charge():
    ahead = post.zero_crossing([-100, 0, 100], [-5e-16, -1e-16, 3e-16])
    behind = post.zero_crossing([-100, 0, 100], [-3e-16, 1e-16, 5e-16])
    assert ahead == pytest.approx(25.0)
    assert behind == pytest.approx(-25.0)


# CURRENTS
def test_up_and_down_from_slopes():
    offsets = [-100, 0, 100]
    charges = [-4e-6 * 100e-12, 0.0, 6e-6 * 100e-12]
    up, down = post.pump_currents(offsets, charges)
    assert up == pytest.approx(6e-6)
    assert down == pytest.approx(4e-6)
    assert post.mismatch_pct(up, down) == pytest.approx(40.0)


def test_figures_of_known_table():
    result = post.figures(post.parse_table(linear_table(uniform(30.0), i_up=4.1e-6, i_down=4.1e-6)))
    assert result["static_phase_error_ps"] == pytest.approx(30.0, rel=1e-3)
    assert result["ip_code0_ua"] == pytest.approx(32.0)
    assert result["ii_code0_ua"] == pytest.approx(4.1)
    assert result["ii_over_ip_code31"] == pytest.approx(4.1 / 32.0)
    assert result["iprp_code0_v"] == pytest.approx(32e-6 * RP)
    assert result["pfd_min_pulse_ps"] == pytest.approx(400.0)


def test_mismatch_of_known_table():
    result = post.figures(post.parse_table(linear_table(uniform(0.0), i_up=4.2e-6, i_down=4.0e-6)))
    assert result["up_dn_match_pct"] == pytest.approx(100 * 0.2 / 4.1, rel=1e-3)
    assert result["static_phase_error_ps"] == pytest.approx(0.0, abs=1e-6)


def test_proportional_offset_carried_into_vint():
    # The crossing moves 100 ps per volt of vint, and the proportional pump leaves
    # 1 fC a cycle at the crossing, so vint moves by 1e-15 / 20e-9 * 40e3 = 2 mV.
    crossings = {(code, window): 100.0 * window for code in (0, 31) for window in (0.5, 0.9, 1.3)}
    lines = []
    for (code, window), crossing in crossings.items():
        for offset in (-100, 0, 100):
            q_int = 4e-6 * (offset - crossing) * 1e-12
            q_prop = 1e-15 + 32e-6 * (offset - crossing) * 1e-12
            lines.append(point(code, window, offset, q_int, q_prop))
    result = post.figures(post.parse_table("\n".join(lines)))
    assert result["static_phase_error_ps"] == pytest.approx(130.0 - 100.0 * 2e-3, rel=1e-6)


# WORST CASE
@pytest.mark.parametrize("order", [(12.0, -45.0), (-45.0, 12.0)])
def test_worst_picks_largest_magnitude(order):
    assert post.worst_magnitude(order) == 45.0


@pytest.mark.parametrize("first, second", [(20.0, -70.0), (-70.0, 20.0)])
def test_worst_crossing_over_codes(first, second):
    crossings = uniform(first)
    crossings[(31, 0.9)] = second
    result = post.figures(post.parse_table(linear_table(crossings)))
    assert result["static_phase_error_ps"] == pytest.approx(70.0, rel=1e-3)


# BAD INPUT
def test_empty_table_fails():
    with pytest.raises(post.ChargeTableError):
        post.parse_table("")


def test_garbled_value_fails():
    with pytest.raises(post.ChargeTableError):
        post.parse_table(point(0, 0.9, 0, 1e-16).replace("q_int=1.000000e-16", "q_int=nan"))
    with pytest.raises(post.ChargeTableError):
        post.parse_table(point(0, 0.9, 0, 1e-16).replace("q_int=1.000000e-16", "q_int=1.0e-16x"))


def test_missing_field_fails():
    with pytest.raises(post.ChargeTableError):
        post.parse_table(point(0, 0.9, 0, 1e-16).replace(" rp=", " r="))


def test_stray_line_fails():
    with pytest.raises(post.ChargeTableError):
        post.parse_table(linear_table(uniform(0.0)) + "\nError: measurement failed")


def test_single_code_fails():
    text = "\n".join(line for line in linear_table(uniform(0.0)).splitlines() if "code=0 " in line)
    with pytest.raises(post.ChargeTableError):
        post.figures(post.parse_table(text))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    assert "=" not in capsys.readouterr().out


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    (tmp_path / post.RESULT_FILE).write_text(linear_table(uniform(-12.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["static_phase_error_ps"]), 12.5, rel_tol=1e-4)
