import math
import os

import pytest

from picklock import pfdcp_post as post

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 20e-9
RP = 40e3
WINDOWS = (0.5, 0.9, 1.3)


def point(code, window, offset_ps, q_int, q_prop=0.0, width=250e-12, skew=0.0, skew_bar=0.0):
    return (
        f"point code={code} vwin={window} toff_ps={offset_ps} q_int={q_int:.6e} q_prop={q_prop:.6e} "
        f"rp={RP} w_up={width} w_dn={width} skew={skew:.6e} skew_b={skew_bar:.6e} p_supply=2e-4 period={PERIOD}"
    )


def offsets_at(window):
    return (-80, 0, 80) if window == 0.9 else (-80, 80)


def linear_table(crossings, i_up=10e-6, i_down=10e-6, ip=32e-6):
    """Charge against offset with a known crossing at each (code, window), as the bench sweeps it."""
    lines = []
    for (code, window), crossing in crossings.items():
        for offset in offsets_at(window):
            current = i_up if offset > crossing else i_down
            q_int = current * (offset - crossing) * 1e-12
            lines.append(point(code, window, offset, q_int, ip * (offset - crossing) * 1e-12))
    return "\n".join(lines)


def uniform(crossing):
    return {(code, window): crossing for code in (0, 31) for window in WINDOWS}


# ZERO CROSSING
def test_crossing_between_points():
    assert post.zero_crossing([-80, 80], [-3e-16, 1e-16]) == pytest.approx(40.0)


def test_crossing_outside_the_sweep():
    assert post.zero_crossing([-80, 80], [1e-16, 3e-16]) == pytest.approx(-160.0)


def test_crossing_sign_follows_charge():
    ahead = post.zero_crossing([-80, 80], [-5e-16, 3e-16])
    behind = post.zero_crossing([-80, 80], [-3e-16, 5e-16])
    assert ahead == pytest.approx(20.0)
    assert behind == pytest.approx(-20.0)


# CURRENTS
def test_up_and_down_from_slopes():
    offsets = [-80, 0, 80]
    charges = [-4e-6 * 80e-12, 0.0, 6e-6 * 80e-12]
    up, down = post.pump_currents(offsets, charges)
    assert up == pytest.approx(6e-6)
    assert down == pytest.approx(4e-6)
    assert post.mismatch_pct(up, down) == pytest.approx(40.0)


def test_mean_current_of_two_offsets():
    assert post.mean_current([80, -80], [8e-16, -8e-16]) == pytest.approx(10e-6)
    with pytest.raises(post.ChargeTableError):
        post.mean_current([80], [8e-16])


def test_figures_of_known_table():
    result = post.figures(post.parse_table(linear_table(uniform(30.0), i_up=9e-6, i_down=9e-6)))
    assert result["static_phase_error_ps"] == pytest.approx(30.0, rel=1e-3)
    assert result["ip_code0_ua"] == pytest.approx(32.0)
    assert result["ii_code0_ua"] == pytest.approx(9.0)
    assert result["ii_over_ip_code31"] == pytest.approx(9.0 / 32.0)
    assert result["iprp_code0_v"] == pytest.approx(32e-6 * RP)
    assert result["pfd_min_pulse_ps"] == pytest.approx(250.0)


def test_mismatch_of_known_table():
    result = post.figures(post.parse_table(linear_table(uniform(0.0), i_up=10.5e-6, i_down=10e-6)))
    assert result["up_dn_match_pct"] == pytest.approx(100 * 0.5 / 10.25, rel=1e-3)
    # Two offsets alone read a crossing 80 * 0.5 / 20.5 ps early where the currents differ.
    assert result["static_phase_error_ps"] == pytest.approx(80 * 0.5 / 20.5, rel=1e-3)


def test_match_needs_a_zero_offset():
    text = "\n".join(line for line in linear_table(uniform(0.0)).splitlines() if "toff_ps=0 " not in line)
    with pytest.raises(post.ChargeTableError):
        post.figures(post.parse_table(text))


def test_proportional_offset_carried_into_vint():
    # The crossing moves 100 ps per volt of vint, and the proportional pump leaves 1 fC a cycle at
    # the crossing, so vprop moves by 1e-15 / 20e-9 * 40e3 = 2 mV and vint by a third of that.
    lines = []
    for code in (0, 31):
        for window in WINDOWS:
            crossing = 100.0 * window
            for offset in offsets_at(window):
                q_int = 10e-6 * (offset - crossing) * 1e-12
                q_prop = 1e-15 + 32e-6 * (offset - crossing) * 1e-12
                lines.append(point(code, window, offset, q_int, q_prop))
    points = post.parse_table("\n".join(lines))
    assert post.figures(points, 1 / 3)["static_phase_error_ps"] == pytest.approx(130.0 - 100.0 * 2e-3 / 3, rel=1e-6)
    assert post.figures(points, 1.0)["static_phase_error_ps"] == pytest.approx(130.0 - 100.0 * 2e-3, rel=1e-6)


# VARACTOR RATIO
STAGE = """.subckt vco_core vdd vss vint vprop
xs1 vdd vss ph1 vint vprop stage
xs2 vdd vss ph2 vint vprop stage
.ends
.subckt stage vdd vss out vint vprop
xvi out vint vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=15 ; integral
xvp out vprop vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=5 ; proportional
.ends
"""

