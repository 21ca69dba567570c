"""The recalibration bench's analysis (benches/recal.py, analyse_edges) on synthetic edge lists:
HRRO edges of a known period, clk_out's rising edges a bridge delay after every M-th of them,
recal_busy's edges placed by hand. No simulation."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import recal  # noqa: E402

T_H = 3.1e-9          # HRRO period
DELAY = 16e-12        # clk_out's edge after the HRRO edge that makes it
START = 100           # the HRRO edge of the first clk_out edge after cal_done


def run(counts, slow=None, busy_fall_edge=None, busy_lag=5e-12, req_period=3, busy=True):
    """Edge lists for output periods of the given HRRO counts. slow: (first, last, factor), HRRO
    periods multiplied by factor for edges first..last (an index of HRRO edges). The request
    comes 100 ns into period req_period (0-based); recal_busy rises 10 ns later and falls
    busy_lag after the clk_out edge that begins period busy_fall_edge (default: the first
    period whose count differs from the first one)."""
    n = START + sum(counts) + 10
    dt = np.full(n, T_H)
    if slow:
        dt[slow[0]:slow[1]] *= slow[2]
    eh = np.cumsum(dt)
    idx = START + np.concatenate([[0], np.cumsum(counts)])
    up = eh[idx] + DELAY
    t_cd = up[0] - 2e-12
    t_req = up[req_period] + 100e-9
    if busy_fall_edge is None:
        busy_fall_edge = next(i for i, c in enumerate(counts) if c != counts[0])
    busy_up = np.array([t_req + 10e-9]) if busy else np.array([])
    busy_dn = np.array([up[busy_fall_edge] + busy_lag]) if busy else np.array([])
    return recal.analyse_edges(up, eh, t_cd, t_req, busy_up, busy_dn), up, t_req


def test_a_clean_hand_over_on_a_steady_ring():
    counts = [320] * 14 + [322] * 4
    fig, up, t_req = run(counts)
    assert fig["_measured"] and fig["recal_ok"] == 1 and fig["handed_at_edge"] == 1
    assert fig["n_periods_before"] == 3
    assert fig["n_periods_during"] == 11
    assert fig["t_handover_us"] == pytest.approx(up[14] * 1e6)
    assert fig["recal_s"] == pytest.approx(up[14] - t_req)
    assert fig["recal_dev_pct"] < 1e-9
    assert fig["p_ref_ns"] == pytest.approx(320 * T_H * 1e9)
    # the measured periods: the one with the request (3) to the third after the hand-over (16)
    assert sorted(k for k in fig if k.startswith("recal_p")) == sorted(
        f"recal_p{k}_pct" for k in range(1, 15))


def test_a_slower_ring_during_the_recalibration_is_the_deviation():
    counts = [320] * 14 + [322] * 4
    # the HRRO 0.3 % slow over periods 5 and 6 (HRRO edges START + 5*320 .. START + 7*320)
    fig, _, _ = run(counts, slow=(START + 5 * 320 + 1, START + 7 * 320 + 1, 1.003))
    assert fig["recal_ok"] == 1
    assert fig["recal_dev_pct"] == pytest.approx(0.3, rel=1e-6)
    assert fig["recal_p3_pct"] == pytest.approx(0.3, rel=1e-6)
    assert fig["recal_p1_pct"] == pytest.approx(0.0, abs=1e-9)


def test_after_the_hand_over_the_reference_scales_by_m_new_over_m_old():
    counts = [320] * 6 + [322] * 3
    fig, _, _ = run(counts, slow=(START + 6 * 320 + 1, START + 6 * 320 + 322 + 1, 1.001))
    assert fig["recal_p4_pct"] == pytest.approx(0.1, rel=1e-6)   # period 6: the first new one
    assert fig["recal_p5_pct"] == pytest.approx(0.0, abs=1e-9)
    assert fig["recal_dev_pct"] == pytest.approx(0.1, rel=1e-6)


def test_a_period_that_mixes_two_codes_fails():
    counts = [320] * 10 + [321] + [322] * 4
    fig, _, _ = run(counts)
    assert fig["handed_at_edge"] == 0 and fig["recal_ok"] == 0


def test_a_short_period_fails():
    counts = [320] * 10 + [200] + [322] * 4
    fig, _, _ = run(counts, busy_fall_edge=10)
    assert fig["recal_ok"] == 0


def test_no_recalibration_is_no_figure():
    counts = [320] * 18
    fig, _, _ = run(counts, busy=False, busy_fall_edge=0)
    assert not fig["_measured"] and fig["recal_ok"] == 0
    assert fig["recal_dev_pct"] == recal.BAD and fig["t_handover_us"] == recal.BAD


def test_too_few_periods_after_the_hand_over_is_no_figure():
    counts = [320] * 14 + [322] * 2
    fig, _, _ = run(counts)
    assert not fig["_measured"] and fig["recal_dev_pct"] == recal.BAD and fig["recal_ok"] == 0


@pytest.mark.parametrize("lag", [-3 * T_H, 322 * T_H + 1e-9])
def test_recal_busy_must_fall_at_the_hand_over_edge(lag):
    counts = [320] * 14 + [322] * 4
    fig, _, _ = run(counts, busy_lag=lag)
    assert fig["_measured"] and fig["handed_at_edge"] == 1 and fig["recal_ok"] == 0


def test_recal_busy_at_the_same_event_as_the_hand_over_passes():
    counts = [320] * 14 + [322] * 4
    fig, _, _ = run(counts, busy_lag=-0.2e-9)
    assert fig["recal_ok"] == 1 and fig["busy_lag_ns"] == pytest.approx(-0.2)


def test_a_request_before_any_full_period_is_no_figure():
    counts = [320] * 14 + [322] * 4
    fig, _, _ = run(counts, req_period=0)
    assert not fig["_measured"] and fig["n_periods_before"] == 0


def test_the_decks_control_part_on_sources(tmp_path):
    """recal_deck's .control part on a circuit of sources (cal_done at 2 us, clk_out a 1 us
    clock from 2.5 us, recal_busy high from 8.5 to 20.5 us, a rising edge of clk_out): the legs
    of 0.2 us from 5.2 us pass the fourth clk_out edge after cal_done (5.5 us) at 5.6 us; c0's
    changing pin steps 50 ns and recal_req 100 ns after that, and the run ends 0.2 us after the
    third clk_out edge past busy's fall (23.5 us)."""
    import whole_decks as wd
    import ngraw
    import ngrun
    deck = wd.recal_deck("* header\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n", "* netlist\n",
                         27.0, 1.2, 1.2, 320, 322, "toy.raw", 200e-12)
    control = deck[deck.index(".control"):]
    control = "\n".join("write toy.raw v(clk_out) v(recal_busy) v(pa_c0_9) v(pa_recal_req)"
                        if ln.startswith("write ") else ln for ln in control.splitlines())
    toy = f"""* recal_deck's control part on sources
Vcd cal_done 0 PWL(0 0 2u 0 2.00003u 1.2)
Vclk clk_out 0 PULSE(0 1.2 2.5u 30p 30p 0.5u 1u)
Vb recal_busy 0 PWL(0 0 8.5u 0 8.50003u 1.2 20.5u 1.2 20.50003u 0)
Vp_c0_9 pa_c0_9 0 PWL(0 0 1 0)
Vp_recal_req pa_recal_req 0 PWL(0 0 1 0)
.tran 1n 60u 0 1n
{control}
"""
    (tmp_path / "toy.sp").write_text(toy)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    ngrun.run(str(tmp_path / "toy.sp"), files=["toy.raw"], allow=ngrun.ALLOW_MEASURE)
    d = ngraw.read_raw(str(tmp_path / "toy.raw"))
    t = d["time"]
    assert ngraw.rising_edges(t, d["v(pa_c0_9)"], 0.6)[0] == pytest.approx(5.65e-6, abs=2e-9)
    assert ngraw.rising_edges(t, d["v(pa_recal_req)"], 0.6)[0] == pytest.approx(5.7e-6, abs=2e-9)
    assert t[-1] == pytest.approx(23.7e-6, abs=5e-9)


