"""Start-up of the whole circuit from a supply ramp, with the logic co-simulated, judged against operating points.

The transient is benches/startup.sp. VREF's final value comes from an operating point with the chosen code
held and the bypass open, because once the bypass opens VREF follows VREF_core with a time constant of hundreds
of microseconds and the end of the transient is not yet final.
"""

import argparse
import os
import re
import sys

import calibration
import code_error
import decks
import spice
import tempco
import waveform

BAND = 0.005
# The transient ends 60 us after reset release (benches/startup.sp); the clock's edges are written to 1 us past it
RUN = 60e-6
# The enable pulse: en low for 150 ns from just after the start-up's own window, half a clock period from an edge;
# the run then goes on long enough for a second calibration and 9 us of ready
PULSE_AT = RUN + 0.1e-6
PULSE = 150e-9
EDGE = 2e-9
AFTER_PULSE = 45e-6
WINDOW = 10e-6
CLOCK = 200e-9
RTL = decks.ROOT / "rtl" / "asstrim_ctrl.sv"
SAVED = ["v(vref)", "v(xip.xanalog.vrefc)", "v(ready)", "v(xip.pd)", "i(vsupply)",
         *(f"v(trim{bit})" for bit in range(5))]


def settle_cycles(source=None):
    """Clock cycles from pd's fall to the first search trial: one in reset, then the settle state."""
    text = RTL.read_text() if source is None else source
    match = re.search(r"SETTLE_LAST\s*=\s*\d*'d(\d+)\s*;", text)
    if not match:
        raise spice.SpiceError("the logic has no SETTLE_LAST, so the start of the search is unknown")
    return int(match[1]) + 2


def transient(offset_mv, ramp_us, pulse=False):
    """Columns of the start-up run, in the order of SAVED, after its time. With pulse, en is driven low for 150 ns
    at PULSE_AT after reset release through the reset's own source resistance, and the run goes on past it."""
    lines = []
    for line in decks.bench_file("startup.sp").split("\n")[1:]:
        local = re.match(r"\s*\.include\s+([^/\s]+)\s*$", line, re.I)
        if local:
            # a file beside the bench, such as the ADC's load, goes in as it is
            lines.append(decks.bench_file(local[1]))
            continue
        if re.match(r"\s*\.(lib|include|end)\b", line, re.I) and not re.match(r"\s*\.endc\b", line, re.I):
            continue
        if re.match(r"\s*\.param\b", line, re.I):
            continue
        lines.append(line)
    body = "\n".join(lines)
    release = 1e-6 + ramp_us * 1e-6
    if "wrdata startup.dat" not in body:
        raise spice.SpiceError("benches/startup.sp writes no startup.dat")
    body = re.sub(r"(?m)^save .*$", "save " + " ".join(SAVED), body)
    body = re.sub(r"(?m)^wrdata startup.dat .*$", "wrdata startup.dat " + " ".join(SAVED), body)
    stop = release + RUN
    if pulse:
        fall = release + PULSE_AT
        stop = fall + PULSE + AFTER_PULSE
        source = (f"ven ensrc 0 pwl(0 {{vdd}} {fall:.12g} {{vdd}} {fall + EDGE:.12g} 0 {fall + PULSE:.12g} 0 "
                  f"{fall + PULSE + EDGE:.12g} {{vdd}})\nren ensrc en 200")
        body, found = re.subn(r"(?m)^ren vdd en 10k$", source, body)
        if found != 1:
            raise spice.SpiceError("benches/startup.sp has no pull-up on en to drive a pulse through")
        body, found = re.subn(r"(?m)^\.tran (\S+) \S+ 0 (\S+)$", rf".tran \1 {stop:.12g} 0 \2", body)
        if found != 1:
            raise spice.SpiceError("benches/startup.sp has no .tran line of the expected form to lengthen")
    deck = "\n".join(["* whole-circuit start-up", decks.header(), calibration.cells(offset_mv, False),
                      decks.top_level(decks.folder(), clock=(release + calibration.FIRST_RISE, stop + 1e-6)),
                      f".param ramp_us={ramp_us:g}", body, ".end"])
    decks.run(deck, "startup")
    # The end of the run, at the chosen code and ready, starts the held points
    calibration.seed(decks.folder() / "startup_end.ic", "xip.", offset_mv)
    columns = spice.read_table(decks.folder() / "startup.dat")
    if len(columns) != 2 * len(SAVED):
        raise spice.SpiceError(f"startup.dat holds {len(columns)} columns, not {2 * len(SAVED)}")
    return columns[0], [columns[2 * index + 1] for index in range(len(SAVED))]


def operating_point(code, offset_mv):
    """(VREF, VREF_core) with the code held in the ready state, the bypass open."""
    point = calibration.held([code], offset_mv=offset_mv)[code]
    return point.vref, point.vrefc


