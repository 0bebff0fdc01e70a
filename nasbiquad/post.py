# ============================================================================
# post.py  figures of the top-level benches from their waveforms
# ============================================================================
"""Post scripts of the top, thd, wake and pm benches.

Each reads the waveform file that its deck wrote in $SIGNOFF_DIR and prints
its figures as "name = number". Any measurement error ends the script with
a non-zero status and no figure.
"""

import os
import sys

import numpy as np

from nasbiquad import measure

# ----------------------------------------------------------------------------
# Bench settings
# ----------------------------------------------------------------------------

TOP_TONES_HZ = [50.0, 100.0, 150.0, 200.0, 250.0, 300.0]
TOP_WINDOW_S = (14e-3, 34e-3)

THD_HZ = 20.0
THD_START_S = 20e-3
THD_PERIODS = 1

WAKE_TOLERANCE = 0.02
WAKE_CURRENTS = ["tail1", "tail2"]
WAKE_OUT_BAND_V = 1e-3
WAKE_FINAL_S = 1e-3


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return measure.read_wrdata(os.path.join(folder, name))


def column(columns, name):
    for key, values in columns.items():
        if key.lower() == name.lower():
            return values
    raise measure.MeasurementError(f"no column {name} among {', '.join(columns)}")


def emit(**figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def top():
    columns = run_file("top.dat")
    time = column(columns, "time")
    fit = measure.cutoff_from_tones(time, column(columns, "v(in)"), column(columns, "v(out)"),
                                    TOP_TONES_HZ, *TOP_WINDOW_S)
    emit(fc_hz=fit["fc_hz"], q=fit["q"], f0_hz=fit["f0_hz"], dc_gain=fit["gain"], fit_residual_pct=100 * fit["residual"])

    # The window holds whole periods of every tone, so the means are DC.
    vin = measure.mean_level(time, column(columns, "v(in)"), *TOP_WINDOW_S)
    vout = measure.mean_level(time, column(columns, "v(out)"), *TOP_WINDOW_S)
    emit(offset_mv=1e3 * (vout - vin))


def thd():
    columns = run_file("thd.dat")
    value = measure.thd_db(column(columns, "time"), column(columns, "v(out)"), THD_HZ, THD_START_S, THD_PERIODS)
    emit(thd_db=value)


def wake():
    columns = run_file("wake.dat")
    time = column(columns, "time")
    high = column(columns, "v(en)") > 0.5 * column(columns, "v(vdd)").max()
    rises = np.nonzero(~high[:-1] & high[1:])[0]
    if rises.size < 2:
        raise measure.MeasurementError("en does not rise twice, so there is no wake-up")
    wake_s = time[rises[-1] + 1]
    settle = {}
    for name in WAKE_CURRENTS:
        current = column(columns, name)
        settle[name] = measure.settling_time(time, current, wake_s, time[-1] - WAKE_FINAL_S, WAKE_TOLERANCE)
    for name, value in settle.items():
        print(f"settle_{name}_ms = {1e3 * value:.6g}")
    _, slowest = measure.worst(settle, max)
    emit(settle_ms=1e3 * slowest)

    out = column(columns, "v(out)")
    out_settle = measure.settling_time(time, out, wake_s, time[-1] - WAKE_FINAL_S, WAKE_OUT_BAND_V, absolute=True)
    final = measure.mean_level(time, out, time[-1] - WAKE_FINAL_S, time[-1])
    emit(out_settle_ms=1e3 * out_settle, out_final_v=final)


def pm():
    voltage_run = run_file("pm1.dat")
    current_run = run_file("pm2.dat")
    frequency = column(voltage_run, "frequency").real
    if not np.array_equal(frequency, column(current_run, "frequency").real):
        raise measure.MeasurementError("the two probe runs differ in frequency points")
    margins = {}
    for loop in ("ota1_code0", "ota2_code0", "ota1_code31", "ota2_code31"):
        gain = measure.tian_loop_gain(column(voltage_run, loop), column(voltage_run, f"{loop}_i"),
                                      column(current_run, loop), column(current_run, f"{loop}_i"))
        margins[loop], crossing = measure.phase_margin_deg(frequency, gain)
        print(f"pm_{loop}_deg = {margins[loop]:.6g}")
        print(f"crossing_{loop}_hz = {crossing:.6g}")
    _, lowest = measure.worst(margins, min)
    emit(pm_deg=lowest)


BENCHES = {"top": top, "thd": thd, "wake": wake, "pm": pm}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m nasbiquad.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