def test_the_final_decks_recalibration_on_sources(tmp_path):
    """final_deck's .control part with the recalibration (recal_step = +1024) on a circuit of
    sources: cal_done at 2 us, clk_out a 1 us clock from 2 us, recal_busy high from 11.5 to
    20.5 us. The tail ends 3.25 us after cal_done (5.25 us); the reference is the two full output
    periods after it (6..8 us), the first leg 2.85 us after the tail's end passes clk_out's third
    edge after it (8 us) at 8.1 us; c0's pin 10 (+1024 on c0 = 320 x 256) steps 50 ns and
    recal_req 100 ns after that; the run ends with the leg that passed the third clk_out edge after
    busy's fall (23 us), at 23.6 us, already RECAL_TAIL past it. ngspice's analysis seconds are
    printed before and after the recalibration."""
    import whole
    import whole_decks as wd
    import ngraw
    import ngrun
    import sactick_model as sm
    deck = wd.final_deck("* header\n.temp 27\n.param vdd=1.2\n.param dvdd=1.2\n", "* netlist\n",
                         27.0, 1.2, 1.2, 0, sm.Coefficients(0, 0, 320 << 8), "toy.raw", 200e-12,
                         recal_step=1024)
    control = deck[deck.index(".control"):]
    control = "\n".join("write toy.raw v(clk_out) v(recal_busy) v(pa_c0_10) v(pa_recal_req)"
                        if ln.startswith("write ") else ln for ln in control.splitlines())
    toy = f"""* final_deck's control part with the recalibration, on sources
Vcd cal_done 0 PWL(0 0 2u 0 2.00003u 1.2)
Vclk clk_out 0 PULSE(0 1.2 2u 30p 30p 0.5u 1u)
Vb recal_busy 0 PWL(0 0 11.5u 0 11.50003u 1.2 20.5u 1.2 20.50003u 0)
Vp_c0_10 pa_c0_10 0 PWL(0 0 1 0)
Vp_recal_req pa_recal_req 0 PWL(0 0 1 0)
.tran 1n 60u 0 1n
{control}
"""
    (tmp_path / "toy.sp").write_text(toy)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    out = ngrun.run(str(tmp_path / "toy.sp"), files=["toy.raw"], allow=ngrun.ALLOW_MEASURE)
    d = ngraw.read_raw(str(tmp_path / "toy.raw"))
    t = d["time"]
    assert ngraw.rising_edges(t, d["v(pa_c0_10)"], 0.6)[0] == pytest.approx(8.15e-6, abs=5e-9)
    assert ngraw.rising_edges(t, d["v(pa_recal_req)"], 0.6)[0] == pytest.approx(8.2e-6, abs=5e-9)
    assert t[-1] == pytest.approx(23.6e-6, abs=5e-9)
    a, b = whole.analysis_seconds(out, "recal_from"), whole.analysis_seconds(out, "recal_to")
    assert a is not None and b is not None and b >= a


