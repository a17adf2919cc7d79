"""Bias bench measurement tests"""

import numpy
import pytest

from tone_measure import bias
from tone_measure.waveform import MeasureError


def mos_currents(ztc=1.2, points=501):
    vgs = numpy.linspace(0.4, 2.4, points)
    cold = (vgs - 0.3) ** 2
    hot = cold * (1 - 0.3 * (vgs - ztc))
    return vgs, cold, hot


def recovering_step(dip=0.2, final=0.95, tau=0.1e-6, step=80e-6):
    t = numpy.linspace(70e-6, 90e-6, 20001)
    v = numpy.full_like(t, final)
    after = t >= step
    v[after] = final - dip * numpy.exp(-(t[after] - step) / tau)
    return t, v, step


def table(tmp_path, rows, header=" ".join(bias.TEMPERATURE_COLUMNS)):
    path = tmp_path / "bias_temps.txt"
    path.write_text(header + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")
    return path


def good_rows():
    return [
        (-20, 2.20, 0.94, 2.0e-5, 2.0e-5, 2.20, 1.0e-6),
        (27, 2.17, 0.96, 2.1e-5, 2.1e-5, 2.17, 1.0e-6),
        (85, 2.12, 0.97, 2.0e-5, 2.0e-5, 2.10, 1.0e-6),
    ]


# ZTC crossing

def test_ztc_at_known_gate_voltage():
    vgs, cold, hot = mos_currents(ztc=1.234)
    assert bias.ztc_gate_voltage(vgs, cold, hot) == pytest.approx(1.234, abs=1e-3)


def test_ztc_swapped_curves_fail():
    vgs, cold, hot = mos_currents()
    with pytest.raises(MeasureError):
        bias.ztc_gate_voltage(vgs, hot, cold)


def test_ztc_without_crossing_fails():
    vgs, cold, _ = mos_currents()
    with pytest.raises(MeasureError):
        bias.ztc_gate_voltage(vgs, cold, cold * 1.1)


# ZTC margins

def test_margins_take_worst_temperature():
    rows = {row[0]: dict(zip(bias.TEMPERATURE_COLUMNS[1:], row[1:])) for row in good_rows()}
    m12, m13 = bias.ztc_margins(rows, ztc12=1.30, ztc13=1.20)
    assert m12 == pytest.approx(1.30 - 1.26)
    assert m13 == pytest.approx(2.12 - 1.20)


def test_margins_in_either_order_of_rows():
    forward = {row[0]: dict(zip(bias.TEMPERATURE_COLUMNS[1:], row[1:])) for row in good_rows()}
    backward = {row[0]: dict(zip(bias.TEMPERATURE_COLUMNS[1:], row[1:])) for row in reversed(good_rows())}
    assert bias.ztc_margins(forward, 1.3, 1.2) == bias.ztc_margins(backward, 1.3, 1.2)


# Code step

def test_dip_and_recovery_of_known_step():
    t, v, step = recovering_step(dip=0.2, final=0.95, tau=0.1e-6)
    dip, recovery = bias.dip_and_recovery(t, v, step)
    assert dip == pytest.approx(0.2, rel=1e-2)
    # 1% of 0.95 V reached after tau ln(0.2 / 0.0095)
    assert recovery == pytest.approx(0.1e-6 * numpy.log(0.2 / 0.0095), rel=2e-2)


def test_recovery_scales_with_time_constant():
    t, v, step = recovering_step(tau=0.2e-6)
    _, slow = bias.dip_and_recovery(t, v, step)
    t, v, step = recovering_step(tau=0.1e-6)
    _, fast = bias.dip_and_recovery(t, v, step)
    assert slow == pytest.approx(2 * fast, rel=2e-2)


def test_unsettled_step_fails():
    t, v, step = recovering_step(tau=5e-6)
    with pytest.raises(MeasureError):
        bias.dip_and_recovery(t, v, step)


def test_step_outside_run_fails():
    t, v, _ = recovering_step()
    with pytest.raises(MeasureError):
        bias.dip_and_recovery(t, v, 95e-6)


# Temperature table

def test_table_is_read_by_temperature(tmp_path):
    rows = bias.read_temperatures(table(tmp_path, good_rows()))
    assert rows[85]["vbias"] == pytest.approx(0.97)
    assert rows[-20]["feed"] == pytest.approx(1.0e-6)


def test_table_with_failed_measure_fails(tmp_path):
    rows = good_rows()
    rows[1] = rows[1][:-1] + (-1,)
    with pytest.raises(MeasureError):
        bias.read_temperatures(table(tmp_path, rows))


def test_table_missing_temperature_fails(tmp_path):
    with pytest.raises(MeasureError):
        bias.read_temperatures(table(tmp_path, good_rows()[:2]))


def test_table_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        bias.read_temperatures(table(tmp_path, good_rows(), header="temp vx"))
    path = tmp_path / "bias_temps.txt"
    path.write_text(" ".join(bias.TEMPERATURE_COLUMNS) + "\n27 2.1 abc 1 1 1 1\n")
    with pytest.raises(MeasureError):
        bias.read_temperatures(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        bias.read_temperatures(tmp_path / "none.txt")


# Process tracking

def test_gm_ratio_against_tt():
    assert bias.gm_ratio(bias.GM_TT) == pytest.approx(1.0)
    assert bias.gm_ratio(0.9 * bias.GM_TT) == pytest.approx(0.9)


@pytest.mark.parametrize("gm", [0.0, -1e-6, float("nan")])
def test_gm_ratio_of_failed_measure_fails(gm):
    with pytest.raises(MeasureError):
        bias.gm_ratio(gm)
