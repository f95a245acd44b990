"""Modulator quantisation over long records"""

import functools
import os
import subprocess

import numpy as np

import measure
import spice

REF_FREQUENCY = 150e6
BAND = (10e3, 30e6)
FRACTION_BITS = 24

# A record of 2^22 reference cycles (28 ms) holds 280 periods of the band's lowest frequency and outlasts
# the tens of thousands of cycles in which LSB dither walks the accumulators off their reset pattern.
RECORD_CYCLES = 1 << 22
WINDOW_CYCLES = 150_000

# Recorder that the build makes, and the files it is built from
BUILT_RECORDER = os.path.join("build", "make", "record", "mash2_record")
RECORDER_SOURCES = (os.path.join("rtl", "mash2.sv"), os.path.join("model", "record", "mash2_record.cpp"))
DIVIDE_RANGE = (8, 15)

# The cancelling word counts sixteenths of a core period, from -15 to +15
WORD_STEPS = 16
WORD_LIMIT = 15


def progress(message):
    print(f"quantisation: {message}", flush=True)


def build_recorder(folder):
    """Verilate rtl/mash2.sv with the record's main into folder and return the program's path."""
    work = os.path.join(folder, "record")
    program = os.path.join(work, "mash2_record")
    command = ["verilator", "--cc", "--exe", "--build", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
               "--Mdir", work, "--top-module", "mash2", "-o", "mash2_record"]
    command += [os.path.join(spice.ROOT, source) for source in RECORDER_SOURCES]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.isfile(program):
        raise measure.MeasureError(f"the modulator record did not build: {result.stdout.strip()[-400:]}")
    return program


def recorder(folder, built=BUILT_RECORDER):
    """The build's recorder when it is newer than every source, or one built into folder."""
    program = os.path.join(spice.ROOT, built)
    sources = [os.path.join(spice.ROOT, source) for source in RECORDER_SOURCES]
    if os.path.isfile(program) and os.path.getmtime(program) > max(os.path.getmtime(path) for path in sources):
        progress(f"taking the modulator record from {built}, newer than its sources")
        return program
    progress("building the modulator record from rtl/mash2.sv through Verilator")
    return build_recorder(folder)


def word_parts(ratio):
    """Integer part and 24-bit fraction of the register word nearest ratio."""
    word = int(round(ratio * (1 << FRACTION_BITS)))
    return word >> FRACTION_BITS, word & ((1 << FRACTION_BITS) - 1)


def read_record(path, cycles, ratio):
    """Divide values and cancelling words of a record file, each word beside the divide value it belongs to.

    The record holds each cycle's divide value and then the word that left on the falling edge after it,
    which belongs to the divide value of the cycle before, so the last cycle is dropped. A missing, short,
    out-of-range or wrong-mean record fails.
    """
    try:
        raw = np.fromfile(path, dtype=np.int8)
    except OSError as error:
        raise measure.MeasureError(f"cannot read the modulator record {path}: {error}") from None
    if len(raw) != 2 * cycles:
        raise measure.MeasureError(f"{path}: {len(raw)} bytes where {cycles} cycles of two were asked for")
    values, words = raw[0::2].astype(int), raw[1::2].astype(int)
    if values.min() < DIVIDE_RANGE[0] or values.max() > DIVIDE_RANGE[1]:
        raise measure.MeasureError(f"{path}: divide values from {values.min()} to {values.max()}, outside "
                                   f"{DIVIDE_RANGE[0]} to {DIVIDE_RANGE[1]}")
    if words.min() < -WORD_LIMIT or words.max() > WORD_LIMIT:
        raise measure.MeasureError(f"{path}: words from {words.min()} to {words.max()}, outside "
                                   f"-{WORD_LIMIT} to {WORD_LIMIT}")

    # The mean of a MASH's output is its word within a few counts over the record
    integer, fraction = word_parts(ratio)
    target = integer + fraction / (1 << FRACTION_BITS)
    if abs(np.mean(values, dtype=float) - target) * cycles > 8:
        raise measure.MeasureError(f"{path}: mean divide value {np.mean(values, dtype=float):.7f} against the "
                                   f"word's {target:.7f}")
    return values[:-1], words[1:]


def modulator_record(program, folder, ratio, cycles=RECORD_CYCLES, dither=True):
    """Divide values of rtl/mash2.sv from its reset at the word of ratio, one a reference cycle, and the
    cancelling word of each."""
    integer, fraction = word_parts(ratio)
    path = os.path.join(folder, f"mash2_{integer}_{fraction:06x}.bin")
    result = subprocess.run([program, str(integer), f"{fraction:x}", str(int(dither)), str(cycles), path],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"the modulator record failed at {ratio:.4f}: {result.stdout.strip()}")
    return read_record(path, cycles, ratio)


def phase_error(divides, words, skip=16):
    """Divider's phase error at each edge in core-clock periods: the running sum of N less its mean, its
    line taken out against the words.

    The mean over the record misses the word by the modulator's start and the dither, which leaves a line in
    the running sum. Every word is 16 times the phase error within one step, so the line is fitted to their
    difference, and a word more than a step from it fails.
    """
    values = np.asarray(divides, dtype=float)
    words = np.asarray(words, dtype=float)
    if values.ndim != 1 or values.shape != words.shape or len(values) <= 4 * skip:
        raise measure.MeasureError("the divide values and the words are not two sequences of one length")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(words))):
        raise measure.MeasureError("the divide values or the words are not finite")
    error = np.cumsum(values - np.mean(values))
    index = np.arange(len(error), dtype=float)
    gap = (error - words / WORD_STEPS)[skip:]
    centred = index[skip:] - index[skip:].mean()
    slope = np.dot(centred, gap) / np.dot(centred, centred)
    error = error - gap.mean() - slope * (index - index[skip:].mean())
    miss = np.abs(WORD_STEPS * error - words)[skip:]
    if np.max(miss) >= 1.05:
        worst = skip + int(np.argmax(miss))
        raise measure.MeasureError(f"the word is {miss.max():.2f} steps from the phase error at cycle {worst}, "
                                   f"so it does not belong to that divide value")
    return error