def test_analyse_raw_reads_the_pins_and_the_rail(monkeypatch):
    """analyse_raw on waveforms sampled every 0.25 ns (read_raw replaced): the figures of a clean
    hand-over, the code and count pins at the end, the rail's mean per period."""
    counts = [320] * 14 + [322] * 4
    eh = (START + np.arange(sum(counts) + START + 10)) * T_H
    idx = START + np.concatenate([[0], np.cumsum(counts)])
    up = eh[idx] + T_H / 4
    t = np.arange(0.0, eh[-1], 0.25e-9)
    square = lambda edges, high: np.array([  # noqa: E731
        1.2 if (k := np.searchsorted(edges, x, side="right") - 1) >= 0 and x - edges[k] < high[k]
        else 0.0 for x in t])
    t_req = up[3] + 100e-9
    d = {"time": t,
         "v(ck_hrro)": 1.2 * ((t / T_H) % 1.0 < 0.5),
         "v(clk_out)": square(up, np.diff(np.append(up, up[-1] + 1e-6)) / 2),
         "v(cal_done)": 1.2 * (t >= up[0] - 1e-12),
         "v(pa_recal_req)": 1.2 * (t >= t_req),
         "v(recal_busy)": 1.2 * ((t >= up[6] + 1e-12) & (t < up[14] + 1e-12)),
         "v(cal_fault)": np.zeros_like(t),
         "v(xa.vrail)": np.where((t > up[6]) & (t < up[12]), 0.705, 0.707)}
    for b in range(10):
        d[f"v(a_m{b})"] = np.full_like(t, 1.2 * ((322 >> b) & 1))
    for b in range(16):
        d[f"v(a_n{b})"] = np.full_like(t, 1.2 * ((1107 >> b) & 1))
    monkeypatch.setattr(recal.ngraw, "read_raw", lambda path: d)
    fig = recal.analyse_raw("x.raw", 1.2, 200e-12)
    assert fig["_measured"] and fig["recal_ok"] == 1
    assert fig["code_end"] == 322 and fig["n_count_end"] == 1107 and fig["cal_fault"] == 0
    assert fig["n_periods_before"] == 3 and fig["recal_dev_pct"] < 0.05   # 0.25 ns grid
    assert fig["n_periods_ref"] == 3
    assert fig["rail_b1_mv"] == pytest.approx(707.0)
    assert fig["rail_p5_mv"] == pytest.approx(705.0)          # period 8, inside the rings' run
    # the HRRO's edges read on a 0.25 ns grid: periods of 3.0 and 3.25 ns, no lock
    assert fig["hrro_period_ps"] == pytest.approx(T_H * 1e12, rel=1e-3)
    assert fig["hrro_period_steps"] == pytest.approx(T_H / 200e-12, rel=1e-3)
    assert fig["hrro_period_std_ps"] > 50