# An extraction's form: flat, fingers as separate devices, sizes in scaled units and m.
FLAT = """.subckt vco_core vdd vss vint vprop
X0 ph1 vint VSUBS sky130_fd_pr__cap_var_lvt w=5000000u l=180000u m=15
X1 ph1 vprop VSUBS sky130_fd_pr__cap_var_lvt w=5000000u l=180000u
X2 ph1 vprop VSUBS sky130_fd_pr__cap_var_lvt
+ w=5000000u l=180000u
X3 ph1 vprop VSUBS sky130_fd_pr__cap_var_lvt w=5000000u l=180000u m=2
X4 ph1 ph2 vss vss sky130_fd_pr__nfet_01v8 w=1000000u l=150000u
.ends
"""


def test_varactor_ratio_of_stage():
    assert post.varactor_ratio(STAGE) == pytest.approx(1 / 3)
    assert post.varactor_ratio(STAGE.replace("vm=5 ", "vm=15 ")) == pytest.approx(1.0)
    swapped = STAGE.replace("xvi out vint", "xvi out wells").replace("xvp out vprop", "xvp out vint")
    assert post.varactor_ratio(swapped.replace("xvi out wells", "xvi out vprop")) == pytest.approx(3.0)


def test_varactor_ratio_of_an_extraction():
    assert post.varactor_ratio(FLAT) == pytest.approx(4 / 15)


def test_varactor_ratio_needs_both():
    with pytest.raises(post.ChargeTableError):
        post.varactor_ratio(STAGE.replace("xvp out vprop", "xvp out vint"))
    with pytest.raises(post.ChargeTableError):
        post.varactor_ratio(STAGE.replace("w=5 l=0.18 vm=5", "l=0.18 vm=5"))
    with pytest.raises(post.ChargeTableError):
        post.varactor_ratio(STAGE.replace("vm=5 ", "vm=five "))
    with pytest.raises(post.ChargeTableError):
        post.varactor_ratio(STAGE.replace("vco_core", "nokit_core"))


def test_varactor_ratio_of_project_core():
    with open(os.path.join(ROOT, "spice", "vco_core.spice")) as handle:
        assert post.varactor_ratio(handle.read()) == pytest.approx(1 / 3)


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


def test_static_errors_keep_their_sign():
    crossings = uniform(10.0)
    crossings[(0, 0.5)] = -40.0
    errors = post.static_errors(post.parse_table(linear_table(crossings)))
    assert errors[(0, 0.5)] == pytest.approx(-40.0, rel=1e-3)
    assert errors[(31, 1.3)] == pytest.approx(10.0, rel=1e-3)


# SKEW AT THE SWITCHES
def skew_table(skews, far=0.0):
    """A linear table whose zero-offset points carry the given (skew, skew_bar) in s, by code."""
    lines = []
    for code in (0, 31):
        for window in WINDOWS:
            for offset in offsets_at(window):
                skew, skew_bar = skews[code] if offset == 0 else (far, far)
                lines.append(point(code, window, offset, 10e-6 * offset * 1e-12, 32e-6 * offset * 1e-12,
                                   skew=skew, skew_bar=skew_bar))
    return post.parse_table("\n".join(lines))


def test_skew_known_answer():
    result = post.figures(skew_table({0: (3e-12, -5e-12), 31: (3e-12, -5e-12)}))
    assert result["up_dn_skew_ps"] == pytest.approx(3.0)
    assert result["upb_dnb_skew_ps"] == pytest.approx(-5.0)


def test_skew_sign_follows_the_later_edge():
    early = post.figures(skew_table({0: (-4e-12, 2e-12), 31: (-4e-12, 2e-12)}))
    late = post.figures(skew_table({0: (4e-12, -2e-12), 31: (4e-12, -2e-12)}))
    assert early["up_dn_skew_ps"] == pytest.approx(-4.0)
    assert late["up_dn_skew_ps"] == pytest.approx(4.0)
    assert early["upb_dnb_skew_ps"] == pytest.approx(2.0)
    assert late["upb_dnb_skew_ps"] == pytest.approx(-2.0)


@pytest.mark.parametrize("first, second", [(1e-12, -6e-12), (-6e-12, 1e-12)])
def test_skew_worst_over_codes(first, second):
    result = post.figures(skew_table({0: (first, second), 31: (second, first)}))
    assert result["up_dn_skew_ps"] == pytest.approx(-6.0)
    assert result["upb_dnb_skew_ps"] == pytest.approx(-6.0)


def test_skew_only_at_zero_offset():
    result = post.figures(skew_table({0: (1e-12, 1e-12), 31: (1e-12, 1e-12)}, far=80e-12))
    assert result["up_dn_skew_ps"] == pytest.approx(1.0)


def test_skew_missing_or_garbled_fails():
    line = point(0, 0.9, 0, 1e-16, skew=2e-12)
    with pytest.raises(post.ChargeTableError):
        post.parse_table(line.replace(" skew_b=", " skewb="))
    with pytest.raises(post.ChargeTableError):
        post.parse_table(line.replace("skew=2.000000e-12", "skew=2.0e-12ps"))
    with pytest.raises(post.ChargeTableError):
        post.parse_table(line.replace("skew=2.000000e-12", "skew=inf"))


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
    (tmp_path / post.NETLIST_FILE).write_text(STAGE)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert math.isclose(float(printed["static_phase_error_ps"]), 12.5, rel_tol=1e-4)
    assert math.isclose(float(printed["kp_over_ki"]), 1 / 3, rel_tol=1e-6)


def test_main_fails_without_the_netlist(tmp_path, monkeypatch):
    (tmp_path / post.RESULT_FILE).write_text(linear_table(uniform(-12.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