def pump_referred(error, up_down=1.0, reset=0.0, dac_gain=0.0, words=None):
    """Phase error that the loop integrates, in core periods, from the divider's phase error.

    A late divider (error > 0) draws the sink current and an early one the source, so with Iup / Idn =
    up_down each side's charge is scaled by its current over their mean. Both currents also flow for the
    detector's reset, reset in core periods, which leaves (Iup - Idn) reset a cycle. The cancelling DAC
    takes dac_gain times words / 16 off. The static phase at which the mean charge is zero is found first,
    because the fold depends on it.
    """
    error = np.asarray(error, dtype=float)
    sink, source = 2 / (1 + up_down), 2 * up_down / (1 + up_down)
    cancelled = dac_gain * np.asarray(words, dtype=float) / WORD_STEPS if words is not None else 0.0
    overlap = (source - sink) * reset

    def referred(offset):
        phase = error + offset
        return np.where(phase > 0, sink, source) * phase - cancelled - overlap

    # Bisect the static phase on every 16th cycle, since the mean charge rises with it and a sixteenth of a
    # long record fixes it to far below a step of the word
    sample = slice(None, None, 16 if len(error) >= 1 << 16 else 1)
    low, high = -2.0 - np.max(np.abs(error)), 2.0 + np.max(np.abs(error))
    for _ in range(48):
        middle = 0.5 * (low + high)
        phase = error[sample] + middle
        charge = np.where(phase > 0, sink, source) * phase - (cancelled[sample] if words is not None else 0.0)
        if np.mean(charge) - overlap > 0:
            high = middle
        else:
            low = middle
    return referred(0.5 * (low + high))


def loop_error(divides, words, clock, up_down=1.0, reset=0.0, dac_gain=0.0):
    """Time error (s) that the loop integrates at each edge, from a record's divide values and words, with the
    pump's up/down ratio, the detector's reset (s) and the DAC's gain on the words (0 leaves them out)."""
    phase = phase_error(divides, words)
    cancelling = words if dac_gain else None
    return pump_referred(phase, up_down, reset * clock, dac_gain, cancelling) / clock


def band_rms(error, response, rate=REF_FREQUENCY, band=BAND):
    """RMS of a time error through a closed-loop power response, within band.

    The record is detrended (a frequency offset is no jitter) and Hann-windowed, and each FFT bin's power,
    restored by the window's mean square, is weighted by response(f) = |H(f)|^2.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise measure.MeasureError("the time error is not a finite sequence")
    if len(error) * band[0] < 4 * rate:
        raise measure.MeasureError(f"{len(error)} samples at {rate:.3g} Hz cannot resolve {band[0]:.3g} Hz")
    power, inside = band_power(error, rate, band)
    weight = np.asarray(response(np.fft.rfftfreq(len(error), 1.0 / rate)[inside]), dtype=float)
    if weight.shape != power.shape or not np.all(np.isfinite(weight)) or np.any(weight < 0):
        raise measure.MeasureError("the loop's response is not a finite power gain at every bin")
    return float(np.sqrt(np.sum(power * weight)))


@functools.lru_cache(maxsize=4)
def hann(count):
    return np.hanning(count)


def band_power(error, rate, band):
    """Power of each FFT bin of a detrended, Hann-windowed record inside band, and the mask of those bins."""
    count = len(error)
    index = np.arange(count, dtype=float)

    # Take the least-squares line out in closed form, which costs a fraction of a general fit
    centred = index - index.mean()
    slope = np.dot(centred, error) / np.dot(centred, centred)
    residue = error - error.mean() - slope * centred
    window = hann(count)
    spectrum = np.fft.rfft(residue * window)
    frequency = np.fft.rfftfreq(count, 1.0 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    power = 2.0 * np.abs(spectrum[inside]) ** 2 / (count ** 2 * np.mean(window ** 2))
    return power, inside


def record_jitter(error, response, rate=REF_FREQUENCY, band=BAND, window=WINDOW_CYCLES):
    """Jitter of the whole record and of each whole window along it (s rms), with the least and the worst."""
    error = np.asarray(error, dtype=float)
    count = len(error) // window
    if count < 1:
        raise measure.MeasureError(f"{len(error)} samples hold no window of {window}")
    # Weigh every window's bins by one evaluation of the response, since the windows share their grid
    _, inside = band_power(error[:window], rate, band)
    weight = np.asarray(response(np.fft.rfftfreq(window, 1.0 / rate)[inside]), dtype=float)
    if weight.shape != (np.count_nonzero(inside),) or not np.all(np.isfinite(weight)) or np.any(weight < 0):
        raise measure.MeasureError("the loop's response is not a finite power gain at every bin")
    windows = [float(np.sqrt(np.sum(band_power(error[k * window:(k + 1) * window], rate, band)[0] * weight)))
               for k in range(count)]
    return {"whole": band_rms(error, response, rate, band), "least": float(min(windows)),
            "worst": float(max(windows)), "windows": windows}


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 2:
        print("usage: quantisation.py BUILD_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        progress(f"built {build_recorder(os.path.abspath(sys.argv[1]))}")
    except measure.MeasureError as error:
        print(f"quantisation: failed: {error}", file=sys.stderr)
        sys.exit(1)
