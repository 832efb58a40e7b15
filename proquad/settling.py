"""How far the sideband tones of one long output record still move: the deck's record against a
late one, and the turn-on time after en rises."""

import argparse
import math
import sys

import numpy as np

from proquad.record import RecordError, lo_frequency, record_path, report, window_phasors
from proquad.sideband import read_record

# the limits that hold a -42 dBc image and a -40 dBc CIM3 to 0.5 dB
IMAGE_LIMIT_DBC = -66.0
USB_LIMIT_DB = 0.1
# the wanted sideband in power-down, at most 40 dB under its final size
OFF_SHARE = 0.01


def tones(flo, fbb):
    if flo <= 3 * fbb or fbb <= 0:
        raise RecordError(f"flo {flo:.6g} Hz and fbb {fbb:.6g} Hz do not fit")
    return {"usb": flo + fbb, "lsb": flo - fbb, "cim3": flo - 3 * fbb}


def window(time, signal, frequencies, start, period):
    """Complex peak amplitude of each tone over [start, start + period], referred to time zero,
    so that windows at different starts compare directly."""
    if start < time[0] - 1e-3 * period or start + period > time[-1] + 1e-3 * period:
        raise RecordError(f"the record from {time[0]:.4g} s to {time[-1]:.4g} s does not hold "
                          f"the window from {start:.4g} s to {start + period:.4g} s")
    return window_phasors(time, signal, frequencies, start, period)


def changes(early, late):
    """Change of the wanted sideband in dB, and of the image and CIM3 phasors in dBc of the late
    wanted sideband."""
    usb = abs(late["usb"])
    if usb <= 0:
        raise RecordError("the upper sideband of the late record is zero")

    def dbc(name):
        return 20 * math.log10(max(abs(early[name] - late[name]), 1e-30) / usb)

    return {
        "usb_change_db": 20 * math.log10(max(abs(early["usb"]), 1e-30) / usb),
        "image_change_dbc": dbc("lsb"),
        "cim3_change_dbc": dbc("cim3"),
    }


def settling(time, signal, flo, fbb, early, late):
    """The deck's record (from early) against the late one (from late), one baseband period each."""
    if late - early < 400e-9 - 1e-12:
        raise RecordError(f"the late record starts {1e9 * (late - early):.4g} ns after the early one, under 400 ns")
    frequencies = tones(flo, fbb)
    figures = changes(window(time, signal, frequencies, early, 1 / fbb),
                      window(time, signal, frequencies, late, 1 / fbb))
    figures["usb_change_db"] = abs(figures["usb_change_db"])
    return figures


def turn_on(time, signal, flo, fbb, enable, step=5e-9, hold=200e-9):
    """Time from enable until every later window's wanted sideband is within USB_LIMIT_DB and its
    image within IMAGE_LIMIT_DBC of the last window. The last hold seconds before the final window
    must already meet both, or the record is too short to tell."""
    period = 1 / fbb
    frequencies = tones(flo, fbb)
    final = time[-1] - period
    if final - hold < enable:
        raise RecordError(f"the record ends {1e9 * (time[-1] - enable):.4g} ns after en rises, too short to tell")
    last = window(time, signal, frequencies, final, period)
    if enable - period < time[0]:
        raise RecordError("the record does not hold a baseband period before en rises")
    before = window(time, signal, frequencies, enable - period, period)
    if abs(before["usb"]) > OFF_SHARE * abs(last["usb"]):
        raise RecordError("the wanted sideband is there before en rises, so en did not reach the macro")
    starts = np.arange(enable, final + 1e-15, step)
    settled = []
    for start in starts:
        change = changes(window(time, signal, frequencies, start, period), last)
        settled.append(abs(change["usb_change_db"]) <= USB_LIMIT_DB and change["image_change_dbc"] <= IMAGE_LIMIT_DBC)
    settled = np.array(settled)
    if not settled[starts >= final - hold].all():
        raise RecordError(f"the output still moves in the last {1e9 * hold:.4g} ns before the final window")
    unsettled = np.flatnonzero(~settled)
    first = starts[unsettled[-1] + 1] if unsettled.size else starts[0]
    return first - enable


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="settling.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--fbb", type=float, default=20e6, help="baseband frequency")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--early", type=float, help="start of the deck's record, with --late")
    mode.add_argument("--enable", type=float, help="time at which en rises: print the turn-on time")
    parser.add_argument("--late", type=float, default=None, help="start of the late record")
    args = parser.parse_args(argv)
    if args.early is not None and args.late is None:
        parser.error("--early needs --late")
    flo = lo_frequency(parser, args.flo)

    def figures():
        time, signal = read_record(record_path(args.record))
        if args.enable is not None:
            return {"turn_on_ns": 1e9 * turn_on(time, signal, flo, args.fbb, args.enable)}
        return settling(time, signal, flo, args.fbb, args.early, args.late)

    return report("settling", figures)


if __name__ == "__main__":
    sys.exit(main())
