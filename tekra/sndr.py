"""SNDR of a sampled record with one tone."""

import numpy as np
from scipy.signal import windows

SIDE_BINS = 8


def sndr_db(record, rate_hz, tone_hz, band_hz):
    """Signal over noise plus distortion in 0 .. band_hz, in dB.

    A 7-term Blackman-Harris window keeps leakage below the noise, so the tone needs no
    coherent sampling. The tone takes SIDE_BINS bins on each side, and DC takes as many.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64 or not np.all(np.isfinite(record)):
        raise ValueError("the record must be at least 64 finite samples")
    if not 0 < tone_hz < band_hz <= rate_hz / 2:
        raise ValueError("need 0 < tone < band <= rate / 2")
    window = windows.general_cosine(record.size, [0.27105140069342, 0.43329793923448, 0.21812299954311,
                                                  0.06592544638803, 0.01081174209837, 0.00077658482522,
                                                  0.00001388721735])
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    resolution = rate_hz / record.size
    tone = int(round(tone_hz / resolution))
    last = int(band_hz / resolution)
    if tone - SIDE_BINS <= SIDE_BINS or tone + SIDE_BINS >= last:
        raise ValueError("the record is too short to resolve the tone inside the band")
    peak = tone - 2 + int(np.argmax(spectrum[tone - 2:tone + 3]))
    signal = spectrum[peak - SIDE_BINS:peak + SIDE_BINS + 1].sum()
    noise = spectrum[SIDE_BINS + 1:last + 1].sum() - signal
    if noise <= 0:
        raise ValueError("no noise in the band: the record is not a measured one")
    return 10 * np.log10(signal / noise)
