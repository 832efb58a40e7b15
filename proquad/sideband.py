"""Coherent FFT of a sideband record: image rejection, LO leakage, CIM3, USB power."""

import argparse
import math
import sys

from proquad.record import RecordError, lo_frequency, read_columns, record_path, report, tone_phasors

LOAD_OHM = 100.0
COLUMNS = ("v(out_p)", "v(out_n)")


def read_record(path):
    """Time and differential output voltage of a sideband record."""
    time, columns = read_columns(path, COLUMNS)
    return time, columns[COLUMNS[0]] - columns[COLUMNS[1]]


def measure(time, signal, flo, fbb):
    """Sideband figures of a differential output record, upper sideband wanted."""
    if flo <= 3 * fbb or fbb <= 0:
        raise RecordError(f"flo {flo:.6g} Hz and fbb {fbb:.6g} Hz do not fit")
    tones = {
        "usb": flo + fbb,
        "lsb": flo - fbb,
        "lo": flo,
        "cim3": flo - 3 * fbb,
    }
    amplitude = {name: abs(value) for name, value in tone_phasors(time, signal, tones, 1.0 / fbb).items()}
    usb = amplitude["usb"]
    if usb <= 0:
        raise RecordError("the upper sideband is zero")

    def dbc(name):
        return 20 * math.log10(max(amplitude[name], 1e-30) / usb)

    return {
        "irr_dbc": dbc("lsb"),
        "lo_leakage_dbc": dbc("lo"),
        "cim3_dbc": dbc("cim3"),
        "usb_dbm": 10 * math.log10(usb**2 / (2 * LOAD_OHM) / 1e-3),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", default="sideband.txt",
                        help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--flo", type=float, default=None, help="LO frequency, default $SIGNOFF_FLO")
    parser.add_argument("--fbb", type=float, default=20e6, help="baseband frequency")
    args = parser.parse_args(argv)

    flo = lo_frequency(parser, args.flo)
    return report("sideband", lambda: measure(*read_record(record_path(args.record)), flo, args.fbb))


if __name__ == "__main__":
    sys.exit(main())