def waveforms(t_h: float, grid: float, counts, req_period=3, fault=False):
    """A run's waveforms on a grid: the HRRO a square wave of period t_h, clk_out's rising edges on
    its edges (counts HRRO periods each), the request 100 ns into period req_period, recal_busy
    from three periods later to the hand-over, the code pins the last period's count."""
    n_h = sum(counts) + START + 10
    t = np.arange(0.0, n_h * t_h, grid)
    idx = START + np.concatenate([[0], np.cumsum(counts)])
    up = idx * t_h + t_h / 4
    j = next(i for i, c in enumerate(counts) if c != counts[0])
    high = np.diff(np.append(up, up[-1] + 1e-6)) / 2
    k = np.clip(np.searchsorted(up, t, side="right") - 1, 0, None)
    d = {"time": t,
         "v(ck_hrro)": 1.2 * (((t + 1e-15) / t_h) % 1.0 < 0.5),
         "v(clk_out)": 1.2 * ((t >= up[0]) & (t - up[k] < high[k])),
         "v(cal_done)": 1.2 * (t >= up[0] - 1e-12),
         "v(pa_recal_req)": 1.2 * (t >= up[req_period] + 100e-9),
         "v(recal_busy)": 1.2 * ((t >= up[req_period + 3] + 1e-12) & (t < up[j] + 1e-12)),
         "v(cal_fault)": np.full_like(t, 1.2 if fault else 0.0),
         "v(xa.vrail)": np.full_like(t, 0.707)}
    for b in range(10):
        d[f"v(a_m{b})"] = np.full_like(t, 1.2 * ((counts[-1] >> b) & 1))
    for b in range(16):
        d[f"v(a_n{b})"] = np.full_like(t, 1.2 * ((1107 >> b) & 1))
    return d, up


def test_a_locked_hrro_over_the_reference_fails():
    """Every HRRO period a whole number of grid points (3.0 ns on 0.2 ns, as a period locked to
    fifteen 200 ps steps: doc/failures.md F14, F16): no spread, recal_ok = 0 although every
    other part is met."""
    d, _ = waveforms(3.0e-9, 0.2e-9, [320] * 10 + [322] * 4)
    fig = recal.analyse_data(d, 1.2, 320, 322, 200e-12)
    assert fig["_measured"] and fig["handed_at_edge"] == 1
    assert fig["hrro_period_std_ps"] < recal.HRRO_LOCK_PS
    assert fig["hrro_period_steps"] == pytest.approx(15.0, rel=1e-6)
    assert fig["recal_ok"] == 0
    d, _ = waveforms(3.0e-9, 0.23e-9, [320] * 10 + [322] * 4)      # not a whole number of points
    fig = recal.analyse_data(d, 1.2, 320, 322, 200e-12)
    assert fig["hrro_period_std_ps"] > recal.HRRO_LOCK_PS and fig["recal_ok"] == 1


def test_the_reference_starts_at_t_ref():
    """The whole bench's final run: the periods of its fine tail (here the first two, the HRRO
    0.2 % slower there) are not the reference; those after t_ref are."""
    counts = [320] * 14 + [322] * 4
    n = START + sum(counts) + 10
    dt = np.full(n, T_H)
    dt[:START + 2 * 320] *= 1.002
    eh = np.cumsum(dt)
    idx = START + np.concatenate([[0], np.cumsum(counts)])
    up = eh[idx] + DELAY
    t_req = up[5] + 100e-9
    args = (up, eh, up[0] - 2e-12, t_req, np.array([t_req + 10e-9]),
            np.array([up[14] + 5e-12]), 320, 322)
    every = recal.analyse_edges(*args)
    after = recal.analyse_edges(*args, t_ref=up[2] - 0.3e-6)
    assert every["n_periods_ref"] == 5 and after["n_periods_ref"] == 3
    assert every["recal_dev_pct"] == pytest.approx(0.2 * 2 / 5, rel=1e-2)
    assert after["recal_dev_pct"] < 1e-9
    assert after["p_ref_ns"] == pytest.approx(320 * T_H * 1e9)


