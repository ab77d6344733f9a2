from concurrent.futures import ThreadPoolExecutor

import numpy as np

from deck import UI
from kick import monitor_kick
from mslicer import monitor_offset
from noise import summer_noise
from operating_point import operating_point
from pulse import PULSE_STEP, pulse_response
from settle import tap_settle
from slicer import slicer_timing
from strobe import clk_o_offset, strobe_reference, strobe_relative, strobe_sweep, strobe_table
from taps import tap_table
from thresholds import reference_thresholds
from transfer import summer_transfer
from wake import bias_wake


def block_runs(bench):
    """Every block run of the link model at the bench's corner."""
    figures, shapes = {}, {}
    pool = ThreadPoolExecutor(max_workers=3)
    try:
        sweep = pool.submit(strobe_sweep, bench)
        reference = pool.submit(strobe_reference, bench)
        figures.update(operating_point(bench))
        vref = figures["vref_v"]
        taps = pool.submit(tap_table, bench, vref)
        pulse = pool.submit(pulse_response, bench, vref, True, shapes, figures["pad_low_v"])
        slicer = pool.submit(lambda: slicer_timing(bench, taps.result()[1]))
        settle = pool.submit(tap_settle, bench, vref)
        noise = pool.submit(summer_noise, bench, vref)
        wake = pool.submit(bias_wake, bench, vref)
        levels = pool.submit(reference_thresholds, bench)
        transfer = pool.submit(summer_transfer, bench, vref)
        monitor_slicer = pool.submit(lambda: monitor_offset(bench, taps.result()[1], levels.result()[0][0]))
        kick = pool.submit(lambda: monitor_kick(bench, vref, levels.result()[0], *transfer.result()[:2]))

        absolute, drift, lost = reference.result()
        relative, residual = strobe_relative(*sweep.result())
        delays = strobe_table(bench, absolute, relative)
        tap_swing, common, tap_figures = taps.result()
        figures.update(pulse.result())
        timing, timing_figures = slicer.result()
        settle_tau, settle_figures = settle.result()
        noise_rms = noise.result()
        wake_time, wake_figures = wake.result()
        ref_level, ref_noise, ref_figures = levels.result()
        transfer_in, transfer_out, transfer_figures = transfer.result()
        monitor_offset_v, monitor_figures = monitor_slicer.result()
        kick_v, kick_figures = kick.result()
        offset = clk_o_offset(bench)
    except BaseException:
        pool.shutdown(wait=False, cancel_futures=True)
        bench.stop()
        raise
    pool.shutdown()

    for part in (tap_figures, timing_figures, settle_figures, wake_figures, ref_figures, transfer_figures,
                 monitor_figures, kick_figures):
        figures.update(part)
    figures.update({
        "summer_common_v": common, "strobe_range_ps": 1e12 * (delays.max() - delays.min()),
        "strobe_fine_residual_ps": 1e12 * residual, "strobe_reference_drift_ps": 1e12 * drift,
        "strobe_reference_lost_edges": lost,
        "clk_o_offset_ps": 1e12 * offset, "summer_zero_mv": 1e3 * shapes["summer_zero_v"],
        "slicer_resolve_ps": 1e12 * timing["slicer_resolve_s"], "slicer_tau_ps": 1e12 * timing["slicer_tau_s"],
        "slicer_offset_mv": 1e3 * timing["slicer_offset_v"],
        "slicer_sample_offset_ps": 1e12 * timing["slicer_sample_offset_s"],
        "slicer_aperture_ps": 1e12 * timing["slicer_aperture_s"], "latch_delay_ps": 1e12 * timing["latch_delay_s"],
        "tap_settle_tau_ps": 1e12 * settle_tau, "noise_mv_rms": 1e3 * noise_rms, "bias_wake_ns": 1e9 * wake_time,
        "ref_noise_mv_rms": 1e3 * ref_noise, "monitor_noise_mv_rms": 1e3 * np.hypot(noise_rms, ref_noise),
    })
    values = {
        "corner": bench.corner, "ui_s": [UI], "vdd_v": [bench.vdd], "vref_v": [vref], "pulse_step_s": [PULSE_STEP],
        "pulse_victim_v": shapes["summer_v"], "pulse_aggressor_a_v": shapes["summer_aggressor_a_v"],
        "pulse_aggressor_b_v": shapes["summer_aggressor_b_v"], "summer_zero_v": [shapes["summer_zero_v"]],
        "pad_zero_v": [shapes["pad_zero_v"]], "pad_victim_v": shapes["pad_v"],
        "pad_aggressor_a_v": shapes["pad_aggressor_a_v"], "pad_aggressor_b_v": shapes["pad_aggressor_b_v"],
        "summer_input_v": transfer_in, "summer_output_v": transfer_out,
        "tap_swing_v": tap_swing, "ref_level_v": ref_level, "strobe_delay_s": delays, "clk_o_offset_s": [offset],
        **{name: [value] for name, value in timing.items()},
        "tap_settle_tau_s": [settle_tau], "noise_v_rms": [noise_rms],
        "monitor_offset_v": [monitor_offset_v], "monitor_kick_v": [kick_v],
        "monitor_noise_v_rms": [float(np.hypot(noise_rms, ref_noise))],
        "bias_wake_s": [wake_time],
    }
    return values, figures