def figures(times, waves, vdd, ramp_end, cycles, final, start):
    """Figures of one start-up. final is (VREF, VREF_core) at the chosen code, start the same at code 16."""
    vref, vrefc, ready, pd, supply = waves[:5]
    code = sum(1 << bit for bit, level in enumerate(waves[5:]) if level[-1] > vdd / 2)
    released = waveform.first_fall(times, pd, vdd / 2, ramp_end)
    if released is None:
        raise waveform.WaveformError("pd never fell, so the logic never left reset")
    search = ramp_end + released + cycles * CLOCK
    if search >= times[-1]:
        raise waveform.WaveformError(f"the run ends before the search begins at {search * 1e6:.3g} us")
    found = {"code": code, "vref_v": vref[-1], "vref_final_v": final[0],
             "idd_ua": -1e6 * waveform.window_mean(times, supply, times[-1] - WINDOW, times[-1]),
             "search_us": (search - ramp_end) * 1e6,
             "vrefc_peak_mv": 1e3 * (waveform.peak(times, vrefc, 0.0, search) - start[1]),
             "vrefc_error_mv": 1e3 * (waveform.value_at(times, vrefc, search) - start[1])}
    raised = waveform.first_rise(times, ready, vdd / 2, ramp_end)
    banded = waveform.settle_time(times, vref, final[0], BAND, ramp_end)
    if raised is not None:
        found["ready_us"] = raised * 1e6
    if banded is not None:
        found["band_us"] = banded * 1e6
    if raised is not None and banded is not None:
        found["settle_us"] = max(raised, banded) * 1e6
    return found


def restart(times, waves, vdd, fall, final):
    """Figures of the restart after the enable pulse that begins at fall. final is (VREF, VREF_core) at the code
    chosen again."""
    vref, _, ready, pd = waves[:4]
    rise = fall + PULSE
    if waveform.value_at(times, ready, fall) < vdd / 2:
        raise waveform.WaveformError("ready was not high when en fell")
    dropped = waveform.first_fall(times, ready, vdd / 2, fall)
    downed = waveform.first_rise(times, pd, vdd / 2, fall)
    if dropped is None or downed is None or downed > PULSE + EDGE:
        raise waveform.WaveformError("the pulse on en did not power the IP down (pd high and ready low)")
    found = {"code_after": sum(1 << bit for bit, level in enumerate(waves[5:]) if level[-1] > vdd / 2),
             "vref_after_v": vref[-1], "ready_fall_ns": dropped * 1e9, "pd_rise_ns": downed * 1e9}
    raised = waveform.first_rise(times, ready, vdd / 2, rise)
    banded = waveform.settle_time(times, vref, final[0], BAND, rise)
    if raised is not None:
        found["ready_after_us"] = raised * 1e6
    if raised is not None and banded is not None:
        found["restart_us"] = max(raised, banded) * 1e6
    return found


def until(times, waves, end):
    """The run cut at end."""
    kept = [index for index, time in enumerate(times) if time <= end]
    return [times[index] for index in kept], [[wave[index] for index in kept] for wave in waves]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--offset-mv", type=float, default=0.0, help="an OTA offset forced at its + input")
    parser.add_argument("--calibration", action="store_true",
                        help="also the code against the ideal one, and the box coefficient at the chosen code")
    parser.add_argument("--pulse-after-ramp-us", type=float,
                        help="after the start-up with this ramp, a 150 ns low pulse on en and the restart's figures")
    args = parser.parse_args()
    vdd = float(os.environ["SIGNOFF_VDD"])
    ramp_us = float(os.environ["SIGNOFF_RAMP_US"])
    release = 1e-6 + ramp_us * 1e-6
    pulse = args.pulse_after_ramp_us == ramp_us

    # The start-up's figures come from the run up to the pulse, as if it had ended there
    full_times, full_waves = transient(args.offset_mv, ramp_us, pulse)
    fall = release + PULSE_AT
    times, waves = until(full_times, full_waves, fall) if pulse else (full_times, full_waves)
    code = sum(1 << bit for bit, level in enumerate(waves[5:]) if level[-1] > vdd / 2)
    final = operating_point(code, args.offset_mv)
    start = final if code == 16 else operating_point(16, args.offset_mv)
    found = figures(times, waves, vdd, release, settle_cycles(), final, start)
    if pulse:
        again = sum(1 << bit for bit, level in enumerate(full_waves[5:]) if level[-1] > vdd / 2)
        found.update(restart(full_times, full_waves, vdd, fall,
                             final if again == code else operating_point(again, args.offset_mv)))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")

    # The offset runs judge the search that this start-up ran, so no other bench repeats it
    if args.calibration:
        ideal, _ = calibration.ideal_code(code, offset_mv=args.offset_mv)
        point = calibration.held([code], sweep=True, offset_mv=args.offset_mv)[code]
        print("\n".join(code_error.code_lines(code, ideal)[1:]))
        print("\n".join(tempco.curve_lines(point)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