def test_the_whole_benchs_final_figures_end_at_the_tail():
    """benches/whole.py's analyse_final on a final run with a recalibration appended (synthetic
    waveforms on a 0.5 ns grid: the count window, cal_done at 7 us, clk_out a 1 us clock from
    it; from 12 us the rail 2 mV lower, the HRRO faster, another code and count, VDDA's and the
    clock drivers' currents higher, and cal_fault high from 20 us) reads exactly what it reads on the run cut at the
    tail's end (the first point past cal_done + FINAL_TAIL): every figure unchanged."""
    import whole
    import whole_decks as wd
    t = np.arange(0.0, 30e-6, 0.5e-9)
    late = t >= 12e-6
    phase = np.where(late, 12e-6 / 3.1e-9 + (t - 12e-6) / 3.05e-9, t / 3.1e-9)
    d = {"time": t,
         "v(ck_hrro)": 1.2 * (phase % 1.0 < 0.5),
         "v(ck_cro)": 1.2 * ((t / 50e-9) % 1.0 < 0.5),
         "v(en_cro_l)": 1.2 * ((t >= 2e-6) & (t < 6e-6)),
         "v(en_cro_b)": 1.2 * ((t >= 2.0001e-6) & (t < 6.0001e-6)),
         "v(cal_done)": 1.2 * (t >= 7e-6),
         "v(clk_out)": 1.2 * ((t >= 7e-6) & (((t - 7e-6) / 1e-6) % 1.0 < 0.5)),
         "v(cal_fault)": 1.2 * (t >= 20e-6),
         "v(xa.vrail)": np.where(late, 0.705, 0.707) + 1e-4 * np.sin(t / 1e-6),
         "i(vvdda)": np.where(late, -30e-6, -25e-6),
         "i(vvdd_a)": np.where(late, 26e-6, 24e-6)}
    for bits, old, new in ((wd.N_BITS, 1107, 1200), (wd.CODE_BITS, 320, 322)):
        for i, b in enumerate(bits):
            w = len(bits) - 1 - i
            d[f"v(a_{b})"] = np.where(late, 1.2 * ((new >> w) & 1), 1.2 * ((old >> w) & 1))
    k = whole.tail_end(d, 0.6)
    assert t[k] == pytest.approx(7e-6 + wd.FINAL_TAIL, abs=1e-9) and t[k] > 7e-6 + wd.FINAL_TAIL
    cut = {n: v[:k + 1] for n, v in d.items()}
    full = whole.analyse_final(d, 1.2, 100)
    assert full == whole.analyse_final(cut, 1.2, 100)
    assert full["works"] == 1 and full["code"] == 320 and full["n_count"] == 1107
    assert full["cal_fault"] == 0 and full["rail_win_mv"] != whole.BAD
    assert full["final_sim_us"] == pytest.approx(t[k] * 1e6)


def test_the_whole_benchs_recalibration_figures():
    """benches/whole.py's recal_figures: m_new is the logic's arithmetic with c0 + 512 on the
    recalibration's own count (c2 = c1 = 0 here, so 322 from 320 whatever the count), the
    reference the periods
    after the tail's end only, the recalibration's cal_fault as recal_cal_fault."""
    import whole
    import sactick_model as sm
    d, up = waveforms(3.0e-9, 0.23e-9, [320] * 12 + [322] * 4, req_period=6)
    coef = sm.Coefficients(0, 0, 320 << 8)
    k = whole.tail_end(d, 0.6)
    out = f"recal: from {d['time'][k]:.5E} s\n"
    fig = whole.recal_figures(d, 1.2, {"code": 320, "n_count": 1107}, coef, 512, 200e-12, out)
    assert fig["_measured"] and fig["recal_ok"] == 1 and fig["m_new"] == 322
    assert fig["n_periods_before"] == 6 and fig["n_periods_ref"] == 2      # from 4 x 0.96 us on
    assert fig["recal_cal_fault"] == 0 and "cal_fault" not in fig
    assert fig["recal_sim_us"] == pytest.approx((d["time"][-1] - d["time"][k]) * 1e6)
    assert fig["recal_run_s"] == whole.BAD                 # no rusage lines in this output
