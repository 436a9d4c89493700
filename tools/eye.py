"""Eye opening, bit errors and latency of the system bench's differential output."""

import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import prbs  # noqa: E402
import wrdata  # noqa: E402

PHASES = 64


class MeasurementError(Exception):
    pass


def read_record(path):
    """Columns time, OUTP - OUTN and DONE from an ngspice wrdata file."""
    try:
        rows = [(values[0], values[1], values[3]) for values in wrdata.read_rows(path, (4, 6))]
    except wrdata.WrdataError as error:
        raise MeasurementError(str(error)) from None
    if len(rows) < 2:
        raise MeasurementError(f"{path}: too few rows")
    record = numpy.array(rows)
    if numpy.any(numpy.diff(record[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return record


def done_time(time, done, threshold):
    """When DONE first rises through the threshold, or None."""
    above = numpy.nonzero(done > threshold)[0]
    return float(time[above[0]]) if len(above) else None


def measure(time, differential, bits, start, unit_interval, sent_periods, periods=2, max_latency_ui=5):
    """Eye figures at the best sampling phase over the last `periods` of the `sent_periods` pattern periods.

    bits holds one period of the sent pattern, bit k lasting from start + k UI, repeated for
    sent_periods periods. The record may run on after the data stops, and that part is never judged.
    """
    if sent_periods < periods + 1:
        raise MeasurementError(f"{sent_periods} periods sent; the first settles and {periods} are measured")
    step = unit_interval / PHASES
    sent_bits = sent_periods * prbs.PERIOD
    first, last = sent_bits - periods * prbs.PERIOD, sent_bits
    longest_delay = max_latency_ui * PHASES
    grid = numpy.arange(start, time[-1], step)
    if len(grid) < last * PHASES + longest_delay:
        raise MeasurementError(f"the record after the data start holds {len(grid) // PHASES} unit intervals; "
                               f"{last + max_latency_ui} are needed")
    wave = numpy.interp(grid, time, differential)
    sent = numpy.array([bits[index % prbs.PERIOD] for index in range(first, last)], dtype=bool)
    symbols = numpy.repeat(2.0 * sent.astype(float) - 1.0, PHASES)

    # latency: the delay within max_latency_ui that best matches the measured bits
    scores = []
    for delay in range(longest_delay):
        window = wave[delay + first * PHASES:delay + last * PHASES]
        scores.append(numpy.dot(window - window.mean(), symbols))
    delay = int(numpy.argmax(scores))

    best = None
    for phase in range(PHASES):
        samples = wave[delay + numpy.arange(first, last) * PHASES + phase]
        ones, zeros = samples[sent], samples[~sent]
        opening = ones.min() - zeros.max()
        if best is None or opening > best[0]:
            best = (opening, phase, samples, ones, zeros)
    opening, phase, samples, ones, zeros = best
    swing = ones.mean() - zeros.mean()
    threshold = (ones.mean() + zeros.mean()) / 2
    errors = int(numpy.count_nonzero((samples > threshold) != sent))
    return {
        "eye_pct": 100.0 * opening / swing if swing > 0 else -100.0,
        "bit_errors": errors,
        "latency_ps": delay * step * 1e12,
        "phase_ui": phase / PHASES,
        "swing_mv": swing * 1e3,
        "bits": last - first,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye opening and bit errors of a PRBS7 record.")
    parser.add_argument("record", help="wrdata file: time, OUTP - OUTN, time, DONE")
    parser.add_argument("--start", type=float, required=True, help="data start, s")
    parser.add_argument("--sent-periods", type=int, required=True, help="pattern periods that the source sends")
    parser.add_argument("--ui", type=float, default=40e-12)
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x5A)
    parser.add_argument("--done-threshold", type=float, default=0.6)
    args = parser.parse_args(argv)
    try:
        record = read_record(args.record)
        time, differential, done = record[:, 0], record[:, 1], record[:, 2]
        bits = prbs.prbs7(args.seed, prbs.PERIOD)
        figures = measure(time, differential, bits, args.start, args.ui, args.sent_periods)
        finished = done_time(time, done, args.done_threshold)
        if finished is None or finished > args.start:
            figures["bit_errors"] = figures["bits"]
        figures["done_ns"] = finished * 1e9 if finished is not None else -1.0
    except MeasurementError as error:
        print(f"eye: error: {error}", file=sys.stderr)
        return 1
    for name in ("eye_pct", "bit_errors", "latency_ps", "phase_ui", "swing_mv", "done_ns"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
